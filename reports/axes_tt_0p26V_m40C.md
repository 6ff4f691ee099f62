# Axis study of tt_0p26V_m40C

## 1 Run

This report and config/axes_tt_0p26V_m40C.tcl are written by `omniarc-scan axes --own tt_0p26V_m40C --build /work/scratch/own/build -j 7` at commit d42ffdf with uncommitted changes. The run simulated every timing group of the 8 cells of config/cells.tcl on a dense grid at tt_0p26V_m40C, in ngspice sessions that took 0 s summed over the sessions, not counting sessions served by the cache. The following table gives each studied corner with its slew factor, the seconds of its sessions and the number of vectors that failed confirmation there.

| corner | slew factor | sessions (s) | dropped vectors |
|---|---|---|---|
| tt_0p26V_m40C | 1.602e+05 | 0 | 0 |

## 2 Method

The dense grid of each template kind holds every shipped point of TIMING_DELAY_7x7ds1, the refined points of the first release and the midpoint of every interval between them. Loads are fractions of each pin's rated max_capacitance. At each studied corner the dense slews are multiplied by the corner's slew factor, and each output settles towards its DC level at that corner. Slews in this report are given at a slew factor of 1, as config/axes.tcl holds them.

Starting from the shipped 7 points, the study adds the dense point that most lowers the worst error until bilinear interpolation of every table of every group at tt_0p26V_m40C lies within 0.8 of the bound at every dense point. The axes serve that corner alone. The bound is 5 % of the simulated value or 2 ps, whichever is larger. Where delays are large against 2 ps, as at the low supplies, every entry must meet 5 % of its own value. An axis may hold at most 20 points, and a study that needs more fails and names the group and corner.

The enable kind is studied over the first 2 dense slews, to 0.0381 ns, the least enable range that the confirmation found at the studied corners, because the build cuts the enable tables at that range.

A vector that fails confirmation at a corner outside the kit's is left out of the study at that corner together with its groups, and section 7 lists it. At a kit corner such a failure stops the study.

## 3 Chosen axes

The following table gives the points of each template kind and the worst ratio of error to bound that the chosen axes leave on the dense grid over all studied corners.

| kind | dense grid | chosen | slews (ns) | loads (fraction of rated load) | worst ratio |
|---|---|---|---|---|---|
| combinational | 25 x 29 | 20 x 19 | 0.0186 0.0381 0.0576 0.0771 0.0966 0.11595 0.15465 0.174 0.21285 0.3294 0.4851 0.56295 0.6408 0.9519 1.10745 1.263 1.5741 1.8852 2.1963 2.5074 | 0.00333333 0.0126667 0.022 0.0313333 0.0406667 0.0593333 0.078 0.091 0.104 0.13 0.1515 0.216 0.252 0.324 0.36 0.42 0.54 0.6 1 | 0.676 |
| enable | 2 x 85 | 2 x 8 | 0.0186 0.0381 | 0.00333333 0.0173333 0.078 0.13 0.216 0.36 0.6 1 | 0.289 |

The worst place of the combinational kind is sg13g2_xnor2_1 B->Y combinational at tt_0p26V_m40C fall_transition at slew 0.2517 ns, load fraction 0.05.
The worst place of the enable kind is sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_0p26V_m40C rise_transition at slew 0.0381 ns, load fraction 0.008.

## 4 Corners

The following table gives the worst ratio of each template kind at each studied corner on the chosen axes, with the group and place where it lies.

| corner | kind | worst ratio | group | place |
|---|---|---|---|---|
| tt_0p26V_m40C | combinational | 0.676 | sg13g2_xnor2_1 B->Y combinational | fall_transition at slew 0.2517 ns, load fraction 0.05 |
| tt_0p26V_m40C | enable | 0.289 | sg13g2_ebufn_2 TE_B->Z three_state_enable | rise_transition at slew 0.0381 ns, load fraction 0.008 |

## 5 Steps

The following table gives the points in the order that the study added them, with the worst ratio over all studied corners left after each.

| kind | step | axis | point | worst ratio after |
|---|---|---|---|---|
| combinational | 1 | load | 0.022 | 71.858 |
| combinational | 2 | slew | 1.5741 | 27.436 |
| combinational | 3 | load | 0.0406667 | 26.238 |
| combinational | 4 | slew | 0.0576 | 19.441 |
| combinational | 5 | load | 0.324 | 11.995 |
| combinational | 6 | slew | 2.1963 | 9.843 |
| combinational | 7 | slew | 0.29055 | 6.859 |
| combinational | 8 | load | 0.091 | 4.676 |
| combinational | 9 | load | 0.0126667 | 4.518 |
| combinational | 10 | load | 0.252 | 4.212 |
| combinational | 11 | slew | 0.56295 | 4.162 |
| combinational | 12 | slew | 0.9519 | 3.230 |
| combinational | 13 | slew | 0.0771 | 2.960 |
| combinational | 14 | slew | 0.0381 | 2.960 |
| combinational | 15 | slew | 0.1353 | 2.960 |
| combinational | 16 | load | 0.48 | 2.960 |
| combinational | 17 | load | 0.1515 | 2.960 |
| combinational | 18 | load | 0.0593333 | 2.960 |
| combinational | 19 | slew | 1.8852 | 2.960 |
| combinational | 20 | load | 0.104 | 2.960 |
| combinational | 21 | slew | 0.40725 | 2.960 |
| combinational | 22 | slew | 1.10745 | 2.960 |
| combinational | 23 | slew | 0.11595 | 2.960 |
| combinational | 24 | slew | 0.15465 | 2.960 |
| combinational | 25 | slew | 0.4851 | 2.960 |
| combinational | 26 | slew | 0.79635 | 2.960 |
| combinational | 27 | load | 0.05 | 2.960 |
| combinational | 28 | load | 0.0686667 | 2.960 |
| combinational | 29 | load | 0.117 | 2.960 |
| combinational | 30 | load | 0.1945 | 2.960 |
| combinational | 31 | load | 0.173 | 2.960 |
| combinational | 32 | load | 0.288 | 2.960 |
| combinational | 33 | load | 0.42 | 2.960 |
| combinational | 34 | load | 0.54 | 2.960 |
| combinational | 35 | load | 0.7 | 2.960 |
| combinational | 36 | load | 0.8 | 2.960 |
| combinational | 37 | load | 0.9 | 2.960 |
| combinational | 38 | load | 0.0313333 | 6.370 |
| combinational | 39 | slew | 0.2517 | 0.800 |
| combinational | 40 | slew | 0.21285 | 0.000 |
| enable | 1 | load | 0.0173333 | 0.289 |

The following table gives the points that the study took out again once the target was met, because the points added after them had made them redundant, with the worst ratio left after each.

| kind | axis | point | worst ratio after |
|---|---|---|---|
| combinational | load | 0.7 | 0.176 |
| combinational | load | 0.9 | 0.177 |
| combinational | load | 0.117 | 0.291 |
| combinational | load | 0.05 | 0.354 |
| combinational | load | 0.8 | 0.392 |
| combinational | slew | 0.40725 | 0.434 |
| combinational | load | 0.48 | 0.473 |
| combinational | load | 0.288 | 0.527 |
| combinational | load | 0.173 | 0.530 |
| combinational | load | 0.1945 | 0.528 |
| combinational | slew | 0.1353 | 0.541 |
| combinational | slew | 0.79635 | 0.620 |
| combinational | slew | 0.29055 | 0.656 |
| combinational | load | 0.0686667 | 0.666 |
| combinational | slew | 0.2517 | 0.676 |

## 6 Groups

The following table gives the worst ratio of each timing group at each studied corner on the chosen axes.

| corner | kind | group | worst ratio | place |
|---|---|---|---|---|
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.337 | rise_transition at slew 0.4073 ns, load fraction 0.173 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 A2->Y combinational | 0.339 | rise_transition at slew 0.4073 ns, load fraction 0.173 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.439 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.344 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.342 | fall_transition at slew 0.2517 ns, load fraction 0.06867 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational | 0.342 | fall_transition at slew 0.2517 ns, load fraction 0.06867 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.266 | rise_transition at slew 0.1353 ns, load fraction 0.01267 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 B->Y combinational | 0.588 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 C->Y combinational | 0.580 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_buf_8 A->X combinational | 0.396 | rise_transition at slew 0.1353 ns, load fraction 0.01267 |
| tt_0p26V_m40C | combinational | sg13g2_inv_1 A->Y combinational | 0.591 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_nand2_1 A->Y combinational | 0.591 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_nand2_1 B->Y combinational | 0.585 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.344 | fall_transition at slew 0.2517 ns, load fraction 0.022 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.381 | rise_transition at slew 0.2517 ns, load fraction 0.05 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.524 | cell_rise at slew 0.0186 ns, load fraction 0.1945 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.340 | rise_transition at slew 0.7964 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.319 | rise_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational | 0.676 | fall_transition at slew 0.2517 ns, load fraction 0.05 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.229 | rise_transition at slew 0.2517 ns, load fraction 0.06867 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.320 | rise_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A0->X combinational | 0.320 | rise_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.231 | rise_transition at slew 0.2517 ns, load fraction 0.05 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.313 | rise_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A1->X combinational | 0.313 | rise_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.628 | rise_transition at slew 0.2517 ns, load fraction 0.022 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.155 | cell_rise at slew 0.7964 ns, load fraction 0.05 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 S->X combinational | 0.628 | rise_transition at slew 0.2517 ns, load fraction 0.022 |
| tt_0p26V_m40C | combinational | sg13g2_ebufn_2 A->Z combinational | 0.427 | rise_transition at slew 0.1353 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.666 | cell_fall at slew 0.4073 ns, load fraction 0.06867 |
| tt_0p26V_m40C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.289 | rise_transition at slew 0.0381 ns, load fraction 0.008 |

## 7 Dropped vectors

No vector failed confirmation at any studied corner, so every group of every corner is in the study.

## 8 Watched places

The table gives each watched place at tt_0p26V_m40C with its ratio on the chosen axes, at the nearest point of the grid of section 9.

| group | table | slew (ns) | load (pF) | between slew (ns) | between load (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y | cell_rise | 326928 | 0.0024 | 326928 | 0.0024 | 2.659 |

## 9 Between the chosen points

The study then simulated the midpoint of every interval of the chosen axes, on both axes and at every studied corner, in sessions that took 7669 s summed over the sessions, not counting sessions served by the cache. The choice never saw these points. The following table gives the worst ratio of each kind there, interpolated from the chosen points of the same sessions.

| kind | grid | worst ratio | place |
|---|---|---|---|
| combinational | 39 x 37 | 14.802 | sg13g2_inv_1 A->Y combinational at tt_0p26V_m40C cell_rise at slew 2.507 ns, load fraction 0.008 |
| enable | 3 x 15 | 0.896 | sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_0p26V_m40C rise_transition at slew 0.02835 ns, load fraction 0.003333 |

The following table gives the groups that lie beyond 0.8 of the bound there.

| corner | kind | group | worst ratio | place |
|---|---|---|---|---|
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.805 | cell_rise at slew 2.507 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 1.995 | cell_rise at slew 2.507 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 1.904 | cell_rise at slew 2.507 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 1.008 | rise_transition at slew 0.02835 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational | 1.381 | rise_transition at slew 0.02835 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 B->Y combinational | 1.255 | rise_transition at slew 0.02835 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 C->Y combinational | 1.208 | rise_transition at slew 0.02835 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_inv_1 A->Y combinational | 14.802 | cell_rise at slew 2.507 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_nand2_1 A->Y combinational | 2.452 | cell_rise at slew 2.507 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_nand2_1 B->Y combinational | 1.192 | rise_transition at slew 0.02835 ns, load fraction 0.008 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.953 | rise_transition at slew 0.06735 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.900 | rise_transition at slew 0.02835 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational | 1.329 | rise_transition at slew 0.04785 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 9.240 | cell_fall at slew 0.1934 ns, load fraction 0.02667 |
| tt_0p26V_m40C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.896 | rise_transition at slew 0.02835 ns, load fraction 0.003333 |
