* ------------------------------------------------------------------------------
* ebufn2_enable_energy.sp  One enabling edge of sg13g2_ebufn_2 from settled Z
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* The operating point holds Z at its .ic rail with TE_B high and the driver
* off, so that every inner node starts settled at that state. Z is released
* at time zero and floats on its load until TE_B falls. A 0 V source in
* series with the load carries the load's current.
vvdd     VDD     0      VDD_VALUE
vvss     VSS     0      0
venable  enable  0      pwl(0 VDD_VALUE EDGE_START VDD_VALUE EDGE_END 0)
vdata    data    0      DATA_LEVEL
xbuf     z       data   enable  VDD  VSS  sg13g2_ebufn_2
vload    z       zload  0
cload    zload   0      LOAD

.ic v(z)=Z_START

.control
set num_threads=1
tran STEP STOP 0 STEP

* output crossing and 20 % to 80 % time
meas tran half       when v(z)=HALF cross=1
meas tran transition trig v(z) val=LOW cross=1 targ v(z) val=HIGH cross=1

* The window is SPAN times the slower of the full input ramp and Z's
* transition taken to its full swing, and ends inside the run.
let ramp   = EDGE_END - EDGE_START
let output = abs(transition) / 0.6
let window = SPAN * ramp
if output > ramp
  let window = SPAN * output
end
let finish = EDGE_START + window

* supply and load charge, static currents
meas tran charge      integ i(vvdd)  from=EDGE_START to=$&finish
meas tran load        integ i(vload) from=EDGE_START to=$&finish
meas tran before      find i(vvdd) at=EDGE_START
meas tran after       find i(vvdd) at=$&finish
meas tran level_start find v(z) at=EDGE_START
meas tran level       find v(z) at=$&finish
echo omniarc enable $&charge $&load $&before $&after $&half $&transition $&window $&level_start $&level
.endc
.end
