* ------------------------------------------------------------------------------
* enable.sp  Enable arc of a three-state output from settled Z
* ------------------------------------------------------------------------------
echo omniarc begin KEY
let steps  = 0
let reruns = 0
alter cload_OUTPUT = LOAD
alter rpull_OUTPUT = 1e15
alter @vpull_OUTPUT[pwl] = [ 0 0 1 0 ]

* The step follows the rule of point.sp. Each edge has its own transient,
* whose operating point is solved with the precharge switch closed and the
* driver off, so that every inner node of the driver starts settled. The
* switch opens just before the ramp starts, because at 0.22 V the floating
* output drifted by more than the band over a whole ramp at -40 C and over a
* fiftieth of one at 25 C. The driven level is the output's DC level where
* that lies off the rail. Only the library's energy of the disabling edge
* reads the window after it, and only at the first load, so a point at
* another load stops at the end of the enable window.
FIRST_SIDES
alter @vprecharge_OUTPUT[pwl] = [ 0 0 1 0 ]
let tries   = 0
let settled = 0
let refined = 0
while tries lt TRIES
  let t1    = START
  let t2    = t1 + RAMP
  let t3    = t2 + window
  let t4    = t3 + RAMP
  let tstop = t3 + 0.001 * window
  if TAIL
    let tstop = t4 + window
  end
  let tend  = tstop - 0.001 * window
  let tmax  = STEP_LIMIT
  let open  = t1 - 0.001 * RAMP
  alter @vin_ENABLE[pwl] = [ 0 INACTIVE $&t1 INACTIVE $&t2 ACTIVE $&t3 ACTIVE $&t4 INACTIVE ]
  alter @vswitch_OUTPUT[pwl] = [ 0 1 $&open 1 $&t1 0 ]
  tran $&tmax $&tstop 0 $&tmax
  let steps = steps + length(time)
  meas tran level_start find v(OUTPUT) at=$&t1
  meas tran level_first find v(OUTPUT) at=$&t3
  let settled = (abs(level_start) lt SETTLE) and (abs(level_first - HIGH_TARGET) lt SETTLE)
  if settled
    meas tran slew_first trig v(OUTPUT) val=LOW rise=1 targ v(OUTPUT) val=HIGH rise=1
    let edge = slew_first
    if (tmax le 1.5 * STEP_LIMIT) or (refined gt 0)
      break
    end
    let refined = 1
    let reruns  = reruns + 1
  else
    let window = 2 * window
    let tries  = tries + 1
  end
end
meas tran delay_first trig v(ENABLE) val=HALF ACTIVE_EDGE=1 targ v(OUTPUT) val=HALF rise=1
meas tran slew_first  trig v(OUTPUT) val=LOW rise=1 targ v(OUTPUT) val=HIGH rise=1
meas tran on_first    integ i(vin_ENABLE) from=$&t1 to=$&t3
meas tran supply_on_first  integ i(vvdd) from=$&t1 to=$&t3
meas tran load_on_first    integ @cload_OUTPUT[i] from=$&t1 to=$&t3
meas tran static_first     find i(vvdd) at=$&t1
meas tran cross_first      when v(OUTPUT)=HALF rise=1
if TAIL
  meas tran off_first        integ i(vin_ENABLE) from=$&t3 to=$&tstop
  meas tran supply_off_first integ i(vvdd) from=$&t3 to=$&tstop
  meas tran held_first       find i(vvdd) at=$&tend
  let kept_off        = off_first
  let kept_supply_off = supply_off_first
  let kept_held       = held_first
end
let kept_tries   = tries
let kept_settled = settled
let kept_start   = level_start
let kept_level   = level_first
let kept_delay   = delay_first
let kept_slew    = slew_first
let kept_on      = on_first
let kept_supply_on  = supply_on_first
let kept_load_on    = load_on_first
let kept_static     = static_first
let kept_cross      = cross_first
let kept_t3         = t3
let kept_tstop      = tstop
destroy all

SECOND_SIDES
alter @vprecharge_OUTPUT[pwl] = [ 0 VDD_VALUE 1 VDD_VALUE ]
let tries   = 0
let settled = 0
let refined = 0
while tries lt TRIES
  let t1    = START
  let t2    = t1 + RAMP
  let t3    = t2 + window
  let t4    = t3 + RAMP
  let tstop = t3 + 0.001 * window
  if TAIL
    let tstop = t4 + window
  end
  let tend  = tstop - 0.001 * window
  let tmax  = STEP_LIMIT
  let open  = t1 - 0.001 * RAMP
  alter @vin_ENABLE[pwl] = [ 0 INACTIVE $&t1 INACTIVE $&t2 ACTIVE $&t3 ACTIVE $&t4 INACTIVE ]
  alter @vswitch_OUTPUT[pwl] = [ 0 1 $&open 1 $&t1 0 ]
  tran $&tmax $&tstop 0 $&tmax
  let steps = steps + length(time)
  meas tran level_start  find v(OUTPUT) at=$&t1
  meas tran level_second find v(OUTPUT) at=$&t3
  let settled = (abs(level_start - VDD_VALUE) lt SETTLE) and (abs(level_second - LOW_TARGET) lt SETTLE)
  if settled
    meas tran slew_second trig v(OUTPUT) val=HIGH fall=1 targ v(OUTPUT) val=LOW fall=1
    let edge = slew_second
    if (tmax le 1.5 * STEP_LIMIT) or (refined gt 0)
      break
    end
    let refined = 1
    let reruns  = reruns + 1
  else
    let window = 2 * window
    let tries  = tries + 1
  end
end
alter @vswitch_OUTPUT[pwl] = [ 0 0 1 0 ]
meas tran delay_second trig v(ENABLE) val=HALF ACTIVE_EDGE=1 targ v(OUTPUT) val=HALF fall=1
meas tran slew_second  trig v(OUTPUT) val=HIGH fall=1 targ v(OUTPUT) val=LOW fall=1
meas tran on_second    integ i(vin_ENABLE) from=$&t1 to=$&t3
meas tran supply_on_second  integ i(vvdd) from=$&t1 to=$&t3
meas tran load_on_second    integ @cload_OUTPUT[i] from=$&t1 to=$&t3
meas tran static_second     find i(vvdd) at=$&t1
meas tran cross_second      when v(OUTPUT)=HALF fall=1
if TAIL
  meas tran off_second        integ i(vin_ENABLE) from=$&t3 to=$&tstop
  meas tran supply_off_second integ i(vvdd) from=$&t3 to=$&tstop
  meas tran held_second       find i(vvdd) at=$&tend
end
let settled = settled and kept_settled
let tries   = tries + kept_tries
if TAIL
  echo omniarc point KEY $&tries $&settled $&window $&kept_start $&kept_level $&level_start $&level_second $&kept_delay $&delay_second $&kept_slew $&slew_second $&kept_on $&kept_off $&on_second $&off_second $&t1 $&kept_supply_on $&kept_supply_off $&kept_load_on $&kept_static $&kept_held $&kept_cross $&kept_t3 $&kept_tstop $&supply_on_second $&supply_off_second $&load_on_second $&static_second $&held_second $&cross_second $&t3 $&tstop
else
  echo omniarc point KEY $&tries $&settled $&window $&kept_start $&kept_level $&level_start $&level_second $&kept_delay $&delay_second $&kept_slew $&slew_second $&kept_on $&on_second $&t1 $&kept_supply_on $&kept_load_on $&kept_static $&kept_cross $&kept_t3 $&supply_on_second $&load_on_second $&static_second $&cross_second $&t3
end
let first  = kept_delay   * (kept_delay   gt 0) + kept_slew
let second = delay_second * (delay_second gt 0) + slew_second
let window = 4 * (first * (first ge second) + second * (second gt first))
let edge   = kept_slew * (kept_slew le slew_second) + slew_second * (slew_second lt kept_slew)
destroy all
echo omniarc steps KEY $&steps $&reruns
echo omniarc end KEY
