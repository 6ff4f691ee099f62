* ------------------------------------------------------------------------------
* three_state_sta.sp  Enabled sg13g2_ebufn_2 stage at two external loads
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* As in the table decks, the step is left to truncation-error control, since
* a few femtofarads hold less than the default chgtol of 1e-14 C.
.option  chgtol=1e-20 trtol=1

vvdd    VDD      0  VDD_VALUE
vvss    VSS      0  0
venable enable   0  0

* data ramps up, then down
vdata   data     0  pwl(0 0 RISE_START 0 RISE_END VDD_VALUE FALL_START VDD_VALUE FALL_END 0)

* one stage at each load
xsmall  z_small  data  enable  VDD VSS  sg13g2_ebufn_2
csmall  z_small  0     SMALL_LOAD
xlarge  z_large  data  enable  VDD VSS  sg13g2_ebufn_2
clarge  z_large  0     LARGE_LOAD

.control
set num_threads=1
tran STEP STOP 0 STEP
meas tran small_rise trig v(data) val=HALF rise=1 targ v(z_small) val=HALF rise=1
meas tran small_fall trig v(data) val=HALF fall=1 targ v(z_small) val=HALF fall=1
meas tran large_rise trig v(data) val=HALF rise=1 targ v(z_large) val=HALF rise=1
meas tran large_fall trig v(data) val=HALF fall=1 targ v(z_large) val=HALF fall=1
echo omniarc stage $&small_rise $&small_fall $&large_rise $&large_fall
.endc
.end
