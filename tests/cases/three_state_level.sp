* ------------------------------------------------------------------------------
* three_state_level.sp  Enabled DC level of sg13g2_ebufn_2 at both data values
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

vvdd    VDD      0  VDD_VALUE
vvss    VSS      0  0
venable enable   0  0

* data 0
vlow    data_low   0  0
xlow    z_low   data_low   enable  VDD VSS  sg13g2_ebufn_2
clow    z_low   0  LOAD

* data 1
vhigh   data_high  0  VDD_VALUE
xhigh   z_high  data_high  enable  VDD VSS  sg13g2_ebufn_2
chigh   z_high  0  LOAD

.control
set num_threads=1
op
let low  = v(z_low)
let high = v(z_high)
echo omniarc level $&low $&high
.endc
.end
