# omniarc-scan

omniarc-scan characterises IHP SG13G2 standard cells from their transistor netlists with ngspice and writes Liberty libraries that OpenSTA and Yosys read. It finds each output's function and every timing arc from the transistors alone, confirms each arc by a transient, measures its tables, and writes one library for each corner. It is written in plain Tcl.

## 1 Requirements

The project uses the tools of the machine and installs nothing else.

| tool | use |
|---|---|
| tclsh 8.6 with tcllib | the characteriser and its tests |
| ngspice 45 | every measured number |
| the ihp-sg13g2 kit in $PDK_ROOT | netlists, models, the shipped Liberty header and the LEF |
| OpenSTA (`sta`) and Yosys | reading the written libraries |
| `signoff` | the project's sign-off |

`signoff` is a tool that the project needs. It simulates every written library again and judges it, and its last line is the verdict. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not built or not met yet.

## 2 Commands

On a fresh machine two commands serve.

| command | what it does |
|---|---|
| `make libs` | writes the libraries of the six default corners into build/lib/CORNER/ |
| `make test` | builds the libraries, prints signoff/pending, times the chain at every corner, runs `signoff run signoff/omniarc.toml` and the unit tests |

`make libs JOBS=N` runs N ngspice sessions side by side. JOBS is empty by default, and then the tool takes every core that `nproc` counts.

The unit tests alone run with `tclsh tests/all.tcl`, which prints 'N passed, N failed'. Some of them read what `make libs` and `make chain` leave in build/. `make test` also checks each corner's dropped arcs against signoff/pending, maps designs/counter_cmp.v onto every written library, times designs/chain6.v in OpenSTA against ngspice at every corner, and writes its own copy of the kit histograms into build/. A test that fails and stands in signoff/pending as a `test:NAME` row with its measured error is printed as a listed miss and does not fail the run, and such a row whose test passes fails it.

The command line is bin/omniarc-scan. Its subcommands are given in the following table.

| subcommand | what it does |
|---|---|
| `read CELL...` | prints each output's function and three_state, found from the netlist |
| `arcs CELL...` | prints the timing groups found from the netlist |
| `lib --corner CORNER [--cells CELL,...] [--build DIR] [-j N]` | characterises the default cells, or the cells listed, and writes build/lib/CORNER/omniarc_sg13g2_CORNER.lib |
| `compare --report FILE` | compares the discovered functions and arcs with the shipped typical library |
| `dropped --corner CORNER` | fails when the corner's dropped arcs differ from signoff/pending |
| `axes [--build DIR] [-j N]` | runs the axis study at tt_1p20V_25C and writes config/axes.tcl and reports/axes.md |
| `map --lib FILE` | maps designs/counter_cmp.v with Yosys and ABC and proves it equal to the RTL |
| `chain --corner CORNER [--build DIR] [-j N]` | times designs/chain6.v with its SPEF in OpenSTA and in ngspice, fails beyond 10 %, and writes and reads back its SDF |
| `spef [--out FILE]` | writes designs/chain6.spef from the kit's LEF and the routes of config/chain.tcl |
| `histograms --run TEXT [--signoff DIR] [--out FILE]` | writes reports/kit-histograms.md from the files of a `signoff` run, which TEXT names |

`read` and `arcs` need at least one cell. `-j N` takes a positive whole number of ngspice sessions; without it `lib` runs one session a core. `lib` prints one line on stderr as each session ends, with its corner, cell, unit, the sessions done of all, its points and seconds, or `cached` for a session that build/cache served. The header comment of a written library records the command line, the cells, the slew factor and the disable pulls. One build at a time holds a build folder, by the file lock in it that names its process.

`lib` takes its table axes from config/axes.tcl, which records a digest of the deck templates and the default cell list, and refuses axes made with other decks or cells. The study behind them runs again with `omniarc-scan axes` when the kit, the cell list or the decks change, in about 20 core-minutes, as reports/axes.md gives for the run that made the committed axes. It is not part of `make test`.

The defined corners are the kit's four, tt_1p20V_25C, tt_1p50V_25C, ss_1p08V_125C and ff_1p32V_m40C, and the two that signoff/omniarc.limits.toml adds, tt_1p20V_m40C and tt_1p20V_125C. `make libs` builds all six, tt_1p20V_25C first. `lib` refuses any other corner before it writes anything. The slew axis of tt_1p20V_m40C and tt_1p20V_125C is scaled by a slew factor that the build measures against the library of tt_1p20V_25C in the same build folder, so `lib` refuses them before it writes anything when that library is missing.

build/cache keeps the printed lines of each ngspice session whose every point parsed, beside the SHA-256 digest of the entry. An entry that does not match its digest is named on stderr and simulated again.

## 3 Documents

The method and its definitions are in doc/method.md. The project's table of the design review is doc/design_review.rst. Measured reports are in reports/, and committed Liberty samples in liberty/.
