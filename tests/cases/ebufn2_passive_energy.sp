* ------------------------------------------------------------------------------
* ebufn2_passive_energy.sp  One A edge of sg13g2_ebufn_2 with the driver off
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* Gear integration, because with the trapezoidal rule the supply current at
* the end of a 32 us window at 0.35 V and 125 C lay 30 % off its static
* value, and the window holds more than ten times the edge's charge in
* static current.
.option  abstol=1e-16 chgtol=1e-20 reltol=1e-4 method=gear

vvdd   VDD   0  VDD_VALUE
vvss   VSS   0  0
vte    te_b  0  VDD_VALUE
va     a     0  pwl(0 LEVEL_BEFORE EDGE_START LEVEL_BEFORE EDGE_END LEVEL_AFTER)
xbuf   z     a  te_b  VDD  VSS  sg13g2_ebufn_2
cload  z     0  LOAD

.control
set num_threads=1

* Vectors made in the const plot outlive the analyses that follow.
let current_before = 0
let current_after  = 0
let level_before   = 0
let level_after    = 0

* static state after the edge
alter @va[pwl] = [ 0 LEVEL_AFTER 1 LEVEL_AFTER ]
op
let current_after = vvdd#branch
let level_after   = v(z)

* static state before the edge
alter @va[pwl] = [ 0 LEVEL_BEFORE EDGE_START LEVEL_BEFORE EDGE_END LEVEL_AFTER ]
op
let current_before = vvdd#branch
let level_before   = v(z)

* The transient starts from the operating point of the state before the edge,
* with Z floating where the off driver leaves it.
tran STEP STOP 0 STEP
meas tran charge    integ i(vvdd) from=0 to=FINISH
meas tran level_end find v(z) at=FINISH
echo omniarc passive $&current_before $&current_after $&level_before $&level_after $&charge $&level_end
.endc
.end
