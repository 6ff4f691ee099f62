* ------------------------------------------------------------------------------
* chain.sp  Both edges through the timed chain with its parasitics
* ------------------------------------------------------------------------------
* omniarc chain DESIGN at CORNER
.lib     cornerMOSlv.lib mos_PROCESS
INCLUDES
.temp    TEMP
.option  seed=1
.option  chgtol=1e-20 trtol=1

vvdd  VDD  0  VDD_VALUE
vvss  VSS  0  0
vin   INPUT  0  pwl(0 0 1 0)
SIDES
INSTANCES
PARASITICS
cload  OUTPUT  0  LOAD

.control
set num_threads=1
SAVES
let window = WINDOW
let tries = 0
let settled = 0
while tries lt TRIES
  let t1    = START
  let t2    = t1 + RAMP
  let t3    = t2 + window
  let t4    = t3 + RAMP
  let tstop = t4 + window
  let tend  = tstop - 0.001 * window
  let tmax  = (RAMP + window) / 200
  alter @vin[pwl] = [ 0 0 $&t1 0 $&t2 VDD_VALUE $&t3 VDD_VALUE $&t4 0 ]
  tran $&tmax $&tstop 0 $&tmax
  meas tran level_start find v(OUTPUT) at=$&t1
  meas tran level_first find v(OUTPUT) at=$&t3
  meas tran level_end   find v(OUTPUT) at=$&tend
  let settled = (abs(level_first - level_start) gt SWING) and (abs(level_end - level_start) lt SETTLE)
  if settled
    break
  end
  let window = 2 * window
  let tries  = tries + 1
end
meas tran delay_rise trig v(INPUT) val=HALF rise=1 targ v(OUTPUT) val=HALF cross=1 td=$&t1
meas tran delay_fall trig v(INPUT) val=HALF fall=1 targ v(OUTPUT) val=HALF cross=1 td=$&t3
STAGES
echo omniarc begin chain
echo omniarc point chain $&tries $&settled $&window $&level_start $&level_first $&level_end $&delay_rise $&delay_fall
echo omniarc end chain
STAGE_LINE
.endc
.end
