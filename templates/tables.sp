* omniarc TITLE CELL at CORNER
.lib     cornerMOSlv.lib mos_PROCESS
.include NETLIST
.temp    TEMP
.option  seed=1

* The transistor models leave the step to the linear capacitors, and a 1 fF
* load holds less than the default chgtol of 1e-14 C, so chgtol is lowered.
* reltol and abstol are tightened until the tables agree with a fine-step
* reference within 1 %.
.option  INTEGRATION

vvdd  VDD  0  VDD_VALUE
vvss  VSS  0  0
SOURCES
xdut  PORTS  CELL
LOADS
EXTRA

.control
set num_threads=1
SAVES

* A vector made after the first analysis belongs to that analysis's plot and
* is gone after the next one, so every vector that a point keeps across tran
* is made here, in the const plot.
let window = 0
let edge = 0
let refined = 0
let faster = 0
let tries = 0
let settled = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let tstop = 0
let tend = 0
let tmax = 0
let steps = 0
let reruns = 0
let drive = 0
let pull = 0
let leak = 0
let usable = 0
let level_start = 0
let level_end = 0
let delay = 0
let slew = 0
let released = 0
let open = 0
let kept_tries = 0
let kept_settled = 0
let kept_start = 0
let kept_level = 0
let kept_delay = 0
let kept_slew = 0
let kept_on = 0
let kept_off = 0
let kept_supply_on = 0
let kept_supply_off = 0
let kept_load_on = 0
let kept_static = 0
let kept_held = 0
let kept_cross = 0
let kept_t3 = 0
let kept_tstop = 0
POINTS
.endc
.end
