* ------------------------------------------------------------------------------
* drift_ebufn2.sp  Floating Z of sg13g2_ebufn_2 released from its rail
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

vvdd    VDD     0  VDD_VALUE
vvss    VSS     0  0
vdata   data    0  DATA
venable enable  0  VDD_VALUE
xcell   z  data  enable  VDD VSS  sg13g2_ebufn_2
cz      z  0  LOAD

* A conductance of 1 S ties Z to RAIL until RELEASE and is then gone, so the
* operating point holds Z on its rail with the driver off and every inner
* node settled.
bhold   z  0  i = (v(z) - RAIL) * (time < RELEASE ? 1 : 0)

.control
set num_threads=1
tran STEP STOP 0 STEP
meas tran first  find v(z) at=FIRST
meas tran second find v(z) at=SECOND
echo omniarc drift $&first $&second
.endc
.end
