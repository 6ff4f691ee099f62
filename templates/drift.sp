* ------------------------------------------------------------------------------
* drift.sp  Drift of a floating three-state output
* ------------------------------------------------------------------------------
echo omniarc begin KEY
alter cload_OUTPUT = LOAD
alter rpull_OUTPUT = 1e15
SIDES

* The operating point holds the output at its rail through the precharge
* switch with the driver off, so the inner nodes of the off driver start
* settled. The switch opens at once and the output then floats on its load.
alter @vin_ENABLE[pwl] = [ 0 INACTIVE 1 INACTIVE ]
alter @vprecharge_OUTPUT[pwl] = [ 0 RAIL 1 RAIL ]
alter @vswitch_OUTPUT[pwl] = [ 0 1 OPEN 0 ]
tran TMAX STOP 0 TMAX
MEASURES
echo omniarc point KEY VALUES
alter @vswitch_OUTPUT[pwl] = [ 0 0 1 0 ]
destroy all
echo omniarc end KEY
