# Performance of one library

## 1 Run

The figures below come from one run of `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build /tmp/perf -j 1` at commit c7fc644, on an empty cache and one worker, on this project's 8-core machine while a CI run used the other cores. The decks of that commit are the decks of the present one, which the build's cache confirmed by serving every session unchanged. The library holds the eight cells of config/cells.tcl at tt_1p20V_25C, with 13 slews and 15 loads for every table.

## 2 Time

The tool printed the following totals for the run.

| part | seconds |
|---|---|
| confirmation | 4.0 |
| tables, Z capacitance | 423.7 |
| whole build | 433.3 |
| ngspice sessions, summed | 427.0 |

The characteriser therefore spent 98.5 % of its time inside ngspice sessions, against the 90 % that the architecture requires. A session's time includes loading the models, about 0.3 s a session.

The sessions of each cell took the times in the following table, read from the start and end of each run folder, to the second. Transients are the tran runs that the logs record, window doublings included.

| cell | seconds | transients |
|---|---|---|
| sg13g2_a21oi_1 | 72 | 980 |
| sg13g2_nand3b_1 | 39 | 588 |
| sg13g2_buf_8 | 6 | 196 |
| sg13g2_inv_1 | 3 | 196 |
| sg13g2_nand2_1 | 13 | 392 |
| sg13g2_xnor2_1 | 66 | 784 |
| sg13g2_mux2_1 | 111 | 1176 |
| sg13g2_ebufn_2 | 116 | 1191 |

## 3 Memory

The largest session, the TE_B tables of sg13g2_ebufn_2, peaked at 136 MB resident when its deck from the same build was run again under `/usr/bin/time -v`. The architecture allows 500 MB a session.

## 4 Against the budget

The architecture budgets at most 4 core-minutes for one 8-cell library at one corner. This run took 7.2 core-minutes, so the budget is missed by 3.2 core-minutes. The cause is the table size: every table holds 195 points where the shipped template holds 49, because `signoff` found the shipped axes 6 % to 38 % off between points (doc/method.md, section 7). The miss stands in signoff/pending as spec:budget:library-core-minutes.

On the 2 cores of CI the build of this corner takes about 3.6 minutes. The budget of CI is not at risk at one corner. The seven corners that signoff/omniarc.toml is to hold, the six locked ones and the grid's bottom, would take about 50 core-minutes at this cost, against the 21 that section 14 of the architecture plans.
