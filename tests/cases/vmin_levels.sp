* ------------------------------------------------------------------------------
* vmin_levels.sp  Low output of sg13g2_nand3b_1 at degraded input levels
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* A_N sits at the low level and B and C at the high level, so Y is driven
* to 0 V.
vvdd  VDD  0  VDD_VALUE
vvss  VSS  0  0
va_n  A_N  0  LOW_LEVEL
vb    B    0  HIGH_LEVEL
vc    C    0  HIGH_LEVEL
xdut  Y  A_N  B  C  VDD  VSS  sg13g2_nand3b_1

.control
set num_threads=1
op
let level = v(Y)
echo omniarc level $&level
.endc
.end
