Design review findings
======================

The design review of the plan found twelve cases in which the first plan failed, a second round on
the changed engine, the table reach and the slice's work items found five more, a review of the engine
at slice scale found three (findings 18 to 20, in their own section below), a third review of the
plan found five (findings 21 to 25, in the last section), and a review of the probe rule found one
more (finding 26, the last row). The first three rounds worked each case
through with short ngspice runs on sky130A. The plan was changed for every one of them, and the table below
gives the failing case, the change and the test or run that now holds the project to it. Findings whose
test belongs to a part that is not built yet stand on the pending list under the key given, until the
part and its test exist.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With SAE from a delay chain, 20 traps in the pass gate and 20 in the pull-down of a read cell
       moved the access time by less than 0.1 ps, so neither planted fault could be told from correct
       code and the Liberty arc did not move.
     - high
     - SAE is fired by a bitline detector, so the access time follows the read current. The trap
       shift is checked at the trapped row's own read with counts large enough to beat the
       twin-against-twin scatter, and a pfet site is included.
     - The detector is drawn in ``cells/kitrap_sram16x1.sp``, and the functional run stops a read
       whose SAE does not fire while CLK is high and a write on which SAE fires
       (``tests/test_slice.py``). The trap shift check on the slice and the planted W*L fault are
       pending as ``review/trap_shift_untrapped_read`` and ``fault/w_times_l``.
   * - 2
     - Operating-point charges of BSIM4 are intrinsic only. A 1.0/0.15 nfet gave Cgg of 0.38 fF
       against 0.88 fF from an AC run, and no Cgd at all.
     - high
     - Tables hold total terminal charges: intrinsic, overlap and fringe from the model card, and
       junction.
     - ``tests/test_playback.py``, which compares Cgg and Cgd with ngspice AC runs and fails on
       intrinsic-only charges, and the table playback check in CI.
   * - 3
     - The first sweep started at Vgs = -0.3 V, while every unselected pass gate storing 1 sits at
       Vgs = -VPWR and an inverter at ff overshoots to 2.2 V.
     - high
     - Vgs spans -(vdd_max + 0.6 V) to vdd_max + 0.6 V, Vds reaches vdd_max + 0.4 V and Vbs
       -(vdd_max + 0.4 V). A lookup outside the table is an error that names the device, its bias and
       the time. Since changed to Vds up to vdd_max + 0.7 V and Vbs from -(vdd_max + 0.7 V) to
       +0.6 V, as the sections on changes to the plan and on the reach below give.
     - ``tests/test_tables.py``, with lookups at Vgs = -VPWR and at 2.2 V that must lie inside the
       table, and a lookup outside it that must raise the error.
   * - 4
     - A failing bisection probe has no output edge, so its missing measure stopped the run, and a
       bracket from 0 cannot find the negative holds of the kit's flip-flop.
     - high
     - A bench lists the measures that may be missing, the captured value is read at a fixed time,
       and the bracket runs from -2 ns to +2 ns with both ends simulated first. Results keep their
       sign.
     - ``tests/test_sequential.py``: the kit's dfxtp_1 holds at -0.3 to -0.6 ns in ngspice (a
       bracket from 0 would end near 0), a bench whose captured value goes unread stops, and
       ``tests/test_search.py`` stops on a bracket that has no failing end. The constraint gate in CI
       holds every sampled setup and hold to ngspice's own search.
   * - 5
     - A read with the opposite data written before it had a split of -113 mV at SAE, and a word line
       80 ps late gave no split at all, yet DOUT was right and inside the 10% pushout.
     - high
     - A probe passes only with the register output within 10%, a split of at least 100 mV on
       reads, and on writes the new value stored with every other word unchanged. ADDR setup is the
       larger of reads and writes.
     - For the register output, ``tests/test_sequential.py``, whose probe verdicts fail a captured
       value off its rail and a CLK to Q delay just past 10% on either side. The split and the
       written words belong to the slice's probes, pending as ``slice/setup/ADDR`` and the other
       setup and hold rows.
   * - 6
     - 252 bisections of 13 runs for each slice corner came to 7 to 20 hours on 2 cores.
     - high
     - Bisection runs on a reduced bench with one full-slice confirmation, later points start from
       a 64 ps bracket, CI corners have scalar constraints, and fault builds rerun only the paired
       trap runs.
     - The stage times that ``.ci/run`` prints. Pending with the slice constraints as
       ``slice/setup/ADDR`` and the other setup and hold rows.
   * - 7
     - The batched NumPy solver took 3.6 ms per circuit and iteration against 1.0 to 1.5 ms for
       ngspice.
     - high
     - Every budget assumes our solver at three times ngspice, and a compiled kernel for lookup and
       stamping is the way to catch up.
     - The benchmark in the README, which runs our solver and ngspice side by side and gives the
       ratio of wall times. At commit 18e75a1, on the 918 runs of the five cells at tt, our solver took
       0.717 of ngspice's wall time with one worker each.
   * - 8
     - Catmull-Rom on a 50 mV grid missed the 1% or 1 nA bound on current by up to 6.1 times at ff,
       -40 C.
     - medium
     - C2 tensor splines (natural or not-a-knot), with the current interpolated through asinh.
     - The table playback check, with off-grid current within 1% or 1 nA, and its tests in
       ``tests/test_playback.py``. ``tests/test_tables.py`` sweeps the hvt pfet 1.0/0.15 in ngspice at
       ff, -40 C on the midpoints of a 50 mV gate grid: a local cubic on the current misses by 2.65
       times the bound (Vds 0.3 V, Vbs -1.95 V), while our spline on asinh(I) stays within 0.085. A
       local cubic on asinh(I) stays within 0.34 there and within 0.08 on a synthetic current, so those
       two cases stand as expected failures, pending as ``miss/local_cubic_case``.
   * - 9
     - WLEN as a delayed copy of CLK kept the word line on for 0.9 ns of precharge at ss, and a write
       then drew 180 uA.
     - medium
     - WLEN is CLK AND a delayed CLK, so it falls with CLK, and precharge starts only once the word
       line is low.
     - The functional run holds every cycle to it: when the precharge gate falls through 0.8 VPWR
       after CLK falls, the cycle's word line must be below 10% of VPWR, and a cycle just past that
       stops (``tests/test_slice.py``). Our solver's run of the first slice netlist stopped there,
       which moved the clock's nfet to the bottom of the precharge stack (``doc/slice.rst``).
   * - 10
     - 1000 traps on a sense input gave a 128 mV offset, more than the split, so the read failed and
       the corner stopped as a missing measure.
     - medium
     - A functional run reads and writes every trapped row at relaxed timing, and a corner that fails
       it stops with the count, the split and the offset.
     - The functional run of the trap-free corners stops with the cycle, the word, the expected and
       read values and the split (``tests/test_slice.py``). Its stop with the trap count and offset
       of a trap corner is pending as ``slice/functional``.
   * - 11
     - A 1% current error moves the ss period of about 2.5 ns by 25 ps, far beyond 5 ps.
     - medium
     - Period and pulse widths are held to the delay bound of 5% or 2 ps.
     - The constraints check on period and pulse widths. Pending as ``slice/minimum_period`` and
       ``slice/min_pulse_width/CLK_high`` and ``slice/min_pulse_width/CLK_low``.
   * - 12
     - At 6 ns a vector the slice's logic run takes up to 10.8 minutes a corner, and a fault build
       that characterised the trap corners again would take hours.
     - medium
     - step_ns comes from the measured cycle time with margin, fault builds rerun only the paired trap
       runs, and every stage prints its time.
     - ``signoff/slice.toml`` sets ``step_ns = 3``, half the functional run's cycle, and .ci/run
       prints the time of ``signoff run signoff/slice.toml`` as its own stage (README, stage times).
       The faults' builds are not written for the slice yet (``fault/w_times_l``).
   * - 13
     - With 300 traps (91.6 mV) in the BL-side pass gate at ss, 125 C, 1.60 V, the read that
       discharges BL moved from 380.38 to 410.11 ps and the read that discharges BLB by 0.0001 ps, the
       size of the twin scatter. A check that held both reads to the same sign, 25% and ten times the
       scatter failed a correct build, or was undecided, by chance.
     - high
     - The rule holds each read that flows through a trapped device, and every other read must stay
       below the floor of ten times the scatter.
     - The trap shift check on the slice, with a case of about 300 traps in a BL-side pass gate.
       Pending as ``review/trap_shift_untrapped_read``.
   * - 14
     - The kit's dfxtp_1 has constraint tables over 0.01, 2.5 and 5 ns slews. At tt 37 of 48
       neighbouring steps exceed 64 ps and at ss, 100 C all 48 do, and at ss, -40 C, 1.60 V setup
       reaches 2.93 ns and hold -2.41 ns, outside a bracket of +-2 ns. A 5 ns ramp lasts 8.3 ns, so a
       reference taken at a separation of 2 ns is taken while D still moves.
     - high
     - The points of a table run as one batch in lockstep, each with its own bracket. A bracket
       without a passing and a failing end is doubled, at most four times, before the run stops and
       names it. The reference delay is taken at a separation beyond both full ramps plus 2 ns.
     - ``tests/test_sequential.py``, where a flop behind a filter on D needs a setup of 2.1 ns that
       only a doubling reaches, and the reference delay is taken beyond both full ramps plus 2 ns, and ``tests/test_search.py``, where the search runs every member in each batch, opens a
       bracket at the fourth doubling and stops naming one that the fourth does not open.
   * - 15
     - A sense-input trap serves all 16 rows. Four neighbours, two values and two writes each, with 16
       reads after every write, make 4,352 cycles, about 47 minutes of ngspice and 141 at three times
       that.
     - high
     - After each neighbour write only the trapped row and the neighbour are read, and every word is
       read once at the end. A trap that serves every row fills and reads every word with each value
       and runs the neighbour sequence on the slowest row. The full sequence belongs to the release
       set, and the budget gains a row for the functional run.
     - The functional run of the trap corners, with its time printed by ``.ci/run``. Pending as
       ``review/functional_run_budget``.
   * - 16
     - At the plan's own costs the side states took 6.4 minutes rather than 4, the period 5.4 rather
       than 3 and the tables 3.5 rather than 2, so CI came to 52 minutes before the functional run
       and to 69 at the engine's measured six times ngspice.
     - medium
     - The rows are counted at measured costs. CI keeps a 3 by 3 access table and scalar constraints,
       the period bisection starts from a 64 ps bracket about its measured internal delays, ngspice
       references run a fixed sample, and the slice's CI stages are planned on the engine reaching
       its target, which the engine work measures first.
     - The engine benchmark against ngspice's analysis time (``kitrap bench``, in the README) and the
       stage times that ``.ci/run`` prints, once the slice's stages run in CI. Pending as
       ``review/ci_budget``.
   * - 17
     - The detector fires SAE near 0.6 VPWR, so the split at SAE is at least 560 mV at 1.40 V. 1000
       traps in a pass gate (0.306 V) or a pull-down (0.204 V) still read correctly at ss, 125 C,
       1.60 V, at tt, 25 C, 1.80 V and at ff, -40 C, 1.95 V, with a split of 1.6 to 2.1 V. A test
       just past the breaking count then lies beyond the count limit.
     - medium
     - The trap work measures which site and corner, if any, break a read or a write within range and
       records it. The stop of the functional run is tested on a case netlist in ``tests/cases`` whose
       device breaks a write, an input of the test and not a change to the product.
     - The functional run's stop on that case netlist. Pending as ``review/functional_stop_case``.

Cases from the second review of the plan
-----------------------------------------

The second review of the plan added three cases, each a rule for a part of the slice that is not built yet. They
stand on the pending list until the part and its test exist.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 30 40 30

   * - Failing case
     - Rule
     - Pending as
   * - The minimum period and pulse widths can be found on rows that hold no trap, and so miss the
       trapped row.
     - The period and pulse-width sequences must read and write every trapped row.
     - ``review/period_covers_trapped_rows``
   * - The functional run never deselects a trapped row, so a row that does not let go of its word
       line passes.
     - The functional run must deselect each trapped row and then check every word.
     - ``review/functional_deselects_traps``
   * - Period and pulse-width probes accept a DOUT that is right but late.
     - A probe passes only with CLK to DOUT within 5% or 2 ps of its value at relaxed timing.
     - ``review/probes_bound_dout``

Changes to the plan
-------------------

The device tables were changed after the first characterisation of inv_1 stopped outside its table.
Vds now reaches vdd_max + 0.5 V and Vbs runs from -(vdd_max + 0.5 V) to +0.5 V, and BSIM4's body
diode currents (ibs and ibd) are kept out of the grid as splines of Vbs and Vbd alone. We worked the
change through with ngspice 45 on sky130A (combined models), one thread a run, and with the table code
as committed with the change. The reach runs drove every cell at the smallest point of the cells' grid
(10 ps slew, that is a 16.7 ps ramp, into 0.5 fF) with a 0.5 ps maximum step, at tt, ss, ff, sf and
fs, at -40, 25 and 125 C and at 1.40 and 1.98 V. The slice is not built yet, so its bitlines were run
as a stand-in column of 16 cells with the plan's sizes, 0.2 fF of wiring a row, the three precharge
pfets, a write driver and diffusion areas drawn as in our own cells, through one read and one write at
the same 30 corners. The table cases used 357 bias points a device on inv_1's nfet (0.65/0.15) and hvt
pfet (1.0/0.15), which have no junction area, on the asymmetric nfet of kitrap_nand2_1 and on the pfet
of kitrap_inv_1. Four cases fail and stay open.

.. list-table:: Review of the table reach change
   :header-rows: 1
   :widths: 10 18 32 8 18 14

   * - Change
     - Case
     - Finding
     - Severity
     - Resolution or reason
     - Covered by
   * - Reach
     - The leaf cells of the cells configuration (inv_1, nand2_1, nand3_1, buf_1, kitrap_inv_1 and
       kitrap_nand2_1), each input rising and falling, at the 30 corners.
     - The largest forward body bias was +0.475 V (nand2_1 with B switching, ss, 25 C, 1.98 V), and
       inv_1 reached +0.444 V. Vds stayed within VPWR + 0.444 V and Vgs within VPWR + 0.282 V.
     - none
     - Inside the reach of +0.5 V, with 25 mV to spare. The reach was later cut to +0.45 V (see the
       second review), so nand2_1 at 1.98 V now stops with the range error.
     - The lookup error, which names the device, its bias and the time. Pending as
       ``tables/forward_body_reach``.
   * - Reach
     - The kit's dfxtp_1, which the plan puts in the cells configuration, with D changing while CLK is
       high and the master taking it when CLK falls.
     - Node a_561_413# (between X2 and X10, both hvt pfets) has no junction area and floats while CLK
       is low, and the rising gates of both pfets (the inverted clock and the master's output) couple
       it above VPWR. It reached VPWR + 0.526 V at sf, 25 C, 1.98 V and VPWR + 0.509 V at ss, 25 C,
       1.98 V, where Vds reached 2.585 V against the 2.48 V of the table. With a 282 ps clock slew it
       still reached VPWR + 0.532 V at sf. Looked up in the changed table of X2 at sf, 25 C,
       ngspice's biases fall outside it for 282 ps of a 6 ns run, and the lookup raises the range
       error (Vs = 2.4813 V, Vb = 1.98 V).
     - high
     - Open. A reach of +0.5 V does not cover every cell of the plan. Our solver does not yet accept
       sky130_fd_pr__special_nfet_01v8, which dfxtp_1 uses, so today a run of this cell stops there
       first.
     - Pending as ``cells/sky130_fd_sc_hd__dfxtp_1`` and ``tables/forward_body_reach``.
   * - Reach
     - The change's own figure of 2.124 V for inv_1 at tt, 25 C, 1.80 V.
     - That peak comes from the arc deck's 5 ps time step. With a 0.2 ps maximum step the same deck
       gives 2.161 V, which is 0.361 V above VPWR, with the delay unchanged to 0.04 ps. A 10 ps ramp,
       rather than the 16.7 ps ramp of a 10 ps slew, gives 2.255 V.
     - low
     - The reach should be argued from resolved peaks. At this corner the margin of inv_1 to +0.5 V
       is 0.14 V rather than 0.18 V, and over the 30 corners it is 56 mV.
     - This review's runs only.
   * - Reach
     - The slice's bitlines, on the stand-in column at the 30 corners.
     - BL and BLB rose up to 0.233 V above VPWR (ff, 125 C, 1.98 V) and fell up to 0.161 V below
       ground. The largest forward body bias of any device was +0.269 V, on the word-line driver.
     - none
     - Inside the reach. The real slice must be run again, because its sense amplifier and latches
       have floating nodes of their own.
     - The lookup error, once the slice is characterised.
   * - Junction split
     - The table playback check with its own points, on inv_1's two devices at the three CI corners of
       the cells.
     - At tt, 25 C it passes with a worst id of +2.197% (0.94 of its bound), as the change states, and
       at ss, 100 C with 0.48. At ff, -40 C it misses 3 of 916 comparisons on the nfet, the worst
       -8.39% (5.54 of its bound) at Vgs 0.62 V, Vds 12 mV and Vbs 0.45 V. With the reach put back to
       +0.3 V and Vds to vdd_max + 0.4 V, the same check still misses 3 of 916, the worst 2.39 of its
       bound at Vbs 0.25 V.
     - high
     - Fixed by the second set of changes: the diodes are taken at the internal biases, the drain
       axis is finer near Vds = 0 and the reach is +0.45 V. The playback of ``kitrap check
       corners/ci.toml`` at commit b665cd8 gave at ff, -40 C a worst id of 0.17 and a worst ib of 0.19
       of the bound.
     - The table playback check at ff, -40 C.
   * - Junction split
     - Whether ibs and ibd each depend on one bias, on the four devices at tt, 25 C, at ss, 125 C and
       at ff, -40 C.
     - With the channel off they do. The splines matched ngspice to 3.4e-5 of the current for both
       diodes of the asymmetric nfet (ad 0.1885, as 0.06825) at ss, 125 C, and each table is swept at
       its own temperature. With the channel on they do not, because BSIM4 takes the diode bias at
       the internal source and drain nodes, behind the series resistance set by nrs. For inv_1's pfet
       at tt, 25 C with 0.490 V applied, Vgs 2.456 V and Vds 2.455 V, the internal Vbs is 0.418 V and
       ibs is 4.3 nA, against 39.5 nA at the applied bias. The table's body current was then 39 nA
       where ngspice gave 3.8 nA, and it was off by 0.35 uA on kitrap_inv_1's pfet at ss, 125 C and by
       1.5 uA on inv_1's nfet at ff, -40 C. In the drain current the diode part alone came to +2.6%
       on inv_1's pfet at ff, -40 C (Vgs 1.216 V, Vds 20 mV, Vbs 0.49 V), where the table missed by
       1.78 times its bound. Note that devices without junction area still carry diode current in
       BSIM4, for inv_1's pfet 39.5 nA at 0.49 V at tt, 25 C and 2.65 uA at ff, -40 C.
     - medium
     - Fixed. The grid keeps the drop from terminal to internal bias of both diodes, the diodes are
       fitted against the internal bias of the body sweep, and playback compares the body current
       too.
     - The table playback check (quantity ib), and the diode tests in ``tests/test_tables.py``.
   * - Junction split
     - Substrate current and GIDL in the rest of the body current, on the same devices and corners.
     - With the diode part taken out, the rest (impact ionisation up to 0.93 uA at ss, 125 C and GIDL
       up to 3.6 nA) matched ngspice within 0.13 of 1% or 1 nA at every point.
     - none
     - Holds.
     - This review's runs only.
   * - Junction split
     - The drain current near Vds = 0 off the playback's points, on inv_1's devices at tt, 25 C (Vds 5
       to 70 mV, Vgs 0.3 to 1.0 V, Vbs -1.0 to +0.49 V, 270 points a device).
     - inv_1's nfet missed at Vds 20 mV with Vbs -1.0 V (1.11 of its bound), +0.20 V (1.49) and
       +0.33 V (1.02), so misses lie inside the old body range as well, where the check takes no
       point. The pfet stayed within 0.91.
     - medium
     - Fixed. Playback takes small-Vds points at Vds of about 2 to 40 mV and Vbs of -1.0 to +0.33 V,
       in both frames.
     - The table playback check (points labelled small Vds).
   * - Reach
     - The cost of the wider grid.
     - The grid grows from 144,060 to 166,005 points and a table from 7.86 to 8.98 MB of
       coefficients, against the 6 MB in the plan. Eight sweeps in one deck took 30.9 and 33.6 s with
       the new reach and 31.5 and 28.8 s with the old, on a machine shared with other jobs, so the
       difference is within the scatter of those runs.
     - low
     - At about 4 s a sweep with the model load included, 60 sweeps on 2 cores still take the
       2 minutes of the table row in the CI budget. The plan's table size should read 9 MB.
     - The stage times that ``.ci/run`` prints.
   * - Junction split
     - The cost of the two diode lookups.
     - They took 20% of a table lookup at 256 points and 8% at 4,096 points (kitrap_inv_1's pfet).
     - low
     - The budgets take our solver at three times ngspice from a measurement made before the split,
       so the benchmark must be run again.
     - The benchmark in the README.

Second review of the table changes
----------------------------------

We worked the second set of table changes through with ngspice 45 on sky130A (combined models), one
thread a run, with the kit's start-up file as .spiceinit in every run folder and with the table and
playback code as committed. The reach runs drove the five cells of the cells configuration, each input
rising and falling, at the three CI corners with a 0.2 ps maximum step, at 10 ps into 0.5, 1.335 and
181.3 fF, at 23 ps into 0.5 fF and at 1.5 ns into 0.5 fF. The tie runs took AC Cgd at Vds = 0 and at
Vds = +1 and -1 uV on five instances (the kit's nfet 0.65/0.15 and hvt pfet 1.0/0.15 without junction
area, the pfet and the symmetric nfet of kitrap_inv_1, and the asymmetric nfet of kitrap_nand2_1), at
Vgs 0.2 to 1.9 V and Vbs -1.0 to +0.45 V, 20 biases a device. Tables were built in a cache of this
review's own, and the listed-miss cases ran the check's own judge on reports that we made up. Three cases
fail and stay open.

.. list-table:: Second review of the table changes
   :header-rows: 1
   :widths: 10 18 32 8 18 14

   * - Change
     - Case
     - Finding
     - Severity
     - Resolution or reason
     - Covered by
   * - Listed miss
     - The judge of the playback check on made-up reports at ff, -40 C, with misses on two devices.
     - A key is the corner, the quantity and the point's label. Generated points share their labels
       (midway, random, small Vds and the others), and no label names the device, so one key accepts
       every miss of that label on every device. Six id misses of 100 to 300 times their bound on the
       kit's nfet and hvt pfet passed under the one key ``miss/playback/ff_-40/id/random``. The listed
       Cgd key passed at 5.1 million times its bound, because the check does not hold a listed miss to
       the 14.3 times on its row.
     - high
     - Open at the review, fixed after it. The key now names the device (model, W, L, AD and AS) and
       the point's label, a key that matches more than one row fails, and a listed miss fails once its
       error leaves the "R times the bound" on its row by more than a tenth, or once it no longer
       misses. The accuracy gates that the rules keep off the pending list are signoff's kit median and
       its arcs on and off the grid, and our constraints and timed paths. Playback is not among them,
       and its one listed miss stands with its measured error and cause.
     - ``tests/test_playback.py``: a listed miss that grows or shrinks by more than a tenth, a key
       that matches two rows, and a listed key that no longer misses, each of which fails.
   * - Start-up file
     - Operating points of the device kinds at ff, -40 C with and without the kit's start-up file, a
       trap's series gate source and the B source of the drain map.
     - With hsa, ngspice picks bin 32 (wmin 1 um) for the 1.0 um pfet_01v8 and pfet_01v8_hvt, and
       without it bin 40 (wmax 1 um), because 1.0 um lies on the bin edge. The hvt pfet then drew
       2.053 nA against 2.527 nA (Vgs -0.5 V, Vds -1.95 V), pfet_01v8 17.41 against 17.28 uA, and an
       nf=2 nfet of 1.3/0.15 902.7 against 888.6 uA. The 0.65 um nfet, the gate offset of the trap
       source (0.45 V on the gate for 0.5 V and 0.05 V) and the drain map gave the same values in both.
       Our model card reader also picks bin 32 at 1.0 um, and toxe is 4.23 nm in both pfet bins, so the
       trap check's Cox does not move.
     - low
     - Holds. Figures from runs before this change on 1.0 um pfets came from bin 40 and do not carry
       over. The slice's 1.0 um devices (precharge, sense inputs, write driver) sit on the same edge.
     - The table cache key, which holds the start-up file.
   * - Tie rule
     - Cgd at an exact tie on the five instances, with the source at 0 V and at VPWR, at ff, -40 C,
       ss, 100 C and tt, 25 C, and the tables' Cgd at the same ties at ff, -40 C.
     - ngspice's choice at a tie does not follow the polarity. With the source at 0 V every tie was
       forward at ff, -40 C, the pfets included. With the source at VPWR, between 1 and 10 of 20 ties a
       device went reversed, and the nfets and pfets both went either way. pfet_01v8 at ss, 100 C,
       Vgs 0.2 V, Vbs 0.3 V went reversed (13.63 aF, against 392.99 aF forward), close to the 14 aF of
       the change, while at Vgs 0.45 V the same device went forward. At ff, -40 C with the source at 1.95 V the tables met
       ngspice within 2% at 11 of 20 ties for the kit's nfet, 3 of 20 for the pfet and 19 of 20 for the
       asymmetric nfet, the worst 49.5 times the bound (kit nfet, Vgs 0.45 V, Vbs 0.3 V, 301.4 aF
       against 151.5 aF).
     - low
     - Open. No rule by polarity can follow ngspice, whose choice at a tie depends on the rounding of
       the internal nodes. Only capacitance at an exact tie is affected, so the code comment should
       say this and no check may compare Cgd at an exact tie.
     - Nothing yet. The tie tests hold the rule only against itself. Pending as
       ``review/tables_tie_at_zero_vds``.
   * - Drain map
     - Cgg and Cgd at ss, 100 C on pfet_01v8 (kitrap) and pfet_01v8_hvt at Vds 1, 2, 5, 10 and 30 mV in
       both orientations, Vgs 0.2, 0.3 and 0.45 V, Vbs 0 and 0.3 V, source at 1.6 V.
     - Cgg stayed within 0.01 of its bound and Cgd with the terminal as the n-frame drain within its
       bound. With the terminal as the low side, 8 and 13 of the 30 points a device missed, the worst
       41.6 times the bound (0.25 aF against 1.46 aF, pfet_01v8, Vgs 0.2 V, Vbs 0 V, 2 mV) and 22.3
       times (3.36 aF against 6.06 aF, hvt, Vgs 0.3 V, Vbs 0.3 V, 1 mV). The errors are 0.8 to 4.6 aF.
       We did not find out whether the table or the AC reference departs from the device's charge.
     - medium
     - Open. A later probe at 500 small-Vds points found the table within 0.9% of the finite
       difference of BSIM4's total gate charge wherever it missed the AC run, and the AC value 0.2 to
       3.8 aF above both, so the AC reference departs from the device's charge there. The small-Vds
       points of the playback check are still current points only.
     - ``tests/test_playback.py::test_small_vds_cgd_on_the_low_side_against_ac``, an expected
       failure, pending as ``miss/ac_cgd_small_vds``.
   * - Drain map
     - The cost of the mapped grid, with sweeps of kit inv_1's devices at tt, 25 C on a machine shared
       with other jobs.
     - The grid grows from 166,005 to 471,975 points (105 by 145 by 31) and a surface to 33.2 MB of
       coefficients, against 8.98 MB at the first review. The cells' CI corners need eight surfaces
       each, about 0.8 GB for the three. One instance in a deck took 14.5 s and two took 21.7 s, model
       load included, so a sweep now takes about 7 s. A lookup took 1.80 ms at 256 points and 24.0 ms
       at 4,096 (hvt pfet), and splines of random coefficients on the old and the new grid took the
       same time within the scatter, so the map costs no lookup time.
     - low
     - At 7 s a sweep, 60 sweeps on 2 cores take about 4 minutes against the 2 minutes of the table
       row in the CI budget, which still ends under 60 minutes. The plan's table size should read
       33 MB.
     - The stage times that ``.ci/run`` prints.
   * - Reach
     - The five cells at the three CI corners, on the reach runs above.
     - The largest forward body bias was +0.4406 V at tt, 25 C, 1.80 V (kit nand2_1 with B rising, on
       the hvt pfet whose drain Y overshoots), +0.4177 V at ss, 100 C and +0.4082 V at ff, -40 C, each
       at 10 ps into 0.5 fF. Into 1.335 fF the largest was +0.3155 V. Vds stayed within 2.281 V against
       2.48 V and Vgs within 2.180 V against 2.58 V.
     - low
     - Inside the reach with 9.4 mV to spare at tt. Our solver's own overshoot can use that up, and the
       corner then stops with the range error.
     - The lookup error, which names the device, its bias and the time.
   * - Reach
     - The pending row's case with the start-up file, kit nand2_1 at ss, 25 C, 1.98 V and sf, 25 C,
       1.98 V, 10 ps into 0.5 fF.
     - The hvt pfet reached +0.4758 V at ss and +0.4273 V at sf, so the first review's +0.475 V still
       stands with hsa.
     - high
     - Open, as listed.
     - Pending as ``tables/forward_body_reach``.
   * - Diodes
     - Drain and body current with the body forward biased and the channel on, on kit inv_1's devices
       at tt, 25 C and on the pfet and asymmetric nfet of kitrap_nand2_1 at ff, -40 C (Vgs 0.6, 1.2 and
       2.4 V, Vds 20 mV, 0.3 V and 2.4 V in both orientations, Vbs 0.3, 0.4 and 0.44 V, 108 points a
       corner).
     - Every point passed. The worst id was 0.15 of its bound and the worst ib 0.01.
     - none
     - Holds.
     - The table playback check, which now compares the body current.

Measured reasons behind constants in the code
---------------------------------------------

The code keeps the short reason for these values, and the runs that chose them are kept here. They
were ngspice 45 runs on sky130A (combined models) made while the tables and the cells' grid were
changed.

.. list-table:: Constants and the runs that set them
   :header-rows: 1
   :widths: 22 14 64

   * - Where
     - Value
     - Run
   * - ``BODY_FORWARD`` in ``kitrap/tables.py``
     - +0.6 V
     - The floating node a_561_413# of the kit's dfxtp_1 reached VPWR + 0.532 V in ngspice at sf,
       25 C, 1.98 V, which puts the body of its hvt pfets X2 and X10 0.532 V above their source, and
       the kit's nand2_1 reached +0.476 V at ss, 25 C, 1.98 V. On a uniform body grid of 0.1 V, a reach
       of +0.5 V missed six playback points at ff, -40 C and a reach of +0.6 V missed 917 of 10848.
       With the body axis mapped to 25 mV steps at its forward end, +0.6 V holds the playback bounds at
       the CI corners (section on the reach over the specification's range below).
   * - ``SCALE`` of the drain map in ``kitrap/tables.py``
     - 0.15
     - A pfet at ss, 100 C had Cgd of 14 aF at Vds = 0, 28 aF at 2 mV and 67 aF at 10 mV, a change on
       the scale of kT/q that a uniform 50 mV grid cannot follow.
   * - Tie rule in ``Surface._frame`` of ``kitrap/tables.py``
     - nfet forward, pfet reversed
     - At the first ties probed ngspice took the nfet as forward and the pfet as reversed (Cgd of 268
       and 14 aF). The second review of the table changes found that no rule by polarity follows
       ngspice at every tie.
   * - Diode drop in the table assembly of ``kitrap/tables.py``
     - kept on the grid
     - The internal body bias of a forward-biased hvt pfet at ff, -40 C sat 58 mV inside the terminal
       Vbs, behind the series resistance.
   * - ``transition`` grid in ``cells/cells.toml``
     - 0.4286 and 0.988 ns added
     - Between 0.6507 and 1.5 ns the kit's inv_1 at ff missed by 6.2% between grid points in our former
       unseen-point check. That comparison is now signoff's arcs check.

Reach over the specification's range
------------------------------------

The tables stopped two cells of the plan with the range error, the kit's nand2_1 at 1.98 V with
+0.476 V of forward body bias and the kit's dfxtp_1 with a floating node above VPWR, so the reach was
changed to cover every bias that the cells reach over the specification's range. Vds now reaches
vdd_max + 0.7 V, which also takes Vbs down to -(vdd_max + 0.7 V), and Vbs reaches +0.6 V. Vgs keeps
vdd_max + 0.6 V. The body axis is uniform in a mapped coordinate w, with steps of 25 mV at the forward
end that grow to 98 mV from about 1 V below it, 42 points against 31. We worked the change through with
ngspice 45 on sky130A (combined models), one thread a run, with the kit's start-up file as .spiceinit
in every run folder, on the uncommitted tree on top of commit adc0819. That tree also held unfinished
changes to the arc runs and, for the last three reach corners and the second playback
run, a gmin of 1e-20 in the sweep deck.

The flip-flop runs drove the kit netlist of dfxtp_1 in ngspice with CLK at 10 ps and at 282 ps slews
and D at 10 ps, with D changing both while CLK was high and while it was low, into 0.5 fF on Q, with
a 0.3 ps maximum step, at tt, ss, ff, sf and fs, at -40, 25 and 125 C and at 1.40 and 1.98 V (60
runs). The leaf cell runs took the five cells of the cells configuration at the 18 corners of tt, ss and
ff, each input rising and falling, in our solver through
``KITRAP_WORKERS=2 build/venv/bin/kitrap characterise corners/reach.toml --cells tests/cases/reach/cells.toml --build build/reach``,
and the three kit cells in ngspice with a 0.2 ps maximum step. The peaks of both engines were read at
10 ps into 0.5 fF. The cells list of that run keeps the four smallest slews and three smallest loads of
the grid, because pin capacitance is taken at the fourth slew and the third load. The Liberty writer
takes a 1 by 1 table, but the characterisation does not. The run stopped at its sixteenth corner when
the leakage deck was changed under it, after 15 corners had passed, and the three corners left
ran from a corner file that held only them, with the same cells list and build folder. The playback
runs took the eight instances of the CI corners with the biases recorded from kitrap_nand2_1, at ff,
-40 C in a table cache of this review's own and at the three CI corners through
``KITRAP_WORKERS=2 build/venv/bin/python -m kitrap.checks.playback --corners corners/ci.toml --build build/p1``
after ``KITRAP_WORKERS=2 build/venv/bin/kitrap characterise corners/ci.toml --build build/p1``. The
check ran before the sweep deck took its gmin and after, the second time with the miss below on the
pending list, and then passed. One point still misses and stands on the pending list.

.. list-table:: Review of the reach over the specification's range
   :header-rows: 1
   :widths: 10 18 32 8 18 14

   * - Change
     - Case
     - Finding
     - Severity
     - Resolution or reason
     - Covered by
   * - Reach
     - The kit's dfxtp_1 in ngspice, on the flip-flop runs above.
     - Node a_561_413# reached VPWR + 0.532 V at sf, 25 C, 1.98 V with the 282 ps clock and VPWR +
       0.526 V with the 10 ps clock. Among tt, ss and ff the highest was VPWR + 0.512 V at ss, 25 C,
       1.98 V. That node is the source of the hvt pfets X2 and X10, whose body is VPWR, so the largest
       forward body bias was +0.532 V. The largest Vds was 2.550 V (X2, ss, 25 C, 1.98 V), against
       the 2.585 V of the first review's run, Vgs stayed within VPWR + 0.236 V and -(VPWR + 0.169 V),
       and Vbs above -(VPWR + 0.122 V). With a 0.2 ps maximum step ngspice stopped at 11 ns with its
       time step too small, and 0.25 and 0.3 ps gave the same peak within 0.1 mV.
     - high
     - Fixed. The body axis reaches +0.6 V and the drain axis 2.68 V, which leaves 68 mV over the
       largest forward bias and 95 mV over the largest Vds seen, the first review's 2.585 V. The clock
       slew moved the peak by 6 mV, and on the leaf cells our solver's forward body peaks lay within
       2.4 mV of ngspice's (row below). Our solver does not yet read the flip-flop's special nfet, so
       the cell itself cannot run in it.
     - ``tests/test_tables.py``, with the flip-flop's and nand2_1's peak biases inside the table and a
       bias 2 mV past each edge that raises the range error. Pending as
       ``cells/sky130_fd_sc_hd__dfxtp_1`` for the special nfet.
   * - Reach
     - The five cells in our solver at the 18 corners, on the reach runs above, and the three kit
       cells in ngspice at the same corners.
     - No corner stopped with the range error. In our solver the largest forward body bias was
       +0.4732 V (nand2_1 with B rising, ss, 25 C, 1.98 V), Vds stayed within VPWR + 0.440 V (inv_1,
       ss, -40 C, 1.40 V), Vgs from -0.278 V to VPWR + 0.278 V, and Vbs above -(VPWR + 0.075 V). In
       ngspice the same edges gave +0.4758 V, VPWR + 0.440 V and VPWR + 0.277 V. On the 504 device
       edges that both engines ran, our solver's forward body peak lay from 7.5 mV below to 2.4 mV
       above ngspice's, and within 2.6 mV below and 0.2 mV above it where ngspice passed +0.4 V.
     - none
     - Holds, with 127 mV to spare in forward body bias and 0.31 V in Vds.
     - The lookup error, which names the device, its bias and the time.
   * - Body axis
     - Table playback at ff, -40 C with the reach at +0.6 V on a uniform body grid of 0.1 V (34
       points), with the points of the check before the forward body points were added.
     - 917 of 10848 comparisons missed, the worst id 31.0 times its bound at small Vds with Vbs
       +0.35 V, inside the former reach, and the worst ib 6.3 times at Vbs +0.55 V. The misses lay on
       the four instances without junction area. At ff, -40 C their junctions draw tens of uA in
       forward bias (33.6 uA at +0.575 V on the kit's 0.65/0.15 nfet), and the drop that the grid
       keeps from terminal to internal bias bends within tens of mV there, to 11.7 mV at +0.6 V on the
       0.52/0.15 nfet with the channel off. A spline on 0.1 V steps misses the bend, and the miss rings
       back into the intervals below. With the channel off the same drop stayed under 0.2 mV at +0.6 V
       at tt, 25 C, ss, 100 C and at ff and ss, 125 C.
     - high
     - Not taken.
     - This review's runs only.
   * - Body axis
     - The same corner on a uniform body grid of 0.05 V (67 points, twice the sweep time and the
       size), with the points of the check as changed.
     - 192 of 14496 comparisons missed, the worst id 45.1 times its bound at Vbs +0.575 V.
     - high
     - Not taken.
     - This review's runs only.
   * - Body axis
     - The same corner on the mapped body axis (``BODY_RATIO`` 4 and ``BODY_LENGTH`` 0.25 V, 42
       points), with the points of the check as changed.
     - Every one of 15392 comparisons passed, the worst id at 0.44 of its bound, ib 0.14, Cgg 0.02 and
       Cgd 0.66.
     - none
     - Taken. Steps stay under 36 mV from +0.45 V up.
     - The table playback check, and the map tests in ``tests/test_tables.py``.
   * - Playback points
     - Where the check takes its points near the new edges.
     - Its points follow the axes, so the last intervals of Vds and Vbs moved with the reach. The check
       now also takes current points in every body interval from +0.3 V to the forward end, and
       capacitance points at Vbs near +0.5 V and in the last body interval, off and on, at small Vds
       and at the top of the drain axis.
     - none
     - Added as the points labelled forward body.
     - ``tests/test_playback.py``, which holds the largest Vds and Vbs of the points to the last
       interval of each axis, together and apart.
   * - Playback
     - The three CI corners, on the playback runs above, once before the sweep deck took its gmin and
       once after, each with its own sweeps.
     - Both runs gave the same figures. At ff, -40 C and at tt, 25 C every one of 15392 comparisons
       passed (worst id 0.44 and 0.25 of the bound). At ss, 100 C one missed, Cgd of kitrap_nand2_1's
       asymmetric nfet at Vds 1.5 mV, Vgs 0.521 V and Vbs 0.594 V, 408.0 aF against 417.0 aF from the
       AC run (1.09 times the bound).
       The derivative of BSIM4's own gate charge gives 417.1 aF there, so the table departs. Its Cgd
       rises from 401.5 aF at Vds = 0 to 411.4 aF at 4 mV, while BSIM4's falls from 417.1 aF at 1.5 mV
       to 413.9 aF at 3 mV, and at Vbs +0.45 V the table follows within 0.05 of the bound. The
       intrinsic gate charge is smooth where the internal Vds crosses zero, 0.2 mV above the terminal
       tie.
     - low
     - Open. The cause is not found. The error is 2.2% of Cgd below 3 mV of Vds with the body
       forward biased near the reach.
     - Pending as
       ``miss/playback/ss_100/cgd/sky130_fd_pr__nfet_01v8_w0.65_l0.15_ad0.06825_as0.1885/forward_body``.
   * - Listed misses
     - The two AC cases of ``tests/test_playback.py`` on the new grid.
     - At the zero crossing of Cgd (ff, -40 C) the table now gives 8.57 zF against 8.51 zF on the
       former grid, 12.1 times the bound against 11.31 zF from the AC run. The small-Vds case at ss,
       100 C gives 1.8455 aF, 10.9 times, as before, on the bias it was found at, which the test now
       holds fixed rather than taking from the grid.
     - none
     - The zero-crossing row of the pending list states the new figure.
     - Pending as ``miss/ac_cgd_zero_crossing`` and ``miss/ac_cgd_small_vds``.
   * - Cost
     - Table size, and sweeps of kitrap_nand2_1's pfet at ff, -40 C, one instance a deck on one worker
       of a machine shared with other jobs.
     - A surface grows from 33.24 to 45.22 MB (107 by 150 by 44 coefficients of 8 components), and the
       CI corners' 24 surfaces from 797.8 to 1085.3 MB. The sweep took 60.0 and 46.7 s on the former
       grid and 62.3 and 74.3 s on the new one, model load included.
     - low
     - The body axis costs about 30% more sweep time than before, against twice for a uniform 0.05 V
       grid, which still missed.
     - The stage times that ``.ci/run`` prints.

Review of the engine at slice scale
-----------------------------------

The engine work changed the solver and the reference runs. The solver is nodal, and a node that a
voltage source holds is no unknown, its source's current being taken from the currents of the nodes
behind it. Newton runs in one compiled loop with a fixed-order sparse LU, a device that moved less than
0.1 mV since its last lookup is carried along its derivatives instead of looked up, and the operating
point falls back from plain Newton to gmin stepping and then to source stepping. ngspice loads the kit's
FET model files alone. One fresh reviewer read the plan, both earlier reviews, the work item and the
code before it was committed, and ran short decks in both engines at tt on a copy of the tree. Three
faults were shown. The reviewer did not run our solver at ss or ff, the 1,000-stage chain, the batch of
20 or a latch other than the 6T cell.

.. list-table:: Review of the engine at slice scale
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Four to sixteen idle 6T cells on a precharged bitline pair, with no ``.ic``, start at
       q = qb = 0.804 V in both engines, which is a true but unstable DC solution. ngspice had row 5 at
       1.8 V within 1 ns, while our solver held 0.804 V through 1 ns and had every cell at 0 by 5 ns,
       so a read of row 5 would return opposite data from the two engines with no error.
     - high
     - The solver finds the modes of the linearised circuit at its start and stops, naming the two
       nodes that move most, when one grows faster than 1e7 a second (an idle cell's grows at about
       1e10). Decks of the flip-flops and the slice set ``.ic`` on both nodes of every latch, for both
       engines.
     - ``tests/test_engine.py``, where ``tests/cases/engine/idle_column.sp`` must stop with that error
       and the same cells set by ``.ic`` keep their data. The flip-flop decks set both nodes of both
       latches from the cell list, and a list without all four fails (``tests/test_sequential.py``).
       The slice's functional deck sets both nodes of every word, of both latches of each of the
       six flip-flops and of the SR latch before DOUT
       (``tests/test_slice.py::test_deck_holds_the_cycles_and_starts_every_latch``).
   * - 19
     - A reference worker still runs one ngspice process a deck. Each process loads the cut-down
       library in 0.15 to 0.29 s against 8 to 11 s for the kit's whole section, but the plan says a
       worker loads the models once for all its decks.
     - low
     - ngspice parses the model cards again with every circuit it loads, through ``source`` or the
       shared library alike, so a worker cannot keep them across decks. This changes the plan: a
       worker runs every point of a deck in one process through alterparam and reset, and each process
       loads the kit's FET model files alone, which costs about 0.2 s a deck.
     - ``tests/test_models.py``, which holds the measures of both libraries to be equal as printed
       at tt, ss and ff for nfet_01v8, pfet_01v8, pfet_01v8_hvt and special_nfet_01v8.
   * - 20
     - The LU accepted a pivot by its own row alone. In [[1e-12, 1], [1, 1]] it passed, and the answer
       came out 2.2e-5 off without falling back to the pivoting solve. No circuit Jacobian tried (an
       idle and a written column, a 64-stage chain, at DC, with a 1 mS shunt and at 2/1 ps and 2/1 fs)
       grew its factors by more than 6.3e4.
     - low
     - A member whose factors grow past 1e8 times its largest matrix entry is solved again with
       partial pivoting.
     - ``tests/test_sparse.py``, with the 2 by 2 case.

The reviewer also probed the following without a finding. The cut-down library gave ngspice currents
and 1 GHz AC results equal to those of the kit's whole section at tt 25 C, ss 100 C and ff -40 C for
nfet_01v8, special_nfet_01v8 at the dfxtp_1 size, pfet_01v8_hvt and pfet_01v8. Turning the bypass and
the first-order acceptance off moved leakage by less than 1e-5 and pin charge, supply charge and
delays by nothing in seven digits, and a trap's paired shift in the column came out the same with and
without the bypass. The 64- and 256-stage chains converged by plain Newton, and the column needed gmin
stepping. ngspice needs the decks' 5 ps step for its own accuracy, since at a 10 ps cap its 64-stage
delay moved by 0.29%, so the benchmark keeps the step for both engines.

Third review of the plan
------------------------

The third round read the plan as changed for the measured engine, the CI budget, the repository's layers
and the wire loads, with the two work items before the slice, the code and signoff's documentation. One
fresh reviewer reported five faults. Finding 21 rested on a loaded run and was settled by an idle run,
and the plan was changed for the other four.

.. list-table:: Third review of the plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The README's stage times came from a run held to two cores while ``kitrap compare`` ran on the
       other six (49.2 minutes, commit dbcc111), against the plan's 25 minutes for the leaf cells.
     - medium
     - A clean clone of 14fdc7e held to two cores of an idle machine took 20.4 minutes, so the bound
       holds. Budgets and the README's stage table take idle runs only, on all cores and held to two.
     - ``.ci/run``, which prints every stage's time, and the README's stage table, which gives both
       runs with their commits.
   * - 22
     - The slice's device-table row counted two new process and temperature pairs at 2 minutes, while
       the slice adds about 50 surfaces at about 13 worker-seconds each.
     - high
     - The row counts surfaces at the measured cost, 6 minutes, and the stage prints its sweep count
       and time.
     - The budget table of the plan. The printed sweep count and time are pending as
       ``review/table_surface_budget``.
   * - 23
     - signoff's copies of the project leave out every built file over 1 MB, which is every device
       table, so the fault build of the cells swept its tables again (121 s of signoff's 133 s on
       8 cores).
     - high
     - A build reads its tables from the folder that ``KITRAP_TABLES`` names when it is set, an
       absolute path that the main build and signoff's copies both see. The Makefile and ``.ci/run``
       set it to the main build's tables for signoff. Table names are content hashes and every write
       is an atomic rename, and two processes that need one table wait on its lock.
     - ``tests/test_tables.py``, where a build given a warm cache through ``KITRAP_TABLES`` sweeps
       nothing and a folder that is missing, relative or not writable stops with its name.
   * - 24
     - The plan said that signoff does not simulate the slice's constraints. At one grid point it
       simulates each setup and hold and wants the cell disturbed 30% short of it, and with ADDR setup
       the larger of a write's and a read's, a read probe 30% short still works.
     - medium
     - The plan says what signoff does. The slice's configuration gives its own vectors, so signoff's
       logic run follows our write and read sequence, and our constraint gate judges the slice's
       constraints against a direct ngspice bisection.
     - ``signoff/slice.toml`` gives its own vectors, and signoff's logic run at tt_025C_1v80 follows
       them (8 steps agree in the run of ``signoff run signoff/slice.toml`` recorded in the README).
       The constraint gate of the slice is not written yet (``slice/setup/*`` and ``slice/hold/*``).
   * - 25
     - The probe stimulus, the relaxed separation, the pass rule and the lockstep search lived in the
       flip-flop module, and the slice's reduced bench is six such flops probed by the same rule, so
       the rule that no procedure imports another would force a copy.
     - medium
     - These sit in a constraint layer (``kitrap/constraint.py``) beside the search and below the
       flip-flop and slice procedures. The cell list, the deck layer and the procedures for arcs,
       pins and flip-flops are modules of their own.
     - ``tests/test_layers.py``, which holds every module to the imports of its layer and below and
       fails when one procedure imports another.
   * - 26
     - A probe failed on a fast Q, so dfxtp_1's hold at ff jumped 91 ps between slews.
     - high
     - Setup and hold take a one-sided push-out, pulses keep both limits.
     - ``tests/test_sequential.py``, the constraint gate.
