# kitrap

kitrap characterises a small SRAM slice of our own, and the leaf cells it is built from, in the sky130
process at corners that the kit does not ship. A corner combines process, supply and temperature with
single oxide traps placed on chosen transistors, each of which raises the threshold of its device. The
goal is Liberty that OpenSTA and Yosys read, with the read access time, the cycle time and the setup and
hold of address, data and write enable. Today the leaf cells are characterised at three corners, and the
slice is not drawn yet (`signoff/pending` lists every part that is still missing).

The numbers come from our own transient solver, which runs the same SPICE decks as ngspice over device
tables that ngspice sweeps once for each device, process and temperature. ngspice runs every deck as the
reference, and each published figure carries its error against it. The design and the table of its
design review findings are kept under `doc/`.

## Set-up

On a fresh machine two commands do everything. The first sets up and runs the main job, and the second
runs the tests:

    make lib
    make test

Both create the Python environment in `build/venv` and install the package into it when it is missing,
and install ngspice, yosys and iverilog from Debian's packages when they are not on the PATH. The
project needs Python 3.11 or later, the sky130A PDK under `$PDK_ROOT` (its combined device models are
used throughout), and these tools.

| Tool | Use |
|---|---|
| ngspice 45 | device sweeps and reference runs |
| yosys | reads every written library and maps a small design onto it |
| OpenSTA (`sta`) | reads the written Liberty |
| iverilog | runs the Verilog models |
| `signoff` | the sign-off command, which judges the written views |

OpenSTA and `signoff` cannot be installed from here, and `make` stops with a message when either is
missing.

## Use

`make lib` runs `kitrap characterise corners/ci.toml`, which characterises every corner of the corner
file and writes Liberty per configuration and corner as `build/lib/CONFIG/CORNER.lib`, a Verilog model
of each cell as `build/verilog/CELL.v`, and the flat netlist that was characterised as
`build/CORNER/CELL.sp`. Every input is read and checked before the first simulation, and no library is
written unless every corner has run. Each cell has its own load index, which runs from the grid's
first load to the cell's max_capacitance, the load at which its output transition reaches the library's
max_transition of 1.5 ns at the slowest input slew. That value is measured at every corner and written
on the output pin. An arc deck's window comes from the slowest point of its table, and a point whose
output has not settled runs again in a longer window, at most three times, before the corner stops and
names it. Leakage is taken with gmin at 1e-19 S in both engines, where it no longer moves with gmin. A cell whose model misses its bound at a corner stays out of that
corner's library while `signoff/pending` holds the row `CONFIG:liberty:CELL/CORNER/present` with its
measured error, which is also the row that signoff takes for a cell left out. `--engine ngspice` runs
the same decks in ngspice instead of our solver. `--build` names another folder for everything that is
written, and `kitrap check` and `kitrap compare` take the same `--build` to read what was written there.
The Makefile passes `BUILD` and `CORNERS` on (`make lib BUILD=build/x`).

The own checks run on what `kitrap characterise` wrote, and each stage prints PASS or FAIL with its time
(`make check`, which runs `kitrap check corners/ci.toml`):

| Check | Compared with | Bound |
|---|---|---|
| pin capacitance and leakage | one point of each against a direct ngspice run | 5% |
| table playback | drain and body current, Cgg and Cgd of every device table, off the grid and at biases recorded from a nand2 transient, against ngspice operating points and AC runs | 1% or 1 nA, 2% |
| trap shift | the delay shift of the arc that about 300 traps move in kitrap_nand2_1 and kitrap_inv_1, against ngspice with the offset computed from the kit's model card | same sign, 25%, 10 times the scatter |
| mapping | Yosys maps a small adder onto each written library | no error or warning |

Delays and slews between grid points are signoff's arcs check, not ours. `kitrap compare` (`make
compare`) is the report of our solver's error, and gates nothing. It runs both engines on the same decks
at every grid point of every table and writes our value against ngspice's for every cell, arc and corner
to `doc/reports/cells.md`, with the worst entry of each cell at the top and every point in
`build/reports/cells.csv`.

The tests that start ngspice are marked `ngspice`, so `build/venv/bin/python -m pytest -q -m "not
ngspice"` leaves them out while working. Every ngspice run takes the kit's own start-up file
(`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`) as `.spiceinit` in its run folder.

The sign-off of the cells configuration is `make signoff`, which runs

    signoff run signoff/cells.toml

and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which also lists every part of the specification that is not built yet and
every measured miss with its error. The wrong-sign trap fault (`tests/faults/trap_sign.patch`) is one of
its fault entries. CI runs all of this in order through `.ci/run`, which calls `make test`.

## Repository

| Path | Contents |
|---|---|
| `kitrap/` | the Python package: kit and model reading, traps, corners, SPICE parser and writer, device tables, solver, measurement, characterisation, Liberty and Verilog writers, reports, command line |
| `decks/` | SPICE deck templates |
| `cells/` | our own leaf cells as SPICE subcircuits, and the list of cells with their grid |
| `corners/` | corner files |
| `signoff/` | signoff configurations, their locked limits files and the pending list |
| `lib/` | committed Liberty samples, held to a fresh build by signoff |
| `doc/` | the design review table and short reports |
| `tests/` | unit and integration tests, with inputs that we write in `tests/cases` and deliberate test bugs in `tests/faults` |
| `Makefile` | set-up, the main job, tests, checks and sign-off |
| `.ci/run` | the CI script |
| `build/` | everything that is generated, never committed |

## Stage times

These are the stage times that `.ci/run` printed on a clean clone of commit 437904c, with an empty HOME
and two worker processes (`KITRAP_WORKERS=2`, the default), on an 8-core machine where one other
ngspice job ran at the same time (load average about 3).

| Stage | Time |
|---|---|
| install | 31 s |
| unit tests (`make test`) | 609 s |
| characterise (`make lib`, 3 corners, 5 cells, device tables swept afresh, max_capacitance searched) | 1243 s |
| own checks (`make check`) | 337 s |
| signoff | 46 s |
| sum of the stages | 2,266 s |

## Benchmark

Our solver and ngspice ran the same decks of the five cells at tt_025C_1v80 (918 runs: 882 arc points
on the 9 by 7 grid, 22 pin capacitance and 14 leakage runs), each with one worker process, in turn three
times after one run that was not counted, at commit 18e75a1:

    KITRAP_WORKERS=1 kitrap characterise corners/bench.toml --build build/bench-kitrap
    KITRAP_WORKERS=1 kitrap characterise corners/bench.toml --engine ngspice --build build/bench-ngspice

Each is timed as a whole process, for instance under `/usr/bin/time -v`. The device tables were already
in the cache, so our runs leave out the sweeps (about 10 s a corner).

| Engine | Wall time (median of 3) | CPU time | Runs per second |
|---|---|---|---|
| our solver | 71.9 s | 71.9 s | 12.8 |
| ngspice | 101.2 s | 101.3 s | 9.1 |
| ratio, ours to ngspice | 0.717 (0.711 to 0.718 pair by pair) | 0.716 | 1.41 |

Against the ngspice run's own tables at every grid point, the worst difference of each cell was a fall
transition: inv_1 -0.89 ps (-11.4%, 0.44 of its bound of 5% or 2 ps), buf_1 -0.91 ps (0.45),
nand2_1 -0.59 ps (0.30), kitrap_inv_1 -0.45 ps (0.22) and kitrap_nand2_1 -0.46 ps (0.23). The
ngspice run starts one process for each deck and loads the combined models in each. A deck that loads
the tt models and takes the operating point of one device took 9.1 to 9.3 s a process in three runs here,
on a machine shared with other jobs. So this ratio compares our
whole run with ngspice's model loads and analysis together, not with its solving alone, and it does not
show that our solver is faster than ngspice's analysis.
