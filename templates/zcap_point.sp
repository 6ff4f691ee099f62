* ------------------------------------------------------------------------------
* zcap_point.sp  Charge of a three-state output with its driver off
* ------------------------------------------------------------------------------
echo omniarc begin KEY
SIDES
let t1    = START
let t2    = t1 + RAMP
let t3    = t2 + WINDOW
let t4    = t3 + RAMP
let tstop = t4 + WINDOW
let tmax  = RAMP / 20
alter @vdrive_OUTPUT[pwl] = [ 0 0 $&t1 0 $&t2 VDD_VALUE $&t3 VDD_VALUE $&t4 0 ]
tran $&tmax $&tstop 0 $&tmax
meas tran charge_first  integ i(vdrive_OUTPUT) from=$&t1 to=$&t3
meas tran charge_second integ i(vdrive_OUTPUT) from=$&t3 to=$&tstop
echo omniarc point KEY $&charge_first $&charge_second
echo omniarc end KEY
