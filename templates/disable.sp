* ------------------------------------------------------------------------------
* disable.sp  Disable arc of a three-state output under a sized pull
* ------------------------------------------------------------------------------
echo omniarc begin KEY
alter cload_OUTPUT = LOAD
SIDES

* The pull is sized from the driver's own current at this corner, so that the
* driven output stays within 1 % of its rail before the disable edge.
alter @vin_ENABLE[pwl] = [ 0 ACTIVE 1 ACTIVE ]
alter rpull_OUTPUT = 1m
alter @vpull_OUTPUT[pwl] = [ 0 PULL_RAIL 1 PULL_RAIL ]
op
let drive = abs(vpull_OUTPUT#branch)
let pull  = 100 * VDD_VALUE / drive
alter rpull_OUTPUT = $&pull

* The released output settles where the pull meets the leakage of the off
* driver, several per cent from the rail at 0.22 V, so the window waits for
* that level. An output released short of the transition's far threshold
* fails its slew measure, and the arc is dropped.
alter @vin_ENABLE[pwl] = [ 0 INACTIVE 1 INACTIVE ]
op
let released = v(OUTPUT)

let tries = 0
let settled = 0
while tries lt TRIES
  let t1    = START + window
  let t2    = t1 + RAMP
  let tstop = t2 + window
  let tend  = tstop - 0.001 * window
  let tmax  = min((RAMP + window) / 20, edge / 6)
  alter @vin_ENABLE[pwl] = [ 0 ACTIVE $&t1 ACTIVE $&t2 INACTIVE ]
  tran $&tmax $&tstop 0 $&tmax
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
echo omniarc point KEY $&tries $&settled $&window $&level_start $&level_end $&delay $&slew $&pull
let window = 4 * (delay * (delay gt 0) + slew)
let edge   = slew
alter rpull_OUTPUT = 1e15
destroy all
echo omniarc end KEY
