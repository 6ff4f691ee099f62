* ------------------------------------------------------------------------------
* level_point.sp  Output levels of one instance
* ------------------------------------------------------------------------------
echo omniarc begin KEY
LETS
echo omniarc point KEY VALUES
echo omniarc end KEY
