* ------------------------------------------------------------------------------
* inv1_energy.sp  One edge of sg13g2_inv_1 from its operating point
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

vvdd   VDD  0  VDD_VALUE
vvss   VSS  0  0
vin    a    0  pwl(0 LEVEL_BEFORE EDGE_START LEVEL_BEFORE EDGE_END LEVEL_AFTER)
xinv   y    a  VDD  VSS  sg13g2_inv_1
cload  y    0  LOAD

.control
set num_threads=1
tran STEP STOP 0 STEP

* output crossing and 20 % to 80 % time
meas tran half       when v(y)=HALF cross=1
meas tran transition trig v(y) val=LOW cross=1 targ v(y) val=HIGH cross=1

* The window is 20 times the slower of the full input ramp and the output's
* transition taken to its full swing, and ends inside the run.
let ramp   = EDGE_END - EDGE_START
let output = abs(transition) / 0.6
let window = 20 * ramp
if output > ramp
  let window = 20 * output
end
let finish = EDGE_START + window

* charge and static currents
meas tran charge integ i(vvdd) from=EDGE_START to=$&finish
meas tran before find i(vvdd) at=EDGE_START
meas tran after  find i(vvdd) at=$&finish
meas tran level  find v(y) at=$&finish
echo omniarc energy $&charge $&before $&after $&half $&transition $&window $&level
.endc
.end
