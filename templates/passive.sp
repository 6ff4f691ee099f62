* ------------------------------------------------------------------------------
* passive.sp  Supply charge of an input edge that moves no output
* ------------------------------------------------------------------------------
echo omniarc begin KEY
SIDES
let t1    = START
let t2    = t1 + RAMP
let t3    = t2 + WINDOW
let t4    = t3 + RAMP
let tstop = t4 + WINDOW
let tend  = tstop - 0.001 * WINDOW

* The step is held to five ramps as well as to a twentieth of the ramp and
* the window. The window is the cell's largest confirmation window, a
* thousand ramps or more at a low supply, and a twentieth of it alone left
* the energy of sg13g2_ebufn_2 A, with Z floating, 12 % low at
* tt_0p35V_125C, where the static current over the window carries 25 times
* the charge of the edge.
let tmax  = min((RAMP + WINDOW) / 20, 5 * RAMP)
alter @vin_INPUT[pwl] = [ 0 0 $&t1 0 $&t2 VDD_VALUE $&t3 VDD_VALUE $&t4 0 ]
tran $&tmax $&tstop 0 $&tmax
meas tran level_start   find v(OUTPUT) at=$&t1
meas tran level_first   find v(OUTPUT) at=$&t3
meas tran level_end     find v(OUTPUT) at=$&tend
meas tran supply_first  integ i(vvdd) from=$&t1 to=$&t3
meas tran supply_second integ i(vvdd) from=$&t3 to=$&tstop
echo omniarc point KEY $&level_start $&level_first $&level_end $&supply_first $&supply_second $&t1 $&t3 $&tstop
destroy all
echo omniarc end KEY
