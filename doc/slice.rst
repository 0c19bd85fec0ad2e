The SRAM slice
==============

kitrap_sram16x1 is a memory of 16 words of one bit, drawn as a schematic in ``cells/kitrap_sram16x1.sp``
from the kit's nfet_01v8 and pfet_01v8. Every device carries its drain and source areas and perimeters, a
contacted diffusion reaching 0.29 um past the gate and a node inside a series stack 0.21 um long. The
slice instances our leaf cells (kitrap_inv_1, kitrap_nand2_1, kitrap_nand3_1 and kitrap_dff_1) and
flattens to 560 transistors and 32 wiring capacitors. A wider device is written as repeated instances,
never with ``m=``.

The cycle
---------

The rising edge of CLK starts a read or a write. The input register captures ADDR, DIN and WE, and the
precharge of the bitlines is released. WLEN rises once the registered address has gone through the
predecoders, because it is CLK AND a copy of CLK delayed by four slow inverters. The row nand3 of the
addressed word then raises its word line.

On a read (WE = 0) the addressed cell pulls BL or BLB down. A cell storing 1 holds its BL-side node q
high, so a read of 1 discharges BLB. The bitline detector is a nand of BL and BLB with wide pfets and
narrow series nfets, which trips when either bitline falls to about 0.6 VPWR. Its output reaches SAE only
while REN (WLEN on a read) is high. SAE fires the latch sense amplifier, whose output on the side of the
higher bitline falls and sets the SR latch, and DOUT follows the latch through a buffer. The word line
stays on for the rest of the high phase, so the low bitline goes on to 0 V.

On a write (WE = 1) the write driver pulls BL low for DIN = 0 or BLB low for DIN = 1 while WLEN is high,
and the cell flips. SAE stays low, so DOUT keeps the value of the last read. There is no write-through.

When CLK falls, WLEN falls with it and the word line drops. SAE resets with REN. The precharge pfets
turn on only once every word line is low, and they pull both bitlines back to VPWR and equalise them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - rising edge starts a read or a write
   * - ADDR[3:0]
     - input
     - word address, registered at the rising edge
   * - DIN
     - input
     - write data, registered at the rising edge
   * - WE
     - input
     - 1 for a write, 0 for a read, registered at the rising edge
   * - DOUT
     - output
     - data of the last read, held through writes
   * - VPWR, VGND
     - supply
     - 1.8 V nominal
   * - VPB, VNB
     - body
     - pfet and nfet bodies, tied to VPWR and VGND

Blocks
------

Each block is a subcircuit of its own. Sizes are W/L in um with L = 0.15.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Subcircuit
     - Devices
   * - ``kitrap_sram_column``
     - 16 rows of ``kitrap_sram_cell`` (pull-down nfet 0.64, pass gate nfet 0.42, pull-up pfet 0.42), and
       0.2 fF of wiring a row on BL and on BLB
   * - ``kitrap_sram_precharge``
     - pfets 1.0 from VPWR to BL and to BLB and an equaliser pfet 1.0 between them. Their gate is pulled
       low by a five-high stack of nfets 1.0 (the clock at the bottom, then one input for each group of
       four word lines) and pulled high by a pfet 1.0 on the inverted clock and a pfet 0.42 for each
       group. Each group is a nor4 of its word lines (nfets 0.42, series pfets 1.0)
   * - ``kitrap_sram_detector``
     - nand of BL and BLB (series nfets 0.42, pfets 1.0), a kitrap_nand2_1 with REN and a kitrap_inv_1
       to SAE
   * - ``kitrap_sram_sense``
     - tail nfet 1.0 on SAE, input nfets 1.0 on BL and BLB, cross-coupled nfets 0.65 and pfets 0.42, and
       four pfets 0.42 that precharge both outputs and both inner nodes while SAE is low
   * - ``kitrap_sram_output``
     - SR latch of two kitrap_nand2_1 and a kitrap_inv_1 driving DOUT
   * - ``kitrap_sram_write``
     - kitrap_nand2_1 of WLEN and WE, kitrap_inv_1 of DIN, two nor2 (nfets 0.42, series pfets 1.0), and
       pull-down nfets 1.0 on BL and BLB
   * - ``kitrap_sram_decoder``
     - two 2-to-4 predecoders (``kitrap_sram_predecoder``, each two kitrap_inv_1 for the complements,
       four kitrap_nand2_1 and four kitrap_inv_1), and in each row (``kitrap_sram_row``) a
       kitrap_nand3_1 with WLEN on its A input and a word-line driver (nfet 0.65, pfet 1.0)
   * - ``kitrap_sram_control``
     - WLEN delay of four inverters with two nfets 0.42 and two pfets 0.42 in series, a kitrap_nand2_1
       of CLK and the delayed clock, and four kitrap_inv_1 in parallel driving WLEN. REN is WLEN and the
       inverted WE (kitrap_inv_1, kitrap_nand2_1, kitrap_inv_1)
   * - ``kitrap_sram_register``
     - six kitrap_dff_1 on ADDR[3:0], DIN and WE, clocked by a kitrap_inv_1 followed by two kitrap_inv_1
       in parallel, whose output is also the clock of the rest of the slice

The plan gives the bitcell, the bitline wiring, the precharge pfets, the sense amplifier's input pair and
the write driver's nfets, and these are drawn as given. The other sizes were chosen for this netlist.

- WLEN drives sixteen nand3 inputs, so four inverters drive it in parallel.
- The precharge must not turn on while a word line is still high (finding 9 of the design review), so
  its gate waits for the four nor4 gates, which see every word line. The clock's nfet was first at the
  top of the stack. There it shared the gate's charge with the stack, which had been discharged while
  CLK was high, and the gate dipped as CLK fell while the word line was still up. Our solver's
  functional run stopped on that at cycle 8 of the tt corner, and the nfet moved to the bottom.
- The sense amplifier precharges its inner nodes as well as its outputs, so that no charge is left from
  the previous read.

Two effects of the small bitline capacitance show in the waveforms. The precharge gate's rise couples
through the three precharge pfets and leaves the floating bitlines above VPWR, and
the sense amplifier's kick raises the high bitline further when it fires: the split bench below reads BL
at 1.976 V at tt and 2.142 V at ff when SAE crosses half the supply. Both stay inside the device tables'
reach of VPWR + 0.5 V.

Timing of a read and a write
----------------------------

The figures below are those of the slowest read of the functional run, a read of 1 from word 0 (cycle 48),
and of its slowest write, 0 into word 5 (cycle 92), at the three corners without traps. Our solver's
come from ``kitrap characterise corners/ci.toml`` at commit ec49fc8, and ngspice's from the report of
``kitrap compare corners/ci.toml --slice doc/reports/slice.md`` at the same commit (ngspice at a 5 ps step
limit). That report has been written again since, with the read access in both engines. Times run from CLK crossing half the supply.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - tt_025C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - word line at half the supply, ours (ngspice)
     - 755.9 ps (756.1)
     - 1161.9 ps (1161.9)
     - 546.0 ps (546.6)
   * - SAE at half the supply, ours
     - 1027.7 ps
     - 1613.9 ps
     - 732.4 ps
   * - DOUT at half the supply, ours (ngspice)
     - 1248.7 ps (1249.2)
     - 1964.1 ps (1964.0)
     - 890.5 ps (891.5)
   * - written word's q at half the supply, ours
     - 893.8 ps
     - 1394.6 ps
     - 642.0 ps

A read thus ends well inside the 3 ns high phase of the functional run at every corner. About 60% of
the access is spent before the word line rises, in the register, the WLEN delay and the decoder, and
the rest in the bitline's fall to the detector's trip, the detector, the sense amplifier and the output
latch. A write flips its cell 96 to 233 ps after the word line rises.

Functional run
--------------

Before a corner is characterised, the slice must pass a functional run at relaxed timing. The deck
(``decks/functional.sp``, filled by ``kitrap/slice.py``) runs 112 cycles of 6 ns with CLK high for half of
each, 0.1 ns edges, and the inputs changing a quarter period before each rising edge. It writes every word
with the parity of its address and reads every word, does the same with the inverse, then alternates row
5 with rows 4, 7, 1 and 13 (the rows that differ from it in one address bit), writing both values to each
pair and reading both back, and at the end reads every word again. Every word starts at the inverse of
its first write, every latch of the register and the SR latch start at set levels (``.ic``), and DOUT
starts at the opposite of the first read.

Each read must fire SAE while CLK is high, leave at least 100 mV between the bitlines in the direction
of the data when SAE crosses half the supply, and give the expected DOUT within 10% of a rail at the end
of the cycle. Where the value read differs from the last one, DOUT must switch. Each write must flip its
word while CLK is high, must not fire SAE and must leave DOUT as it was. In every cycle the word line
must be below 10% of VPWR when the precharge gate falls through 0.8 VPWR. At the end every word must
hold its last value. The first cycle that breaks a rule stops the corner with the cycle, the word, the
expected and read values and the split.

The deck limits the step to 20 ps. At 0.2 ns ngspice's own step control put the word line's rise at 117
to 218 ps where 20 ps gives 40 ps, and its CLK to DOUT moved by up to 10%.

``kitrap characterise corners/ci.toml`` runs our solver at the three corners of the slice's
configuration, and ``kitrap check corners/ci.toml`` runs the same deck in ngspice at ss_125C_1v60 only,
because ngspice takes about three times our solver's time on it. At commit ec49fc8 every corner passed
in our solver:

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Corner
     - Least split at SAE
     - Slowest CLK to DOUT
     - Our run
   * - tt_025C_1v80
     - 1822 mV (cycle 31, read of word 15)
     - 1248.7 ps (cycle 48)
     - 52 s
   * - ss_125C_1v60
     - 1555 mV (cycle 31, read of word 15)
     - 1964.1 ps (cycle 48)
     - 48 s
   * - ff_n40C_1v95
     - 2008 mV (cycle 107, read of word 11)
     - 890.5 ps (cycle 48)
     - 55 s

The split is nearly the whole swing. SAE crosses half the supply about 270 ps after the word line rises
at tt, and by then the low bitline has passed the detector's trip and gone on most of the way to 0 V. In
``doc/reports/slice.md`` both engines pass every cycle at every corner, and our CLK to DOUT, split,
CLK to word line and word-line rise lie within 0.45% of ngspice's at a 5 ps step limit. At the deck's
20 ps limit ngspice's own figures are up to 1.1% (CLK to DOUT) and 18% (word-line rise, ff) longer than
its figures at 5 ps, while ours at the slowest read move by no more than 0.1 ps. Our run took 0.29 to 0.32 of ngspice's
time at 20 ps and 0.12 to 0.13 at 5 ps.

Bitline split bench
-------------------

``decks/bench/read_split.sp`` is the bench of the specification row ``bl_split``. It writes 1 into word 0
and reads it back, which is the slowest read of the functional run at every corner, and prints
``bl_split_mv``, BL less BLB when SAE first crosses half the supply, and ``dout_v``, DOUT at the end of
the read. ``signoff/slice.toml`` names the bench and, until the trap corners are built, the trap-free flat netlist
``build/tt_025C_1v80/kitrap_sram16x1.sp`` for every corner, which the bench runs at every process, supply
and temperature. The spec's corners then run without their traps.

``signoff sim signoff/slice.toml read --corner CORNER`` at commit aaf462f printed:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Corner
     - bl_split_mv
     - BL at SAE
     - BLB at SAE
     - dout_v
   * - tt_025C_1v80
     - 1889.8
     - 1.976 V
     - 0.086 V
     - 1.80 V
   * - ss_125C_1v60_pgpd
     - 1616.9
     - 1.755 V
     - 0.138 V
     - 1.60 V
   * - ff_n40C_1v95_sadec
     - 2085.9
     - 2.142 V
     - 0.056 V
     - 1.95 V

Each is far above the specification's 100 mV.

Read access as Liberty
----------------------

``kitrap characterise corners/ci.toml`` writes ``build/lib/slice/CORNER.lib`` for each corner of the slice's
configuration once its functional run has passed. The library holds one cell, kitrap_sram16x1, with a
``memory`` group (ram, address width 4, word width 1), ADDR as a bus of type ``bus_3_0``, and the
``rising_edge`` arc from CLK to DOUT. Setup, hold, minimum period and pulse widths are not written yet,
and each stands in ``signoff/pending``.

Every figure comes from one deck, ``decks/slice_cycle.sp``, which runs a single cycle from a known state.
All words, the register latches, the SR latch and both bitlines start at set levels (``.ic``), CLK rises
as a straight ramp whose 20 to 80% time is the table's transition, stays high for 4 ns past its ramp and
falls with the same ramp, and the cycle ends 3 ns later, once the bitlines are precharged. A side state
is a read of one value from one word, with every other word holding the opposite value and DOUT starting
at the opposite rail. The address registers already hold the word. Every cycle is judged as in the
functional run. A read must switch DOUT the right way with a split of at least 100 mV at SAE, DOUT must
be within 10% of its rail when CLK falls and at the end of the cycle, every word must keep its value,
and the bitlines must be back within 10% of VPWR. A point whose DOUT has not reached its rail when CLK
falls runs again with the high phase doubled, three times at most, and then the corner stops with the
point and no library is written for it.

The side states are all 32 reads (16 words, both values), run as one batch at a CLK transition of 0.5 ns
and a DOUT load of 22.4 fF, the geometric middle of the range in which max_capacitance is searched for. For each edge of DOUT the slowest read is taken. The 32
reads lie within about 0.5 ps of each other at each edge, so the word chosen changes from corner to
corner (word 4 at tt, word 0 at ss, 125 C and word 12 at ff, -40 C). DOUT's max_capacitance is the load
at which the slower edge's transition reaches the library's max_transition (1.5 ns) at the slowest CLK
transition, found by the same regula falsi search as the leaf cells'. The table's CLK transitions are 0.01,
0.5 and 1.5 ns, and its loads run geometrically from 0.5 fF to max_capacitance in three points. The 18
points of both edges run as one batch.

Pin capacitance is the charge that an input's source gives over one rising and one falling swing of
0.1 ns, with CLK low. CLK's comes from the side-state reads. Leakage is read from the ground source with
CLK low in three states (``!CLK&!WE&!DOUT``, ``!CLK&!WE&DOUT`` and ``!CLK&WE&DOUT``). The energy of a read
and of a write is written as CLK's internal power, with ``when`` ``!WE`` and ``WE``. Its rise power is the
energy from the supplies up to CLK's fall and its fall power the energy from there to the end of the
precharge, less leakage and, on a read of 1, the load's charge. Both are tabulated over CLK's transition
at the middle load. With every address bit switching, ngspice gives a read of word 0 about 0.16 pJ more at
tt and at ff, -40 C, and takes the stack nodes of the row just deselected to -0.61 V at ff, past our device
tables' reach, so the side states keep their address. That energy is listed in ``signoff/pending``
(``slice/energy_address_change``).

The three libraries do not bound the temperature range. At ss and 1.60 V the slice reads more slowly at
-40 C than at 125 C, so ss_125C_1v60 is not the slow end, and a design that must work cold needs that
corner characterised.

Our solver gave the following at the three corners. They are the figures of the samples in ``lib/slice``,
written by ``kitrap characterise corners/ci.toml``, which signoff's rebuilt check holds to each fresh build. The delays are CLK to DOUT at the smallest load and at
max_capacitance, at a CLK transition of 0.01 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising DOUT (ns)
     - Falling DOUT (ns)
     - max_capacitance (pF)
     - CLK (fF)
     - Read, write energy (pJ)
   * - tt_025C_1v80
     - 1.214 to 2.225
     - 1.152 to 1.752
     - 0.1825
     - 2.14
     - 0.655, 0.667
   * - ss_125C_1v60
     - 1.918 to 2.932
     - 1.818 to 2.574
     - 0.1469
     - 2.13
     - 0.533, 0.542
   * - ff_n40C_1v95
     - 0.860 to 1.879
     - 0.818 to 1.290
     - 0.2024
     - 2.18
     - 0.761, 0.777

At ff, -40 C the access at a 1.5 ns CLK transition is 14 ps shorter than at 0.5 ns, so the delay does not
grow steadily with the transition there. ``doc/reports/slice.md`` gives every side state and table point
in both engines.

signoff
-------

``signoff/slice.toml`` judges the libraries with ``verilog/kitrap_sram16x1.v`` and, until the trap
corners are built, the trap-free flat netlist of tt at every corner. Its vectors are our own, because a memory must be written before it is
read. They write and read word 4 at an unchanged address, so that DOUT rises and falls on reads in our
side state, and then read words 11 and 4 to switch every address bit both ways. A vector is 3 ns, half
the functional run's cycle. The trap corners are not built yet. Their libraries are written with no cell,
since signoff reads every corner of the locked limits file, and the slice stands in ``signoff/pending``
as left out of them. ``lib/slice`` holds the three libraries as samples, and signoff's rebuilt check holds them to a
fresh build.

Verilog model
-------------

``verilog/kitrap_sram16x1.v`` starts with every word and DOUT at X. A rising edge with WE high writes DIN
into the addressed word, and one with WE low reads the word onto DOUT, which holds through writes. An
unknown WE is taken as both a write of X and a read of X, and an unknown address on a write makes every
word X. ``tests/test_slice_verilog.py`` runs the model in Icarus Verilog. Its specify block gives CLK to
DOUT as the middle entries of the tt sample's ``cell_rise`` and ``cell_fall`` (0.5 ns, 9.553 fF), and a
test reads both entries from ``lib/slice/tt_025C_1v80.lib``.
