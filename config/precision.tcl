# ------------------------------------------------------------------------------
# precision.tcl  Reference points of the measurement precision check
# ------------------------------------------------------------------------------

# Each point is {corner cell kind input output selector slew load}, as
# omniarc::precision::load_points reads it. i5 and j0 name the sixth slew
# and the first load of the corner's axes for the unit's template kind, and
# bottom:-40 is the grid's lowest supply at -40 C.
set points {
    {tt_1p20V_25C   sg13g2_mux2_1    data    A0    X  {A1 0 S 0}         i5  j0}
    {tt_1p20V_25C   sg13g2_mux2_1    data    A0    X  {A1 0 S 0}         i6  j1}
    {ss_1p08V_125C  sg13g2_mux2_1    data    A0    X  {A1 0 S 0}         i5  j1}
    {tt_1p20V_25C   sg13g2_inv_1     data    A     Y  {}                 i5  j8}
    {tt_1p20V_25C   sg13g2_nand2_1   data    B     Y  {A 1}              i2  j3}
    {tt_1p20V_25C   sg13g2_ebufn_2   data    A     Z  {TE_B 0}           i6  j3}
    {tt_1p20V_25C   sg13g2_ebufn_2   enable  TE_B  Z  {}                 i0  j0}
    {tt_1p20V_25C   sg13g2_ebufn_2   disable TE_B  Z  rise               i1  j2}
    {tt_1p50V_25C   sg13g2_a21oi_1   data    B1    Y  {A1 0 A2 1}        i8  j0}
    {tt_1p50V_25C   sg13g2_ebufn_2   enable  TE_B  Z  {}                 i7  j1}
    {ss_1p08V_125C  sg13g2_ebufn_2   disable TE_B  Z  fall               i2  j4}
    {ff_1p32V_m40C  sg13g2_buf_8     data    A     X  {}                 i0  j2}
    {ff_1p32V_m40C  sg13g2_ebufn_2   enable  TE_B  Z  {}                 i3  j0}
    {tt_1p20V_m40C  sg13g2_nand3b_1  data    A_N   Y  {B 1 C 1}          i5  j2}
    {tt_1p20V_125C  sg13g2_xnor2_1   data    A     Y  {B 0}              i8  j4}
    {bottom:-40     sg13g2_a21oi_1   data    B1    Y  {A1 0 A2 0}        i16 j0}
    {bottom:-40     sg13g2_inv_1     data    A     Y  {}                 i15 j0}
    {bottom:-40     sg13g2_mux2_1    data    A0    X  {A1 0 S 0}         i0  j3}
    {bottom:-40     sg13g2_xnor2_1   data    A     Y  {B 0}              i15 j5}
    {bottom:-40     sg13g2_ebufn_2   enable  TE_B  Z  {}                 i2  j2}
    {bottom:-40     sg13g2_ebufn_2   disable TE_B  Z  rise               i6  j4}
}
