* ------------------------------------------------------------------------------
* inv1_leakage.sp  Supply current of sg13g2_inv_1 at both input levels
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* Each copy has its own supply source, so that each current is one state's.
vvss       VSS       0  0

* state !A
vvdd_low   vdd_low   0  VDD_VALUE
vin_low    a_low     0  0
xlow       y_low     a_low   vdd_low   VSS  sg13g2_inv_1
clow       y_low     0  LOAD

* state A
vvdd_high  vdd_high  0  VDD_VALUE
vin_high   a_high    0  VDD_VALUE
xhigh      y_high    a_high  vdd_high  VSS  sg13g2_inv_1
chigh      y_high    0  LOAD

.control
set num_threads=1
op
let supply_low  = i(vvdd_low)
let supply_high = i(vvdd_high)
let level_low   = v(y_low)
let level_high  = v(y_high)
echo omniarc leakage $&supply_low $&supply_high $&level_low $&level_high
.endc
.end
