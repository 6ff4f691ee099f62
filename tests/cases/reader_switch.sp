* Switch-level cases with X and Z values
*   Y1  fights at A=1 (PMOS gate tied to VSS)
*   Y2  inverter on Y1, its gate X at A=1
*   Y3  NMOS only, Z at A=0
*   Y4  PMOS only on Y1, Z at A=0 and possibly high at A=1

.subckt switch_cases Y1 Y2 Y3 Y4 A VDD VSS
XN0 Y1 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y1 VSS VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Y2 Y1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Y2 Y1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN2 Y3 A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 Y4 Y1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
