# Axis study

## 1 Run

This report and config/axes.tcl are written by `omniarc-scan axes --corners tt_1p20V_25C,tt_1p50V_25C --build /work/scratch/exp2/study3 -j 7` at commit df459eb. The run simulated every timing group of the 8 cells of config/cells.tcl on a dense grid at tt_1p20V_25C and tt_1p50V_25C, in ngspice sessions that took 0 s summed over the sessions, not counting sessions served by the cache. The following table gives each studied corner with its slew factor, the seconds of its sessions and the number of vectors that failed confirmation there.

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
| combinational | 25 x 29 | 9 x 11 | 0.0186 0.0381 0.0966 0.174 0.3294 0.6408 1.263 1.5741 2.5074 | 0.00333333 0.0126667 0.022 0.0406667 0.05 0.078 0.13 0.216 0.36 0.6 1 | 0.784 |
| enable | 33 x 85 | 19 x 18 | 0.0186 0.0381 0.0966 0.174 0.3294 0.4851 0.6408 0.718575 0.9519 1.02968 1.263 1.41855 1.5741 1.72965 1.8852 2.04075 2.1963 2.35185 2.5074 | 0.00333333 0.0045 0.00683333 0.00916667 0.0126667 0.0173333 0.0243333 0.0336667 0.0453333 0.0581667 0.0605 0.078 0.091 0.13 0.216 0.36 0.6 1 | 0.789 |

The worst place of the combinational kind is sg13g2_xnor2_1 B->Y combinational at tt_1p20V_25C fall_transition at slew 0.1353 ns, load fraction 0.003333.
The worst place of the enable kind is sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_1p50V_25C cell_rise at slew 0.2517 ns, load fraction 0.005667.

## 4 Corners

The following table gives the worst ratio of each template kind at each studied corner on the chosen axes, with the group and place where it lies.

| corner | kind | worst ratio | group | place |
|---|---|---|---|---|
| tt_1p20V_25C | combinational | 0.784 | sg13g2_xnor2_1 B->Y combinational | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | enable | 0.587 | sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise at slew 2.507 ns, load fraction 0.015 |
| tt_1p50V_25C | combinational | 0.746 | sg13g2_xnor2_1 B->Y combinational | fall_transition at slew 0.1353 ns, load fraction 0.05933 |
| tt_1p50V_25C | enable | 0.789 | sg13g2_ebufn_2 TE_B->Z three_state_enable | cell_rise at slew 0.2517 ns, load fraction 0.005667 |

## 5 Steps

The following table gives the points in the order that the study added them, with the worst ratio over all studied corners left after each.

| kind | step | axis | point | worst ratio after |
|---|---|---|---|---|
| combinational | 1 | load | 0.022 | 2.014 |
| combinational | 2 | load | 0.0126667 | 1.733 |
| combinational | 3 | slew | 0.0576 | 1.555 |
| combinational | 4 | load | 0.0406667 | 0.914 |
| combinational | 5 | slew | 1.5741 | 0.908 |
| combinational | 6 | load | 0.05 | 0.801 |
| combinational | 7 | slew | 0.0381 | 0.784 |
| enable | 1 | load | 0.0243333 | 16.248 |
| enable | 2 | slew | 2.04075 | 14.097 |
| enable | 3 | load | 0.0115 | 13.358 |
| enable | 4 | load | 0.0453333 | 4.682 |
| enable | 5 | slew | 1.5741 | 4.053 |
| enable | 6 | slew | 0.9519 | 3.840 |
| enable | 7 | slew | 2.1963 | 3.566 |
| enable | 8 | load | 0.0581667 | 3.560 |
| enable | 9 | load | 0.00683333 | 3.334 |
| enable | 10 | load | 0.0336667 | 2.989 |
| enable | 11 | load | 0.0173333 | 1.605 |
| enable | 12 | slew | 0.4851 | 1.386 |
| enable | 13 | slew | 1.8852 | 1.163 |
| enable | 14 | load | 0.00916667 | 1.127 |
| enable | 15 | slew | 0.0381 | 1.094 |
| enable | 16 | slew | 0.718575 | 1.081 |
| enable | 17 | slew | 2.35185 | 1.031 |
| enable | 18 | load | 0.0605 | 0.992 |
| enable | 19 | load | 0.0266667 | 0.975 |
| enable | 20 | slew | 1.72965 | 0.929 |
| enable | 21 | slew | 1.02968 | 0.904 |
| enable | 22 | load | 0.0045 | 0.882 |
| enable | 23 | load | 0.0126667 | 0.851 |
| enable | 24 | slew | 1.41855 | 0.803 |
| enable | 25 | load | 0.091 | 0.789 |

The following table gives the points that the study took out again once the target was met, because the points added after them had made them redundant, with the worst ratio left after each.

| kind | axis | point | worst ratio after |
|---|---|---|---|
| combinational | slew | 0.0576 | 0.784 |
| enable | load | 0.0115 | 0.789 |
| enable | load | 0.0266667 | 0.789 |

## 6 Groups

The following table gives the worst ratio of each timing group at each studied corner on the chosen axes.

| corner | kind | group | worst ratio | place |
|---|---|---|---|---|
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.626 | fall_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 A2->Y combinational | 0.567 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.772 | fall_transition at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.772 | fall_transition at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.758 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational | 0.758 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.287 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_nand3b_1 B->Y combinational | 0.614 | rise_transition at slew 0.0576 ns, load fraction 0.022 |
| tt_1p20V_25C | combinational | sg13g2_nand3b_1 C->Y combinational | 0.629 | rise_transition at slew 0.0576 ns, load fraction 0.01267 |
| tt_1p20V_25C | combinational | sg13g2_buf_8 A->X combinational | 0.334 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_inv_1 A->Y combinational | 0.762 | fall_transition at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_nand2_1 A->Y combinational | 0.678 | rise_transition at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_nand2_1 B->Y combinational | 0.629 | rise_transition at slew 0.0576 ns, load fraction 0.022 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.599 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.290 | cell_fall at slew 0.9519 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.599 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.742 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.290 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_xnor2_1 B->Y combinational | 0.784 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.374 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.335 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A0->X combinational | 0.374 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.377 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.335 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 A1->X combinational | 0.377 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.293 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.228 | cell_rise at slew 0.9519 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_mux2_1 S->X combinational | 0.245 | rise_transition at slew 0.9519 ns, load fraction 0.003333 |
| tt_1p20V_25C | combinational | sg13g2_ebufn_2 A->Z combinational | 0.471 | cell_fall at slew 0.0186 ns, load fraction 0.54 |
| tt_1p20V_25C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.531 | cell_fall at slew 0.4073 ns, load fraction 0.003333 |
| tt_1p20V_25C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.587 | cell_rise at slew 2.507 ns, load fraction 0.015 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.513 | fall_transition at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 A2->Y combinational | 0.412 | cell_rise at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.612 | fall_transition at slew 0.0576 ns, load fraction 0.05933 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.647 | rise_transition at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.596 | cell_fall at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_a21oi_1 B1->Y combinational | 0.596 | cell_fall at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.395 | cell_rise at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_nand3b_1 B->Y combinational | 0.588 | cell_rise at slew 0.0576 ns, load fraction 0.01267 |
| tt_1p50V_25C | combinational | sg13g2_nand3b_1 C->Y combinational | 0.542 | cell_rise at slew 0.0576 ns, load fraction 0.01267 |
| tt_1p50V_25C | combinational | sg13g2_buf_8 A->X combinational | 0.441 | cell_rise at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_inv_1 A->Y combinational | 0.640 | cell_fall at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand2_1 A->Y combinational | 0.585 | fall_transition at slew 0.0576 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_nand2_1 B->Y combinational | 0.552 | cell_rise at slew 0.0576 ns, load fraction 0.01267 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.392 | fall_transition at slew 0.0576 ns, load fraction 0.022 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.309 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.392 | fall_transition at slew 0.0576 ns, load fraction 0.022 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.518 | cell_rise at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.292 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_xnor2_1 B->Y combinational | 0.746 | fall_transition at slew 0.1353 ns, load fraction 0.05933 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.352 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.355 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A0->X combinational | 0.352 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.352 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.354 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 A1->X combinational | 0.352 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.310 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.217 | cell_rise at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_mux2_1 S->X combinational | 0.238 | cell_fall at slew 0.9519 ns, load fraction 0.03133 |
| tt_1p50V_25C | combinational | sg13g2_ebufn_2 A->Z combinational | 0.348 | cell_rise at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.296 | cell_fall at slew 0.0576 ns, load fraction 0.003333 |
| tt_1p50V_25C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.789 | cell_rise at slew 0.2517 ns, load fraction 0.005667 |

## 7 Dropped vectors

No vector failed confirmation at any studied corner, so every group of every corner is in the study.

## 8 Watched places

At tt_1p20V_25C the first release's uniform axes were found 1.07 times the bound off at the place below. The table gives its ratio on the chosen axes, at the dense point nearest to it.

| group | table | slew (ns) | load (pF) | dense slew (ns) | dense load (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y | cell_rise | 0.407 | 0.0038 | 0.40725 | 0.0038 | 0.273 |
