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
| `make libs` | writes the default libraries into build/lib/CORNER/ |
| `make test` | builds the libraries, prints signoff/pending, runs `signoff run signoff/omniarc.toml` and the unit tests |

The unit tests alone run with `tclsh tests/all.tcl`, which prints 'N passed, N failed'. `make test` also checks each corner's dropped arcs against signoff/pending, simulates the probes of config/between.tcl between table points, and maps designs/counter_cmp.v onto every written library.

The command line is bin/omniarc-scan. Its subcommands are given in the following table.

| subcommand | what it does |
|---|---|
| `read CELL...` | prints each output's function and three_state, found from the netlist |
| `arcs CELL...` | prints the timing groups found from the netlist |
| `lib --corner CORNER` | characterises the default cells and writes build/lib/CORNER/omniarc_sg13g2_CORNER.lib |
| `compare --report FILE` | compares the discovered functions and arcs with the shipped typical library |
| `dropped --corner CORNER` | fails when the corner's dropped arcs differ from signoff/pending |
| `between --corner CORNER` | simulates the probes of config/between.tcl and compares them with the written tables |
| `map --lib FILE` | maps designs/counter_cmp.v with Yosys and ABC and proves it equal to the RTL |

## 3 Documents

The method and its definitions are in doc/method.md. The project's table of the design review is doc/design_review.rst. Measured reports are in reports/, and committed Liberty samples in liberty/.
