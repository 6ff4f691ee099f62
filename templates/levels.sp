* ------------------------------------------------------------------------------
* levels.sp  DC output levels of every input vector
* ------------------------------------------------------------------------------
* omniarc levels at CORNER
.lib     cornerMOSlv.lib mos_PROCESS
INCLUDES
.temp    TEMP
.option  seed=1

* Every input sits on one of two nets, so that one operating point gives
* every vector of every cell at the levels that the search drives.
vvdd   VDD   0  VDD_VALUE
vvss   VSS   0  0
vhigh  high  0  HIGH_LEVEL
vlow   low   0  LOW_LEVEL
INSTANCES

.control
set num_threads=1
op
POINTS
.endc
.end
