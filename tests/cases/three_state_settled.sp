* ------------------------------------------------------------------------------
* three_state_settled.sp  Enable edges of sg13g2_ebufn_2 from .ic at Z
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* The operating point holds each Z at its .ic level with TE_B high and the
* driver off, so the inner nodes start settled, as in the settled state of a
* bus that has floated for long. TE_B falls once and enables both drivers.
vvdd    VDD        0  VDD_VALUE
vvss    VSS        0  0
venable enable     0  pwl(0 VDD_VALUE EDGE_START VDD_VALUE EDGE_END 0)
vlow    data_low   0  0
vhigh   data_high  0  VDD_VALUE

* Z rises with A=1 from 0 V
xrise   z_rise  data_high  enable  VDD VSS  sg13g2_ebufn_2
crise   z_rise  0          LOAD

* Z falls with A=0 from VDD
xfall   z_fall  data_low   enable  VDD VSS  sg13g2_ebufn_2
cfall   z_fall  0          LOAD

.ic v(z_rise)=0 v(z_fall)=VDD_VALUE

.control
set num_threads=1
tran STEP STOP 0 STEP
meas tran delay_rise trig v(enable) val=HALF fall=1 targ v(z_rise) val=HALF rise=1
meas tran delay_fall trig v(enable) val=HALF fall=1 targ v(z_fall) val=HALF fall=1
meas tran slew_rise  trig v(z_rise) val=LOW rise=1 targ v(z_rise) val=HIGH rise=1
meas tran slew_fall  trig v(z_fall) val=HIGH fall=1 targ v(z_fall) val=LOW fall=1
echo omniarc settled $&delay_rise $&delay_fall $&slew_rise $&slew_fall
.endc
.end
