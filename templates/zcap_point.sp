* ------------------------------------------------------------------------------
* zcap_point.sp  Charge of a three-state output with its driver off
* ------------------------------------------------------------------------------
echo omniarc begin KEY
SIDES

* Each edge has its own transient from the operating point at its starting
* rail, so that the inner nodes of the off driver start settled.
let t1    = START
let t2    = t1 + RAMP
let tstop = t2 + WINDOW
let tmax  = RAMP / 20
alter @vdrive_OUTPUT[pwl] = [ 0 0 $&t1 0 $&t2 VDD_VALUE ]
tran $&tmax $&tstop 0 $&tmax
meas tran charge_first integ i(vdrive_OUTPUT) from=$&t1 to=$&tstop
let kept_on = charge_first
destroy all

alter @vdrive_OUTPUT[pwl] = [ 0 VDD_VALUE $&t1 VDD_VALUE $&t2 0 ]
tran $&tmax $&tstop 0 $&tmax
meas tran charge_second integ i(vdrive_OUTPUT) from=$&t1 to=$&tstop
echo omniarc point KEY $&kept_on $&charge_second
destroy all
echo omniarc end KEY
