* omniarc TITLE CELL at CORNER
.lib     cornerMOSlv.lib mos_PROCESS
.include NETLIST
.temp    TEMP
.option  seed=1

* The PSP devices leave the step to the charge of the linear capacitors, and
* a 1 fF load holds less than the default chgtol of 1e-14 C. These values put
* the step under truncation-error control at every load.
.option  chgtol=1e-20 trtol=1

vvdd  VDD  0  VDD_VALUE
vvss  VSS  0  0
SOURCES
xdut  PORTS  CELL
LOADS
EXTRA

.control
set num_threads=1
POINTS
.endc
.end
