# Axis study

## 1 Run

This report and config/axes.tcl are written by `omniarc-scan axes` at commit 1530eac. The run simulated every timing group of the 8 cells of config/cells.tcl on a dense grid at tt_1p20V_25C, in ngspice sessions that took 1935 s summed over the sessions, not counting sessions served by the cache.

## 2 Method

The dense grid of each template kind holds every shipped point of TIMING_DELAY_7x7ds1, the refined points of the first release and the midpoint of every interval between them. Loads are fractions of each pin's rated max_capacitance. Starting from the shipped 7 points, the study adds the dense point that most lowers the worst error until bilinear interpolation of every table of every group lies within 0.8 of the bound at every dense point. The bound is 5 % of the simulated value or 2 ps, whichever is larger. An axis may hold at most 20 points.

## 3 Chosen axes

The following table gives the points of each template kind and the worst ratio of error to bound that the chosen axes leave on the dense grid.

| kind | dense grid | chosen | slews (ns) | loads (fraction of rated load) | worst ratio |
|---|---|---|---|---|---|
| combinational | 25 x 29 | 9 x 10 | 0.0186 0.0576 0.0966 0.174 0.3294 0.6408 1.263 1.8852 2.5074 | 0.00333333 0.0126667 0.022 0.0406667 0.078 0.13 0.216 0.36 0.6 1 | 0.789 |
| enable | 33 x 85 | 12 x 14 | 0.0186 0.0381 0.0966 0.174 0.3294 0.6408 0.874125 1.263 1.5741 1.8852 2.1963 2.5074 | 0.00333333 0.00566667 0.008 0.00916667 0.0126667 0.0185 0.0325 0.0371667 0.078 0.13 0.216 0.36 0.6 1 | 0.794 |

The worst place of the combinational kind is sg13g2_a21oi_1 B1->Y combinational when !A1&A2 rise_transition at slew 0.0381 ns, load fraction 0.003333.
The worst place of the enable kind is sg13g2_ebufn_2 TE_B->Z three_state_enable cell_rise at slew 2.507 ns, load fraction 0.015.

## 4 Steps

The following table gives the points in the order that the study added them, with the worst ratio left after each.

| kind | step | axis | point | worst ratio after |
|---|---|---|---|---|
| combinational | 1 | load | 0.022 | 1.771 |
| combinational | 2 | slew | 0.0576 | 1.234 |
| combinational | 3 | slew | 1.8852 | 1.208 |
| combinational | 4 | load | 0.0406667 | 1.169 |
| combinational | 5 | load | 0.0126667 | 0.789 |
| enable | 1 | load | 0.0126667 | 8.040 |
| enable | 2 | slew | 1.8852 | 7.061 |
| enable | 3 | load | 0.0325 | 4.961 |
| enable | 4 | load | 0.008 | 3.157 |
| enable | 5 | load | 0.0185 | 2.352 |
| enable | 6 | load | 0.00566667 | 1.842 |
| enable | 7 | slew | 0.874125 | 1.702 |
| enable | 8 | slew | 2.1963 | 1.601 |
| enable | 9 | slew | 1.5741 | 1.059 |
| enable | 10 | load | 0.0371667 | 1.022 |
| enable | 11 | load | 0.00916667 | 0.923 |
| enable | 12 | slew | 0.0381 | 0.794 |

## 5 Groups

The following table gives the worst ratio of each timing group on the chosen axes.

| kind | group | worst ratio | place |
|---|---|---|---|
| combinational | sg13g2_a21oi_1 A1->Y combinational | 0.515 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_a21oi_1 A2->Y combinational | 0.431 | cell_fall at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.758 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.789 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.691 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_a21oi_1 B1->Y combinational | 0.691 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.299 | fall_transition at slew 0.4073 ns, load fraction 0.003333 |
| combinational | sg13g2_nand3b_1 B->Y combinational | 0.613 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_nand3b_1 C->Y combinational | 0.526 | cell_rise at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_buf_8 A->X combinational | 0.437 | rise_transition at slew 0.0186 ns, load fraction 0.091 |
| combinational | sg13g2_inv_1 A->Y combinational | 0.739 | rise_transition at slew 0.0381 ns, load fraction 0.01267 |
| combinational | sg13g2_nand2_1 A->Y combinational | 0.663 | fall_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_nand2_1 B->Y combinational | 0.580 | rise_transition at slew 0.0381 ns, load fraction 0.003333 |
| combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.433 | cell_fall at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.511 | fall_transition at slew 0.7964 ns, load fraction 0.003333 |
| combinational | sg13g2_xnor2_1 A->Y combinational | 0.428 | cell_fall at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.481 | cell_fall at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.289 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| combinational | sg13g2_xnor2_1 B->Y combinational | 0.786 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.361 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.335 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| combinational | sg13g2_mux2_1 A0->X combinational | 0.361 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.390 | rise_transition at slew 1.107 ns, load fraction 0.05933 |
| combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.340 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| combinational | sg13g2_mux2_1 A1->X combinational | 0.354 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.295 | cell_rise at slew 0.9519 ns, load fraction 0.03133 |
| combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.228 | cell_rise at slew 0.9519 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 S->X combinational | 0.256 | cell_rise at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_ebufn_2 A->Z combinational | 0.484 | cell_fall at slew 0.0186 ns, load fraction 0.54 |
| combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.317 | cell_fall at slew 0.0381 ns, load fraction 0.003333 |
| enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.794 | cell_rise at slew 2.507 ns, load fraction 0.015 |

## 6 Watched places

The first release's uniform axes were found 1.07 times the bound off at the place below. The table gives its ratio on the chosen axes, at the dense point nearest to it.

| group | table | slew (ns) | load (pF) | dense slew (ns) | dense load (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y | cell_rise | 0.407 | 0.0038 | 0.40725 | 0.0038 | 0.287 |
