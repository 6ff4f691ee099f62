# Performance of the libraries

## 1 Runs

The figures below come from three runs on this project's 8-core virtual machine. The libraries hold the eight cells of config/cells.tcl on the studied axes of config/axes.tcl, with leakage and internal power. Each build started from an empty cache, and each ran on cores of its own, held by `taskset`, beside other work on the remaining cores. Runs A and B ran at commit 748a1cc and run C at commit 714af87, whose decks, axes and measurements are those of the present commit.

| run | command | cores |
|---|---|---|
| A | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build /tmp/perfA -j 1` | 1 |
| C | `tclsh bin/omniarc-scan lib --corner tt_1p20V_125C --build /tmp/perfA -j 1`, after run A in the same folder | 1 |
| B | `bash .ci/run` in a fresh clone, with an empty HOME and CI=true | 2 |
| D | `bash .ci/run` as run B, at commit 2a7362a, with the timed chain and the kit histograms | 2 |
| E | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build /tmp/perfE -j 1`, at commit cb62b0c, on the decks of the grid and the axes studied at tt_1p20V_25C alone | 1 |
| G | the whole grid from its job list, `make -j 8 -f mk/jobs.mk` and `lib` at each grid corner, at commit f0f6880 | 8 |
| H | `bash .ci/run` as run B, at commit bad23c1, with the grid's bottom at -40 C and the lowest-supply search, beside another CI run on the other six cores | 2 |
| I | `bash .ci/run` as run B, at commit 8221bc6, with the enable range, the sized disable pull, every arc in the lowest-supply search and the grid's bottom at -40 C at tt_0p26V_m40C, beside run J for its first 32 minutes | 2 |
| J | `bash .ci/run` as run B, at commit 8221bc6, on cores 2 to 7 | 6 |
| K | `tclsh bin/omniarc-scan lib --corner CORNER --build DIR -j 1` at commit 3986322, the decks before the precision check, at tt_1p20V_25C and tt_0p26V_m40C side by side on cores 1 and 2 | 1 each |
| L | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build DIR -j 1` at commit fba3516, three times from an empty cache, two side by side on cores 6 and 7 and the third on core 6, while the lowest-supply search ran on cores 0 to 5, and `lib --corner tt_0p26V_m40C` at commit 38ba0c3 three times side by side on cores 0 to 2, beside library builds on two other cores | 1 each |
| M | `bash .ci/run` as run B, at commit 2538237, on cores 0 and 1, beside run P for its first 36 minutes | 2 |
| N | `tclsh bin/omniarc-scan axes --corners tt_1p20V_25C,tt_1p50V_25C -j 7` at commit 7e55736, whose sessions the run at commit c7ff2e4 that chose the committed axes read from its cache | 7 |
| P | `bash .ci/run` as run B, at commit 41feefb, on cores 2 to 7 | 6 |
| Q | `tclsh bin/omniarc-scan axes --corners tt_1p20V_25C,tt_1p50V_25C --build DIR -j 7` at commit df459eb of branch cubic-crossings, from an empty cache | 7 |
| R | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build DIR -j 1` at commit 0ee31d9 of branch cubic-crossings, three times from an empty cache, side by side on cores 5 to 7 with nothing else running | 1 each |
| U | `bash .ci/run` as run B, at commit 8a2e9aa, whose unit tests run one file a core, on cores 0 and 1 | 2 |
| V | `tclsh bin/omniarc-scan lib --corner tt_1p20V_25C --build DIR -j 1` at commit 8a2e9aa, three times from an empty cache, side by side on cores 5 to 7, beside run U and an axis study on cores 2 to 4 | 1 each |
| W | `bash .ci/run` as run B, at commit a7ffcee, with the chain timed in two set-ups, on cores 0 and 1, beside an axis study of tt_0p26V_m40C on cores 2 to 7 for its first 20 minutes | 2 |
| X | `bash .ci/run` as run B, at commit 2bb7394, with tt_0p26V_m40C on the axes of its own study, on cores 0 and 1, beside a second fresh-clone run on cores 2 to 7 for its first 24 minutes | 2 |
| Y | `tclsh bin/omniarc-scan axes --own tt_0p26V_m40C --build DIR -j 7` at commit 8c24276 and again at commit 132e97b in the same folder, whose sessions the study at commit d3a2e7f read from its cache | 7 |
| Z | `bash .ci/run` as run B, at commit 2c0bcfd, with tt_0p26V_m40C on the 17 x 12 axes of its own study, on cores 0 and 1, beside a second fresh-clone run on cores 2 to 7 for its first 10 minutes | 2 |
| AA | `tclsh bin/omniarc-scan axes --own tt_0p26V_m40C --build DIR -j 5` at commit ccdc0c7 from an empty cache, on cores 0 to 4, whose sessions the study at commit f97b0c0 read from its cache | 5 |
| AB | `bash .ci/run` as run B, at commit ac1e57d, with the chain in two cases and the paths bench, on cores 2 to 7, beside run AC | 6 |
| AC | `bash .ci/run` as run B, at commit ac1e57d, on cores 0 and 1, beside run AB for its first 12 minutes | 2 |

## 2 Time of one library

The tool printed the following totals. Run B ran two sessions at a time, so its build time is shorter than its session time. Run C includes the eight short sessions that measure the slew factor, 2.6 s in all.

| run | corner | confirmation (s) | tables, power and Z capacitance (s) | whole build (s) | ngspice sessions, summed (s) | share in ngspice |
|---|---|---|---|---|---|---|
| A | tt_1p20V_25C | 3.4 | 195.5 | 202.8 | 198.4 | 97.8 % |
| C | tt_1p20V_125C | 6.6 | 188.1 | 201.2 | 196.5 | 97.7 % |
| B | tt_1p20V_25C | 2.0 | 94.5 | 100.5 | 186.5 | |
| B | tt_1p50V_25C | 2.0 | 112.4 | 118.4 | 219.4 | |
| B | ss_1p08V_125C | 2.3 | 96.3 | 102.6 | 190.3 | |
| B | ff_1p32V_m40C | 3.0 | 96.4 | 103.7 | 193.4 | |
| B | tt_1p20V_m40C | 1.7 | 79.4 | 85.8 | 159.2 | |
| B | tt_1p20V_125C | 1.7 | 98.7 | 105.6 | 197.9 | |

One library costs 3.4 core-minutes in runs A and C, and between 2.7 and 3.7 core-minutes in run B, against the budget of 4 core-minutes that the architecture sets. The release before power measured 2.1 core-minutes for run A's command at commit ed3f45e. The power sessions of run A, which hold the leakage operating points and the input edges that move no output, took 12.7 s of its 198.4 s. The rest of the rise comes from the tables sessions, which now save and integrate the supply and load currents. A rerun of one tables deck of sg13g2_mux2_1 with and without those saves and measures varied by more than their difference from one run to the next on the loaded machine, so this report gives no share for them.

The sessions of each cell in run A took the times in the following table, summed from the progress lines that the build printed.

| cell | seconds | points |
|---|---|---|
| sg13g2_a21oi_1 | 20.5 | 526 |
| sg13g2_nand3b_1 | 21.6 | 362 |
| sg13g2_buf_8 | 3.7 | 93 |
| sg13g2_inv_1 | 1.8 | 93 |
| sg13g2_nand2_1 | 7.6 | 204 |
| sg13g2_xnor2_1 | 28.0 | 368 |
| sg13g2_mux2_1 | 70.9 | 608 |
| sg13g2_ebufn_2 | 44.5 | 457 |

The points of each cell include its confirmation points and its power session, whose leakage points are operating points. sg13g2_ebufn_2 costs most for its points, because every enable point runs two transients and its disable points wait out the pull's time constant.

## 3 Memory

The largest session, the enable tables of sg13g2_ebufn_2 with 168 points, peaked at 23.6 MB resident when its deck at commit ed3f45e was run again under `/usr/bin/time -v`. A deck saves only the vectors that its measures read and destroys each point's plots after its line, so a session's memory does not grow with its points. The decks of this commit save two vectors more, the supply current and the load's current. The architecture allows 500 MB a session.

## 4 Continuous integration

Run B passed in 1110 s, or 18.5 minutes, on two cores, against the budget of 60 minutes. The six libraries took 617 s of it, summed from the totals above. `signoff` took its four faults through in 363 s, each rebuilding only tt_1p20V_25C from the copied cache, and its other checks of the six corners took 110 s by their own lines. The run before power and the five new corners, at commit ed3f45e with one corner, passed in 381 s.

Run D added the timed chain at every corner, the reading of its files and the kit histograms. It passed in 986 s, or 16.4 minutes, on two cores, the six libraries taking 535 s by their totals and the four faults 336 s. It ran faster than run B although it did more, so the two runs differ by the load that the rest of the machine carried, and neither is a bound on the other.

## 5 Axis study

The axis study is not part of CI. Its run at commit 7d9f72e took 1588 s of ngspice sessions, or about 26 core-minutes, as reports/axes.md gives. Its run at commit ed3f45e, on the decks before power, took 1194 s and chose the same axes. Run N, on the decks of the precision check, took 5690 s of sessions, or 95 core-minutes, over 254 sessions and its two corners. The committed reports/axes.md gives 0 s, because the run that chose the axes, after the study learnt to take out redundant points, read every session from run N's cache.

## 6 One library on the decks of the grid

Run E built tt_1p20V_25C on one core, held by `taskset`, while the other seven cores ran an axis study and a `signoff` run. It took 460.7 s, 450.0 s of it in ngspice sessions (97.7 %), or 7.7 core-minutes, against the budget of 4 core-minutes. The budget is missed, and the miss stands in signoff/pending. The sessions of each cell took the times in the following table.

| cell | seconds |
|---|---|
| sg13g2_a21oi_1 | 71.4 |
| sg13g2_nand3b_1 | 56.1 |
| sg13g2_buf_8 | 7.4 |
| sg13g2_inv_1 | 3.4 |
| sg13g2_nand2_1 | 9.1 |
| sg13g2_xnor2_1 | 48.4 |
| sg13g2_mux2_1 | 118.1 |
| sg13g2_ebufn_2 | 136.2 |

Against run A, which took 202.8 s, the decks now bound the step by the output transition and run a point again when its step was coarse, the combinational slew axis holds 10 points where it held 9, and each cell has one DC session for its levels. Run E ran beside other work on the machine, so its seconds are not a bound for a quiet core either. The axes studied afterwards at tt_1p20V_25C and tt_1p50V_25C hold 11 loads where run E had 10 and enable tables of 19 x 20 points where it had 12 x 15, so a library of the present commit costs more than run E.

## 7 Grid

Run G built the 51 grid libraries. `make -j 8` ran the 408 jobs of the list in 2578 s, and `lib` then wrote the 51 libraries from the cache in 331 s, 2909 s or 48.5 minutes in all, against the budget of one hour on eight cores. The jobs' ngspice sessions summed to 19493 s over the 49 corners whose sessions were not already in the cache, since tt_1p20V_25C and tt_0p22V_m40C had been built before, or 6.6 core-minutes a library on average, between 5.0 core-minutes at tt_1p00V_25C and 8.3 core-minutes at tt_0p45V_m40C. The corners at 0.22 V took no longer than those at 1.50 V.

## 8 Continuous integration with the grid's bottom

Run H passed every step of `make test` up to the unit tests in 2495 s, or 41.6 minutes, on two cores, against the budget of 60 minutes. Its seven libraries took 1418 s by their totals, between 151 s and 251 s each, and its search at -40 C found 150 mV as config/grid.tcl records. Two unit tests failed in it, settled_enable-1.1 and settled_enable_bottom-2.1, because their points no longer lay on the enable axes of that commit. Commit 48a4f01 changed only those two test files, so the run's time stands for the present commit. The six-core run beside it took some of the machine's memory bandwidth, so run H is slower than a quiet machine would be.

## 9 Continuous integration after the three-state repair

Run I passed `make test` in 2913 s, or 48.6 minutes, on two cores, against the budget of 60 minutes, with '985 passed, 0 failed' and SIGNOFF PASS. Its seven libraries took 2225 s by their totals, between 235 s at tt_1p20V_25C and 380 s at tt_1p50V_25C, and their ngspice sessions 4236 s, 450.7 s of them at tt_1p20V_25C. Its search at -40 C found 260 mV as config/grid.tcl records, in 197.3 s of sessions. `signoff` took 120 s for arcs and 115 s for the four faults, whose builds now find the copied cache. Run J passed the same on six cores in 1938 s. The libraries cost more than in run H, and one library at tt_1p20V_25C, 7.5 core-minutes of sessions in run I, is still over its budget of 4 core-minutes (spec:budget:library).

## 10 Where the time goes

Run K built one library at tt_1p20V_25C and one at the grid's bottom at -40 C, tt_0p26V_m40C, each on one core from an empty cache, on the decks before the precision check of doc/method.md section 19. The same decks were then run again from the run folders with a print of the time points after each transient, which gives the steps and the points run a second time for a coarse step. The following table gives the sessions of run K by kind, with those figures. The DC levels are operating points and print no steps.

| corner | kind | sessions | seconds | points | time steps a point | points run again |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | DC levels | 8 | 2.4 | 40 | | |
| tt_1p20V_25C | confirmation | 8 | 10.6 | 28 | 1998 | 85.7 % |
| tt_1p20V_25C | tables | 23 | 296.4 | 2530 | 568 | 6.0 % |
| tt_1p20V_25C | enable | 1 | 171.5 | 380 | 1999 | 1.8 % |
| tt_1p20V_25C | disable | 2 | 11.5 | 220 | 185 | 0 |
| tt_1p20V_25C | power | 8 | 14.5 | 290 | 206 | 0 |
| tt_1p20V_25C | Z capacitance | 1 | 0.4 | 2 | 1032 | 0 |
| tt_0p26V_m40C | DC levels | 8 | 2.3 | 40 | | |
| tt_0p26V_m40C | confirmation | 8 | 10.0 | 28 | 1777 | 85.7 % |
| tt_0p26V_m40C | tables | 23 | 398.7 | 2530 | 847 | 8.2 % |
| tt_0p26V_m40C | enable | 1 | 6.8 | 40 | 852 | 2.5 % |
| tt_0p26V_m40C | disable | 2 | 6.2 | 220 | 88 | 0 |
| tt_0p26V_m40C | power | 8 | 6.7 | 290 | 66 | 0 |
| tt_0p26V_m40C | Z capacitance | 1 | 0.4 | 2 | 953 | 0 |

The sessions took 507.3 s at tt_1p20V_25C, or 8.5 core-minutes, and 431.1 s at tt_0p26V_m40C. The three largest costs at tt_1p20V_25C were the data tables, 296.4 s or 58 %, the one enable session of sg13g2_ebufn_2, 171.5 s or 34 %, with its 380 points of two transients each, and the power sessions, 14.5 s or 3 %. At tt_0p26V_m40C the data tables took 398.7 s, 92 %, ahead of the confirmation, 10.0 s, and the enable session, 6.8 s. A transient step of the tables cost about 0.2 ms. `perf` on one tables deck of sg13g2_mux2_1 put 53 % of ngspice's time in the PSP model's evaluation and 18 % more in the power, logarithm and exponential functions that it calls. A step bound of a sixth of the previous transition held a point under a slow ramp at that step over its whole length. The rerun for a coarse step cost 6 to 8 % of the data points.

## 11 Precision of the tables

The tables are held to the fine-step reference of doc/method.md section 19 at the 21 points of config/precision.tcl, which cover the eight cells, the combinational, enable and disable tables and the seven corners of CI. The following table gives every entry of the list beside its reference, from the run of tests/precision.test in run P. A run of the same test at commit 2538237, on libraries built one corner at a time, printed the same figures. Slews are in ns and loads in pF at the corner, and the table and reference values in ns.

| corner | cell | arc | vector | slew | load | entry | table | reference | difference |
|---|---|---|---|---|---|---|---|---|---|
| ff_1p32V_m40C | sg13g2_buf_8 | A to X | no side inputs | 0.0186 | 0.0528 | fall delay | 0.0511017 | 0.0510986 | +0.006 % |
| ff_1p32V_m40C | sg13g2_buf_8 | A to X | no side inputs | 0.0186 | 0.0528 | fall transition | 0.0214053 | 0.0213349 | +0.330 % |
| ff_1p32V_m40C | sg13g2_buf_8 | A to X | no side inputs | 0.0186 | 0.0528 | rise delay | 0.0476128 | 0.0476113 | +0.003 % |
| ff_1p32V_m40C | sg13g2_buf_8 | A to X | no side inputs | 0.0186 | 0.0528 | rise transition | 0.0233155 | 0.0232978 | +0.076 % |
| ff_1p32V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.174 | 0.002 | fall delay | 0.067673 | 0.0676734 | -0.001 % |
| ff_1p32V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.174 | 0.002 | fall transition | 0.0145824 | 0.0145681 | +0.098 % |
| ff_1p32V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.174 | 0.002 | rise delay | 0.038555 | 0.038557 | -0.005 % |
| ff_1p32V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.174 | 0.002 | rise transition | 0.0341105 | 0.0340881 | +0.066 % |
| ss_1p08V_125C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.0038 | fall delay | 0.361199 | 0.361215 | -0.004 % |
| ss_1p08V_125C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.0038 | fall transition | 0.080606 | 0.0805068 | +0.123 % |
| ss_1p08V_125C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.0038 | rise delay | 0.333032 | 0.333022 | +0.003 % |
| ss_1p08V_125C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.0038 | rise transition | 0.0603762 | 0.0602462 | +0.216 % |
| ss_1p08V_125C | sg13g2_ebufn_2 | TE_B to Z | disable fall | 0.0966 | 0.0468 | fall delay | 1.91682 | 1.91409 | +0.143 % |
| ss_1p08V_125C | sg13g2_ebufn_2 | TE_B to Z | disable fall | 0.0966 | 0.0468 | fall transition | 22.4802 | 22.4933 | -0.058 % |
| tt_0p26V_m40C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=0 | 4.0169e+05 | 0.001 | fall delay | 85783.4 | 85799.4 | -0.019 % |
| tt_0p26V_m40C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=0 | 4.0169e+05 | 0.001 | fall transition | 57569.7 | 57511.9 | +0.101 % |
| tt_0p26V_m40C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=0 | 4.0169e+05 | 0.001 | rise delay | -3112.82 | -3090.64 | -0.718 % |
| tt_0p26V_m40C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=0 | 4.0169e+05 | 0.001 | rise transition | 56118.3 | 56032.1 | +0.154 % |
| tt_0p26V_m40C | sg13g2_inv_1 | A to Y | no side inputs | 2.5217e+05 | 0.001 | fall delay | 58251.5 | 58262 | -0.018 % |
| tt_0p26V_m40C | sg13g2_inv_1 | A to Y | no side inputs | 2.5217e+05 | 0.001 | fall transition | 38285.5 | 38257 | +0.074 % |
| tt_0p26V_m40C | sg13g2_inv_1 | A to Y | no side inputs | 2.5217e+05 | 0.001 | rise delay | 2106.54 | 2120.28 | -0.648 % |
| tt_0p26V_m40C | sg13g2_inv_1 | A to Y | no side inputs | 2.5217e+05 | 0.001 | rise transition | 37385.8 | 37357.6 | +0.075 % |
| tt_0p26V_m40C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 2979.7 | 0.0066 | fall delay | 8253.26 | 8253.63 | -0.004 % |
| tt_0p26V_m40C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 2979.7 | 0.0066 | fall transition | 3477.51 | 3477.15 | +0.010 % |
| tt_0p26V_m40C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 2979.7 | 0.0066 | rise delay | 11780.2 | 11780.8 | -0.005 % |
| tt_0p26V_m40C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 2979.7 | 0.0066 | rise transition | 2535.2 | 2533.95 | +0.049 % |
| tt_0p26V_m40C | sg13g2_xnor2_1 | A to Y | B=0 | 2.5217e+05 | 0.0234 | fall delay | 145939 | 145948 | -0.006 % |
| tt_0p26V_m40C | sg13g2_xnor2_1 | A to Y | B=0 | 2.5217e+05 | 0.0234 | fall transition | 65015.9 | 64979.1 | +0.057 % |
| tt_0p26V_m40C | sg13g2_xnor2_1 | A to Y | B=0 | 2.5217e+05 | 0.0234 | rise delay | 83233.1 | 83257.8 | -0.030 % |
| tt_0p26V_m40C | sg13g2_xnor2_1 | A to Y | B=0 | 2.5217e+05 | 0.0234 | rise transition | 63661.1 | 63640.7 | +0.032 % |
| tt_0p26V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 6103.6 | 0.0272 | fall delay | 15122.2 | 15122.4 | -0.001 % |
| tt_0p26V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 6103.6 | 0.0272 | fall transition | 12496.4 | 12496.1 | +0.002 % |
| tt_0p26V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 6103.6 | 0.0272 | rise delay | 7839.17 | 7839.53 | -0.005 % |
| tt_0p26V_m40C | sg13g2_ebufn_2 | TE_B to Z | enable | 6103.6 | 0.0272 | rise transition | 4866.11 | 4864.56 | +0.032 % |
| tt_0p26V_m40C | sg13g2_ebufn_2 | TE_B to Z | disable rise | 15475 | 0.03 | rise delay | 44202 | 44193.6 | +0.019 % |
| tt_0p26V_m40C | sg13g2_ebufn_2 | TE_B to Z | disable rise | 15475 | 0.03 | rise transition | 443037 | 443090 | -0.012 % |
| tt_1p20V_125C | sg13g2_xnor2_1 | A to Y | B=0 | 2.7606 | 0.0234 | fall delay | 0.599321 | 0.599719 | -0.066 % |
| tt_1p20V_125C | sg13g2_xnor2_1 | A to Y | B=0 | 2.7606 | 0.0234 | fall transition | 0.542336 | 0.540875 | +0.270 % |
| tt_1p20V_125C | sg13g2_xnor2_1 | A to Y | B=0 | 2.7606 | 0.0234 | rise delay | 0.574653 | 0.574852 | -0.035 % |
| tt_1p20V_125C | sg13g2_xnor2_1 | A to Y | B=0 | 2.7606 | 0.0234 | rise transition | 0.585455 | 0.584074 | +0.236 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.001 | fall delay | 0.236598 | 0.236624 | -0.011 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.001 | fall transition | 0.0486797 | 0.0486082 | +0.147 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.001 | rise delay | 0.221794 | 0.221835 | -0.018 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 0.6408 | 0.001 | rise transition | 0.0364277 | 0.0362795 | +0.408 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 1.263 | 0.0038 | fall delay | 0.331534 | 0.331639 | -0.032 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 1.263 | 0.0038 | fall transition | 0.0767936 | 0.076707 | +0.113 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 1.263 | 0.0038 | rise delay | 0.307984 | 0.308072 | -0.029 % |
| tt_1p20V_25C | sg13g2_mux2_1 | A0 to X | A1=0 S=0 | 1.263 | 0.0038 | rise transition | 0.0606368 | 0.0603941 | +0.402 % |
| tt_1p20V_25C | sg13g2_inv_1 | A to Y | no side inputs | 0.6408 | 0.18 | fall delay | 0.697235 | 0.696369 | +0.124 % |
| tt_1p20V_25C | sg13g2_inv_1 | A to Y | no side inputs | 0.6408 | 0.18 | fall transition | 0.552767 | 0.550314 | +0.446 % |
| tt_1p20V_25C | sg13g2_inv_1 | A to Y | no side inputs | 0.6408 | 0.18 | rise delay | 0.786562 | 0.7853 | +0.161 % |
| tt_1p20V_25C | sg13g2_inv_1 | A to Y | no side inputs | 0.6408 | 0.18 | rise transition | 0.736077 | 0.73138 | +0.642 % |
| tt_1p20V_25C | sg13g2_nand2_1 | B to Y | A=1 | 0.0966 | 0.015 | fall delay | 0.12237 | 0.122309 | +0.050 % |
| tt_1p20V_25C | sg13g2_nand2_1 | B to Y | A=1 | 0.0966 | 0.015 | fall transition | 0.0956451 | 0.0954743 | +0.179 % |
| tt_1p20V_25C | sg13g2_nand2_1 | B to Y | A=1 | 0.0966 | 0.015 | rise delay | 0.0995524 | 0.0995596 | -0.007 % |
| tt_1p20V_25C | sg13g2_nand2_1 | B to Y | A=1 | 0.0966 | 0.015 | rise transition | 0.0771809 | 0.077067 | +0.148 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | A to Z | TE_B=0 | 1.263 | 0.03 | fall delay | 0.33238 | 0.332367 | +0.004 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | A to Z | TE_B=0 | 1.263 | 0.03 | fall transition | 0.112738 | 0.112534 | +0.181 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | A to Z | TE_B=0 | 1.263 | 0.03 | rise delay | 0.368059 | 0.368056 | +0.001 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | A to Z | TE_B=0 | 1.263 | 0.03 | rise transition | 0.146365 | 0.146188 | +0.121 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.0186 | 0.002 | fall delay | 0.0511362 | 0.0511321 | +0.008 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.0186 | 0.002 | fall transition | 0.0179365 | 0.017929 | +0.042 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.0186 | 0.002 | rise delay | 0.0340776 | 0.0340792 | -0.005 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.0186 | 0.002 | rise transition | 0.0227618 | 0.0227445 | +0.076 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | TE_B to Z | disable rise | 0.0576 | 0.0132 | rise delay | 0.350707 | 0.349744 | +0.275 % |
| tt_1p20V_25C | sg13g2_ebufn_2 | TE_B to Z | disable rise | 0.0576 | 0.0132 | rise transition | 2.9044 | 2.90531 | -0.031 % |
| tt_1p20V_m40C | sg13g2_nand3b_1 | A_N to Y | B=1 C=1 | 0.6408 | 0.0066 | fall delay | 0.240123 | 0.240107 | +0.007 % |
| tt_1p20V_m40C | sg13g2_nand3b_1 | A_N to Y | B=1 C=1 | 0.6408 | 0.0066 | fall transition | 0.0859148 | 0.0858091 | +0.123 % |
| tt_1p20V_m40C | sg13g2_nand3b_1 | A_N to Y | B=1 C=1 | 0.6408 | 0.0066 | rise delay | 0.222627 | 0.222625 | +0.001 % |
| tt_1p20V_m40C | sg13g2_nand3b_1 | A_N to Y | B=1 C=1 | 0.6408 | 0.0066 | rise transition | 0.0536949 | 0.0535871 | +0.201 % |
| tt_1p50V_25C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=1 | 2.5074 | 0.001 | fall delay | 0.0030284 | 0.00311703 | -2.843 % |
| tt_1p50V_25C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=1 | 2.5074 | 0.001 | fall transition | 0.226236 | 0.22538 | +0.380 % |
| tt_1p50V_25C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=1 | 2.5074 | 0.001 | rise delay | 0.194331 | 0.194405 | -0.038 % |
| tt_1p50V_25C | sg13g2_a21oi_1 | B1 to Y | A1=0 A2=1 | 2.5074 | 0.001 | rise transition | 0.226231 | 0.225394 | +0.371 % |
| tt_1p50V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.71857 | 0.0027 | fall delay | 0.101784 | 0.101805 | -0.021 % |
| tt_1p50V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.71857 | 0.0027 | fall transition | 0.0235085 | 0.0234682 | +0.172 % |
| tt_1p50V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.71857 | 0.0027 | rise delay | -0.0326022 | -0.032605 | +0.009 % |
| tt_1p50V_25C | sg13g2_ebufn_2 | TE_B to Z | enable | 0.71857 | 0.0027 | rise transition | 0.106701 | 0.10653 | +0.161 % |

Every entry lies within its bound. The worst is sg13g2_a21oi_1 B1 to Y rise delay at tt_0p26V_m40C, -3112.82 ns against -3090.64 ns, -0.72 % or 0.72 of the bound, at the largest slew and the first load, where the delay is a small difference of two late crossings. At the kit's corners the worst is sg13g2_inv_1 A to Y rise transition at tt_1p20V_25C, +0.64 %. The two points of sg13g2_mux2_1 A0 to X with A1=0 and S=0 at which the omniarc-scan architecture, section 8, gives fall_transition -2.7 % and -1.9 % off such a run on decks with trtol 1 and the default reltol, now read fall transition 0.0486797 ns against 0.0486082 ns, +0.147 %, at slew 0.6408 ns and load 0.001 pF, and 0.0767936 ns against 0.076707 ns, +0.113 %, at slew 1.263 ns and load 0.0038 pF.

Between the grid's points, at slew 0.8406 ns and load 0.002032 pF, where the decks before this release read fall_transition of sg13g2_mux2_1 A0 to X with A1=0 and S=0 5.1 % and 5.2 % below a direct run at tt_1p20V_25C and ss_1p08V_125C, the library's own deck run at that point lay within 0.49 % of the reference in every delay and transition, in the run of tests/precision.test in run P. Its fall_transition read 0.05917 ns against 0.0590885 ns at tt_1p20V_25C and 0.0807736 ns against 0.080678 ns at ss_1p08V_125C. Whether the interpolated table serves there is judged by `signoff` arcs, which passed every item at both corners in run P.

## 12 One library on the new decks

Run L built the library of tt_1p20V_25C three times on the decks and axes of this release. Its sessions took 382.2 s, 375.2 s and 372.2 s, whole builds of 389.7 s, 383.3 s and 381.0 s, so the median library costs 6.3 core-minutes of sessions, 97.9 % of its build, against the budget of 4 core-minutes, which it still misses (spec:budget:library). The following table gives the median run by kind, as the build prints it.

| kind | sessions | seconds | points | time steps a point | points run again |
|---|---|---|---|---|---|
| DC levels | 8 | 1.8 | 40 | | |
| confirmation | 8 | 8.5 | 28 | 624 | 0 |
| tables | 23 | 261.9 | 2070 | 526 | 0 |
| enable | 1 | 69.7 | 360 | 809 | 0 |
| disable | 2 | 12.7 | 180 | 302 | 0 |
| power | 8 | 20.2 | 265 | | |
| Z capacitance | 1 | 0.4 | 2 | | |

Against run K the enable session fell from 171.5 s to 69.7 s, because the points away from the first load stop after the enable window and the step is left to the truncation error, and the tables have 2070 points where they had 2530, because the study on the new decks chose 9 x 10 combinational points where it had chosen 10 x 11. The time steps a data point stayed near 530, since reltol 1e-4 refines the steps across each edge as much as the old bound refined the steps of the whole transient, so the tables remain the largest cost, 70 % of the sessions. The power sessions took 20.2 s against 14.5 s.

At the grid's bottom at -40 C, tt_0p26V_m40C, the three builds of run L took 510.9 s, 517.0 s and 501.7 s of sessions, so the median library costs 8.5 core-minutes against 7.2 in run K. There the decks bound the step by the transition and the ramp, as doc/method.md section 4 gives, and a data point took 1483 time steps against 847 before, with 9.8 % of the points run again. The following table gives the median run by kind.

| kind | sessions | seconds | points | time steps a point | points run again |
|---|---|---|---|---|---|
| DC levels | 8 | 2.5 | 40 | | |
| confirmation | 8 | 17.1 | 28 | 3433 | 92.3 % |
| tables | 23 | 461.2 | 2070 | 1483 | 9.8 % |
| enable | 1 | 10.9 | 40 | 1803 | 2.5 % |
| disable | 2 | 10.1 | 180 | 295 | 0 |
| power | 8 | 8.6 | 265 | | |
| Z capacitance | 1 | 0.4 | 2 | | |

## 13 Continuous integration on the new decks

Run M passed every step of `make test` up to the unit tests in 2516 s, or 41.9 minutes, on two cores, with SIGNOFF PASS and 2124 of 2124 arcs items. Two unit tests failed in it, settled_enable_bottom-2.1 and 2.2, because their points no longer lay on the enable axes of that commit, and commit df76477 changed only that test file and the documents, so the run's time stands for the present code. Its seven libraries took 1730 s by their totals, between 228 s and 245 s at the six corners above 1 V and 320 s at tt_0p26V_m40C, against 2225 s in run I, and their sessions 3240 s. Its search at -40 C found 260 mV in 339 s of sessions, and `signoff` took 106 s for arcs and 97 s for the four faults. Against run I the run is 6.6 minutes shorter, and it misses the 35 minutes that would leave room for the scaling check and the iso library within the budget of 60 (spec:budget:ci). Run P passed the whole of `make test` on six cores in 1368 s, with '1044 passed, 0 failed' and SIGNOFF PASS, at the commit whose precision check is described in doc/method.md section 19.

## 14 Decks that read crossings on the cubic

Branch cubic-crossings holds decks that read every output crossing on the cubic of its two time points and set abstol 1 nA at the kit's supplies, which doc/method.md section 19 describes and which this release does not use. Against the decks of this release a time point costs the same and a point takes half the time steps. The tables deck of sg13g2_mux2_1 A0 to X with A1=1 and S=0, taken from the run folders of a build of commit a7a7bdb and of the first build of run R and run again by ngspice alone on two cores side by side, took 20.14 s for the 90 points of this release's axes and 12.02 s for the 99 points of the branch's axes, and 16.21 s and 10.05 s when run so a second time, so a point cost 0.55 of what it does here. ngspice's rusage of the first pair gave both decks 2.7 Newton iterations a time point. Looser Newton tolerances at the same truncation tolerance, reltol 1e-3 with trtol 0.1, and gear integration each took more iterations and time points on the branch's deck.

Run Q studied the axes on the branch's decks in 4065 s of sessions, or 68 core-minutes, 2049 s at tt_1p20V_25C and 2016 s at tt_1p50V_25C, and chose 9 x 11 combinational and 19 x 18 enable points. Run R built the branch's library of tt_1p20V_25C three times, in 300.5 s, 305.3 s and 296.1 s of sessions, so its median library cost 5.0 core-minutes, against the budget of 4. Its data tables took 221.9 s for 2277 points, the enable session 42.3 s and the power sessions 12.1 s. A fourth build beside the lowest-supply search on seven cores took 259.9 s, and two beside `make libs` on six cores took 291.8 s and 287.4 s, so the machine's speed varied by about 15 % over the hour of these runs. Run V built this release's library the same evening, in 443.4 s, 441.5 s and 461.9 s of sessions, so its median library cost 7.4 core-minutes that evening against the 6.3 of run L on another day, and the branch's library cost 0.68 of it.

## 15 Continuous integration with the unit tests side by side

tests/all.tcl now runs one test file a core and prints each file's output in file order. Run U passed the whole of `make test` on two cores in 2323 s, or 38.7 minutes, with SIGNOFF PASS and '1044 passed, 0 failed'. Its seven libraries took 1769 s, the search at -40 C 169 s, the mapping and the chain 19 s, `signoff` 164 s and the unit tests 200 s. Against run M the libraries took 39 s longer, on a machine that ran the same library 18 % slower that evening (runs L and V), and the rest took 232 s less. The run misses the 35 minutes that leave room for the scaling check and the iso library (spec:budget:ci).

## 16 Continuous integration with the chain in two set-ups

The chain is now timed by OpenSTA with the side inputs held and with the enable timed, and tests/settled_enable.test runs two more settled decks. Run W passed the whole of `make test` on two cores in 2369 s, or 39.5 minutes, with SIGNOFF OPEN, the three enable items of signoff/pending open, and '1052 passed, 0 failed'. Against run U it took 46 s longer, beside an axis study on the other six cores for its first 20 minutes. It misses the 35 minutes that leave room for the scaling check and the iso library (spec:budget:ci).

## 17 Continuous integration with the own axes of tt_0p26V_m40C

tt_0p26V_m40C builds on the 17 slews by 12 loads of its own study, against the 9 by 10 of the shared axes. Run Z passed the whole of `make test` on two cores in 1297 s, or 21.6 minutes, with SIGNOFF OPEN, the three enable items and the two items of sg13g2_inv_1 at tt_0p26V_m40C of signoff/pending open, and '1079 passed, 0 failed'. Its seven libraries took 1008 s by their totals, of which tt_0p26V_m40C took 304 s with 591 s of ngspice sessions, and `signoff` arcs took 48 s. Run X, on the 20 slews by 19 loads of the study before its rounds, took 3334 s, of which the library of tt_0p26V_m40C took 1258 s with 2440 s of sessions. The machine ran faster on the day of run Z, where the library of tt_1p20V_25C took 213.2 s of sessions on two workers, against 443.4 s for one build on one core in run V. Run Z keeps within the 35 minutes that leave room for the off-grid scaling check and the iso library within the budget of 60.

## 18 Own axis study of tt_0p26V_m40C

The study of doc/method.md section 7 at commit f97b0c0 read every session from the cache of run AA. Run AA simulated both dense grids, of 25 x 29 and 28 x 30 points, in 5151 s and the midpoints of the axes of both rounds in 4256 s, 9407 s or 157 core-minutes of sessions in all, on the decks that run Y simulated in 8831 s.

## 19 Continuous integration with the paths bench

`make test` now also times the chain with A1 of sg13g2_a21oi_1 at 0 and the eleven paths of config/paths.tcl at every corner. Run AC passed on two cores in 1476 s, or 24.6 minutes, with SIGNOFF OPEN, the three enable items of signoff/pending open, and '1129 passed, 0 failed'. Its seven libraries took 1081 s by their totals, of which tt_0p26V_m40C took 331 s with 642 s of ngspice sessions. Run AB passed the same on six cores in 702 s. Run AC keeps within the budget of 60 minutes.
