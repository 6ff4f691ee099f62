* omniarc TITLE CELL at CORNER
.lib     cornerMOSlv.lib mos_PROCESS
.include NETLIST
.temp    TEMP
.option  seed=1
.option  chgtol=1e-20 trtol=1

vvdd  VDD  0  VDD_VALUE
vvss  VSS  0  0
SOURCES
xdut  PORTS  CELL
vdrive_OUTPUT  OUTPUT  0  pwl(0 0 1 0)

.control
set num_threads=1
POINTS
.endc
.end
