* ------------------------------------------------------------------------------
* leakage.sp  DC supply and input currents of one input state
* ------------------------------------------------------------------------------
echo omniarc begin KEY
SIDES
op
let supply = vvdd#branch
INPUTS
echo omniarc point KEY $&supply CURRENTS
destroy all
echo omniarc end KEY
