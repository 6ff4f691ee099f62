* ------------------------------------------------------------------------------
* enable.sp  Enable arc of a three-state output, both data values
* ------------------------------------------------------------------------------
echo omniarc begin KEY
alter cload_OUTPUT = LOAD
alter rpull_OUTPUT = 1e15
alter @vpull_OUTPUT[pwl] = [ 0 0 1 0 ]
let tries = 0
let settled = 0
while tries lt TRIES
  let t1    = START
  let t2    = t1 + RAMP
  let t3    = t2 + window
  let t4    = t3 + RAMP
  let t5    = t4 + RAMP
  let t6    = t5 + window
  let t7    = t6 + RAMP
  let t8    = t7 + RAMP
  let tstop = t8 + window
  let tend  = tstop - 0.001 * window
  let tmax  = (RAMP + window) / 20
  let open  = t1 - RAMP
  let close = t5 + 0.1 * RAMP
  let t9    = t6 + 0.1 * RAMP
  alter @vin_ENABLE[pwl] = [ 0 INACTIVE $&t1 INACTIVE $&t2 ACTIVE $&t3 ACTIVE $&t4 INACTIVE $&t7 INACTIVE $&t8 ACTIVE ]
  alter @vprecharge_OUTPUT[pwl] = [ 0 0 $&t3 0 $&t4 VDD_VALUE ]
  alter @vswitch_OUTPUT[pwl] = [ 0 1 $&open 1 $&t1 0 $&t5 0 $&close 1 $&t6 1 $&t9 0 ]
SIDES
  tran $&tmax $&tstop 0 $&tmax
  meas tran level_start find v(OUTPUT) at=$&t1
  meas tran level_first find v(OUTPUT) at=$&t3
  meas tran level_held  find v(OUTPUT) at=$&t7
  meas tran level_end   find v(OUTPUT) at=$&tend
  let settled = (abs(level_start) lt SETTLE) and (abs(level_first - VDD_VALUE) lt SETTLE) and (abs(level_held - VDD_VALUE) lt SETTLE) and (abs(level_end) lt SETTLE)
  if settled
    break
  end
  let window = 2 * window
  let tries  = tries + 1
end
alter @vswitch_OUTPUT[pwl] = [ 0 0 1 0 ]
meas tran delay_first  trig v(ENABLE) val=HALF ACTIVE_EDGE=1 targ v(OUTPUT) val=HALF rise=1
meas tran delay_second trig v(ENABLE) val=HALF ACTIVE_EDGE=2 targ v(OUTPUT) val=HALF fall=1
meas tran slew_first   trig v(OUTPUT) val=LOW rise=1 targ v(OUTPUT) val=HIGH rise=1
meas tran slew_second  trig v(OUTPUT) val=HIGH fall=1 targ v(OUTPUT) val=LOW fall=1
meas tran charge_first  integ i(vin_ENABLE) from=$&t1 to=$&t3
meas tran charge_second integ i(vin_ENABLE) from=$&t7 to=$&tstop
echo omniarc point KEY $&tries $&settled $&window $&level_start $&level_first $&level_end $&delay_first $&delay_second $&slew_first $&slew_second $&charge_first $&charge_second
let first  = delay_first  * (delay_first  gt 0) + slew_first
let second = delay_second * (delay_second gt 0) + slew_second
let window = 4 * (first * (first ge second) + second * (second gt first))
echo omniarc end KEY
