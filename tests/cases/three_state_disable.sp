* ------------------------------------------------------------------------------
* three_state_disable.sp  Disable edges of sg13g2_ebufn_2 under a fixed pull
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

vvdd    VDD        0  VDD_VALUE
vvss    VSS        0  0
venable enable     0  pwl(0 0 EDGE_START 0 EDGE_END VDD_VALUE)
vlow    data_low   0  0
vhigh   data_high  0  VDD_VALUE

* 0 to Z, pulled to VDD
xrise   z_rise  data_low   enable  VDD VSS  sg13g2_ebufn_2
crise   z_rise  0       LOAD
rrise   z_rise  VDD     PULL_RISE

* 1 to Z, pulled to VSS
xfall   z_fall  data_high  enable  VDD VSS  sg13g2_ebufn_2
cfall   z_fall  0       LOAD
rfall   z_fall  0       PULL_FALL

.control
set num_threads=1
tran STEP STOP 0 STEP
meas tran start_rise  find v(z_rise) at=EDGE_START
meas tran start_fall  find v(z_fall) at=EDGE_START
meas tran delay_rise  trig v(enable) val=HALF rise=1 targ v(z_rise) val=TENTH rise=1
meas tran delay_fall  trig v(enable) val=HALF rise=1 targ v(z_fall) val=NINE_TENTHS fall=1
meas tran slew_rise   trig v(z_rise) val=LOW rise=1 targ v(z_rise) val=HIGH rise=1
meas tran slew_fall   trig v(z_fall) val=HIGH fall=1 targ v(z_fall) val=LOW fall=1
echo omniarc disable $&start_rise $&start_fall $&delay_rise $&delay_fall $&slew_rise $&slew_fall
.endc
.end
