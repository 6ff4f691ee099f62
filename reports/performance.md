# Performance of one library

## 1 Runs

The figures below come from three runs on this project's 8-core virtual machine, all with decks equal to those of the present commit. The library holds the eight cells of config/cells.tcl at tt_1p20V_25C, with 13 slews and 15 loads for every table. Each build started from an empty cache.

| run | command | commit | other load |
|---|---|---|---|
| A | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build /tmp/perf2 -j 1` | a5fe95a | none |
| B | the same with `--build /tmp/perf` | c7fc644 | a CI run on the other cores |
| C | `taskset -c 0,1 bash .ci/run` in a fresh clone, with an empty HOME | a5fe95a | none |

## 2 Time of the library

The tool printed the following totals. Run C ran two sessions at a time, so its build time is shorter than its session time.

| run | confirmation (s) | tables and Z capacitance (s) | whole build (s) | ngspice sessions, summed (s) | share in ngspice |
|---|---|---|---|---|---|
| A | 4.5 | 513.9 | 523.8 | 517.7 | 98.8 % |
| B | 4.0 | 423.7 | 433.3 | 427.0 | 98.5 % |
| C | 2.2 | 169.6 | 176.7 | 316.2 | |

The characteriser spends more than 98 % of its time inside ngspice sessions, against the 90 % that the architecture requires. A session's time includes loading the models, about 0.3 s a session. The same decks took between 316 s and 518 s of session time, so the machine's speed varies by more than a factor of 1.6 from run to run, and one run is no measure of a change smaller than that.

The sessions of each cell in run B took the times in the following table, read from the start and end of each run folder, to the second. Transients are the tran runs that the logs record, window doublings included.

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

The largest session, the TE_B tables of sg13g2_ebufn_2, peaked at 136 MB resident when its deck from run B's commit was run again under `/usr/bin/time -v`. The architecture allows 500 MB a session.

## 4 Continuous integration

Run C passed in 1211 s, or 20.2 minutes, on two cores. Of that, `signoff` took its four faults through in 983 s, because the fault of the doubled B1 length simulates sg13g2_a21oi_1 again. The budget of CI is 60 minutes on two cores.

## 5 Against the budget

The architecture budgets at most 4 core-minutes for one 8-cell library at one corner. The runs took 5.3 to 8.7 core-minutes, so the budget is missed by 1.3 to 4.7 core-minutes. The cause is the table size: every table holds 195 points where the shipped template holds 49, because `signoff` found the shipped axes 6 % to 38 % off between points (doc/method.md, section 7). The miss stands in signoff/pending as spec:budget:library-core-minutes. The seven corners that signoff/omniarc.toml is to hold, the six locked ones and the grid's bottom, would take 37 to 61 core-minutes at this cost, against the 21 that section 14 of the architecture plans.
