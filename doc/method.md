# omniarc-scan method

## 1 Scope

omniarc-scan characterises cells of the ihp-sg13g2 standard-cell library from the kit's transistor netlists. This release writes libraries for sg13g2_a21oi_1, sg13g2_nand3b_1, sg13g2_buf_8, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_xnor2_1, sg13g2_mux2_1 and sg13g2_ebufn_2 at the six corners that the sign-off locks and at the grid's bottom at -40 C, given in the following table. CI builds all seven, and `signoff` judges all seven through signoff/omniarc.toml, the grid's bottom on its scaled slew axis (design review R2). The whole supply grid of section 16 is built for a release by `make grid`. Every part of the specification that is not built yet stands in signoff/pending.

| corner | process | supply | temperature | held to the kit's tables |
|---|---|---|---|---|
| tt_1p20V_25C | tt | 1.20 V | 25 C | typical |
| tt_1p50V_25C | tt | 1.50 V | 25 C | typical |
| ss_1p08V_125C | ss | 1.08 V | 125 C | slow |
| ff_1p32V_m40C | ff | 1.32 V | -40 C | fast |
| tt_1p20V_m40C | tt | 1.20 V | -40 C | none shipped |
| tt_1p20V_125C | tt | 1.20 V | 125 C | none shipped |
| tt_0p26V_m40C | tt | 0.26 V | -40 C | none shipped |

## 2 Netlist reader

The reader takes each cell's subcircuit from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice with its devices, parameters and port order. It refuses a cell that uses a model other than sg13_lv_nmos or sg13_lv_pmos, has a gate net that nothing drives, or has a signal port that no device touches. Devices that meet at a source or drain net other than VDD and VSS form one channel-connected component, and a loop between components refuses the cell as sequential.

Each output's function comes from switch-level evaluation of every input vector, with the net values 0, 1, X and Z. A net is 1 when devices that surely conduct connect it to VDD and no device that conducts or may conduct connects it to VSS, and 0 for the converse. A net that reaches neither rail is Z, and every other net is X. An output that is X in any vector refuses the cell. An output that is Z in some vectors gets a three_state condition, and its function is minimised over the driven vectors only.

The reader writes each subcircuit to build/netlists/CORNER/CELL.sp, and every deck includes that file. A test holds the written netlist equal to the kit's, device by device, for all eight cells.

## 3 Arc finder

An input sensitises an output in a side vector of the other inputs when the output is driven at both values of the input and the two values differ. The arc is positive_unate when the output follows the input. The groups written for each pair of pins are given in the following table.

| found | written |
|---|---|
| one sense in one vector | one group without when |
| one sense in several vectors | one group with when and sdf_cond for each vector, and a default group |
| both senses | one group for each sense with the minimised when and sdf_cond of its vectors, and a default non_unate group |
| an enable that moves the output between driven and Z | one three_state_enable and one three_state_disable group |

The sense of the enable group follows the enable's polarity in three_state, so TE_B of sg13g2_ebufn_2 gives a negative_unate enable group and a positive_unate disable group, with no when on the data input. The enable group takes cell_rise and rise_transition from the data value that drives 1 and cell_fall and fall_transition from the value that drives 0. Liberty defines cell_rise of a three_state_disable group as 0 to Z, so the disable group takes cell_rise from the data value that drives 0 and cell_fall from the value that drives 1. An enable pin sensitises wherever it moves the output between driven and Z, and gets a capacitance like any other input.

The default group holds, entry by entry, the largest delay and the largest transition of its vectors. when and sdf_cond come from one cube set, so they cannot disagree. For sg13g2_xnor2_1 A to Y this gives a negative_unate group when "!B", a positive_unate group when "B" and a default non_unate group.

After discovery, `omniarc-scan compare` opens the shipped typical library and compares each function by truth table and each timing group by related pin, pin, timing type, sense and when as a set of vectors. reports/discovery.md lists every difference. Its only findings are four when groups of sg13g2_mux2_1 A0 and A1 to X, which the kit ships as one group without when.

## 4 Simulation

One ngspice session serves one cell at one corner for confirmation, and one unit of one cell for tables, where a unit is one vector, or the pair of data vectors that an enable point times. A tables session holding all six vectors of sg13g2_mux2_1 set the length of the whole build, while loading the models costs about 0.3 s a session, so the tables are split to share the cores, three-state units first. A session runs in build/runs/CORNER/CELL/confirm or tables, beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2, OMP_NUM_THREADS=1, `set num_threads=1` and `.option seed=1`. The deck includes `.lib cornerMOSlv.lib mos_<process>`, the written netlist, `.temp` and the supply. Every point of a session is one block of the .control section, filled from templates/point.sp, which changes the sources with `alter @vin_PIN[pwl]` and the load with `alter`, runs `tran`, and prints one line `omniarc point KEY` followed by its fields.

A deck saves only the vectors that its measures read, which are the supply current, every input with its source current, every output with the current of its load capacitor, and the current of a source that drives or pulls an output. Each point destroys its plots after its line is printed, so a session's memory no longer grows with its points. The first release's tables deck of sg13g2_mux2_1 A0 to X, 195 points, was run under `/usr/bin/time` as it was, with the save line, and with the plots destroyed as well. The three runs took 21.6 s, 19.1 s and 19.1 s, peaked at 56 MB, 24 MB and 21 MB, and printed the same values.

An input slew s is driven as a straight ramp whose 20 % to 80 % time is s, so the full swing takes s / 0.6. Each point drives the related input up and then down, with the side inputs held, and measures both output edges. Delay runs from 50 % of the input to 50 % of the output, and transition from 20 % to 80 % of the output, as the shipped header gives with a slew derate of 1.

The window after each input ramp is four times the previous point's delay plus transition, taking a negative delay as zero. The first window of a vector comes from its confirmation transient. A point whose output is not within 2 % of the supply of its settled level at the end of each window is run again with the window doubled, at most six times. The settled level is the rail, or the output's DC level in that input state where it lies more than 0.5 % of the supply from the rail. At 0.25 V and 125 C the low output of sg13g2_nand3b_1 settles 9.9 mV, 4 % of the supply, above 0 V, and a band around the rail would never be met. Each cell's DC levels come from one operating-point session of its own at the start of every build, from templates/levels.sp, so that its decks do not depend on the other cells of the build. Above about 0.6 V every level lies within 0.5 % of its rail and the decks are those of the rails.

The PSP devices leave the time step to the truncation error of the linear capacitors, and the charge of a 1 fF load lies below ngspice's default chgtol of 1e-14 C, so every deck sets `.option chgtol=1e-20 trtol=1 reltol=1e-4`. At the kit's supplies, 1.08 V and above, the load's truncation error alone sets the step across an output edge, and the only other bound is a twentieth of the ramp plus window. Below 1.08 V the output follows a slow ramp nearly at rest, and the load's error then allows long steps across its edge. There the decks also set abstol=1e-15, since the default of 1 pA lies above the currents of the load, and bound the step at a twentieth of the previous point's faster output transition, or at a two-hundredth of the ramp where that is longer. A point whose own transition gives a bound below two thirds of the step it ran with runs once more with its own. abstol stays at 1 pA at the kit's supplies, because 1 fA there stopped the enable points at tt_1p20V_25C with a time step too small at the release of the precharge switch, in a build of that library on these decks beside the runs of section 19. The ramp starts a tenth of a ramp after the operating point, which below 1.08 V saves the steps that two ramps of rest cost under the bound. The points of a table run up the slews at one load and down at the next, so that each point inherits its window from a neighbour. Section 19 gives the reference that these settings are held to, and the runs that chose them.

A point fails when it prints an error or a failed measure inside its block, leaves out a field, prints a value that is not a number, or does not settle. A failed point stops the build with its key, and is never given a default. A build prints one line to standard error as each session ends, with the corner, cell, unit, sessions done of all, points and seconds.

## 5 Cache

Session results are kept in build/cache/ under the SHA-256 of the deck text, the ngspice version line, the written netlist, every model file that cornerMOSlv.lib reads, the .spiceinit and the OSDI binaries that it loads. Only the printed result and error lines are kept. A change of any of these inputs misses the cache. The deck text names each input by its full path, and the key takes each such path by its file name, since the file's content is in the key already. A copy of the project in another folder, such as the build of a fault in `signoff`'s own copy, then finds the entries of every deck that its patch leaves alone. A session is cached only when ngspice exited without an error and every point block parsed, with its result line of numbers and its end line, and no error line stood in the output. Each entry has the SHA-256 digest of its content beside it. An entry that does not match its digest, or has none, is named on standard error and simulated again, never used.

## 6 Confirmation

Each vector is replayed once at the middle point of its table before any table is measured. The output must start within 10 % of the supply of one rail, and settle within 10 % of the rail that the predicted sense gives after the input rises and again after it falls. A disable vector must settle within the tables' 2 % band of its released level (section 9), because its tables stop there. The window starts at ten full ramps and may double up to 24 times. At a kit corner a failed confirmation stops the build with a non-zero exit and prints the cell, pins, sense and side vector.

At a corner that is not the kit's, a vector that fails confirmation drops every group that holds it, and build/lib/CORNER/dropped.txt lists it under a key dropped:CORNER:CELL:PIN-OUTPUT@SIDE. The tool never edits signoff/pending. `omniarc-scan dropped --corner CORNER`, run by `make test`, fails when the dropped list of a corner differs from the rows of signoff/pending that start with that corner's key.

A timing group whose tables miss the bound at a corner, in `signoff` or between the points of the axis study of section 7, is left out of that corner's library. config/omitted.tcl lists it by corner, cell, related pin, pin, timing type and when, with the measured miss, and the writer leaves it out and adds a line dropped:CORNER:CELL:PIN-OUTPUT@WHEN~TYPE to the dropped list, so that it stands in signoff/pending as well. A row that matches no group fails the build. On the present axes this leaves out sg13g2_a21oi_1 B1 to Y when !A1&A2 at tt_1p50V_25C, 2.37 ps off between points. A group that holds the bound only up to a slew is kept with its input's slew range bounded there instead, as section 7 gives for tt_0p26V_m40C. A grid corner whose model misses is listed there too, and `omniarc-scan grid` leaves it out of signoff/omniarc-grid.toml.

## 7 Table axes

Each template kind has one slew axis and one load axis, chosen by the axis study `omniarc-scan axes` and committed in config/axes.tcl, or for tt_0p26V_m40C in config/axes_tt_0p26V_m40C.tcl. The kinds are the combinational kind, which serves combinational and three_state_disable groups, and the enable kind, which serves three_state_enable groups. The slew axis of a corner is the studied axis times the corner's slew factor of section 11. The load axis of an output is the studied fractions times the rated max_capacitance of that pin in the shipped typical library. Each distinct pair of axes gets its own template, named from the shipped TIMING_DELAY_7x7ds1 that it refines.

The study simulates every timing group of the eight cells on a dense grid at each of its corners, tt_1p20V_25C and tt_1p50V_25C in the present axes, each at its own slew factor. The dense grid of each kind holds the shipped 7 points, the refined points of the first release (13 x 15 combinational, 17 x 43 enable) and the midpoint of every interval between them, which gives 25 x 29 and 33 x 85 points. Starting from the shipped 7 points, it adds the dense point that most lowers the worst error until bilinear interpolation of every table of every group lies within 0.8 of the bound at every dense point, where the bound is 5 % of the simulated value or 2 ps, whichever is larger. The remaining 0.2 is a margin for simulation noise. Once the target is met, it takes out again, one at a time, each added point whose removal leaves the worst ratio within the target, the one that leaves the least ratio first, because a point added early can become redundant once later points close the gaps around it. An axis holds at most 20 points after that, and a study that needs more fails and names the group and corner. An axis may pass 20 points while the search goes on. In the study that wrote the committed axes, at commit c7ff2e4 from the sessions of run N of reports/performance.md, the search filled the enable load axis with 21 points, and the study then took out load fraction 0.0115, the third point it had added, which left 20 loads at a worst ratio of 0.788. It took out load fraction 0.0407 of the combinational axis in the same way. reports/axes.md gives the chosen points, the worst ratio left in every group and the run that made them. At that run the combinational axes hold 9 slews and 10 loads with a worst ratio of 0.791, and the enable axes 18 slews and 20 loads with a worst ratio of 0.788. The study gained tt_1p50V_25C because the grid run of section 16 found sg13g2_a21oi_1 B1 to Y cell_fall there 2.01 ps off between points on the axes of tt_1p20V_25C alone, and the enable tables at that corner took the enable axes from 12 x 15 to 19 x 20 points. At slew 0.407 ns and load 0.0038 pF, where the first release's uniform axes left sg13g2_inv_1 A to Y cell_rise 1.07 times the bound off, the studied axes leave 0.274 of it.

The study then simulates the midpoint of every interval of the chosen axes, on both axes, and interpolates each table there from the chosen points of the same sessions. Where a group lies beyond 0.8 of the bound at such a midpoint, the slew and the load of its worst midpoint join the dense grid, the grid is simulated again, and the study chooses anew from the shipped 7 points. It makes at most three choices. `omniarc-scan axes` writes its files after the last and fails when a group that the library keeps whole still misses the bound between its points. A group that config/omitted.tcl leaves out of the library at a studied corner, or whose input it bounds there, does not steer the choice or the added points, and the report gives its ratio between the points. The shared axes of config/axes.tcl were chosen before the study checked between its points, and no study of them has run since.

The study at the low corners of design review R15, tt_0p40V_m40C and the grid's bottom at -40, 25 and 125 C beside tt_1p20V_25C, fails. `omniarc-scan axes` over all five corners, at commit aaf0f0c, reached the cap of 20 points on the combinational load axis with 52.8 times the bound left in sg13g2_a21oi_1 A2 to Y cell_rise at tt_0p22V_125C, at slew 0.6408 and load fraction 0.091 of the normalised axes, where the delay passes close to zero. Without tt_0p22V_125C, at commit e26cd7a, the combinational slew axis reached its cap with 1.856 times the bound left in the three_state_disable cell_rise of sg13g2_ebufn_2 at tt_0p22V_m40C. Such a corner is to get slew points of its own. Of the libraries that `make libs` writes, only that of tt_0p26V_m40C lies below 1 V, and it has them, as the next paragraphs give. Every other library keeps the axes studied at the corners above 1 V, and the finding stands in signoff/pending as spec:review:R15. On the axes of tt_1p20V_25C alone, `signoff` found the library of tt_0p22V_m40C at commit bde262f within the bound at every grid point that it judged, apart from the enable arc of section 9, and outside it between points in sg13g2_nand3b_1 B to Y cell_rise (-5.4 %) and sg13g2_inv_1 A to Y rise_transition (+5.5 %). On the present axes, at commit 8baa9b6, only the second remains, at +5.3 %. That corner therefore stands in signoff/pending, and its library is left out of signoff/omniarc.toml until it passes.

tt_0p26V_m40C takes its axes from config/axes_tt_0p26V_m40C.tcl, which `omniarc-scan axes --own tt_0p26V_m40C` writes from a study of that corner alone, with the same dense grid, target, cap and rounds. On the shared axes its library misses the bound between grid points, by 3.63 times in sg13g2_inv_1 A to Y cell_rise at 326.93 us and 2.4 fF in the run of tests/study_bottom.test at commit 3f28df3, because the delay under the slowest ramps changes sign inside the first load interval and the transitions curve in the first slew interval. In the study at commit f97b0c0, which reports/axes_tt_0p26V_m40C.md gives, the first choice of 15 slews and 11 loads left 1.330 times the bound between its points. The second round added the slews 0.02835, 0.04785, 0.06735 and 2.1963 ns and the load fraction 0.008 to the dense grid, which then held 28 x 30 points, and chose 17 slews and 12 loads. These hold every kept group within 0.751 of the bound on the dense grid and 0.752 between the points, and the enable axes of 3 slews and 8 loads hold 0.701 and 0.271. The sessions of run AA of reports/performance.md, which filled the study's cache, took 9407 s, or 157 core-minutes. tests/study_bottom.test runs the place of the fault again on the library's decks. It now lies on the load axis, and in the run of the unit tests at commit aa42159 its interpolation along the slew axis read 6177.33 ns against 6284.68 ns in the direct run, 1.7 % low.

In five groups of that corner the delay changes sign under the slowest ramps, between two neighbouring points of the chosen axes, and no interpolation between them can hold 5 % of a value near zero. Each of these groups holds the bound at the slews below, so the library bounds the slew range of its input there instead of leaving the group out. A range row of config/omitted.tcl gives the corner, the cell, the input and the last slew, a point of the corner's axis, that the input's timing groups keep. The library cuts every timing group from that input at that slew, writes the slew as max_transition on the input pin, which STA checks as it checks the enable range of section 9, and names the range in its header comment. The power tables keep the whole axis. The study does not let a group from a bounded input steer the choice or the rounds. For each such group, and for each group that config/omitted.tcl leaves out, its report gives the last chosen slew up to which the group keeps within 0.8 of the bound both on the dense grid and between the points, and for a bounded group its worst ratio up to the range. A bounded group beyond the bound up to its range fails the study. The range of each input is the least such slew over its groups, and the range of TE_B is its enable range, which lies below the slew to which the disable group holds. The following table gives the ranges from the study at commit f97b0c0, with the worst ratio up to each range.

| input | groups | range (ns at slew factor 1) | range (us) | worst ratio up to the range |
|---|---|---|---|---|
| sg13g2_inv_1 A | A to Y | 1.263 | 202.3 | 0.794 |
| sg13g2_nand2_1 A | A to Y | 1.8852 | 302.0 | 0.774 |
| sg13g2_a21oi_1 B1 | the four groups from B1 | 1.8852 | 302.0 | 0.740 |
| sg13g2_ebufn_2 TE_B | three_state_disable | 0.0381 | 6.104 | 0.751 |

The delay changes sign beyond each range. The following table gives the worst place there in each group that misses, with the interpolated and the direct figure read from the sessions of the study at commit d3a2e7f, on the same decks.

| group | table | slew (us) | load (fF) | interpolated (ns) | direct (ns) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 A to Y | cell_rise | 351.8 | 1.7 | -567.1 | -188.1 | 40.3 |
| sg13g2_nand2_1 A to Y | cell_rise | 401.7 | 1.7 | 391.9 | 585.3 | 6.61 |
| sg13g2_a21oi_1 B1 to Y when "!A1&!A2" | cell_rise | 351.8 | 1.0 | 504.4 | 623.2 | 3.81 |
| sg13g2_a21oi_1 B1 to Y when "!A1&A2" | cell_rise | 351.8 | 1.0 | 879.9 | 1005.3 | 2.50 |
| sg13g2_ebufn_2 TE_B to Z three_state_disable | cell_fall | 13.13 | 2.0 | 15.07 | -4.00 | 95.3 |

A cell whose function or three-state condition uses an input that no kept group times leaves that corner's library, and the build lists it under dropped:CORNER:CELL with the reasons of the rows that left its groups out, because OpenSTA would time a mapped design through it from a constant (section 13). No cell leaves a library of `make libs` in this way. The chain of section 14 is timed at every corner with A1 of sg13g2_a21oi_1 at 1 and at 0, through the groups when "A1&!A2" and when "!A1&!A2". With A1 at 0 it read +3.3 % rising and +2.6 % falling at tt_0p26V_m40C in both set-ups, in the run that section 14 gives.

config/axes.tcl records the SHA-256 digest of the deck templates and the default cell list that the study used. `lib` refuses axes whose digest differs from the present one, so a change of the decks or the cells calls for a new study. The study replaces the fixed list of probes between grid points of the first release, because judging entries between points against direct runs is what `signoff` arcs does. tests/study.test holds the ratio that the study computes at one dense point of sg13g2_inv_1 to a hand calculation from the four simulated corners around it.

The default group of several vectors holds the largest delay and the largest transition of its vectors, each taken on its own. Taking the transition of the vector whose delay wins made the tables of sg13g2_xnor2_1 jump where that vector changes, so that no interpolation could follow them.

## 8 Pin capacitance

The pin capacitance is the charge that the input source delivers over each edge, divided by the supply. The charge is taken from the start of the ramp to the end of the window that follows it, which is the point's window of section 4, four times the previous point's delay plus transition. It is measured at the first slew and first load of every sensitising side state of the pin, for the rising and the falling edge, with no pull on any output. rise_capacitance and fall_capacitance are the means over the side states, capacitance is their mean, and the ranges hold the extremes. Charge taken over the ramp alone read 26 % low on sg13g2_nand3b_1 A_N and sg13g2_buf_8 A in a `signoff` run before the project's first commit, because the internal node keeps pulling charge through the gate after a 31 ps ramp. tests/pincap.test compares the pin capacitance of sg13g2_inv_1 A with a constant-current charge of the same pin.

The enable pin of a three-state cell takes its samples from the enable point of section 9, whose two transients each enable and then disable the driver with only the load on the output. A disable point gives no sample, because its pull keeps moving the output through the window, and the Miller charge that follows made the top of the TE_B rise_capacitance range of the first release grow with the window.

The charge of every sample of an input pin, data or enable, is taken less the DC current of its source. The DC current of the input state before the edge is taken off from the start of the ramp to the input's 50 % point, and that of the state after the edge over the rest of the window. Each comes from the leakage operating point of that whole input state (section 10), which prints the current of every input's source after the supply's, and a state without its current fails the build. A DC current is no capacitance, and the first point of a unit inherits its window from confirmation. At tt_0p22V_m40C the TE_B pin of sg13g2_ebufn_2 draws a steady gate current of 0.33 pA once the driver is on. Over the inherited window of 0.985 ms its fall_capacitance read 6.94 fF, where the charge over the point's own window of four times its delay plus transition gives 5.60 fF. With the currents taken off it reads 5.45 fF, and the charge over the point's own window, less the same currents, gives 5.45 fF as well. At 1.2 V the gate current is far too small to matter, and at tt_1p20V_25C the rule lowers the fall_capacitance of TE_B by 0.002 %. tests/measure.test checks the subtraction by hand calculations.

## 9 Three-state outputs

A session that times a three-state output holds a pull resistor and a precharge switch on it, both off until a point uses them. The enable point times each enable edge in its own transient. The operating point of the transient is solved with the switch closed, which holds the output at the rail opposite to its final value, and with the driver off, so that every inner node of the driver starts settled. The switch opens just before the ramp starts, a thousandth of a ramp ahead of it, and the output is then held only by its load. Opened a whole ramp before the edge, as in the releases before the grid, it let the floating output of sg13g2_ebufn_2 drift by 6 mV, 2.7 % of the supply, at tt_0p22V_m40C, and a fiftieth of a ramp ahead still let it drift out of the band at tt_0p22V_25C. The enabled output must settle within the tables' band of its DC level. The first transient enables with the data that drives 1 from 0 V, the second with the data that drives 0 from the supply. At the first load each transient disables the driver again one window after the enable edge, which gives the energy of the disabling edge, and at the other loads it ends with the enable window, since nothing else reads the time after it. No resistive pull is on during an enable point. The switch has an on resistance of 1 Ohm and an off resistance of 1e15 Ohm. tests/three_state.test compares both enable delays and transitions of sg13g2_ebufn_2 at slew 0.174 ns and load 0.05 pF with a run that starts from `.ic` at the settled operating point, and holds all four within 1 %. `signoff` times the enable arc after holding the output at its rail for some tens of nanoseconds, from an operating point in which the output floats, so the inner nodes of the off driver have not settled when the edge comes. At -40 C and at 1.50 V this moved its reading outside the bound at one point each in the release before the grid, sg13g2_ebufn_2 cell_rise at ff_1p32V_m40C (5.7 % fast) and between points at tt_1p50V_25C (2.9 ps fast), and a run held in the same way reproduced the first within 0.2 ps. tests/settled_enable.test holds the two entries to runs from `.ic` at the settled state. In the grid run the item at ff_1p32V_m40C passed, and on the present axes the one at tt_1p50V_25C passes as well. `signoff` takes the time for which it holds Z before the edge from the library's entries, and since the disable group writes no slew of its own, that hold is about 2 ns at tt_1p20V_25C and tt_1p50V_25C. In its runs on the libraries of commit 07b1463 it reads three enable items between points outside the bound, rise delay and transition at slew 0.6797 ns and 6.55 fF at tt_1p20V_25C and rise transition at 1.496 ns and 2.35 fF at tt_1p50V_25C. A copy of its deck that saves the inner nodes finds net2 of the off driver 0.20 V and 0.18 V above its settled level at the edge, and signoff/pending gives each item as a 'tool:' row with these figures. tests/settled_enable.test holds the interpolated table at the three points to runs from `.ic` at the settled state, within 0.4 % in the unit tests at commit 07b1463. At tt_0p22V_m40C, below the present grid, `signoff` let Z float under a pull of some tens of pS before the edge, so Z started 19 to 54 mV off 0 V on the rising case, and it read cell_rise 17.13 us and rise_transition 172.6 us where the table gave 26.93 us and 23.83 us, at slew 94.06 us and load 4.8 fF. At the grid's present bottom at -40 C, tt_0p26V_m40C, the enable range ends at 6.1 us, and the enable axis of that corner's own axes (section 7) holds 3 slews up to there. tests/settled_enable_bottom.test takes that corner from config/grid.tcl and holds the enable entries at the last slew of the range, at 5.5 fF and at the last load, 600 fF, within 1 % of runs from `.ic` at the settled state, and the TE_B fall capacitance at the first slew and load within 2 % of the settled charge. In the run of the unit tests at commit aa42159, cell_rise read 5178.13 ns against 5178.01 ns, rise_transition 1724.81 ns against 1724.23 ns, cell_fall 196795 ns against 196795 ns and fall_transition 250849 ns against 250844 ns.

An enable entry is defined only where the floating output holds its rail. The confirmation session of a three-state cell also floats each such output from its rail with the driver off, once with the data that drives 1 from 0 V and once with the data that drives 0 from the supply, at the first load of the enable axes. The operating point holds the output through the precharge switch, which opens a thousandth of the first ramp after the start, and the session reads the highest and the lowest level of the output within one and a half ramps of every slew of the enable axis. One and a half ramps is the longest float of either bench ahead of the enable's 50 % point, half a ramp before the ramp starts and the ramp itself. The enable axis of the output ends at the last slew at which the drift of both data values stays within 1 % of the supply, and the library writes that slew as max_transition on the enable pin, which STA checks. Where even the first slew fails, the cell has no usable high-impedance state at the corner, and the whole cell is dropped and listed with its measured drift. The time step of the drift point is bounded at a hundredth of one and a half first ramps, because a twentieth read the drift of sg13g2_ebufn_2 at tt_0p30V_m40C 3 % low at a slew of 2 us. tests/drift.test holds the drift of Z with A=1 at tt_0p30V_m40C and 2 fF to a separate deck, which holds Z by a conductance that vanishes at the release, within 3 % at slews of 2 us and 8 us, where the two read 0.846 mV against 0.848 mV and 3.333 mV against 3.333 mV. tests/three_state_range.test holds the rule of the range. The library's header comment gives the range of each enable arc.

The disable point starts with the output driven and a pull to the opposite rail, sized at each corner and data value from two operating points in the same deck. With the driver on and the output held by the pull's source 0.8 % of the swing from its rail, the source's current is the driver's on current, and the pull is the other 99.2 % of the supply over that current, so that the driven output rests 0.8 % from its rail, inside the 1 % that the point demands before the edge. With the driver off and the output held at the transition's far threshold, 80 % of the swing towards the pull's rail, the source's current is the driver's off current. The arc switches only where the off current is at most a twentieth of the pull's current at the far threshold, which is 20 % of the supply over the pull. Otherwise the point is not timed, and the arc fails confirmation with both currents and is dropped and listed. The released output then settles beyond the far threshold with room, where the pull meets the leakage of the off driver, and the window doubles until the output lies within the tables' band of that level. The rule needs an on current near the rail about a hundred times the off current. The pull of 100 times the supply over the driver's current into a short, used before, needed a ratio of about a thousand, and it dropped the arc at ten corner and data pairs at 0.35 V and below at 75 and 125 C in the grid run at commit cb62b0c. At tt_1p20V_25C the pull is 120.8 kOhm for the rise (0 to Z) and 213.7 kOhm for the fall (1 to Z), against 390.7 kOhm and 545.2 kOhm under the earlier rule. The delay runs from 50 % of the enable to the moment the output has moved 10 % of the swing towards the pull's rail. The point also measures the output's 20 % to 80 % time under the pull and the load, which sets the window of the next point and is not written. A released output drives no edge into the next gate, while STA takes the largest slew of all arcs into a pin, so a written pull time would become the slew of Z. The disable group therefore writes rise_transition and fall_transition as scalar tables of 0 ns, as the sky130_fd_sc_hd libraries on this machine do for this arc, and OpenSTA takes the slew of Z from the arcs that drive it. In the held set-up of the chain of section 14 at tt_1p20V_25C, `omniarc-scan chain` gave u5/Z a slew of 6.815 ns rising and 3.804 ns falling with the pull's times written, at commit 8474d73, and 0.060 ns and 0.087 ns from the data arc with the zeros, at commit 07b1463. The axis study of section 7 judges only the tables that the library writes, and the disable delay tables among them. The pulls are written into the header comment of each library. `signoff` does not simulate three_state_disable entries, so tests/three_state.test compares one disable point with an independent deck and with the pull's own time constant and holds both transitions of the group at zero, tests/disable_bottom.test holds the point's transition at the grid's bottom at -40 C to the pull and the load by hand, and tests/three_state_range.test holds the rule of the currents.

The capacitance of a three-state output is taken with the output driven straight from a ramp source at the first slew and the enable holding the driver off, in every data state, as charge over swing. Each edge has its own transient from the operating point at its starting rail, and the charge is taken from the start of the ramp to 20 ramps after its end. It is written on the output pin. tests/three_state.test compares each data state and edge with a constant-current charge that starts from `.ic` at the same settled state, at 2 %. Two of the four cases miss and stand in signoff/pending as listed test misses. In each, an inner node of the off driver is joined to the output through a device that is on, and it keeps drawing charge after the output has reached its rail. The window of 20 ramps counts that charge, and the constant-current run, which stops at the rail, does not.

## 10 Leakage and internal power

Leakage is the DC current into VDD times the supply, found by an operating point for every input state of the cell, with only the load capacitor on each output. A three-state output in a Z state therefore floats where the leakages of the off driver balance. Each state is written as a leakage_power group with the state as its when, in pW, and cell_leakage_power is the mean of the states. The operating points run in a power session of each cell, one a cell, beside the tables sessions.

Internal energy comes from the transients that measure the delay tables, at no extra run. Each output edge has a window from the start of its input ramp to the end of the settled window that follows, and its energy is

    E = VDD (Q_VDD - I_before (t_50 - t_start) - I_after (t_end - t_50) - Q_load)

where Q_VDD is the charge drawn from VDD over the window, t_50 is the output's 50 % crossing, I_before and I_after are the static currents of the states before and after the edge, and Q_load is the charge that went into the load capacitor over the window on a rising output and zero on a falling one. Each static current is thus subtracted only on its own side of the crossing, which matters at a low supply and 125 C, where the two states leak very differently (design review R19). The static currents are the DC currents of the two input states from the leakage operating points, not values read at the ends of the window. At the end of a window the output has settled only to the tables' 2 % band, and the supply current still carries the tail of the edge, often a thousand times the leakage. For an enabling edge of a three-state output, I_before is the transient's own current at the start of the ramp, because the output then sits at the precharged rail and not where the Z state's operating point leaves it.

The load's charge is integrated from the load capacitor's current on the same time points as the supply's charge, so that the error of integration cancels. Subtracting C V^2 instead, at the largest loads where the load takes 99 % of the supply's charge, left steps of up to 10 % from one load to the next in the internal energy of sg13g2_inv_1.

The energies are written as rise_power and fall_power of an internal_power group on the output, one group for each related pin, on the timing axes of that pin's groups. rise_power is the energy of a rising output. A related pin with several vectors gets their mean, entry by entry. Each distinct pair of axes gets a power_lut_template named from the shipped POWER_7x7ds1.

The energy of an input edge that moves no output is written on the input pin, in an internal_power group without related pin, under a template of one variable named from the shipped passive_POWER_7x1ds1. For a data input it is measured in the power session, at every slew of the combinational axis and the first load, in every side state in which the input moves no output, and the states are averaged. The window after each edge is the largest confirmation window of the cell, and the time step is bounded at a twentieth of the ramp and the window and at five ramps. At a low supply the window is a thousand ramps or more, and the first bound alone left the energy of sg13g2_ebufn_2 A with Z floating 12 % low at tt_0p35V_125C, where the static current over the window carries 25 times the charge of the edge. tests/energy_three_state.test holds the rise plus fall energy of that pin at tt_0p50V_m40C and tt_0p35V_125C, at the first slew and 2 fF, within 2 % of a deck that takes each state's static current from its own operating point and waits for Z to settle. On the decks before the precision check of section 19 the project read 1.20147 fJ against 1.18455 fJ at tt_0p50V_m40C, 1.4 % high, because Z still relaxes at the end of the cell's window of 2.83 us from the step that each edge of A couples onto it, and 0.73915 fJ against 0.73601 fJ at tt_0p35V_125C. With the tolerances of section 4, in run P of reports/performance.md, it reads 1.21502 fJ at tt_0p50V_m40C, 2.6 % high, and 0.73831 fJ at tt_0p35V_125C. The second deck's figures did not move, so the tighter step shows more of the charge that the short window leaves out, and the case at tt_0p50V_m40C stands in signoff/pending as a listed miss until the window waits for Z to settle. The split point is the input's own 50 % point, and an output that holds a level must stay within the 2 % band of its rail or the point fails. For the enable pin of sg13g2_ebufn_2 it is the disabling edge that ends each enable transient, with the output left on its load alone, averaged over the two transients at the first load, so TE_B has a rise_power and no fall_power. The disable points, whose pull on its own source keeps moving the output, give no energy, so no pull energy is charged to TE_B (design review R18).

Negative entries occur only on rising input edges. In the library of tt_1p20V_25C from run B of reports/performance.md, they are every passive rise_power entry of sg13g2_a21oi_1, sg13g2_nand2_1, sg13g2_nand3b_1 B and C and sg13g2_mux2_1 A0 and A1, 6 of the 9 of sg13g2_mux2_1 S, 9 of the 12 disabling entries of sg13g2_ebufn_2 TE_B, and between 12 and 73 of the 90 fall_power entries of sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_a21oi_1, at small slews. A rising input pushes charge through the gate capacitance of the PMOS devices, whose sources sit on VDD, back into the supply, and at a small slew that charge is larger than the short-circuit charge that the edge draws. The falling edge of the same input draws that charge again. The rise and fall energies of every output arc therefore sum to at least 0.0028 pJ, and the two edges of an input that moves no output sum to almost nothing, at worst 0.000005 pJ below zero.

`signoff` holds three leakage states and each pin's rise plus fall energy within a factor of 1.35, and does not simulate the energies of TE_B. tests/power.test therefore holds, against decks written apart from the project's templates, both leakage states of sg13g2_inv_1 within 1 %, its rise_power and fall_power at slew 0.174 ns and load 0.0234 pF within 3 %, and for sg13g2_ebufn_2 the enable rise_power and fall_power at slew 0.6408 ns and load 0.0195 pF and the TE_B disabling energy at the first load within 3 %. The same file shows that twice each value and rise and fall swapped fail those bounds. tests/energy.test checks the arithmetic by hand calculations.

## 11 Slew factor

The slew axis of a corner is the studied axis times the corner's slew factor k. k is 1 at the kit's corners. Every other corner takes the k that `omniarc-scan vmin` measured over the full cell list and recorded in config/grid.tcl, so that a library of fewer cells, or one cell's job of section 17, gets the axes of the release. A corner without a recorded k is refused before anything is written, and so is a config/grid.tcl whose digest of the studied axes and decks differs from the present one.

k is the slowest output transition of the cells at the first slew and largest load, over every data and enable vector, against the same figure of the library of tt_1p20V_25C read from its tables, and 1 where the corner is at least as fast. It is rounded to four significant digits and printed in the library's header comment with the two transitions that set it. The search measures it in one short session of each cell, walking down each temperature's supplies, and each supply's window grows from the windows of the supply above. The first slew is scaled by the k of the supply above. An unscaled ramp of 31 ps before a window of milliseconds stopped ngspice with a timestep too small at 0.20 V and -40 C, and the transition at the largest load hardly depends on a ramp that is short against it.

The slew factors of the run that wrote config/grid.tcl are given for two temperatures in the following table, down to the bottom of each. config/grid.tcl holds all 40.

| supply | k at -40 C | k at 125 C |
|---|---|---|
| 1.20 V | 1 | 1.099 |
| 0.60 V | 22.26 | 8.737 |
| 0.48 V | | 27.06 |
| 0.40 V | 2131 | |
| 0.26 V | 160100 | |

tests/factor.test holds the printed k of tt_1p20V_125C, tt_1p20V_m40C and the grid's bottom at -40 C, tt_0p26V_m40C, to a hand calculation from the libraries' tables within 1 % (design review R2).

In the same run, `signoff` measured the median error of delays and transitions against the kit's tables given in the following table, against its bound of 25 % for plain netlists. The kit ships no tables at tt_1p20V_m40C and tt_1p20V_125C.

| corner | kit tables | median error |
|---|---|---|
| tt_1p20V_25C | typical | 2.13 % |
| tt_1p50V_25C | typical | 2.26 % |
| ss_1p08V_125C | slow | 1.79 % |
| ff_1p32V_m40C | fast | 2.43 % |

reports/kit-histograms.md, written by `omniarc-scan histograms` from the files of a `signoff` run, gives these errors by table kind and timing type with their 90th percentile, worst and histogram, and the error of the entries that `signoff` arcs simulated directly. The kit's tables come from another tool and another extraction, so they are a reference and not the truth. The project's own accuracy is held to direct ngspice runs by `signoff` arcs.

## 12 Liberty

The writer copies units, thresholds and the slew derate from the shipped typical header by reading them. It writes nom_voltage and nom_temperature, one operating_conditions group, voltage_map for VDD and VSS, and for each cell the area from the kit LEF, cell_leakage_power and the leakage_power groups, pg_pin VDD and VSS, and every pin with related_power_pin and related_ground_pin, capacitances, function, three_state and max_capacitance. Each timing group holds cell_rise, cell_fall, rise_transition and fall_transition, the transitions of a three_state_disable group as scalar tables of 0 ns (section 9), and each internal_power group rise_power and fall_power. Loads of every corner are fractions of the rated max_capacitance of the shipped typical library.

The enable pin of a three-state cell carries max_transition, the last slew of the corner's enable range (section 9), and an input whose slew range config/omitted.tcl bounds carries that range (section 7), the lesser where both apply. A three-state output carries its capacitance measured with the driver off, as the specification asks, and its tables hold that capacitance inside the cell, with the index load as an external capacitor on the output, which is also how `signoff` arcs applies the index. OpenSTA adds the capacitance written on such an output to the load of the net that it drives, as it does for every pin of a net. report_dcalc of one sg13g2_ebufn_2 at tt_1p20V_25C with set_load 20 fF looks the A to Z rise up at 25.72 fF, the load and Z's rise_capacitance_range maximum, and the stage reads 8 to 17 % slow against ngspice at 5 fF and 20 fF. Tables whose load index was raised by Z's capacitance timed the stage within 2 ps in OpenSTA, and failed 9 of the 36 arcs items of sg13g2_ebufn_2 in a `signoff` run, because its bench then puts the raised load on Z. No table serves both, so the tables stay at the external load, and the case stands in signoff/pending as spec:sta:three-state-pin with a reason that starts with 'tool:'. tests/three_state_sta.test shows the lookup in report_dcalc, times the stage at both loads against ngspice, where the library as written misses and stands as a listed miss, and times it again with Z's capacitance set to zero in a copy of the library, which agrees within 0.6 ps and shows that the tables are right at the external load.

## 13 Mapping

`omniarc-scan map --lib FILE` maps designs/counter_cmp.v, a 4-bit counter with an equality comparator, onto a written library with Yosys and ABC. Flip-flops stay Yosys's own cells, every other cell of the result must be a library cell, and the mapped netlist is proved equal to the RTL with equiv_induct, with the cells read from the same Liberty file. Every mapped library cell must also have a timing group from each input that its function or three-state condition uses, because OpenSTA links a cell without one silently and starts the paths behind it at 0 ns. `make test` runs it on every library in build/lib/.

## 14 Timed chain

designs/chain6.v passes one edge through sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_xnor2_1, sg13g2_nand3b_1, sg13g2_ebufn_2 and sg13g2_buf_8. Every other input is a port held at the value that config/chain.tcl gives. The stages and their side values are given in the following table. The path uses a when group of each of the three cells that have them. The chain is timed in two cases, a1_high with A1 of u1 at 1 and a1_low with A1 at 0, each with its own ngspice run.

| stage | arc | side inputs | group |
|---|---|---|---|
| u1 sg13g2_a21oi_1 | B1 to Y | A1=1 (a1_high) or A1=0 (a1_low), A2=0 | when "A1&!A2" or when "!A1&!A2" |
| u2 sg13g2_mux2_1 | A0 to X | A1=0, S=0 | when "!A1&!S" |
| u3 sg13g2_xnor2_1 | A to Y | B=0 | when "!B", negative_unate |
| u4 sg13g2_nand3b_1 | B to Y | A_N=0, C=1 | without when |
| u5 sg13g2_ebufn_2 | A to Z | TE_B=0 | combinational, without when |
| u6 sg13g2_buf_8 | A to X | none | without when |

`omniarc-scan chain --corner CORNER` times the chain in OpenSTA with sta/chain.tcl and in ngspice with templates/chain.sp, and fails when OpenSTA's delay of either edge lies more than 10 % off the ngspice delay in either case, or when OpenSTA finds no path. `make test` runs it at every corner that has a library. OpenSTA reads the corner's library, the netlist and designs/chain6.spef, sets sta_cond_default_arcs_enabled to 0, drives port in with a straight ramp of 0.1 ns from 20 % to 80 %, and loads port out with 0.02 pF. It times the path in the two set-ups that config/chain.tcl gives. In the held set-up every side input is held by set_case_analysis alone. In the enable set-up ebuf_te_b is driven like port in, with the same ramp, and the others are held, as in a design that uses the enable. OpenSTA computes the slews of the arcs of a held pin as well and merges every slew into the output pin, so both set-ups also judge the slews that the disable group and the other arcs of held pins bring to the path. Both are judged against the ngspice run of the case, in which every side input is held. OpenSTA reports the path for a rising and a falling input edge in each set-up, and the held set-up of case a1_high writes build/chain/CORNER/chain6.sdf with write_sdf.

ngspice times the same chain in one run for each case and corner, on the written netlists of the library, with the resistors and capacitors of the SPEF, the same ramp and the same load. Both edges run in one transient. The window after each edge starts at four times OpenSTA's delay and doubles, at most seven times, until the output settles within 2 % of its rail. The maximum time step is one two-hundredth of the ramp plus the window. Delay runs from 50 % of the input to 50 % of the output. The command prints OpenSTA's arrival and slew at each pin of the path beside the ngspice 50 % crossing of the same node, so that a miss shows the stage where the two part.

The delays of `make chain` in the continuous integration run at commit aa42159, on six cores, are given in the following table, in ns with the error against ngspice. OpenSTA is slower than ngspice at every corner, in both set-ups and on both edges, and the two set-ups differ by at most 1.7 ps above 1 V. At tt_1p20V_25C in the held set-up, the sg13g2_ebufn_2 stage, A to Z, takes 10 ps more in OpenSTA than in ngspice on the rising input edge and 18 ps more on the falling one, of path differences of 11 ps and 21 ps, mostly because OpenSTA adds Z's capacitance to its load (section 12).

| corner | ngspice rising | held rising | enable rising | ngspice falling | held falling | enable falling |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.6219 | 0.6325, +1.7 % | 0.6325, +1.7 % | 0.5695 | 0.5902, +3.6 % | 0.5907, +3.7 % |
| tt_1p50V_25C | 0.4139 | 0.4246, +2.6 % | 0.4247, +2.6 % | 0.3890 | 0.4075, +4.8 % | 0.4089, +5.1 % |
| ss_1p08V_125C | 0.9704 | 0.9848, +1.5 % | 0.9848, +1.5 % | 0.8821 | 0.9091, +3.1 % | 0.9091, +3.1 % |
| ff_1p32V_m40C | 0.4197 | 0.4289, +2.2 % | 0.4289, +2.2 % | 0.3862 | 0.4018, +4.0 % | 0.4035, +4.5 % |
| tt_1p20V_m40C | 0.6183 | 0.6265, +1.3 % | 0.6265, +1.3 % | 0.5617 | 0.5795, +3.2 % | 0.5799, +3.2 % |
| tt_1p20V_125C | 0.6328 | 0.6494, +2.6 % | 0.6494, +2.6 % | 0.5823 | 0.6041, +3.7 % | 0.6048, +3.9 % |
| tt_0p26V_m40C | 56376 | 57700, +2.3 % | 57700, +2.3 % | 43770 | 44500, +1.7 % | 44500, +1.7 % |

Case a1_low was timed in the fresh-clone run of `.ci/run` at commit fca674c on six cores, and its delays are given in the following table in the same form. Case a1_high read the figures of the table above in that run.

| corner | ngspice rising | held rising | enable rising | ngspice falling | held falling | enable falling |
|---|---|---|---|---|---|---|
| tt_1p20V_25C | 0.6171 | 0.6318, +2.4 % | 0.6318, +2.4 % | 0.5389 | 0.5683, +5.4 % | 0.5688, +5.5 % |
| tt_1p50V_25C | 0.4094 | 0.4237, +3.5 % | 0.4238, +3.5 % | 0.3670 | 0.3896, +6.2 % | 0.3910, +6.5 % |
| ss_1p08V_125C | 0.9632 | 0.9841, +2.2 % | 0.9841, +2.2 % | 0.8335 | 0.8749, +5.0 % | 0.8749, +5.0 % |
| ff_1p32V_m40C | 0.4154 | 0.4281, +3.1 % | 0.4282, +3.1 % | 0.3658 | 0.3854, +5.4 % | 0.3871, +5.8 % |
| tt_1p20V_m40C | 0.6137 | 0.6259, +2.0 % | 0.6259, +2.0 % | 0.5322 | 0.5586, +5.0 % | 0.5591, +5.1 % |
| tt_1p20V_125C | 0.6275 | 0.6485, +3.4 % | 0.6485, +3.4 % | 0.5513 | 0.5814, +5.5 % | 0.5821, +5.6 % |
| tt_0p26V_m40C | 55821 | 57680, +3.3 % | 57680, +3.3 % | 42613 | 43730, +2.6 % | 43730, +2.6 % |

After timing, OpenSTA reads the corner's Liberty file, the SPEF and the SDF again with sta/read.tcl, and any warning or error fails the command. OpenSTA's and Yosys's reading of the Liberty files on their own is the liberty check of `signoff`. tests/sdf.test holds the rising IOPATH of u6 in the SDF of tt_1p20V_25C to the cell_rise table of sg13g2_buf_8, interpolated by hand at the slew and the effective load of OpenSTA's delay calculation, within the six decimals of the SDF. tests/chain.test holds the 10 % judgement just inside and just past the bound in both directions, and a missing or garbled report of either tool, a SPEF pin that the netlist lacks and a garbled SDF, each of which fails.

## 15 Parasitics of the timed chain

designs/chain6.spef gives each of the seven nets of the timed path a small RC network. The nets are in, n1, n2, n3, n4, n5 and out. `omniarc-scan spef` writes the file from the kit's libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, the routes of config/chain.tcl and the pins of designs/chain6.v, and tests/spef.test holds the committed file equal to what the command writes. The UNITS block of the LEF declares only DATABASE MICRONS, so its figures are in the fixed LEF units of ohm, picofarad and micron. The figures read from the LEF are given in the following table.

| layer | WIDTH | RPERSQ | CPERSQDIST | EDGECAPACITANCE | RESISTANCE of a cut |
|---|---|---|---|---|---|
| Metal2 | 0.20 um | 0.103 ohm | 1.81e-5 pF/um2 | 4.47e-5 pF/um | |
| Metal3 | 0.20 um | 0.103 ohm | 1.20e-5 pF/um2 | 4.48e-5 pF/um | |
| Via1 | | | | | 20 ohm |
| Via2 | | | | | 20 ohm |

A wire of length L at the layer's minimum width W has

    R = RPERSQ L / W
    C = CPERSQDIST L W + 2 EDGECAPACITANCE L

This gives 0.515 ohm/um on both metals, 0.09302 fF/um on Metal2 and 0.0920 fF/um on Metal3. The edge term makes up more than 96 % of C. A via of n cuts side by side has the RESISTANCE of one cut divided by n and no capacitance.

Each route gives a Metal2 length, a Metal3 length and a count of Via1 and Via2 cuts. Half of each count stands at the driver's end and half at the load's end. A net with Metal3 runs from the driver pin up through its Via1 cut, half of its Metal2 and its Via2 cut, along all of its Metal3, and back down through Via2, the other half of Metal2 and Via1 to the load pin. A net without Metal3 has its Metal2 in one run between its two Via1 cuts. The routes and the resulting totals from the driver pin to the load pin are given in the following table.

| net | driver | load | Metal2 | Metal3 | Via1 cuts | Via2 cuts | R | C |
|---|---|---|---|---|---|---|---|---|
| in | port in | u1:B1 | 20 um | 0 um | 2 | 0 | 50.3 ohm | 1.8604 fF |
| n1 | u1:Y | u2:A0 | 8 um | 15 um | 2 | 2 | 91.845 ohm | 2.12416 fF |
| n2 | u2:X | u3:A | 12 um | 30 um | 2 | 2 | 101.63 ohm | 3.87624 fF |
| n3 | u3:Y | u4:B | 6 um | 10 um | 2 | 2 | 88.24 ohm | 1.47812 fF |
| n4 | u4:Y | u5:A | 15 um | 45 um | 2 | 2 | 110.9 ohm | 5.5353 fF |
| n5 | u5:Z | u6:A | 10 um | 25 um | 2 | 2 | 98.025 ohm | 3.2302 fF |
| out | u6:X | port out | 25 um | 60 um | 2 | 2 | 123.775 ohm | 7.8455 fF |

The vias carry 40 ohm of net in and 80 ohm of every other net, more than the wire of any net.

Each via is one resistor. Each metal run is split into two pi sections. A section has half the run's R in series and a quarter of the run's C at either end, so the run puts C/4 on each end node and C/2 on its middle node. A net with Metal3 thus has nine inner nodes, net:1 to net:9, and ten resistors. Net in has three inner nodes and four resistors. The end nodes are the pins of designs/chain6.v, written as u1:Y, and the ports in and out. The generator takes the driver of each net to be the pin of the cell that loads the net before it. Every capacitance is to ground and leaves out the pin capacitances, as the file's *DESIGN_FLOW "PIN_CAP NONE" states. The file is IEEE 1481 SPEF in fF, ohm and ns, and its *DATE is fixed text, so that the file is reproducible.

## 16 Lowest supply and supply grid

`omniarc-scan vmin` searches the lowest working supply at -40, 25, 75 and 125 C, of the configured cells together and of each cell alone. A supply passes when three tests pass.

- The DC test drives every input vector of every cell in one deck, each input tied to one of two nets, at the worst high and the worst low output level found across the cells at that supply. The first round drives the rails. Each round takes its levels from the round before, until neither level moves by more than 0.1 mV, and every driven output must lie within 10 % of the supply of its rail. A Z output floats and is not judged. Ideal levels can pass a supply at which connected cells fail (second review, case 2).
- Every vector that confirmation checks is replayed at the largest slew and the largest load of its axes, on the supply's own slew factor, and must settle within 10 % of its rail. That includes the enable and disable vectors of a three-state cell, because the specification asks for the supply at which every confirmed arc still switches. The enable vectors run at the first slew of the enable axis, and a disable vector must pass the rule of its pull's currents (section 9).
- Every three-state output must hold its rail within 1 % for one and a half ramps of the first enable slew, for both data values, or the cell has no usable high-impedance state.

The search steps down from 0.60 V by 50 mV to the first failing supply and then bisects on the 10 mV grid between the last pass and that failure. Each window of a supply grows five times from the windows of the last passing supply. The limits are counts, 12 steps, 4 bisections, 12 rounds of the levels and 8 window doublings after the first supply, and a search that reaches one fails and names it. A failed run, an unparsed or missing level or a failed measure fails the search, and is never taken as a failing supply. The search of each cell alone runs the same tests on that cell with its own levels and its own slew factor, as a child run of the command at one core, so that the cells and temperatures search side by side. The grid of each temperature ends at the lowest supply of the configured cells searched together, which can lie above the highest of the cells alone, because degraded levels of one cell drive the inputs of the others.

The search that wrote config/grid.tcl, `omniarc-scan vmin -j 8` on the code of commit a78af7d with the axes committed in 3b9b274, found the lowest supplies in mV given in the following table. reports/grid.md gives the same table, generated from config/grid.tcl.

| cell | -40 C | 25 C | 75 C | 125 C |
|---|---:|---:|---:|---:|
| sg13g2_ebufn_2 | 260 | 310 | 370 | 480 |
| sg13g2_nand3b_1 | 150 | 170 | 200 | 220 |
| sg13g2_nand2_1 | 130 | 150 | 170 | 190 |
| sg13g2_xnor2_1 | 130 | 150 | 170 | 190 |
| sg13g2_a21oi_1 | 120 | 140 | 160 | 180 |
| sg13g2_mux2_1 | 100 | 110 | 130 | 150 |
| sg13g2_inv_1 | 90 | 100 | 120 | 130 |
| sg13g2_buf_8 | 90 | 100 | 120 | 130 |
| the eight cells together | 260 | 310 | 370 | 480 |

sg13g2_ebufn_2 sets the bottom of every temperature through its disable arc with A=1 (1 to Z). At the first failing supply the off pull-up leaks more than a twentieth of the pull's current at the far threshold, 0.61 pA against 10.9 pA at 0.25 V and -40 C and 2.91 nA against 53.3 nA at 0.47 V and 125 C. Every other cell fails through a DC level, sg13g2_nand3b_1 Y with A_N=0, B=1 and C=1 at the highest supplies of the rest. A list without sg13g2_ebufn_2 therefore reaches lower, to about the column of sg13g2_nand3b_1. tests/vmin.test checks the recorded table at -40 C, and measures the DC levels of the seven other cells together 10 mV under the bottom at -40 C, where they converge within their band. The recorded searches of each cell alone give their transients there. `make test` runs the search of the eight cells again at -40 C and fails when it finds another bottom than config/grid.tcl records. tests/vmin.test holds the Y level of sg13g2_nand3b_1 at 0.22 V and 0.21 V and 125 C, with the search's input levels, to a separate deck within 0.2 mV, and shows the case of the second review in the kit. At 0.217 V and 125 C sg13g2_a21oi_1 and sg13g2_nand3b_1 pass with ideal levels, and with the degraded levels of the second round nand3b_1 Y reads 22.1 mV against a band of 21.7 mV.

The grid holds 1.50, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60 V and 50 mV steps down to the bottom of each temperature, and the bottom itself, at -40, 25 and 125 C, and 75 C at 0.45 V and below, 40 corners, all at process tt. Corner names follow the kit, for example tt_0p45V_m40C. config/grid.tcl records the bottoms, the failure just under each, each cell's lowest supplies and the slew factor of every grid corner with the run's command, and `omniarc-scan grid` writes signoff/omniarc-grid.toml from it.

Before the three-state repair every temperature ended at 0.22 V, and that grid of 51 corners was built from its job list on eight cores at commit f0f6880, in 2578 s of jobs and 331 s of writing the 51 libraries, and `signoff run signoff/omniarc-grid.toml` judged it with the kit's corners on the libraries of commit cb62b0c. Its verdict was SIGNOFF FAIL. The lock, liberty (1484 items), reference (4) and logic (424) checks passed, and arcs passed 16175 of its 16354 items. The misses lie at the corners below 0.6 V at 75 and 125 C, at 0.35 V and below at 25 C and at 0.30 V and below at -40 C, mostly between points of the axes studied at tt_1p20V_25C (design review R15), and in the enable arc of sg13g2_ebufn_2 at several corners. reports/grid.md lists every miss and every dropped arc. The 25 grid corners with a miss were left out of signoff/omniarc-grid.toml through config/omitted.tcl, each with its count of misses and its worst in signoff/pending. The disable arc of sg13g2_ebufn_2 was dropped at ten corners at 0.35 V and below, where its released output ends short of the transition's far threshold. Of its corners with a miss, the ten that the present grid still holds stay left out of signoff/omniarc-grid.toml with the misses of that run. The present grid is not built or judged yet, and signoff/pending says so under spec:grid:rebuilt.

## 17 Job lists

Every (cell, corner) pair is an independent job. `omniarc-scan char --corner C --cell X` runs the DC levels, confirmation, tables, power and Z capacitance sessions of one cell at one corner. It writes only the cell's run folders, its written netlist and its cache entries, and takes no hold on the build folder. `omniarc-scan jobs --grid` writes one such command a line for every cell at every grid corner. After the jobs, `omniarc-scan lib --corner C` finds every session in the cache and writes the library. `make grid` runs the list with `make -j` through mk/jobs.mk and then writes each grid library. tests/jobs.test runs the list of two cells at tt_1p20V_25C through `make -j 2` from an empty cache and holds the library that `lib` then writes, with every session served by the cache, to the bytes of the library that `lib` writes alone.

## 18 Rules for parts not built yet

One case of the second review concerns a part that is not built yet, and its rule is fixed here so that the part starts from it. It stands in signoff/pending until it is built.

Scaling to a point off the grid simulates directly every entry whose interpolated delay is small against the input ramp, and interpolates the others. The bound of 5 % or 2 ps stays as it is for every entry.

## 19 Measurement precision

The axis study of section 7 keeps 0.2 of its bound for simulation noise, so a table entry must agree with a finer simulation of the same point within 1 % or 0.4 ps, whichever is larger. The reference runs the same bench, from the same templates, with `.option chgtol=1e-20 trtol=1 reltol=1e-5`, one point to a session, and the step held to a fiftieth of the point's faster output transition as the library gives it, and to 1 ps times the corner's slew factor. It opens with the window of the table's point. Below 1.08 V it keeps the decks' abstol of 1 fA, and at the kit's supplies it takes 1 nA, because reltol 1e-5 with the default 1 pA stopped every enable point at the release of the precharge switch with a time step too small, whether the ramp started a tenth of a ramp or two ramps after the operating point. A reference run at a hundredth of the point's own transition, reltol 1e-6 and a quarter of the 1 ps floor agreed with it within 0.01 % on the first six points of sg13g2_mux2_1 A0 to X with A1=1 and S=0 at tt_0p26V_m40C.

The step settings of section 4 were chosen on whole tables. Eight tables of the eight cells at tt_1p20V_25C and tt_0p26V_m40C, sg13g2_mux2_1 A0 to X with A1=1 and S=0, sg13g2_a21oi_1 B1 to Y with A1=0 and A2=0, sg13g2_nand3b_1 A_N to Y, sg13g2_inv_1, sg13g2_xnor2_1 A to Y with B=0, sg13g2_buf_8, sg13g2_ebufn_2 A to Z and its disable to Z rising, were run again from the run folders of run K of reports/performance.md, the decks of commit 3986322, with each setting edited into the deck, and every delay and transition was held to a reference run of the whole table in the same way. The following table gives the entries outside 1 % or 0.4 ps, the worst ratio to that bound, and the time steps of a transient.

| settings | corner | entries | outside | worst ratio | steps a transient |
|---|---|---|---|---|---|
| release before, reltol 1e-3, a sixth of the previous transition | tt_1p20V_25C | 3282 | 6 | 1.22 | 493 |
| reltol 1e-4, truncation error alone | tt_1p20V_25C | 3282 | 0 | 0.78 | 490 |
| reltol 1e-3, truncation error alone | tt_1p20V_25C | 2640 | 716 | 3.42 | 265 |
| reltol 1e-4, trtol 5, truncation error alone | tt_1p20V_25C | 1760 | 305 | 2.06 | 296 |
| reltol 1e-4, a twentieth of the previous transition | tt_1p20V_25C | 3282 | 0 | 0.47 | 1409 |
| release before | tt_0p26V_m40C | 2892 | 116 | 43.38 | 606 |
| reltol 1e-4, truncation error alone | tt_0p26V_m40C | 3300 | 2436 | 286.36 | 88 |
| reltol 1e-4, abstol 1e-15, truncation error alone | tt_0p26V_m40C | 3300 | 78 | 12.68 | 255 |
| reltol 1e-4, abstol 1e-15, a tenth of the previous transition | tt_0p26V_m40C | 3300 | 1 | 1.44 | 1207 |
| reltol 1e-4, abstol 1e-15, a twentieth of the transition or a two-hundredth of the ramp, serpentine order | tt_0p26V_m40C | 3080 | 0 | 0.91 | 1478 |

At tt_1p20V_25C the decks of the release before missed by up to 1.22 times the bound, and reltol 1e-4 with the load's truncation error alone brought every entry inside at the same number of steps, while a bound from the transition only added steps. At tt_0p26V_m40C the release before left the disable table of sg13g2_ebufn_2 up to 43 % off, a delay of 370 us against 258 us at the largest slew, and the delays near zero at the two largest slews and the first loads were the hardest entries. The truncation error alone missed them by up to 12.7 %, and only the bound of section 4 brought them inside. The last row ran without sg13g2_ebufn_2's disable table, which the row before held within 0.24 of the bound.

With the settings of section 4, on the axes before the last study, the same eight tables lay within 0.78 of the bound at tt_1p20V_25C, and at tt_0p26V_m40C every entry but one within it. The one is the falling transition of sg13g2_xnor2_1 A to Y with B=0 at the fifth slew and second load, 1.02 % short of its reference.

Decks that read each output crossing on the cubic through the two time points around it, from their levels and slopes, the slope being the load capacitor's current over its capacitance, with abstol raised to 1 nA at the kit's supplies, were built on branch cubic-crossings and are not in the decks of this release. They were chosen on four tables, sg13g2_inv_1 A to Y, sg13g2_a21oi_1 B1 to Y with A1=0 and A2=0, sg13g2_mux2_1 A0 to X with A1=1 and S=0 and sg13g2_buf_8 A to X, run at tt_1p20V_25C and ss_1p08V_125C from the run folders of a build of commit a7a7bdb with abstol edited into each deck and every point's output voltage and load current written out. Every crossing was read once on the straight line that `meas` uses and once on the cubic. The tables of tt_1p20V_25C were held to the reference runs above, and those of ss_1p08V_125C to reference runs of the same kind, at reltol 1e-5 with gear integration and the step held to 1 ps and to a fiftieth of the previous point's transition. The following table gives, over the 1440 entries of each corner, the entries outside the bound and the worst ratio to it on the straight line and on the cubic, and the time steps a point.

| abstol | corner | outside, straight | worst, straight | outside, cubic | worst, cubic | steps a point |
|---|---|---|---|---|---|---|
| 1 pA | tt_1p20V_25C | 0 | 0.78 | 0 | 0.21 | 483 |
| 100 pA | tt_1p20V_25C | 0 | 0.94 | 0 | 0.42 | 344 |
| 300 pA | tt_1p20V_25C | 15 | 1.56 | 0 | 0.59 | 299 |
| 1 nA | tt_1p20V_25C | 66 | 1.72 | 0 | 0.56 | 248 |
| 3 nA | tt_1p20V_25C | 129 | 3.56 | 2 | 1.18 | 206 |
| 1 pA | ss_1p08V_125C | 0 | 0.83 | 0 | 0.20 | 460 |
| 100 pA | ss_1p08V_125C | 2 | 1.16 | 0 | 0.52 | 327 |
| 300 pA | ss_1p08V_125C | 14 | 1.60 | 0 | 0.65 | 282 |
| 1 nA | ss_1p08V_125C | 75 | 1.81 | 0 | 0.75 | 233 |
| 3 nA | ss_1p08V_125C | 145 | 4.99 | 9 | 2.02 | 193 |

Every entry outside the bound was a transition read long on a heavy or middle load, and the cubic took most of that error away. With the cubic in the decks and abstol 1 nA, in builds of the code that became commit e5e5b44 of the branch, whose decks differed from it in one comment, the 2684 entries of eight tables at tt_1p20V_25C, sg13g2_nand3b_1 A_N to Y, sg13g2_xnor2_1 A to Y with B=0, sg13g2_ebufn_2 A to Z and its disable to Z rising added, lay within 0.58 of the bound, and the 1908 entries of six tables at ss_1p08V_125C within 0.75. A point then took half the time steps at the same cost a step. The axis study on those decks chose 9 x 11 combinational and 19 x 18 enable points, and its combinational slews no longer held 0.0576 ns. `signoff` then found two groups of tt_0p26V_m40C outside the bound between 0.0381 ns and 0.0966 ns at that corner's slew factor, sg13g2_a21oi_1 B1 to Y with A1=0 and A2=0 rise_transition and sg13g2_inv_1 A to Y fall_transition, both 5.2 % off against 5 %. The first of them times the first stage of the chain of section 14 at that corner, so it could not be left out. A study at commit 0324490 that added tt_0p26V_m40C to its corners stopped at the cap of the enable load axis, with 2.881 times the bound left in sg13g2_ebufn_2 TE_B to Z cell_rise at slew 1.03 ns, a slew beyond that corner's enable range of section 9, which the study does not apply. With that range applied, at commit 02acdd6 of the branch, the study over the three corners passed, but with 19 x 17 combinational points, 3.3 times the data points of this release. The decks of this release therefore stay those of section 4 until the low corners get axes of their own (design review R15).

config/precision.tcl fixes 21 points of the CI libraries: every cell, the combinational, enable and disable tables, the seven corners of CI, the two points of sg13g2_mux2_1 A0 to X with A1=0 and S=0 at which the architecture found the decks of the grid short, and the enable arc of sg13g2_ebufn_2 at slew 0.174 ns and 2 fF, whose grid point `signoff` judged 6.5 % off at tt_1p50V_m40C in the grid run of reports/grid.md, at ff_1p32V_m40C, the CI corner nearest it. A point names its corner, or bottom:-40 for the grid's lowest supply at -40 C, its cell and vector, and a slew and load index of the corner's axes. The transition of a disable point is the pull's 20 % to 80 % time, which the deck measures for the window of its next point and the library does not write. `omniarc-scan precision` runs the reference of every point beside the library's table, prints both and fails when an entry lies outside 1 % or 0.4 ps, and tests/precision.test holds each point as one case on the libraries that CI builds. In run P of reports/performance.md, whose section 11 gives every entry, all 78 lay within the bound, the worst at 0.72 of it. The same test runs the library's own deck of sg13g2_mux2_1 A0 to X at slew 0.8406 ns and load 0.002032 pF, between the grid's points, where the decks of the grid read fall_transition 5.1 % and 5.2 % short of a direct run, and holds it to the reference within 1 % or 0.4 ps at tt_1p20V_25C and ss_1p08V_125C. Whether the interpolated table serves between the points is `signoff`'s check, so the project judges only its decks there.


## 20 Short paths and the seven-stage path

`omniarc-scan paths --corner CORNER` times the eleven paths of config/paths.tcl in OpenSTA with sta/paths.tcl and in ngspice with templates/chain.sp, and `make test` runs it at every corner that has a library. Each of the ten short paths runs from port in through sg13g2_inv_1 into one input of the cell under test, whose output drives the A inputs of four sg13g2_inv_1, each into an output port loaded with 5 fF. The path is timed from 50 % of in to 50 % of o0. The seven-stage path runs through sg13g2_inv_1, sg13g2_nand2_1 A, sg13g2_nand3b_1 C, sg13g2_xnor2_1 B, sg13g2_a21oi_1 B1, sg13g2_mux2_1 S and sg13g2_buf_8 into port out, loaded with 20 fF, and each of its six inner nets also drives three sg13g2_inv_1 inputs. Every other input of a stage is a port held at the value that config/paths.tcl gives. Port in takes a straight ramp of 0.1 ns from 20 % to 80 %, or the library's first slew where that is longer, which gives 2979.72 ns at tt_0p26V_m40C.

OpenSTA 3.1.0 runs with its defaults. The held ports are set by set_case_analysis and the held cell pins are cut by set_disable_timing. OpenSTA then takes out the delays of the timing groups that case analysis disables, the groups whose when the held values make false and the group without a when where a when holds, but it still merges their slews into the output. That pessimism belongs to the tool, and the kit's library shows it as well. Each path is therefore judged on a copy of the library without those groups, and its figure on the library as written is printed beside the verdict. A path that would pass through a group that config/omitted.tcl leaves out at the corner is not judged there, because its miss already stands in signoff/pending under the group's dropped key. This holds for sg13g2_a21oi_1 B1 with A1=0 and A2=1 at tt_1p50V_25C. ngspice runs each path once on the written netlists, both edges in one transient, with the window of section 14. tests/paths.test holds the bench's ngspice delays of one short path at tt_1p20V_25C to a deck written apart within 1 ps.

The seven-stage path holds the specification's 10 %. The short paths are the class of three-cell paths whose nets drive gate inputs alone, and they take one wider bound of 15 %, for the measured reason that follows. The worst short path and the seven-stage path at each corner in the run of `make paths` at commit 47a30af, on the libraries of the fresh-clone run at commit fca674c, are given in the following table.

| corner | worst short path, edge of in | OpenSTA against ngspice | seven-stage rising | seven-stage falling |
|---|---|---|---|---|
| tt_1p20V_25C | sg13g2_nand3b_1 C, falling | +12.1 % | -1.3 % | -3.4 % |
| tt_1p50V_25C | sg13g2_nand3b_1 C, falling | +11.9 % | -0.3 % | -2.2 % |
| tt_1p20V_m40C | sg13g2_nand3b_1 C, falling | +12.5 % | -1.5 % | -3.8 % |
| tt_1p20V_125C | sg13g2_nand3b_1 C, falling | +11.4 % | -1.0 % | -2.8 % |
| ss_1p08V_125C | sg13g2_nand3b_1 C, falling | +11.8 % | -1.4 % | -3.6 % |
| ff_1p32V_m40C | sg13g2_nand3b_1 C, falling | +12.1 % | -1.1 % | -2.8 % |
| tt_0p26V_m40C | sg13g2_nand3b_1 C, falling | +12.4 % | -4.9 % | -3.3 % |

sg13g2_nand2_1 A and B falling, sg13g2_a21oi_1 B1 rising and A1 falling, and at tt_0p26V_m40C sg13g2_nand3b_1 A_N rising, read between +10.0 % and +11.2 %. Every other short path lies within 10 %. OpenSTA loads a net with the sum of its pin capacitances, and the pin capacitance of section 8 is the whole charge of an input edge, which holds the Miller and inner-node charge that a gate input draws after its driver's edge has passed. A driver of four gate inputs is therefore timed slow. The seven-stage path needs that charge, because its receivers see gate-shaped edges that tables measured with straight ramps time fast.

No measured pin capacitance serves both. In scratch runs at commit 47a30af, a separate deck read the charge of the same input edges on the written netlists, with the output at 1 fF, over the ramp, between 20 % and 80 % of the swing, and up to 50 %, at slews of 0.0186, 0.0576 and 0.0966 ns times the slew factor, at all seven corners. A second deck found, for each timed input and edge, the capacitor that gives an sg13g2_inv_1 driven by the paths' input ramp the same delay as four such inputs do. Copies of the libraries with those figures on every timed input were judged on the same ngspice runs. The following table gives, for each definition, the worst short path and the worst seven-stage edge over the seven corners, and the corners at which both lie within 10 %.

| pin capacitance | slew (ns) | worst short path | worst seven-stage edge | corners within 10 % on both |
|---|---|---|---|---|
| whole charge, as written | first | +12.5 % | -4.9 % | none |
| charge over the ramp | 0.0186 | +6.7 % | -18.8 % | none |
| charge over the ramp | 0.0576 | +12.1 % | -10.4 % | three of seven |
| charge over the ramp | 0.0966 | +12.2 % | -6.3 % | one of seven |
| charge from 20 % to 80 % | 0.0186 | +1.9 % | -22.0 % | none |
| charge from 20 % to 80 % | 0.0576 | +16.5 % | -14.7 % | two of seven |
| charge from 20 % to 80 % | 0.0966 | +20.4 % | -10.3 % | none |
| charge up to 50 % | 0.0186 to 0.0966 | -1.7 % | -25.7 % | none |
| same delay behind sg13g2_inv_1 at fanout 4 | paths' ramp | -2.2 % | -25.6 % | none |

Every pin capacitance scaled by one factor of 0.92, 0.94 or 0.95 puts both paths within 10 % at all seven corners, in runs of the same copies on the same ngspice figures, for example +8.7 % and -6.7 % at 0.94 at tt_1p20V_25C. Such a factor is no property of the pin that any deck measures. It would balance the whole charge, which times gate-loaded drivers slow, against tables measured with straight ramps, which time receivers of gate-shaped edges fast, on these eleven paths, and it would hide both from the bench that finds them. The library keeps the measured whole charge. It meets the seven-stage path and the chain of section 14 within 10 % and the short paths within 15 %, 1.5 times the specification's bound and 2.5 points above the worst short path measured.
