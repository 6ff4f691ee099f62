* Cells that the netlist reader or the cell analysis must refuse

.subckt bad_model Y A VDD VSS
XN0 Y A VSS VSS nmos_other w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt bad_gate Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y n3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt bad_port Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

* cross-coupled NAND latch
.subckt bad_loop Q QN S_N R_N VDD VSS
XP0 Q S_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Q QN VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Q S_N n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 n1 QN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 QN R_N VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 QN Q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN2 QN R_N n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 n2 Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* PMOS always on against an NMOS on A, so Y fights at A=1
.subckt bad_fight Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y VSS VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

* NMOS always off, so Y is never driven
.subckt bad_float Y A VDD VSS
XN0 Y VSS VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
