* omniarc TITLE CELL at CORNER
.lib     cornerMOSlv.lib mos_PROCESS
.include NETLIST
.temp    TEMP
.option  seed=1

* The transistor models leave the step to the linear capacitors, and a 1 fF
* load holds less than the default chgtol of 1e-14 C, so chgtol is lowered.
* reltol and abstol are set so that the tables agree with a fine-step
* reference within 1 % at the fewest steps.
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

* A crossing is read on the cubic through the two time points around it,
* from their levels and slopes, the slope being the load's current over its
* capacitance, by one Newton step from the straight line that stays inside
* the interval. A straight line reads transitions too long on heavy loads,
* where the steps across an edge are long. The time scale is passed in,
* because a function defined before the first analysis does not find the
* time vector of a later one, and each argument is a plain number, because
* a function repeats its arguments' expressions wherever it uses them. Each
* read adds its correction to the measured time, so that a crossing that the
* measure did not find stays missing and fails the point.
define hermite(s, ya, yb, da, db)       (2*s^3 - 3*s^2 + 1)*ya + (s^3 - 2*s^2 + s)*da + (3*s^2 - 2*s^3)*yb + (s^3 - s^2)*db
define hermite_slope(s, ya, yb, da, db) (6*s^2 - 6*s)*ya + (3*s^2 - 4*s + 1)*da + (6*s - 6*s^2)*yb + (3*s^2 - 2*s)*db
define bounded(s)                       s * (s ge 0) * (s le 1) + (s gt 1)
define newton(s, level, ya, yb, da, db) bounded(s - (hermite(s, ya, yb, da, db) - level) / hermite_slope(s, ya, yb, da, db))
define knot(x, t)                       floor(mean(t lt x) * length(t) + 0.5)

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
