* ------------------------------------------------------------------------------
* three_state_zcap_ic.sp  Z charge of sg13g2_ebufn_2 from .ic by constant current
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* TE_B at the supply holds the driver off. The operating point holds each Z
* at its .ic rail, so the inner nodes start settled, and a constant current
* then carries Z across the supply. C = I t / VDD.
vvdd    VDD        0  VDD_VALUE
vvss    VSS        0  0
venable enable     0  VDD_VALUE
vlow    data_low   0  0
vhigh   data_high  0  VDD_VALUE

iup_low     0            z_up_low     pwl(0 0 1p CURRENT)
xup_low     z_up_low     data_low   enable  VDD VSS  sg13g2_ebufn_2
iup_high    0            z_up_high    pwl(0 0 1p CURRENT)
xup_high    z_up_high    data_high  enable  VDD VSS  sg13g2_ebufn_2
idown_low   z_down_low   0            pwl(0 0 1p CURRENT)
xdown_low   z_down_low   data_low   enable  VDD VSS  sg13g2_ebufn_2
idown_high  z_down_high  0            pwl(0 0 1p CURRENT)
xdown_high  z_down_high  data_high  enable  VDD VSS  sg13g2_ebufn_2

.ic v(z_up_low)=0 v(z_up_high)=0 v(z_down_low)=VDD_VALUE v(z_down_high)=VDD_VALUE

.control
set num_threads=1
tran STEP STOP
meas tran up_low    when v(z_up_low)=VDD_VALUE    rise=1
meas tran up_high   when v(z_up_high)=VDD_VALUE   rise=1
meas tran down_low  when v(z_down_low)=0          fall=1
meas tran down_high when v(z_down_high)=0         fall=1
echo omniarc icharge $&up_low $&up_high $&down_low $&down_high
.endc
.end
