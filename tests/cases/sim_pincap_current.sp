* ------------------------------------------------------------------------------
* sim_pincap_current.sp  Input charge of sg13g2_inv_1 by constant current
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    25
.option  seed=1

* A 100 MOhm resistor holds each input at its rail in DC against the gate
* leakage of about 20 pA, and takes under 1 % of the charging current.
vvdd  VDD  0  VDD_VALUE
vvss  VSS  0  0

* input charged from 0 V
iup   0     a_up  pwl(0 0 1p CURRENT)
rup   a_up  0     1e8
xup   y_up  a_up  VDD VSS  sg13g2_inv_1
cup   y_up  0     LOAD

* input discharged from VDD
idown a_down 0      pwl(0 0 1p CURRENT)
rdown a_down VDD    1e8
xdown y_down a_down VDD VSS  sg13g2_inv_1
cdown y_down 0      LOAD

.control
set num_threads=1
tran 10p STOP
meas tran time_up   when v(a_up)=VDD_VALUE rise=1
meas tran time_down when v(a_down)=0 fall=1
echo omniarc pincap $&time_up $&time_down
.endc
.end
