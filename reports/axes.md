# Axis study

## 1 Run

This report and config/axes.tcl are written by `omniarc-scan axes` at commit 7d9f72e. The run simulated every timing group of the 8 cells of config/cells.tcl on a dense grid at tt_1p20V_25C, in ngspice sessions that took 1588 s summed over the sessions, not counting sessions served by the cache.

## 2 Method

The dense grid of each template kind holds every shipped point of TIMING_DELAY_7x7ds1, the refined points of the first release and the midpoint of every interval between them. Loads are fractions of each pin's rated max_capacitance. Starting from the shipped 7 points, the study adds the dense point that most lowers the worst error until bilinear interpolation of every table of every group lies within 0.8 of the bound at every dense point. The bound is 5 % of the simulated value or 2 ps, whichever is larger. An axis may hold at most 20 points.

## 3 Chosen axes

The following table gives the points of each template kind and the worst ratio of error to bound that the chosen axes leave on the dense grid.

| kind | dense grid | chosen | slews (ns) | loads (fraction of rated load) | worst ratio |
|---|---|---|---|---|---|
| combinational | 25 x 29 | 9 x 10 | 0.0186 0.0381 0.0576 0.0966 0.174 0.3294 0.6408 1.263 2.5074 | 0.00333333 0.0126667 0.022 0.0406667 0.078 0.13 0.216 0.36 0.6 1 | 0.799 |
| enable | 33 x 85 | 12 x 14 | 0.0186 0.0381 0.0966 0.174 0.3294 0.6408 0.874125 1.263 1.5741 1.8852 2.1963 2.5074 | 0.00333333 0.00566667 0.008 0.00916667 0.0126667 0.0185 0.0325 0.0371667 0.078 0.13 0.216 0.36 0.6 1 | 0.795 |

The worst place of the combinational kind is sg13g2_xnor2_1 B->Y combinational fall_transition at slew 0.1353 ns, load fraction 0.003333.
The worst place of the enable kind is sg13g2_ebufn_2 TE_B->Z three_state_enable cell_rise at slew 2.507 ns, load fraction 0.015.

## 4 Steps

The following table gives the points in the order that the study added them, with the worst ratio left after each.

| kind | step | axis | point | worst ratio after |
|---|---|---|---|---|
| combinational | 1 | load | 0.022 | 1.884 |
| combinational | 2 | slew | 0.0576 | 1.296 |
| combinational | 3 | load | 0.0406667 | 1.251 |
| combinational | 4 | load | 0.0126667 | 0.819 |
| combinational | 5 | slew | 0.0381 | 0.799 |
| enable | 1 | load | 0.0126667 | 8.069 |
| enable | 2 | slew | 1.8852 | 7.092 |
| enable | 3 | load | 0.0325 | 5.063 |
| enable | 4 | load | 0.008 | 3.162 |
| enable | 5 | load | 0.0185 | 2.375 |
| enable | 6 | load | 0.00566667 | 1.832 |
| enable | 7 | slew | 0.874125 | 1.699 |
| enable | 8 | slew | 2.1963 | 1.656 |
| enable | 9 | slew | 1.5741 | 1.060 |
| enable | 10 | load | 0.0371667 | 0.996 |
| enable | 11 | load | 0.00916667 | 0.927 |
| enable | 12 | slew | 0.0381 | 0.795 |

## 5 Groups

The following table gives the worst ratio of each timing group on the chosen axes.

| kind | group | worst ratio | place |
|---|---|---|---|
| combinational | sg13g2_a21oi_1 A1->Y combinational | 0.500 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_a21oi_1 A2->Y combinational | 0.467 | fall_transition at slew 1.885 ns, load fraction 0.03133 |
| combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&!A2 | 0.598 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_a21oi_1 B1->Y combinational when !A1&A2 | 0.618 | cell_fall at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_a21oi_1 B1->Y combinational when A1&!A2 | 0.565 | cell_fall at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_a21oi_1 B1->Y combinational | 0.565 | cell_fall at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_nand3b_1 A_N->Y combinational | 0.308 | cell_rise at slew 1.885 ns, load fraction 0.03133 |
| combinational | sg13g2_nand3b_1 B->Y combinational | 0.544 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_nand3b_1 C->Y combinational | 0.545 | rise_transition at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_buf_8 A->X combinational | 0.495 | fall_transition at slew 0.9519 ns, load fraction 0.01267 |
| combinational | sg13g2_inv_1 A->Y combinational | 0.644 | cell_fall at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_nand2_1 A->Y combinational | 0.665 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_nand2_1 B->Y combinational | 0.567 | rise_transition at slew 0.9519 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 A->Y combinational when !B | 0.461 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 A->Y combinational when B | 0.310 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 A->Y combinational | 0.461 | cell_rise at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 B->Y combinational when !A | 0.524 | cell_fall at slew 1.885 ns, load fraction 0.05933 |
| combinational | sg13g2_xnor2_1 B->Y combinational when A | 0.379 | rise_transition at slew 0.2129 ns, load fraction 0.324 |
| combinational | sg13g2_xnor2_1 B->Y combinational | 0.799 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 A0->X combinational when !A1&!S | 0.380 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 A0->X combinational when A1&!S | 0.398 | rise_transition at slew 0.563 ns, load fraction 0.9 |
| combinational | sg13g2_mux2_1 A0->X combinational | 0.380 | fall_transition at slew 0.1353 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 A1->X combinational when !A0&S | 0.357 | rise_transition at slew 1.107 ns, load fraction 0.05933 |
| combinational | sg13g2_mux2_1 A1->X combinational when A0&S | 0.397 | rise_transition at slew 0.1547 ns, load fraction 0.216 |
| combinational | sg13g2_mux2_1 A1->X combinational | 0.362 | rise_transition at slew 0.2517 ns, load fraction 0.6 |
| combinational | sg13g2_mux2_1 S->X combinational when !A0&A1 | 0.344 | rise_transition at slew 0.9519 ns, load fraction 0.003333 |
| combinational | sg13g2_mux2_1 S->X combinational when A0&!A1 | 0.289 | rise_transition at slew 0.0381 ns, load fraction 0.8 |
| combinational | sg13g2_mux2_1 S->X combinational | 0.344 | rise_transition at slew 0.9519 ns, load fraction 0.003333 |
| combinational | sg13g2_ebufn_2 A->Z combinational | 0.504 | cell_fall at slew 0.0186 ns, load fraction 0.54 |
| combinational | sg13g2_ebufn_2 TE_B->Z three_state_disable | 0.482 | cell_fall at slew 1.885 ns, load fraction 0.003333 |
| enable | sg13g2_ebufn_2 TE_B->Z three_state_enable | 0.795 | cell_rise at slew 2.507 ns, load fraction 0.015 |

## 6 Watched places

The first release's uniform axes were found 1.07 times the bound off at the place below. The table gives its ratio on the chosen axes, at the dense point nearest to it.

| group | table | slew (ns) | load (pF) | dense slew (ns) | dense load (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A->Y | cell_rise | 0.407 | 0.0038 | 0.40725 | 0.0038 | 0.360 |
