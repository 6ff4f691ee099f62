* ------------------------------------------------------------------------------
* energy_bottom.sp  sg13g2_nand2_1 B edge at the bottom at 125 C
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    125
.option  seed=1

vvdd   VDD  0  VDD_VALUE
vvss   VSS  0  0
va     a    0  VDD_VALUE
vb     b    0  pwl(0 LEVEL_BEFORE EDGE_START LEVEL_BEFORE EDGE_END LEVEL_AFTER)
xnand  y    a  b  VDD  VSS  sg13g2_nand2_1
cload  y    0  LOAD

.control
set num_threads=1
tran STEP STOP 0 STEP

* static currents and output levels
meas tran before     find i(vvdd) at=EDGE_START
meas tran after      find i(vvdd) at=LATE
meas tran level_edge find v(y)    at=EDGE_START
meas tran level_end  find v(y)    at=FINISH
meas tran level_late find v(y)    at=LATE

* crossing and supply charge
meas tran half   when v(y)=HALF cross=1
meas tran charge integ i(vvdd) from=EDGE_START to=FINISH
echo omniarc bottom $&charge $&before $&after $&half $&level_edge $&level_end $&level_late
.endc
.end
