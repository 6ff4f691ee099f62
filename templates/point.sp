* ------------------------------------------------------------------------------
* point.sp  Both edges of one arc vector at one slew and load
* ------------------------------------------------------------------------------
echo omniarc begin KEY
SIDES
alter cload_OUTPUT = LOAD
let steps  = 0
let reruns = 0

* At the kit's supplies the step is left to the truncation error of the
* load, since the transistor models leave it to the linear capacitors, and
* the load resolves an output edge that moves charge fast. Below them the
* output follows a slow ramp nearly at rest, the load then allows long steps
* across its edge, and the step is also held to a twentieth of the previous
* point's faster transition, or to a two-hundredth of the ramp where that is
* longer. A point whose own transition sets a step less than two thirds of
* the one it ran with runs once more with its own.
let tries   = 0
let settled = 0
let refined = 0
while tries lt TRIES
  let t1    = START
  let t2    = t1 + RAMP
  let t3    = t2 + window
  let t4    = t3 + RAMP
  let tstop = t4 + window
  let tend  = tstop - 0.001 * window
  let tmax  = STEP_LIMIT
  alter @vin_INPUT[pwl] = [ 0 0 $&t1 0 $&t2 VDD_VALUE $&t3 VDD_VALUE $&t4 0 ]
  tran $&tmax $&tstop 0 $&tmax
  let steps = steps + length(time)
  meas tran level_start find v(OUTPUT) at=$&t1
  meas tran level_first find v(OUTPUT) at=$&t3
  meas tran level_end   find v(OUTPUT) at=$&tend
  let settled = (abs(level_first - FIRST_RAIL) lt SETTLE) and (abs(level_end - SECOND_RAIL) lt SETTLE)
  if settled
    meas tran slew_first  trig v(OUTPUT) val=FIRST_FROM FIRST_EDGE=1 targ v(OUTPUT) val=FIRST_TO FIRST_EDGE=1
    meas tran slew_second trig v(OUTPUT) val=SECOND_FROM SECOND_EDGE=1 targ v(OUTPUT) val=SECOND_TO SECOND_EDGE=1
    let faster = slew_first * (slew_first le slew_second) + slew_second * (slew_second lt slew_first)
    let edge = faster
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
meas tran delay_first  trig v(INPUT) val=HALF rise=1 targ v(OUTPUT) val=HALF FIRST_EDGE=1
meas tran delay_second trig v(INPUT) val=HALF fall=1 targ v(OUTPUT) val=HALF SECOND_EDGE=1
meas tran slew_first   trig v(OUTPUT) val=FIRST_FROM FIRST_EDGE=1 targ v(OUTPUT) val=FIRST_TO FIRST_EDGE=1
meas tran slew_second  trig v(OUTPUT) val=SECOND_FROM SECOND_EDGE=1 targ v(OUTPUT) val=SECOND_TO SECOND_EDGE=1
meas tran charge_first  integ i(vin_INPUT) from=$&t1 to=$&t3
meas tran charge_second integ i(vin_INPUT) from=$&t3 to=$&tstop
meas tran supply_first  integ i(vvdd) from=$&t1 to=$&t3
meas tran supply_second integ i(vvdd) from=$&t3 to=$&tstop
meas tran load_first    integ @cload_OUTPUT[i] from=$&t1 to=$&t3
meas tran load_second   integ @cload_OUTPUT[i] from=$&t3 to=$&tstop
meas tran cross_first   when v(OUTPUT)=HALF FIRST_EDGE=1
meas tran cross_second  when v(OUTPUT)=HALF SECOND_EDGE=1
echo omniarc point KEY $&tries $&settled $&window $&level_start $&level_first $&level_end $&delay_first $&delay_second $&slew_first $&slew_second $&charge_first $&charge_second $&supply_first $&supply_second $&load_first $&load_second $&cross_first $&cross_second $&t1 $&t3 $&tstop
let first  = delay_first  * (delay_first  gt 0) + slew_first
let second = delay_second * (delay_second gt 0) + slew_second
let window = 4 * (first * (first ge second) + second * (second gt first))
let edge   = slew_first * (slew_first le slew_second) + slew_second * (slew_second lt slew_first)
echo omniarc steps KEY $&steps $&reruns
destroy all
echo omniarc end KEY
