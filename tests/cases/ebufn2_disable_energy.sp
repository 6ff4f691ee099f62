* ------------------------------------------------------------------------------
* ebufn2_disable_energy.sp  One disabling edge of sg13g2_ebufn_2 from the enabled state
* ------------------------------------------------------------------------------
.lib     cornerMOSlv.lib mos_tt
.include NETLIST
.temp    TEMP
.option  seed=1

* The operating point is the enabled state with Z driven to the data's rail
* and every node settled. TE_B rises once, and Z is then left floating on
* its load, with no pull and no source.
vvdd     VDD     0      VDD_VALUE
vvss     VSS     0      0
venable  enable  0      pwl(0 0 EDGE_START 0 EDGE_END VDD_VALUE)
vdata    data    0      DATA_LEVEL
xbuf     z       data   enable  VDD  VSS  sg13g2_ebufn_2
cload    z       0      LOAD

.control
set num_threads=1
tran STEP STOP 0 STEP

* supply charge and static currents
meas tran charge      integ i(vvdd) from=EDGE_START to=FINISH
meas tran before      find i(vvdd) at=EDGE_START
meas tran after       find i(vvdd) at=FINISH
meas tran level_start find v(z) at=EDGE_START
meas tran level       find v(z) at=FINISH
echo omniarc disable $&charge $&before $&after $&level_start $&level
.endc
.end
