* ------------------------------------------------------------------------------
* disable.sp  Disable arc of a three-state output under a sized pull
* ------------------------------------------------------------------------------
echo omniarc begin KEY
let steps  = 0
let reruns = 0
alter cload_OUTPUT = LOAD
SIDES

* The pull is sized from the driver's own currents at this corner. The on
* current, with the output held NEAR its rail, sets a pull that leaves the
* driven output there. The off current, with the driver off and the output
* held at the transition's FAR threshold, must stay within 1 / RATIO of the
* pull's current there, or the point is not timed.
alter @vin_ENABLE[pwl] = [ 0 ACTIVE 1 ACTIVE ]
alter rpull_OUTPUT = 1m
alter @vpull_OUTPUT[pwl] = [ 0 NEAR 1 NEAR ]
op
let drive = SIGN * vpull_OUTPUT#branch
alter @vin_ENABLE[pwl] = [ 0 INACTIVE 1 INACTIVE ]
alter @vpull_OUTPUT[pwl] = [ 0 FAR 1 FAR ]
op
let leak   = SIGN * vpull_OUTPUT#branch
let pull   = 1e15
let usable = 0
if drive gt 0
  let pull   = abs(PULL_RAIL - NEAR) / drive
  let usable = (leak * RATIO * pull) le abs(PULL_RAIL - FAR)
end
alter rpull_OUTPUT = $&pull
alter @vpull_OUTPUT[pwl] = [ 0 PULL_RAIL 1 PULL_RAIL ]

* The released output settles where the pull meets the leakage of the off
* driver, so the window waits for that level.
let tries       = 0
let settled     = 0
let level_start = 0
let level_end   = 0
let delay       = 0
let slew        = 0
if usable
  alter @vin_ENABLE[pwl] = [ 0 INACTIVE 1 INACTIVE ]
  op
  let released = v(OUTPUT)
  while tries lt TRIES
    let t1    = START + window
    let t2    = t1 + RAMP
    let tstop = t2 + window
    let tend  = tstop - 0.001 * window
    let tmax  = STEP_LIMIT
    alter @vin_ENABLE[pwl] = [ 0 ACTIVE $&t1 ACTIVE $&t2 INACTIVE ]
    tran $&tmax $&tstop 0 $&tmax
    let steps = steps + length(time)
    meas tran level_start find v(OUTPUT) at=$&t1
    meas tran level_end   find v(OUTPUT) at=$&tend
    let settled = (abs(level_end - released) lt SETTLE)
    if settled
      break
    end
    let window = 2 * window
    let tries  = tries + 1
  end
  meas tran delay  trig v(ENABLE) val=HALF INACTIVE_EDGE=1 targ v(OUTPUT) val=MOVED EDGE=1
  meas tran slew   trig v(OUTPUT) val=FROM EDGE=1 targ v(OUTPUT) val=TO EDGE=1
end
echo omniarc point KEY $&tries $&settled $&window $&level_start $&level_end $&delay $&slew $&pull $&drive $&leak
if usable
  let window = 4 * (delay * (delay gt 0) + slew)
  let edge   = slew
end
alter rpull_OUTPUT = 1e15
echo omniarc steps KEY $&steps $&reruns
destroy all
echo omniarc end KEY
