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
| `make libs` | writes the libraries of the seven default corners into build/lib/CORNER/ |
| `make test` | builds the libraries, prints signoff/pending, runs the lowest-supply search again at -40 C, times the chain and the short and seven-stage paths at every corner, runs `signoff run signoff/omniarc.toml` and the unit tests |

`make grid` writes the library of every grid corner of config/grid.tcl through the job list of section 3, and `make release` builds the default corners and the grid and runs `signoff run signoff/omniarc-grid.toml`. Neither is part of `make test`.

`make libs JOBS=N` runs N ngspice sessions side by side. JOBS is empty by default, and then the tool takes every core that `nproc` counts.

The unit tests alone run with `tclsh tests/all.tcl`, which prints 'N passed, N failed'. Some of them read what `make libs` and `make chain` leave in build/. `make test` also checks each corner's dropped arcs against signoff/pending, maps designs/counter_cmp.v onto every written library, times designs/chain6.v and the paths of config/paths.tcl in OpenSTA against ngspice at every corner, and writes its own copy of the kit histograms into build/. A test that fails and stands in signoff/pending as a `test:NAME` row with its measured error is printed as a listed miss and does not fail the run, and such a row whose test passes fails it.

The command line is bin/omniarc-scan. Its subcommands are given in the following table.

| subcommand | what it does |
|---|---|
| `read CELL...` | prints each output's function and three_state, found from the netlist |
| `arcs CELL...` | prints the timing groups found from the netlist |
| `lib --corner CORNER [--cells CELL,...] [--build DIR] [-j N]` | characterises the default cells, or the cells listed, and writes build/lib/CORNER/omniarc_sg13g2_CORNER.lib |
| `compare --report FILE` | compares the discovered functions and arcs with the shipped typical library |
| `dropped --corner CORNER` | fails when the corner's dropped arcs differ from signoff/pending |
| `axes [--corners CORNER,... \| --own CORNER] [--build DIR] [-j N]` | runs the axis study at tt_1p20V_25C, tt_0p40V_m40C and the grid's bottom at each temperature that has no axes of its own, or at the corners listed, and writes config/axes.tcl and reports/axes.md; with `--own` it studies one corner with axes of its own and writes config/axes_CORNER.tcl and reports/axes_CORNER.md; it chooses again, at most twice, when a group lies beyond 0.8 of the bound between the chosen points, and fails after writing when a group that the library keeps misses the bound there |
| `vmin [--temp T [--check \| --cells CELL,...]] [--build DIR] [-j N]` | searches the lowest supply of the default cells together and of each cell alone at -40, 25, 75 and 125 C, measures the slew factor of every grid corner, writes config/grid.tcl and the lowest supplies of reports/grid.md; with `--temp` it searches one temperature, with `--cells` the cells listed, and with `--check` it fails when the bottom differs from config/grid.tcl |
| `grid [--toml FILE]` | writes signoff/omniarc-grid.toml from config/grid.tcl |
| `gridreport --run TEXT [--signoff DIR] [--build DIR] [--out FILE]` | writes reports/grid.md from the files of a `signoff` run of signoff/omniarc-grid.toml, which TEXT names, and the dropped arcs of each grid library |
| `map --lib FILE` | maps designs/counter_cmp.v with Yosys and ABC, fails a mapped cell without a timing arc from an input that its function uses, and proves the result equal to the RTL |
| `chain --corner CORNER [--build DIR] [-j N]` | times designs/chain6.v with its SPEF in OpenSTA, in two cases of the side inputs, with them held and with the enable timed, and in ngspice, fails beyond 10 %, and writes and reads back its SDF |
| `paths --corner CORNER [--build DIR] [-j N]` | times the ten short paths and the seven-stage path of config/paths.tcl in OpenSTA and in ngspice, judges OpenSTA on a copy of the library without the timing groups that the held inputs rule out, prints its figure on the library as written beside it, passes over a path through a left-out group, and fails beyond 10 % on the seven-stage path and 15 % on a short path |
| `spef [--out FILE]` | writes designs/chain6.spef from the kit's LEF and the routes of config/chain.tcl |
| `histograms --run TEXT [--signoff DIR] [--out FILE]` | writes reports/kit-histograms.md from the files of a `signoff` run, which TEXT names |
| `precision [--list FILE] [--build DIR] [-j N]` | runs the fine-step reference of every point of config/precision.tcl, or of the list given, prints each table entry beside it, and fails when any lies outside 1 % or 0.4 ps |

`read` and `arcs` need at least one cell. `-j N` takes a positive whole number of ngspice sessions; without it `lib` runs one session a core. `lib` prints one line on stderr as each session ends, with its corner, cell, unit, the sessions done of all, its points and seconds, or `cached` for a session that build/cache served. At the end it prints, for each kind of session, the sessions, seconds and points, and where the decks count them, the time steps a point and the share of points run again for a coarse step. The header comment of a written library records the command line, the cells, the slew factor, the range of each enable arc and the disable pulls. One build at a time holds a build folder, by the file lock in it that names its process.

`lib` takes its table axes from config/axes.tcl, which records a digest of the deck templates and the default cell list, and refuses axes made with other decks or cells. The study behind them runs again with `omniarc-scan axes` when the kit, the cell list or the decks change, in about 95 core-minutes of ngspice sessions on the present decks, as reports/performance.md gives for the run that simulated the committed axes. tt_0p26V_m40C takes axes of its own from config/axes_tt_0p26V_m40C.tcl, which `omniarc-scan axes --own tt_0p26V_m40C` writes in the same way from a study at that corner alone, in about 147 core-minutes of sessions (doc/method.md section 7). Neither study is part of `make test`.

The defined corners are the kit's four, tt_1p20V_25C, tt_1p50V_25C, ss_1p08V_125C and ff_1p32V_m40C, the two that signoff/omniarc.limits.toml adds, tt_1p20V_m40C and tt_1p20V_125C, and the 40 grid corners of config/grid.tcl. `make libs` builds the six and the grid's bottom at -40 C, tt_0p26V_m40C, tt_1p20V_25C first. `lib` refuses any other corner before it writes anything. The slew axis of every corner off the kit is scaled by the slew factor that config/grid.tcl records, and `lib` refuses a corner without one, or a config/grid.tcl measured on other axes or decks, before it writes anything. `omniarc-scan vmin` measures the factors against the library of tt_1p20V_25C in the same build folder, so that library must be built first.

build/cache keeps the printed lines of each ngspice session whose every point parsed, beside the SHA-256 digest of the entry. An entry that does not match its digest is named on stderr and simulated again.

## 3 Job lists for other engines

A grid of corners can be characterised on engines other than one `lib` run. Each cell at each corner is then one job, which reads only the kit, the project's configuration and its own decks, and writes only its netlist, its run folders and its cache entries. Jobs of different cells and corners therefore run side by side in one build folder, and `lib` afterwards writes each corner's library from build/cache without simulating again. The two subcommands are given in the following table.

| subcommand | what it does |
|---|---|
| `jobs (--grid \| --corner CORNER) [--cells CELL,...] [--build DIR] [--out FILE]` | writes the job list, one shell command a line, for every grid corner of config/grid.tcl or for one corner |
| `char --corner CORNER --cell CELL [--build DIR] [-j N]` | runs every session of one cell at one corner and writes no library |

Each line runs `char` with `-j 1` through the absolute paths of bin/omniarc-scan and of the build folder, so it runs from any folder. The lines go corner by corner in the order of the defined corners and cell by cell in the order of config/cells.tcl or of `--cells`. `jobs --grid` fails when config/grid.tcl is missing or records no corner. `char` takes no hold on the build folder. A failed confirmation stops `char` at a kit corner, as it stops `lib`, and at any other corner it is left for `lib` to drop and list.

On one machine mk/jobs.mk runs the list with make. It makes one target for each line, named by its line number, and leaves a stamp in build/jobs.txt.done/ for each line that ended well, so a second make runs only the lines that failed or never ran. Make fails when any line fails.

```
tclsh bin/omniarc-scan jobs --grid --out build/jobs.txt
make -j 8 -f mk/jobs.mk LIST=build/jobs.txt
```

GNU parallel runs one line a job, on this machine or over ssh on the machines of a login file. The project, the kit and the build folder must then lie at the same paths on every machine, with build/cache/ on a shared file system, because each deck names its netlist by path. PDK_ROOT must be set in the remote shells or passed with `--env PDK_ROOT`.

```
parallel -j 8 < build/jobs.txt
parallel -j 8 --sshloginfile nodes.txt < build/jobs.txt
```

A Slurm job array runs one task a line. The script char_line.sh below, submitted from the project's folder, runs line $SLURM_ARRAY_TASK_ID of the list, and the array counts the lines. A list longer than the MaxArraySize of the cluster is submitted in parts.

```
#!/bin/sh
#SBATCH --cpus-per-task=1
sh -c "$(sed -n "${SLURM_ARRAY_TASK_ID}p" build/jobs.txt)"
```

```
sbatch --array=1-$(wc -l < build/jobs.txt) char_line.sh
```

When the last job has ended, `lib` runs once for each corner of the list, with the same build folder and cells, and writes the library from the cache. It must not run beside the jobs, because it writes the netlists again that their sessions read. The corners of a list are the fifth word of its lines.

```
for corner in $(awk '{print $5}' build/jobs.txt | uniq); do
    tclsh bin/omniarc-scan lib --corner $corner || break
done
```

Only make with mk/jobs.mk has run on this machine. tests/jobs.test runs the list of two cells at tt_1p20V_25C with `make -j 2` and requires that the following `lib` simulates nothing and writes the same library, byte for byte, as `lib` alone. The commands for GNU parallel and Slurm were not run here.

## 4 Documents

The method and its definitions are in doc/method.md. The project's table of the design review is doc/design_review.rst. Measured reports are in reports/, and committed Liberty samples in liberty/.
