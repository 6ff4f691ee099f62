* ------------------------------------------------------------------------------
* leakage.sp  Supply current of one input state in DC
* ------------------------------------------------------------------------------
echo omniarc begin KEY
SIDES
op
let supply = vvdd#branch
echo omniarc point KEY $&supply
destroy all
echo omniarc end KEY
