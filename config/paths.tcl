# ------------------------------------------------------------------------------
# paths.tcl  Short timed paths and the seven-stage path
# ------------------------------------------------------------------------------

# Input edge: a straight ramp of this 20 % to 80 % time at port in. Where the
# corner's library starts its slew axis higher, the ramp takes its first
# slew instead, so that OpenSTA never extrapolates below the tables.
set input_slew 0.1

# Bounds of OpenSTA against ngspice on either edge. The seven-stage path
# holds the specification's 10 %. The short paths are the class of three-cell
# paths whose nets drive gate inputs alone, and they take the one wider
# figure that the method states with its measured reason; the specification
# allows at most twice its bound.
set short_bound       0.15
set seven_stage_bound 0.10

# Short paths run from port in through sg13g2_inv_1 into the path pin of
# the cell under test. Its output drives short_fanout sg13g2_inv_1, whose
# outputs are the ports o0, o1 and on, each loaded with short_load pF. The
# path is timed to o0. Every other input of the cell is a port held at the
# value given.
set short_fanout 4
set short_load   0.005

#   cell             path pin  held inputs
set short_paths {
    {sg13g2_inv_1    A         {}}
    {sg13g2_buf_8    A         {}}
    {sg13g2_nand2_1  A         {B 1}}
    {sg13g2_nand2_1  B         {A 1}}
    {sg13g2_nand3b_1 A_N       {B 1 C 1}}
    {sg13g2_nand3b_1 C         {A_N 0 B 1}}
    {sg13g2_a21oi_1  A1        {A2 1 B1 0}}
    {sg13g2_a21oi_1  B1        {A1 0 A2 1}}
    {sg13g2_xnor2_1  B         {A 1}}
    {sg13g2_mux2_1   S         {A0 1 A1 0}}
}

# The seven-stage path runs from port in through these stages to port out,
# loaded with seven_stage_load pF. Each net between two stages also drives
# seven_stage_taps sg13g2_inv_1 whose outputs go nowhere else.
set seven_stage_taps 3
set seven_stage_load 0.02

#   cell             path pin  held inputs
set seven_stage {
    {sg13g2_inv_1    A         {}}
    {sg13g2_nand2_1  A         {B 1}}
    {sg13g2_nand3b_1 C         {A_N 0 B 1}}
    {sg13g2_xnor2_1  B         {A 1}}
    {sg13g2_a21oi_1  B1        {A1 0 A2 0}}
    {sg13g2_mux2_1   S         {A0 1 A1 0}}
    {sg13g2_buf_8    A         {}}
}
