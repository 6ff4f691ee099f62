# Performance of one library

## 1 Runs

The figures below come from two runs at commit 8f49b0b, whose decks are those of the present commit, on this project's 8-core virtual machine. Both ran at the same time, each held to its own cores by `taskset`. The library holds the eight cells of config/cells.tcl at tt_1p20V_25C. Each build started from an empty cache.

| run | command | cores |
|---|---|---|
| A | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build /tmp/perf3 -j 1` | 1 |
| B | `bash .ci/run` in a fresh clone, with an empty HOME and CI=true | 2 |

## 2 Time of the library

The tool printed the following totals. Run B ran two sessions at a time, so its build time is shorter than its session time.

| run | confirmation (s) | tables and Z capacitance (s) | whole build (s) | ngspice sessions, summed (s) | share in ngspice |
|---|---|---|---|---|---|
| A | 4.0 | 519.6 | 529.5 | 522.8 | 98.7 % |
| B | 2.2 | 291.1 | 299.2 | 583.8 | |

The characteriser spends more than 98 % of its time inside ngspice sessions, against the 90 % that the architecture requires. A session's time includes loading the models, about 0.3 s a session. Runs of equal decks at the earlier commit c7fc644 took between 316 s and 518 s of session time on this machine, so one run is no measure of a change smaller than a factor of 1.6.

The sessions of each cell in run A took the times in the following table, read from the start and end of each run folder, to the second. Transients are the tran runs that the logs record, window doublings included.

| cell | seconds | transients |
|---|---|---|
| sg13g2_a21oi_1 | 55 | 980 |
| sg13g2_nand3b_1 | 44 | 588 |
| sg13g2_buf_8 | 7 | 196 |
| sg13g2_inv_1 | 4 | 196 |
| sg13g2_nand2_1 | 14 | 392 |
| sg13g2_xnor2_1 | 59 | 784 |
| sg13g2_mux2_1 | 114 | 1176 |
| sg13g2_ebufn_2 | 225 | 1727 |

sg13g2_ebufn_2 costs most, because its enable tables hold 17 slews and 43 loads and its disable points wait out the pull's time constant.

## 3 Memory

The largest session, the enable tables of sg13g2_ebufn_2 with 731 points, peaked at 248 MB resident when its deck from run A's commit was run again under `/usr/bin/time -v`. ngspice keeps the plot of every transient of a session, so a session's memory grows with its points. The architecture allows 500 MB a session.

## 4 Continuous integration

Run B passed in 1422 s, or 23.7 minutes, on two cores. Of that, `signoff` took its four faults through in 1070 s, because the fault of the doubled B1 length simulates sg13g2_a21oi_1 again. The budget of CI is 60 minutes on two cores.

## 5 Against the budget

The architecture budgets at most 4 core-minutes for one 8-cell library at one corner. Runs A and B took 8.7 and 9.7 core-minutes, so the budget is missed by 4.7 to 5.7 core-minutes. The cause is the table size: a table holds 195 points, and an enable table 731, where the shipped template holds 49, because `signoff` and `omniarc-scan between` found coarser axes outside the bound between points (doc/method.md, section 7). The miss stands in signoff/pending as spec:budget:library-core-minutes. The seven corners that signoff/omniarc.toml is to hold, the six locked ones and the grid's bottom, would take about 61 to 68 core-minutes at this cost, against the 21 that section 14 of the architecture plans.
