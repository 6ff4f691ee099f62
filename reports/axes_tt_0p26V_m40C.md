# Axis study of tt_0p26V_m40C

## 1 Run

This report and config/axes_tt_0p26V_m40C.tcl are written by `omniarc-scan axes --own tt_0p26V_m40C --build /work/scratch/study/own/build -j 7` at commit f97b0c0. The run simulated every timing group of the 8 cells of config/cells.tcl on a dense grid at tt_0p26V_m40C, in ngspice sessions that took 0 s summed over the sessions, not counting sessions served by the cache. The following table gives each studied corner with its slew factor, the seconds of its sessions and the number of vectors that failed confirmation there.

| corner | slew factor | sessions (s) | dropped vectors |
|---|---|---|---|
| tt_0p26V_m40C | 1.602e+05 | 0 | 0 |

## 2 Method

The dense grid of each template kind holds every shipped point of TIMING_DELAY_7x7ds1, the refined points of the first release and the midpoint of every interval between them. Loads are fractions of each pin's rated max_capacitance. At each studied corner the dense slews are multiplied by the corner's slew factor, and each output settles towards its DC level at that corner. Slews in this report are given at a slew factor of 1, as config/axes.tcl holds them.

Starting from the shipped 7 points, the study adds the dense point that most lowers the worst error until bilinear interpolation of every table of every group at tt_0p26V_m40C lies within 0.8 of the bound at every dense point. The axes serve that corner alone. The bound is 5 % of the simulated value or 2 ps, whichever is larger. Where delays are large against 2 ps, as at the low supplies, every entry must meet 5 % of its own value. An axis may hold at most 20 points, and a study that needs more fails and names the group and corner.

The enable kind is studied over the first 3 dense slews, to 0.0381 ns, the least enable range that the confirmation found at the studied corners, because the build cuts the enable tables at that range.

A vector that fails confirmation at a corner outside the kit's is left out of the study at that corner together with its groups, and section 7 lists it. At a kit corner such a failure stops the study.

The study then simulates the midpoint of every interval of the chosen axes. Where a group lies beyond 0.8 of the bound there, the slew and load of its worst midpoint join the dense grid, which is simulated again, and the study chooses anew from the shipped 7 points. It does so at most 2 times, and section 10 gives each round. A group that config/omitted.tcl leaves out of the library at a studied corner, or whose input it bounds by a slew range there, does not steer the choice or the rounds, and section 9 gives its ratio between the chosen points.

## 3 Chosen axes

The following table gives the points of each template kind and the worst ratio of error to bound that the chosen axes leave on the dense grid over all studied corners.

| kind | dense grid | chosen | slews (ns) | loads (fraction of rated load) | worst ratio |
|---|---|---|---|---|---|
| combinational | 28 x 30 | 17 x 12 | 0.0186 0.02835 0.0381 0.04785 0.0576 0.06735 0.0966 0.1353 0.174 0.21285 0.3294 0.40725 0.6408 0.79635 1.263 1.8852 2.5074 | 0.00333333 0.008 0.0126667 0.022 0.0406667 0.078 0.13 0.1515 0.216 0.36 0.6 1 | 0.751 |
| enable | 3 x 85 | 3 x 8 | 0.0186 0.02835 0.0381 | 0.00333333 0.00916667 0.078 0.13 0.216 0.36 0.6 1 | 0.701 |

The worst place of the combinational kind is sg13g2_xnor2_1 B->Y combinational at tt_0p26V_m40C fall_transition at slew 0.1159 ns, load fraction 0.003333.
The worst place of the enable kind is sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_0p26V_m40C rise_transition at slew 0.0381 ns, load fraction 0.022.

## 4 Corners

The following table gives the worst ratio of each template kind at each studied corner on the chosen axes, with the group and place where it lies.

| corner | kind | worst ratio | group | place |
|---|---|---|---|---|
| tt_0p26V_m40C | combinational | 0.751 | sg13g2_xnor2_1 B->Y combinational | fall_transition at slew 0.1159 ns, load fraction 0.003333 |
| tt_0p26V_m40C | enable | 0.701 | sg13g2_ebufn_2 TE_B->Z three_state_enable | rise_transition at slew 0.0381 ns, load fraction 0.022 |

## 5 Steps

The following table gives the points in the order that the last choice added them, with the worst ratio over all studied corners left after each.

| kind | step | axis | point | worst ratio after |
|---|---|---|---|---|
| combinational | 1 | load | 0.022 | 6.123 |
| combinational | 2 | slew | 0.04785 | 2.846 |
| combinational | 3 | load | 0.0126667 | 2.740 |
| combinational | 4 | slew | 0.06735 | 1.964 |
| combinational | 5 | slew | 1.8852 | 1.927 |
| combinational | 6 | slew | 0.02835 | 1.821 |
| combinational | 7 | slew | 0.1353 | 1.607 |
| combinational | 8 | load | 0.0406667 | 1.435 |
| combinational | 9 | slew | 0.21285 | 1.072 |
| combinational | 10 | slew | 0.79635 | 1.015 |
| combinational | 11 | load | 0.008 | 0.979 |
| combinational | 12 | slew | 0.40725 | 0.857 |
| combinational | 13 | slew | 0.0381 | 0.805 |
| combinational | 14 | slew | 0.0576 | 0.801 |
| combinational | 15 | load | 0.1515 | 0.751 |
| enable | 1 | load | 0.00916667 | 0.896 |
| enable | 2 | slew | 0.02835 | 0.701 |

## 6 Groups

The following table gives the worst ratio of each timing group at each studied corner on the chosen axes.

| corner | kind | group | worst ratio | place |
|---|---|---|---|---|
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 A1->Y combinational | 0.533 | cell_rise at slew 1.574 ns, load fraction 0.05933 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 A2->Y combinational | 0.518 | rise_transition at slew 0.9519 ns, load fraction 0.48 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.553 | rise_transition at slew 0.1159 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 B->Y combinational | 0.671 | rise_transition at slew 0.9519 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_nand3b_1 C->Y combinational | 0.662 | rise_transition at slew 0.9519 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_buf_8 A->X combinational | 0.686 | rise_transition at slew 0.1159 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_nand2_1 B->Y combinational | 0.657 | rise_transition at slew 0.9519 ns, load fraction 0.8 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.528 | rise_transition at slew 0.9519 ns, load fraction 0.48 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.427 | rise_transition at slew 0.2517 ns, load fraction 0.05 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 A->Y combinational | 0.528 | rise_transition at slew 0.9519 ns, load fraction 0.48 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.526 | cell_rise at slew 1.574 ns, load fraction 0.05933 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.339 | cell_fall at slew 0.0186 ns, load fraction 0.06867 |
| tt_0p26V_m40C | combinational | sg13g2_xnor2_1 B->Y combinational | 0.751 | fall_transition at slew 0.1159 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.343 | rise_transition at slew 0.1547 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.433 | rise_transition at slew 0.2517 ns, load fraction 0.104 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A0->X combinational | 0.433 | rise_transition at slew 0.2517 ns, load fraction 0.104 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.324 | rise_transition at slew 0.1547 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.431 | rise_transition at slew 0.2517 ns, load fraction 0.104 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 A1->X combinational | 0.431 | rise_transition at slew 0.2517 ns, load fraction 0.104 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.628 | rise_transition at slew 0.2517 ns, load fraction 0.022 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.213 | cell_rise at slew 0.9519 ns, load fraction 0.003333 |
| tt_0p26V_m40C | combinational | sg13g2_mux2_1 S->X combinational | 0.628 | rise_transition at slew 0.2517 ns, load fraction 0.022 |
| tt_0p26V_m40C | combinational | sg13g2_ebufn_2 A->Z combinational | 0.552 | rise_transition at slew 0.1159 ns, load fraction 0.003333 |
| tt_0p26V_m40C | enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.701 | rise_transition at slew 0.0381 ns, load fraction 0.022 |

## 7 Dropped vectors

No vector failed confirmation at any studied corner, so every group of every corner is in the study.

## 8 Watched places

The table gives each watched place at tt_0p26V_m40C with its ratio on the chosen axes, at the nearest point of the grid of section 9.

| group | table | slew (ns) | load (pF) | between slew (ns) | between load (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y (bounded) | cell_rise | 326928 | 0.0024 | 302009 | 0.0024 | 0.000 |

## 9 Between the chosen points

The study simulated the midpoint of every interval of the chosen axes, on both axes and at every studied corner, in sessions that took 0 s over all rounds, summed over the sessions, not counting sessions served by the cache. Of the 36 midpoints of the two kinds, taken axis by axis, 15 lie on the dense grid that the last choice saw, and the choice never saw the others. The following table gives the worst ratio of each kind there, interpolated from the chosen points of the same sessions.

| kind | grid | worst ratio | place |
|---|---|---|---|
| combinational | 33 x 23 | 0.752 | sg13g2_xnor2_1 B->Y combinational at tt_0p26V_m40C fall_transition at slew 0.1159 ns, load fraction 0.003333 |
| enable | 5 x 15 | 0.271 | sg13g2_ebufn_2 TE_B->Z three_state_enable at tt_0p26V_m40C rise_transition at slew 0.0381 ns, load fraction 0.04358 |

Every group lies within 0.8 of the bound there.

The following table gives the groups that config/omitted.tcl leaves out of the library or bounds by a slew range, with their worst ratio between the chosen points over the whole slew axis. The next column gives the last chosen slew up to which the group keeps within 0.8 of the bound both on the dense grid and between the chosen points. A bounded group gives its range and its worst ratio on both up to the range.

| corner | kind | group | worst ratio | place | holds to (ns) | range (ns) | worst ratio within range |
|---|---|---|---|---|---|---|---|
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 3.813 | cell_rise at slew 2.196 ns, load fraction 0.003333 | 1.8852 | 1.8852 | 0.740 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 2.495 | cell_rise at slew 2.196 ns, load fraction 0.003333 | 1.8852 | 1.8852 | 0.710 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.553 | fall_transition at slew 0.2711 ns, load fraction 0.05933 | 2.5074 | 1.8852 | 0.593 |
| tt_0p26V_m40C | combinational | sg13g2_a21oi_1 B1->Y combinational | 0.553 | fall_transition at slew 0.2711 ns, load fraction 0.05933 | 2.5074 | 1.8852 | 0.593 |
| tt_0p26V_m40C | combinational | sg13g2_inv_1 A->Y combinational | 40.293 | cell_rise at slew 2.196 ns, load fraction 0.005667 | 1.263 | 1.263 | 0.794 |
| tt_0p26V_m40C | combinational | sg13g2_nand2_1 A->Y combinational | 6.606 | cell_rise at slew 2.507 ns, load fraction 0.005667 | 1.8852 | 1.8852 | 0.774 |
| tt_0p26V_m40C | combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 95.336 | cell_fall at slew 0.08198 ns, load fraction 0.003333 | 0.06735 | 0.0381 | 0.751 |

## 10 Rounds

The following table gives the size of the dense grid, the chosen axes and the worst ratio on the dense grid and between the chosen points in each round, with the places that the next round added.

| round | kind | dense grid | chosen | worst ratio | between | added places |
|---|---|---|---|---|---|---|
| 1 | combinational | 25 x 29 | 15 x 11 | 0.752 | 1.330 | 2.1963 ns, 0.008; 0.02835 ns, 0.008; 0.06735 ns, 0.00333333; 0.02835 ns, 0.00333333; 0.04785 ns, 0.00333333 |
| 1 | enable | 2 x 85 | 2 x 8 | 0.289 | 0.896 | 0.02835 ns, 0.00333333 |
| 2 | combinational | 28 x 30 | 17 x 12 | 0.751 | 0.752 | none |
| 2 | enable | 3 x 85 | 3 x 8 | 0.701 | 0.271 | none |
