# kitrap

kitrap characterises a small SRAM slice of our own, and the leaf cells it is built from, in the sky130
process at corners that the kit does not ship. A corner combines process, supply and temperature with
single oxide traps placed on chosen transistors, each of which raises the threshold of its device. The
goal is Liberty that OpenSTA and Yosys read, with the read access time, the cycle time and the setup and
hold of address, data and write enable. Today the leaf cells, flip-flops among them, are characterised at
three corners, and the slice passes its functional run and has its read access, pin capacitance, leakage
and energy written as Liberty at three corners without traps (tt_025C_1v80, ss_125C_1v60 and
ff_n40C_1v95). The three libraries do not bound the temperature range. At ss and 1.60 V the slice reads
more slowly at -40 C than at 125 C, so ss_125C_1v60 is not the slow end, and a design that must work cold
needs that corner characterised. The slice's traps, cycle time, setup and hold are not built yet
(`signoff/pending` lists every part that is still missing).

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
| Numba (from PyPI, into `build/venv`) | compiles the solver's table lookup, Newton loop and sparse LU |
| yosys | reads every written library and maps a small design onto it |
| OpenSTA (`sta`) | reads the written Liberty, times a path through it and reads back its SDF |
| iverilog | runs the Verilog models |
| `signoff` | the sign-off command, which judges the written views |

OpenSTA and `signoff` cannot be installed from here, and `make` stops with a message when either is
missing.

Numba was chosen for the compiled parts because it compiles the same array code in place, needs no
compiler of its own and keeps what it built in an on-disk cache (`kitrap/__pycache__/numba-*`, one
folder for each version of the compiled sources). Its first use on a clean checkout compiles for about
30 s. Every kernel is built for the generic x86-64 target (`NUMBA_CPU_NAME=generic`, set in
`kitrap/compiled.py` before Numba loads), because tuning for the host processor miscompiles on some of
our machines.

## Use

`make lib` runs `kitrap characterise corners/ci.toml`, which characterises every corner of the corner
file and writes Liberty per configuration and corner as `build/lib/CONFIG/CORNER.lib`, a Verilog model
of each cell as `build/verilog/CELL.v`, and the flat netlist that was characterised as
`build/CORNER/CELL.sp`. Every input is read and checked before the first simulation, and no library is
written unless every corner has run. The device tables of every corner are swept first, and then each
cell at each corner runs on a pool of worker processes, as many as `KITRAP_WORKERS`, which is also the
number of ngspice runs at a time, each with one thread. By default that is the number of cores the process
may use (its affinity, and no more than a CPU quota where its cgroup sets one), and a value that is not a
positive whole number stops with a message. `make test` runs pytest on as many workers through
pytest-xdist, and two processes that need the same device table wait on its lock instead of sweeping it
twice. Each cell has its own load index, which runs from the grid's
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

An own cell may be hierarchical. Its file may hold subcircuits besides the cell's own, and it may
instance the other own cells of the cell list. An instance is looked up in the cell's own file first and
then in the files of the other own cells, where one subcircuit defined in two of them stops the run. The
flattened cell names a device by its path, as in `x_row5.x_cell.XPG`, and a trap names it the same way.
An own subcircuit is never instanced with `m=`, which ngspice can drop, so a wider device is written as
repeated instances, and an `m=` stops the run with its file and line.

The slice kitrap_sram16x1 (`cells/kitrap_sram16x1.sp`, described in `doc/slice.rst`) has a
configuration of its own in the corner file. Before anything is simulated, its netlist must instance every
block and drive every net. `kitrap characterise` then writes its flat netlist at each corner and runs its
functional run there: 112 cycles that write and read every word with a pattern and its inverse, alternate
row 5 with its four neighbours and read every word again, with every read held to the right DOUT and at
least 100 mV between the bitlines at SAE. The first cycle that breaks a rule stops the run with the cycle,
the word, the expected and read values and the split. Once it passes, the slice is characterised into
`build/lib/slice/CORNER.lib`: the CLK to DOUT `rising_edge` arc at the slowest of its 32 side states
(every word read with each value), 3 by 3 over CLK transition and DOUT load, with DOUT's
max_capacitance, the capacitance of CLK, ADDR, DIN and WE, leakage in three states and the energy of a
read and of a write on CLK, in a cell with a `memory` group and ADDR as a bus (`doc/slice.rst`). A read
that fails at a point of the table stops the corner with the point, and no library is written for it.
`kitrap compare --slice doc/reports/slice.md` runs the functional deck, the side states and the table in
both engines at each corner and writes the report. The slice's bitline split bench runs in signoff's
simulator as

    signoff sim signoff/slice.toml read --corner tt_025C_1v80

A flip-flop (kitrap_dff_1, and the kit's dfxtp_1 as its reference) names its clock, its data input and
the four nodes of its two latches in `cells/cells.toml`. Every deck of a flip-flop sets those nodes with
`.ic` to the state it needs, in both engines, because a latch that holds has no operating point of its
own. CLK to Q is a rising_edge arc with the flop storing the opposite of D. Setup and hold of both D
edges are 8 by 8 tables over data and clock slews of 0.01 to 1.5 ns (`cells/cells.toml`), and
min_pulse_width of CLK high and low is taken at the same clock slews for each captured value, the longer
being written. The kit's own constraint index has three points (0.01, 0.5 and 1.5 ns), too few for
bilinear interpolation to follow setup and hold within 5 ps between them. Setup, hold and pulse widths
all come from one search on one probe deck (`decks/flop_probe.sp`), in which every point runs as a member
of one batch of our solver, each with its own bracket: -2 to +2 ns for setup and hold, 0 to 2 ns for a
pulse, both ends run first, and a bracket without a passing and a failing end doubled at most four times
before the corner stops and names it. A probe passes when Q, read 2 ns after the capturing clock ramp, is
within a tenth of the supply of its rail, Q crosses after the clock's 50% point, and its CLK to Q is
pushed out by no more than 10% of the delay at a relaxed separation (both full ramps plus 2 ns). A data
edge close to a slow clock ramp can make Q more than 10% faster, and such a probe passes, as the kit's
own `violation_delay_degrade_pct` has it. Note that the relaxed CLK to Q is then longer than the flop's
delay at its hold, which is optimistic for a hold check downstream. A pulse-width probe must also not
come in more than 10% early, because a clock pulse that dips only part way lets D flow through both
latches to Q before the clock's edge. The search stops below 1 ps and writes the passing end, with its
sign. The kit's dfxtp_1 is left out of the ff_n40C_1v95 library, because at fast data slews its setup of
a falling D jumps near a clock slew of 1.43 ns, where CLK to Q stays close to the 10% push-out over a
wide range of separations (`signoff/pending` gives the measured miss). Leakage of a flip-flop is taken in
three states (`!CLK&!D&!Q`, `!CLK&D&Q`, `CLK&!D&Q`).

The own checks run on what `kitrap characterise` wrote, and each stage prints PASS or FAIL with its time
(`make check`, which runs `kitrap check corners/ci.toml`):

| Check | Compared with | Bound |
|---|---|---|
| pin capacitance and leakage | one point of each against a direct ngspice run | 5% |
| table playback | drain and body current, Cgg and Cgd of every device table, off the grid and at biases recorded from a nand2 transient, against ngspice operating points and AC runs | 1% or 1 nA, 2% |
| trap shift | the delay shift of the arc that about 300 traps move in kitrap_nand2_1 and kitrap_inv_1, against ngspice with the offset computed from the kit's model card | same sign, 25%, 10 times the scatter |
| constraints | setup and hold of both D edges of every flip-flop at every corner, at two points of the constraint index (the middle of both axes, and the slowest data against the fastest clock) and at four between its points (read from the table by bilinear interpolation, as a timing tool reads it: the first interval of one axis against the last of the other both ways, the middle interval of both, and three quarters into the last interval of both), and both pulse widths at the middle clock slew, against ngspice's own search on the same probe deck at the same slews | 5 ps, and 5% or 2 ps |
| timed paths | a kitrap_dff_1, kitrap_inv_1, kitrap_nand2_1, kitrap_inv_1 and a capturing kitrap_dff_1, with no wires: OpenSTA's data arrival and setup slack from the written Liberty against ngspice on the flat netlists of the same cells, for both data edges; OpenSTA also writes the path's SDF and reads it back | 10%, no warning |
| mapping | Yosys maps a small adder, a registered adder and a 4-bit counter (with dfflibmap and abc) onto each written library of the cells, and OpenSTA reads each library of the slice, onto which no design maps | no error or warning |
| functional run in ngspice | the slice's functional deck at ss_125C_1v60 run in ngspice (our solver runs every slice corner in `kitrap characterise`) | every cycle correct |

Delays and slews between grid points are signoff's arcs check, not ours. `kitrap compare` (`make
compare`) is the report of our solver's error, and gates nothing. It runs both engines on the same decks
at every grid point of every table and writes our value against ngspice's for every cell, arc and corner
to `doc/reports/cells.md`, with the worst entry of each cell at the top and every point in
`build/reports/cells.csv`.

`kitrap bench` times our solver against ngspice on the same decks, as the benchmark below gives.

The tests that start ngspice are marked `ngspice`, so `build/venv/bin/python -m pytest -q -m "not
ngspice"` leaves them out while working. Every ngspice run takes the kit's own start-up file
(`libs.tech/ngspice/spinit`, which sets `ngbehavior=hsa`) as `.spiceinit` in its run folder.

The sign-off is `make signoff`, which runs

    signoff run signoff/cells.toml
    signoff run signoff/slice.toml

and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which also lists every part of the specification that is not built yet and
every measured miss with its error. The wrong-sign trap fault (`tests/faults/trap_sign.patch`) is one of
its fault entries. signoff builds each fault in a copy of the project that leaves out every file over
1 MB, which is every device table, so `make signoff` and `.ci/run` set `KITRAP_TABLES` to the absolute
path of the main build's table folder, and the fault's build reads the tables from there instead of
sweeping them again. Any run takes its tables from `KITRAP_TABLES` when it is set, and it must name an
existing folder that can be written. Tables are named by a hash of their device, process, temperature,
models and sweep, and written by an atomic rename, so runs can share the folder. For the same reason each
device is swept in a deck of its own. ngspice converges a DC point on the whole circuit, so in a deck
shared with other devices the currents far below its abstol followed those devices, and the kit nand3_1's
A&B&!C leakage at ff, -40 C came out as 0.042 nW from tables that six workers swept in shared decks,
against 1.0e-4 nW from tables swept alone and from ngspice on the same leakage deck. CI runs all of this in order through `.ci/run`, which calls
`make test`.

## Engine

The solver runs a batch of circuits of one topology on a common time grid, with the trapezoidal rule
and a backward Euler step after each breakpoint. It is nodal. A node that a voltage source holds is no
unknown, and the source's current is the sum of the currents that the nodes behind it send into the
circuit. The linear solve is a sparse LU on a pattern analysed once for each batch, in minimum degree
order and without row exchanges. A member whose pivots are too small or whose factors grow more than
1e8 times is solved again with SciPy's pivoting LU. The Newton loop, the table lookup and the
stamping run as compiled code. A device whose terminals moved less than 0.1 mV since its last lookup
is carried along the derivatives of that lookup instead, which leaves most devices of a long chain
or an idle row untouched. A Newton point is taken at the new unknowns with every device carried to
first order, so no device is looked up twice in one iteration.

The operating point is plain Newton first, then gmin stepping from 1 mS down to the solver's gmin of
1e-19 S, then source stepping. A point that puts a device outside its table counts as not found, and a
failure names the unknown that did not converge and the stepping that gave up. The point found is
polished with a few more Newton steps, since what is left of its residual would ring through the
trapezoidal steps as a capacitive current. The solver then stops at a start that is unstable, such as an
idle latch at its metastable point, and names the two nodes to set with `.ic`. The members of a batch set
`.ic` on the same nodes, each to its own values (a flip-flop's probes start from either state), and one
member of each distinct set of values is checked for a stable start.

ngspice runs each deck's points in one process through alterparam and reset, one thread a run, and
loads only the kit's FET model files of the process (`kit.write_fet_library`). That takes about 0.2 s
a process against 5 to 11 s for the kit's whole section, whose time goes into legacy and other device
models that none of our decks uses, and `tests/test_models.py` holds the printed measures of both to be
equal at tt, ss and ff.

## Repository

| Path | Contents |
|---|---|
| `kitrap/` | the Python package, in layers (below) |
| `decks/` | SPICE deck templates |
| `bench/` | deck templates of the solver benchmark: an inverter chain and a 16-row column |
| `cells/` | the slice and our own leaf cells as SPICE subcircuits (inverter, nand2, nand3 and the input register's flip-flop), and the list of cells with their grid |
| `verilog/` | the slice's behavioural model |
| `decks/bench/` | plain ngspice benches of signoff's specification rows |
| `corners/` | corner files |
| `signoff/` | signoff configurations, their locked limits files and the pending list |
| `lib/` | committed Liberty samples, held to a fresh build by signoff |
| `doc/` | the slice's design, the design review table and short reports |
| `tests/` | unit and integration tests, with inputs that we write in `tests/cases` and deliberate test bugs in `tests/faults` |
| `Makefile` | set-up, the main job, tests, checks and sign-off |
| `.ci/run` | the CI script |
| `build/` | everything that is generated, never committed |

The package is layered as a characteriser usually is, and a module imports only from its own layer and
those below it (`tests/test_layers.py` holds it to that).

| Layer | Modules |
|---|---|
| inputs | `kit` (models and cards), `traps`, `corners`, `spice/` (parser, flattener, writer, measures), `logic` |
| engine | `tables` (device tables, their sweep and cache, the sweep's gmin), `kernels`, `sparse`, `solver`, `ngspice` |
| cells and decks | `cells` (the cell list, its grid and each cell's netlist), `decks` (templates filled for a cell and corner, run in either engine) |
| constraints | `search` (the lockstep bisection), `constraint` (probe stimulus, relaxed separation, pass rule and search of setup, hold and pulse widths) |
| procedures | `arcs` (delay, transition and energy tables, max_capacitance), `pins` (capacitance and leakage), `sequential` (the flip-flop's ff group, constraints and pulse widths), `slice` (the SRAM slice's netlist checks, functional run and read access), none importing another |
| top | `flow` (corner jobs and the written views), `liberty`, `verilog`, `report`, `bench`, `checks/`, `cli` |

## Stage times

These are the stage times that `.ci/run` printed on clean clones with an empty HOME, on an 8-core machine
that ran nothing else: of commit b6cd350 (the leaf cells alone) once on every core (eight workers by
default) and once held to two of them (`taskset -c 0,1`, whose affinity gives two workers), of commit
be5de2a (the leaf cells and the slice's functional run) held to two cores, and of commit 6272507 (the
slice's read access as Liberty and its signoff run) held to two cores, which took 49.5 minutes in all. Each run sweeps every device
table afresh, in the unit tests and in the characterisation, and its unit tests include the first
compilation of the kernels. The leaf cells must stay within 25 minutes on two cores, and the whole run
within 60.

| Stage | b6cd350, 8 cores | b6cd350, 2 cores | be5de2a, 2 cores | 6272507, 2 cores |
|---|---|---|---|---|
| install | 16 s | 16 s | 19 s | 26 s |
| unit tests (`make test`) | 164 s (938 passed, 4 expected failures) | 280 s | 424 s (991 passed, 4 expected failures) | 398 s (1,125 passed, 4 expected failures) |
| characterise (`make lib`) | 227 s | 699 s | 1,336 s | 1,516 s |
| own checks (`make check`) | 118 s | 211 s | 521 s | 493 s |
| signoff of the cells | 41 s | 57 s | 74 s | 73 s |
| signoff of the slice | | | | 465 s |
| sum of the stages | 566 s | 1,263 s | 2,374 s | 2,971 s |

At 6272507 the characterisation adds, for each slice corner, the 32 side states, the max_capacitance
search, the 18 table points, the writes, pin capacitance and leakage, and took 180 s longer in all than
at be5de2a. signoff of the slice runs on one core, mostly its arcs check, which re-simulates
the vectors in ngspice up to each edge it times. At be5de2a the characterisation holds the slice's device tables at its three corners (every leaf
instance that it holds at ss, 125 C among them) and its functional run at those corners in our solver,
48 to 53 s a corner in this run. The own checks hold the functional run in ngspice at
ss_125C_1v60 (233 s), the constraint gate (157 s) and table playback (60 s). Against b6cd350 the slice
added about 870 s (637 s of characterisation and the 233 s ngspice run), and the unit tests took 144 s
longer, which leaves the leaf cells at about 1,500 s, on the 25 minutes. signoff's faults check took
43 s, because the fault's build reads the main build's tables through `KITRAP_TABLES`. The same faults
check without it, at the code of commit a3ae8d6 on eight cores, took 103 s, since its build swept the
tables again in signoff's copy.

## Benchmark

`kitrap bench` runs our solver and ngspice side by side at tt_025C_1v80, one worker each and ngspice
with one thread, and writes the table below to `build/bench/reports/bench.md`. The cases are chains of
kitrap_inv_1 (each stage loading the next plus 2 fF, a 50 ps input ramp, no `.ic`), the 16-stage chain
at 20 input slews from 10 ps to 1.5 ns as one batch of our solver, every deck of the cells of
`corners/bench.toml` at every point of the cell grid, and a 16-row column stand-in that writes and
reads row 5 (`bench/column.sp`). Our time is parse, flatten and solve with the device tables loaded.
ngspice's analysis time is the sum of what `rusage time` printed after each run, and its whole time is
the wall time of its processes, one a deck, each loading the kit's FET models once. The run was

    KITRAP_WORKERS=1 kitrap bench --build build/bench

at commit 1de1b38, with the tt tables already in the cache, on an 8-core machine that ran a
characterisation on two other cores at the same time.

| Case | Runs | Ours (s) | ngspice analysis (s) | ngspice whole (s) | Ours / analysis | Ours / whole | Worst delay difference |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| chain 4 | 1 | 0.0391 | 0.0112 | 0.205 | 3.50 | 0.191 | -0.30 ps (-0.198%), delay |
| chain 16 | 1 | 0.0682 | 0.173 | 0.608 | 0.394 | 0.112 | -0.87 ps (-0.134%), delay |
| chain 64 | 1 | 0.430 | 2.27 | 3.30 | 0.189 | 0.130 | -3.13 ps (-0.119%), delay |
| chain 256 | 1 | 2.83 | 41.8 | 45.2 | 0.0678 | 0.0627 | -12.22 ps (-0.115%), delay |
| batch 16 x 20 | 20 | 1.21 | 5.49 | 6.72 | 0.221 | 0.181 | -0.90 ps (-0.138%), delay |
| cells | 918 | 9.30 | 88.8 | 107 | 0.105 | 0.0872 | +5.30 ps (+0.277%), transition |
| column | 1 | 0.346 | 1.77 | 2.64 | 0.195 | 0.131 | +0.01 ps (+0.028%), split_time |

Every target of the engine work is met: our solver took 0.19 times ngspice's analysis time on the
64-stage chain, 0.068 on the 256-stage chain and 0.20 on the column, and 0.22 on the batch of 20,
where the target is at most 1, 1, 1 and 1/3. Every chain, batch and column delay lies within 0.2% of
ngspice's, the closest to the bound being the 4-stage chain at -0.198%. On the 4-stage chain our
solver is 3.5 times slower than ngspice's analysis, because 11 ms of ngspice's analysis is less than
the Python work around one of our runs, and no target is set there. The worst entry of the cells case is a
fall transition of inv_1 at the slowest slew (+0.28%), and their errors against the specification's
bound stand in `doc/reports/cells.md`. A clean checkout compiles the kernels once, which took 33 s
in this run and is not counted above.

A 1,000-stage chain (2,000 transistors, from a script at commit 1de1b38 that builds the bench's chain
deck) found its operating point in 50 Newton iterations, polish included, and ran its whole transient
in one process whose peak resident size was 462 MB, 235 MB of it the two device tables. The stability
check of the start, a dense solve of the modes at 1,000 unknowns, takes most of the 34 s of
`tests/test_engine.py::test_chain_of_1000_stages_finds_its_operating_point`.

`kitrap bench --slice corners/ci.toml` times both engines on the slice's read cycles at tt_025C_1v80.
Our solver first characterises the slice there, which is not timed. Each engine then runs the 32 side
states and the 18 points of the access table on the same cycle deck, with the parameters that our
cycles settled in, one worker each and ngspice with one thread, and the command stops unless
`KITRAP_WORKERS` is 1. A time is the wall time of one set of cycles with deck parsing, measures and the
judging of each cycle, our device tables already loaded and ngspice loading its FET models once a set.
A difference is ours less ngspice's, the largest over the set. The command writes
`build/reports/slice_bench.md`, and the run was

    KITRAP_WORKERS=1 kitrap bench --slice corners/ci.toml

at the code of commit be9af71 (the tree was e3bbbbe with the README change of be9af71 not yet committed
when the run started), with the tt tables already in the cache, on an 8-core machine whose 1-minute load
average was 0.74 before the timed runs and 1.00 after them, about the load of the run's own process.

| Cycles | Runs | Ours (s) | ngspice (s) | Ours / ngspice | Ours (runs/s) | ngspice (runs/s) | Worst CLK to DOUT difference | Worst DOUT slew difference |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| side states | 32 | 19.7 | 281.3 | 0.070 | 1.62 | 0.114 | +1.52 ps (+0.11%) | +0.12 ps (+0.06%) |
| access table | 18 | 14.8 | 148.4 | 0.100 | 1.22 | 0.121 | +1.58 ps (+0.13%) | -0.62 ps (-4.04%) |
| all | 50 | 34.5 | 429.7 | 0.080 | 1.45 | 0.116 | +1.58 ps (+0.13%) | -0.62 ps (-4.04%) |

Our solver took 0.080 times ngspice's wall time over the 50 cycles, 1.45 cycles a second against
0.116. Its CLK to DOUT lies within 1.6 ps (0.13%) of ngspice's on every cycle. Its DOUT slew lies within
0.62 ps, which at a slew of about 15 ps is 4.0% and inside the 2 ps floor of signoff's bound.
