# Performance of one library

## 1 Runs

The figures below come from two runs at commit ed3f45e on this project's 8-core virtual machine, whose decks and axes are those of the present commit. The library holds the eight cells of config/cells.tcl at tt_1p20V_25C on the studied axes of config/axes.tcl. Each build started from an empty cache, and each ran on cores of its own, held by `taskset`, beside other work on the remaining cores.

| run | command | cores |
|---|---|---|
| A | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build /tmp/perfA -j 1` | 1 |
| B | `bash .ci/run` in a fresh clone, with an empty HOME and CI=true | 2 |

## 2 Time of the library

The tool printed the following totals. Run B ran two sessions at a time, so its build time is shorter than its session time.

| run | confirmation (s) | tables and Z capacitance (s) | whole build (s) | ngspice sessions, summed (s) | share in ngspice |
|---|---|---|---|---|---|
| A | 2.3 | 123.7 | 128.4 | 125.6 | 97.8 % |
| B | 1.6 | 67.8 | 71.9 | 136.2 | |

One library costs 2.1 core-minutes in run A and 2.3 core-minutes in run B, against the budget of 4 core-minutes that the architecture sets. The first release took 8.7 to 9.7 core-minutes on its uniform 13 x 15 and 17 x 43 axes. Run A wrote the same library as the committed sample, apart from the command line in its header.

The sessions of each cell in run A took the times in the following table, summed from the progress lines that the build printed.

| cell | seconds | points |
|---|---|---|
| sg13g2_a21oi_1 | 13.9 | 455 |
| sg13g2_nand3b_1 | 12.4 | 273 |
| sg13g2_buf_8 | 2.4 | 91 |
| sg13g2_inv_1 | 1.1 | 91 |
| sg13g2_nand2_1 | 3.7 | 182 |
| sg13g2_xnor2_1 | 21.1 | 364 |
| sg13g2_mux2_1 | 42.9 | 546 |
| sg13g2_ebufn_2 | 27.7 | 444 |

The points of each cell include its confirmation points. sg13g2_ebufn_2 costs most for its points, because every enable point runs two transients and its disable points wait out the pull's time constant.

## 3 Memory

The largest session, the enable tables of sg13g2_ebufn_2 with 168 points, peaked at 23.6 MB resident when its deck from the present commit was run again under `/usr/bin/time -v`. A deck saves only the vectors that its measures read and destroys each point's plots after its line, so a session's memory no longer grows with its points. The architecture allows 500 MB a session.

## 4 Continuous integration

Run B passed in 381 s, or 6.3 minutes, on two cores. Of that, `signoff` took its four faults through in 265 s, each rebuilding only tt_1p20V_25C from the copied cache. The first release's CI took 23.7 minutes on two cores. The budget of CI is 60 minutes on two cores.

## 5 Axis study

The axis study is not part of CI. Its run at commit ed3f45e took 1194 s of ngspice sessions, or about 20 core-minutes, as reports/axes.md gives.
