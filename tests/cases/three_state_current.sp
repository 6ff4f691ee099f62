* ------------------------------------------------------------------------------
* three_state_current.sp  Z charge of sg13g2_ebufn_2 by constant current
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* TE_B at the supply holds the driver off. A 100 MOhm resistor holds each Z
* at its starting rail in DC against the driver's leakage, and takes about
* 1 % of the current at the far rail.
vvdd    VDD        0  VDD_VALUE
vvss    VSS        0  0
venable enable     0  VDD_VALUE
vlow    data_low   0  0
vhigh   data_high  0  VDD_VALUE

* Z charged from 0 V
iup_low     0          z_up_low     pwl(0 0 1p CURRENT)
rup_low     z_up_low   0            1e8
xup_low     z_up_low   data_low   enable  VDD VSS  sg13g2_ebufn_2
iup_high    0          z_up_high    pwl(0 0 1p CURRENT)
rup_high    z_up_high  0            1e8
xup_high    z_up_high  data_high  enable  VDD VSS  sg13g2_ebufn_2

* Z discharged from VDD
idown_low   z_down_low   0          pwl(0 0 1p CURRENT)
rdown_low   z_down_low   VDD        1e8
xdown_low   z_down_low   data_low   enable  VDD VSS  sg13g2_ebufn_2
idown_high  z_down_high  0          pwl(0 0 1p CURRENT)
rdown_high  z_down_high  VDD        1e8
xdown_high  z_down_high  data_high  enable  VDD VSS  sg13g2_ebufn_2

.control
set num_threads=1
tran STEP STOP
meas tran up_low    when v(z_up_low)=VDD_VALUE    rise=1
meas tran up_high   when v(z_up_high)=VDD_VALUE   rise=1
meas tran down_low  when v(z_down_low)=0          fall=1
meas tran down_high when v(z_down_high)=0         fall=1
echo omniarc current $&up_low $&up_high $&down_low $&down_high
.endc
.end
