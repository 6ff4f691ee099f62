# Axis study

## 1 Run

This report and config/axes.tcl are written by `omniarc-scan axes --corners tt_1p20V_25C,tt_1p50V_25C --build /work/scratch/wt_axes/build -j 7` at commit c7ff2e4. The run simulated every timing group of the 8 cells of config/cells.tcl on a dense grid at tt_1p20V_25C and tt_1p50V_25C, in ngspice sessions that took 0 s summed over the sessions, not counting sessions served by the cache. The following table gives each studied corner with its slew factor, the seconds of its sessions and the number of vectors that failed confirmation there.

| corner | slew factor | sessions (s) | dropped vectors |
|---|---|---|---|
| tt_1p20V_25C | 1 | 0 | 0 |
| tt_1p50V_25C | 1 | 0 | 0 |

## 2 Method

The dense grid of each template kind holds every shipped point of TIMING_DELAY_7x7ds1, the refined points of the first release and the midpoint of every interval between them. Loads are fractions of each pin's rated max_capacitance. At each studied corner the dense slews are multiplied by the corner's slew factor, and each output settles towards its DC level at that corner. Slews in this report are given at a slew factor of 1, as config/axes.tcl holds them.

Starting from the shipped 7 points, the study adds the dense point that most lowers the worst error until bilinear interpolation of every table of every group at every studied corner lies within 0.8 of the bound at every dense point. One pair of axes thus serves every corner alike. The bound is 5 % of the simulated value or 2 ps, whichever is larger. Where delays are large against 2 ps, as at the low supplies, every entry must meet 5 % of its own value. An axis may hold at most 20 points, and a study that needs more fails and names the group and corner.

A vector that fails confirmation at a corner outside the kit's is left out of the study at that corner together with its groups, and section 7 lists it. At a kit corner such a failure stops the study.

## 3 Chosen axes

The following table gives the points of each template kind and the worst ratio of error to bound that the chosen axes leave on the dense grid over all studied corners.

| kind | dense grid | chosen | slews (ns) | loads (fraction of rated load) | worst ratio |
|---|---|---|---|---|---|
| combinational | 25 x 29 | 9 x 10 | 0.0186 0.0576 0.0966 0.174 0.3294 0.6408 1.263 1.5741 2.5074 | 0.00333333 0.0126667 0.022 0.05 0.078 0.13 0.216 0.36 0.6 1 | 0.791 |
| enable | 33 x 85 | 18 x 20 | 0.0186 0.0381 0.0966 0.174 0.3294 0.4851 0.6408 0.718575 0.9519 1.02968 1.263 1.41855 1.5741 1.8852 2.04075 2.1963 2.35185 2.5074 | 0.00333333 0.0045 0.00683333 0.00916667 0.0126667 0.0173333 0.0243333 0.0266667 0.0336667 0.036 0.0453333 0.0581667 0.0605 0.078 0.091 0.13 0.216 0.36 0.6 1 | 0.788 |

The worst place of the combinational kind is sg13g2_a21oi_1 B1->Y combinational when !A1&A2 at tt_1p20V_25C rise_transition at slew 0.0381 ns, load fraction 0.003333.
The worst place of the enable kind is sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_1p50V_25C cell_rise at slew 0.2517 ns, load fraction 0.005667.

## 4 Corners

The following table gives the worst ratio of each template kind at each studied corner on the chosen axes, with the group and place where it lies.

| corner | kind | worst ratio | group | place |
|---|---|---|---|---|
| tt_1p20V_25C | combinational | 0.791 | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | enable | 0.565 | sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise at slew 1.73 ns, load fraction 0.005667 |
| tt_1p50V_25C | combinational | 0.788 | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | enable | 0.788 | sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise at slew 0.2517 ns, load fraction 0.005667 |

## 5 Steps

The following table gives the points in the order that the study added them, with the worst ratio over all studied corners left after each.

| kind | step | axis | point | worst ratio after |
|---|---|---|---|---|
| combinational | 1 | load | 0.022 | 1.976 |
| combinational | 2 | load | 0.0126667 | 1.734 |
| combinational | 3 | slew | 0.0576 | 1.536 |
| combinational | 4 | load | 0.0406667 | 0.915 |
| combinational | 5 | slew | 1.5741 | 0.888 |
| combinational | 6 | load | 0.05 | 0.791 |
| enable | 1 | load | 0.0243333 | 16.248 |
| enable | 2 | slew | 1.8852 | 14.112 |
| enable | 3 | load | 0.0115 | 13.617 |
| enable | 4 | load | 0.0453333 | 4.211 |
| enable | 5 | slew | 2.1963 | 4.046 |
| enable | 6 | slew | 0.9519 | 3.896 |
| enable | 7 | slew | 1.5741 | 3.570 |
| enable | 8 | load | 0.0581667 | 3.463 |
| enable | 9 | load | 0.00683333 | 2.940 |
| enable | 10 | load | 0.0173333 | 2.863 |
| enable | 11 | load | 0.0336667 | 1.604 |
| enable | 12 | slew | 0.4851 | 1.126 |
| enable | 13 | slew | 0.0381 | 1.111 |
| enable | 14 | load | 0.00916667 | 1.090 |
| enable | 15 | slew | 0.718575 | 1.038 |
| enable | 16 | slew | 2.35185 | 1.018 |
| enable | 17 | load | 0.0605 | 1.001 |
| enable | 18 | load | 0.0266667 | 1.000 |
| enable | 19 | load | 0.036 | 0.933 |
| enable | 20 | slew | 1.02968 | 0.910 |
| enable | 21 | load | 0.0045 | 0.886 |
| enable | 22 | load | 0.0126667 | 0.883 |
| enable | 23 | slew | 2.04075 | 0.815 |
| enable | 24 | slew | 1.41855 | 0.801 |
| enable | 25 | load | 0.091 | 0.788 |

The following table gives the points that the study took out again once the target was met, because the points added after them had made them redundant, with the worst ratio left after each.

| kind | axis | point | worst ratio after |
|---|---|---|---|
| combinational | load | 0.0406667 | 0.791 |
| enable | load | 0.0115 | 0.788 |

## 6 Groups

The following table gives the worst ratio of each timing group at each studied corner on the chosen axes.

| corner | kind | group | worst ratio | place |
|---|---|---|---|---|
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.530 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 A2->Y combinational | 0.466 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.705 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.791 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.669 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational | 0.669 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.310 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_nand3b_1 B->Y combinational | 0.623 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_nand3b_1 C->Y combinational | 0.608 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_buf_8 A->X combinational | 0.375 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_inv_1 A->Y combinational | 0.687 | cell_rise at slew 0.4851 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_nand2_1 A->Y combinational | 0.684 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_nand2_1 B->Y combinational | 0.602 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.474 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.299 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.556 | cell_rise at slew 0.0966 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.552 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.319 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 B->Y combinational | 0.785 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.377 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.383 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A0->X combinational | 0.377 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.381 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.383 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A1->X combinational | 0.381 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.322 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.228 | cell_rise at slew 0.9519 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 S->X combinational | 0.272 | cell_rise at slew 0.9519 ns, load fraction 0.04067 |
| tt_1p20V_25C | combinational | sg13g2_ebufn_2 A->Z combinational | 0.478 | cell_fall at slew 0.0186 ns, load fraction 0.54 |
| tt_1p20V_25C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.532 | cell_fall at slew 0.4073 ns, load fraction 0.003333 |
| tt_1p20V_25C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.565 | cell_rise at slew 1.73 ns, load fraction 0.005667 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.554 | fall_transition at slew 0.0381 ns, load fraction 0.01267 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 A2->Y combinational | 0.472 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.689 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.788 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.691 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational | 0.646 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.336 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand3b_1 B->Y combinational | 0.594 | rise_transition at slew 0.0381 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand3b_1 C->Y combinational | 0.557 | rise_transition at slew 0.0381 ns, load fraction 0.022 |
| tt_1p50V_25C | combinational | sg13g2_buf_8 A->X combinational | 0.370 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_inv_1 A->Y combinational | 0.689 | rise_transition at slew 0.0381 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand2_1 A->Y combinational | 0.689 | rise_transition at slew 0.0381 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand2_1 B->Y combinational | 0.660 | rise_transition at slew 0.0381 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.498 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.346 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.498 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.640 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.326 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 B->Y combinational | 0.748 | fall_transition at slew 0.1353 ns, load fraction 0.05933 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.392 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.401 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A0->X combinational | 0.392 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.391 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.400 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A1->X combinational | 0.391 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.349 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.211 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 S->X combinational | 0.268 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_ebufn_2 A->Z combinational | 0.314 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.365 | cell_fall at slew 0.0381 ns, load fraction 0.003333 |
| tt_1p50V_25C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.788 | cell_rise at slew 0.2517 ns, load fraction 0.005667 |

## 7 Dropped vectors

No vector failed confirmation at any studied corner, so every group of every corner is in the study.

## 8 Watched places

At tt_1p20V_25C the first release's uniform axes were found 1.07 times the bound off at the place below. The table gives its ratio on the chosen axes, at the dense point nearest to it.

| group | table | slew (ns) | load (pF) | dense slew (ns) | dense load (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y | cell_rise | 0.407 | 0.0038 | 0.40725 | 0.0038 | 0.281 |
