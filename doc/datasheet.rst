olivecolumn datasheet
=====================

olivecolumn is one column of a charge-domain compute-in-memory array for IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -40 to 85 C). Sixteen 6T latches hold one weight bit each. In every
100 ns read cycle each cell whose weight and row input are both 1 drives the bottom plate of its
unit MIM capacitor Cu to vdd, and a switched-capacitor charge amplifier with a feedback capacitor
of forty units turns the summed charge into an output step of vdd/40 per count, 30 mV at 1.2 V.

The amplifier's three-stage nested-Miller op-amp runs on dynamic switching bias. Its current paths
are cut between read windows while its bias lines hold their voltage, and it is auto-zeroed in
unity gain at the start of every window. A StrongARM comparator gives a production tester one
bit per read against a threshold that the tester supplies, and a synthesisable test sequencer
(rtl/sequencer.sv) writes and reads the count ramp that the test needs.

.. code-block:: text

    x[15:0] ──► row NAND2 ──xb[i]──┐                  vcm ──┐
    wl[15:0] ─► AND wen ────wl[i]──┤                        │ rst
    d ───────► write driver bl/blb─┤                  ┌─────┴─────┐  Cf = 40 Cu
                       ┌───────────┴────┐             │           ├──||──┬──────┐
                       │ 16 x cim_cell  ├────col──────┤ az        │      │      │
                       │ 6T + NOR2 + Cu │             └───────────┘      │      │
                       └────────────────┘      col ─► inn ┌────────┐     │      │
    clk ─► phases ─ rst az en xen wen cclk     vcm ─► inp │ opamp  ├─────┴─ vout ──► (0.5 pF)
    tm ──┘                                                │ + DSB  │            │
           biasgen (constant-gm) ── iref leg ────────────►│ en     │            ▼
                                                          └────────┘     strongarm ◄── vth
                                                                              └──► above

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Kind
     - Use
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk
     - in
     - read clock, high for 50 ns and low for 50 ns (10 MHz); longer low times move the levels
       (Read cycle); the bias window and the decision follow its high time
   * - x0 to x15
     - in
     - row inputs, stable from 2 ns before clk rises until 5 ns after it falls
   * - wl0 to wl15
     - in
     - word lines; a pulse writes only inside the internal write window, which opens once the
       plates are down after the decision hold and closes when clk rises
   * - d
     - in
     - write data, stable through the word-line pulse
   * - tm
     - in
     - test mode, sampled on clk's rising edge
   * - vcm
     - analog in
     - reset and virtual-ground reference, 0.75 vdd, source impedance up to 1 kOhm
   * - vth
     - analog in
     - tester threshold, decoupled on chip like vout
   * - vout
     - analog out
     - output, load up to 0.5 pF; holds the count from clk's falling edge until the plates drop
       at least 4 ns later, and lies within 0.25 count of its final value 40 ns after en rises
       with tm low
   * - above
     - out
     - 1 when vout was above vth at the last test-mode decision, held until the next one

Transfer
--------

At the end of the read window the output is

.. math::

   v_{out} = v_{cm} + V_{os} - N \, v_{dd} \, \frac{C_u}{C_f} \, \frac{1}{1 + 1/T_0}

with N the number of cells whose weight and row input are both 1, Vos the offset that the
auto-zero phase leaves (the op-amp's own offset and the auto-zero switch's charge, not multiplied
by the noise gain) and T0 the amplify-phase loop gain at low frequency. vout runs from 0.75 vdd at
count 0 down to 0.35 vdd at count 16.

Read cycle
----------

The phase generator launches each edge from the one before it, so the order holds at every corner.
The bias window opens a start delay after clk rises and closes shortly after clk falls. The start
delay is made of copies of the decision hold and return delays, which follow clk's fall, so the
window stays under clk's high time at every corner. Times are from the phases bench at tt on the
schematic (``signoff sim signoff/olivecolumn.toml phases --corner tt``), and en is loaded by the
drawn op-amp's switch gates.

.. list-table::
   :header-rows: 1
   :widths: 80 20

   * - Event
     - tt
   * - clk rises; the write window closes, then rst opens
     - 0 to 1.4 ns
   * - en rises after the start delay; the op-amp wakes in unity gain through az
     - 12.2 ns
   * - az opens 8.0 ns after en (rppd and cap_cmim delay, 6.4 to 10.4 ns over the corners); xen
       rises and the plates step
     - 20.2 to 21.3 ns
   * - clk falls; cclk rises in test mode and the comparator decides on vout, 37.8 ns after en
       (33.6 to 40.7 ns over the corners)
     - 50 ns
   * - vout is within 0.25 count of its final value, 40 ns after en
     - 52.2 ns
   * - xen falls at the end of the decision hold, 5.7 ns after cclk (4.5 ns at ff_hot); az
       closes just after, the op-amp brings out back to vcm in unity gain, and the write window
       opens
     - 55.9 to 57.0 ns
   * - en falls after the return delay, then rst closes
     - 61.2 to 62.4 ns

The bias is on for 49.0 ns at tt and 48.6 to 49.3 ns over the corners, so the supply current below
is at the specification's 50% duty. The plates drop at least 41.3 ns after en at every corner, so
the output still holds the count where the settling figure is read. A plate drops when its row
input falls or when the hold ends, whichever comes first, so row inputs must be held until 5 ns
after clk falls, which keeps vout still for at least 4 ns after cclk rises.

The levels are given at 10 MHz. With clk low longer the held lines drift
(doc/notes/held-lines.rst): at ff_hot, reads after clk has been low 450 ns fail 0.1 count of their
10 MHz levels (count 16 the most), and at 1 MHz (clk low 950 ns) the count-0 level after a
count-16 read moves by 0.47 count. After power-up from a discharged supply,
or after clk has stayed low longer, the first read must be discarded. After a short supply outage
(the supply at 0 V for 500 ns) the bias lines keep part of their charge and several reads after
the return are wrong; no bound on the reads to discard is given for that case.

Test mode and the sequencer
---------------------------

In test mode the comparator clock cclk rises with each falling edge of clk, and above holds the
decision until the next one. The test sequencer drives the column in test mode. Every register of
the sequencer acts on clk's falling edge, where the write window of the column has not opened yet
and the comparator's bit of the read before is still held.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Use
   * - clk
     - in
     - the column's read clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a run when sampled high while idle; a new run needs start low first
   * - above
     - in
     - the column's comparator bit
   * - first[4:0], last[4:0]
     - in
     - the counts that a run reads, taken with start; 0 and 16 read the whole ramp
   * - tm, d, x[15:0], wl[15:0]
     - out
     - to the column's pins of the same names
   * - count[4:0]
     - out
     - the count whose pattern the cells hold, read in the next read window
   * - result, result_valid, result_count[4:0]
     - out
     - the bit of count result_count, valid for one cycle while result_valid is high
   * - done
     - out
     - high once the bit of the last count is out, until the next run

A whole run takes 20 cycles. On the falling edge that takes start, the sequencer raises tm and
every word line with d at 0, so the next write window clears all sixteen cells, and the read window
that follows is a dummy read whose bit is discarded. From the next falling edge on, all row inputs
stay high, and count k, from first to last, is written as the thermometer pattern of k ones (word
lines 0 to k-1 with d at 1; the zeros stay from the clear) in one write window and read in the next
read window. Its bit is taken on the falling edge a cycle later and presented as result, with
result_count set to k. tm falls after the read of the last count, and done rises with its bit. A
run of one count takes four cycles.

The row inputs change a few hundred picoseconds after a falling edge twice in a run, against the
5 ns hold of the pin table: they rise during the dummy read's hold, when every cell has just been
cleared so no plate can move, and fall in the hold of the read after the last one, which tm, low
by then, leaves without a decision.

The sequencer closes its timing through the kit's stock OpenROAD flow at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) corners with a 5% derate: 408 cells, no routing violation, 2.920 ns of
setup slack (write window at the slow corner) and 0.127 ns of hold slack (``make seqflow``, and
the seqflow bench in CI).

Production test
---------------

The comparator reads vout directly, so the output offset and the comparator's offset share the
half-count window. The tester therefore places its thresholds from a measured count-0 crossing
rather than from vcm.

1. Run the sequencer once and discard the run.
2. Find the count-0 crossing c0 with runs of count 0 alone (first and last at 0), moving vth in a
   binary search from vcm plus and minus 60 mV; eight runs give 0.5 mV.
3. Run the whole ramp twice with the threshold of count k at c0 - (k - 1/2) vdd/40 and then at
   c0 - (k + 1/2) vdd/40. The column passes if every bit of the first run is 0 and every bit of
   the second is 1 (34 bits).

The crossing cancels the output offset and the comparator's offset at the count-0 level. What
remains must fit within half a count, 13.5 mV at 1.08 V: the column's level error against the
ladder c0 - k vdd/40, at most 0.14 count (3.8 mV at 1.08 V), and the change of the comparator's
offset between 0.75 vdd and the level of count k, at most 9.5 mV at three sigma on the comparator
alone with both inputs driven alike. In the column the comparator's kick recovers faster on vout
than on vth, which adds to this change, and at ff_hot it fails 9.5 mV without mismatch. The
half-count budget is therefore not shown for the comparator in place, and a good column can fail
the test at the top of the ramp. Both are rows below, the first at every corner and with mismatch,
the second with 30 mismatch samples.

Characteristics
---------------

Every figure is from ``signoff run signoff/olivecolumn.toml`` in the CI run named at the end of
this section, unless the row names the drawn block's own configuration, whose run was part of the
same CI run. The column benches simulate the extracted netlists of the drawn op-amp and the drawn
array together with the schematics of every other block, with junction areas and estimated wire
loads; the model rows compare the real-number model with the same transistors. The five corners
are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C) and
fs_hot (1.08 V, 85 C); the array's own rows run at tt, ss_cold and ff_hot. Where a row holds at
every corner, the worst corner is given.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 15 15

   * - Row
     - Figure
     - Where
     - Limit
     - Source
   * - wrong reads: pattern and complement reads, counts 0 to 16, test-mode bits
     - 0
     - every corner
     - 0
     - extracted op-amp and array
   * - output step
     - 29.97 mV
     - tt
     - 28.5 to 31.5 mV
     - extracted op-amp and array
   * - deviation from the best-fit line, counts 0 to 16
     - 0.033 count
     - fs_hot
     - 0.3 count
     - extracted op-amp and array
   * - the same, 10 mismatch samples
     - 0.018 count
     - tt sample 4
     - 0.3 count
     - extracted op-amp and array
   * - output offset at count 0, mean and three sigma, 30 mismatch samples
     - -5.1 to 8.4 mV
     - tt
     - within 18 mV
     - extracted op-amp and array
   * - distance from the final value 40 ns after en
     - 0.006 count
     - ff_hot
     - 0.25 count
     - extracted op-amp and array
   * - output still holding the count after en rises
     - 41.26 ns
     - ss_cold
     - 40 ns
     - schematic phases, extracted loads
   * - bias window, en high
     - 49.25 ns
     - ff_hot
     - 50 ns
     - schematic phases, extracted loads
   * - change of the count-0 output after a count-16 read
     - 0.032 count
     - ss_cold
     - 0.1 count
     - extracted op-amp and array
   * - vout's excursion during the wake, after a count-16 read
     - 53.0 mV (missed)
     - ff_hot
     - 50 mV
     - extracted op-amp and array
   * - wake, en to the op-amp's supply within 10%
     - 3.54 ns
     - ss_cold
     - 5 ns
     - extracted op-amp and array
   * - count-0 shift after a count-16 read and a 950 ns off phase (1 MHz)
     - 0.41 count (missed)
     - ff_hot
     - 0.1 count
     - extracted op-amp and array
   * - wake excursion after the 950 ns off phase
     - 202 mV (missed)
     - ff_hot
     - 50 mV
     - extracted op-amp and array
   * - row lines' coupling into a count-0 read, every row input toggled, all weights 0
     - 0.0012 count
     - ff_hot
     - 0.1 count
     - extracted op-amp and array
   * - loop phase margin, amplify, first and last 0 dB crossing
     - 77.9 deg
     - fs_hot
     - 55 deg
     - extracted op-amp and array
   * - loop gain margin, amplify
     - 10.6 dB
     - ff_hot
     - 6 dB
     - extracted op-amp and array
   * - loop phase margin, unity-gain auto-zero
     - 63.9 deg
     - fs_hot
     - 45 deg
     - extracted op-amp and array
   * - loop gain margin, unity-gain auto-zero
     - 7.8 dB
     - ff_hot
     - 6 dB
     - extracted op-amp and array
   * - average supply current at 10 MHz
     - 322 uA
     - tt
     - 400 uA
     - extracted op-amp and array
   * - supply current against the same column with the bias held on
     - 0.549
     - tt
     - 0.6
     - extracted op-amp and array
   * - op-amp current between windows (stretch row)
     - 5.42 uA (missed)
     - ff_hot
     - 2 uA
     - extracted op-amp and array
   * - bias start-up on a 10 us supply ramp
     - 8.00 us
     - fs_hot
     - 12 us
     - schematic
   * - bias start-up on a 1 us supply ramp
     - 2.00 us
     - fs_hot
     - 3 us
     - schematic
   * - bias leg current at the end of either ramp
     - 13.0 to 30.6 uA
     - ss_cold, ff_hot
     - 10 to 40 uA
     - schematic
   * - phase edges out of order or missing, six cycles with tm changing
     - 0
     - every corner
     - 0
     - schematic phases, extracted loads
   * - smallest gap between dependent phase edges
     - 0.68 ns
     - ff_hot
     - 0.5 ns
     - schematic phases, extracted loads
   * - largest skew of a switch pair (rst, az, en) with the real loads
     - 0.054 ns
     - ss_cold
     - 0.2 ns
     - schematic phases, extracted loads
   * - auto-zero interval
     - 6.44 to 10.34 ns
     - ff_hot, ss_cold
     - 6 to 11 ns
     - schematic phases, extracted loads
   * - time left to the comparator before vout moves
     - 4.46 ns
     - ff_hot
     - 4 ns
     - schematic phases, extracted loads
   * - cell write and read with 10 ns word-line pulses (signoff/cim_cell.toml)
     - 0 wrong bits
     - every corner
     - 0
     - extracted cell
   * - comparator wrong decisions at 5 mV, 0.35 to 0.8 vdd
     - 0
     - every corner
     - 0
     - schematic
   * - comparator resolve time at 5 mV
     - 1.43 ns
     - ss_cold
     - 4 ns
     - schematic
   * - column level error against the count-0 test ladder
     - 0.049 count
     - ss_cold
     - 0.14 count
     - extracted op-amp and array
   * - the same, 10 mismatch samples
     - 0.046 count
     - tt sample 4
     - 0.14 count
     - extracted op-amp and array
   * - comparator alone: offset change from 0.75 vdd to 0.35, 0.45, 0.55 and 0.65 vdd, mean and
       three sigma, 30 mismatch samples
     - -7.6 to 8.4, -6.2 to 6.5, -3.6 to 3.4, -2.1 to 2.0 mV
     - tt
     - within 9.5 mV
     - schematic
   * - model against transistors, counts 0 to 16
     - 0.017 count
     - tt
     - 0.2 count
     - model and extracted op-amp and array
   * - the model's step per count
     - 29.98 mV
     - tt
     - 28.5 to 31.5 mV
     - model, from block runs
   * - sequencer's RTL driving the transistor column, wrong bits at thresholds half a count either
       side of every count
     - 0
     - tt
     - 0
     - RTL in d_cosim and extracted op-amp and array
   * - sequencer bench around the model, failures; outputs unknown after reset
     - 0; 0
     - Icarus
     - 0; 0
     - RTL and model
   * - sequencer through the stock flow: violations, setup and hold slack
     - 0, 2.920 ns, 0.127 ns
     - slow and fast
     - 0, 0 ns, 0 ns
     - routed netlist
   * - the array's step with an ideal op-amp, at 1.2 V (signoff/cim_array.toml)
     - 29.96 to 29.995 mV
     - ff_hot, tt
     - 28.5 to 31.5 mV
     - extracted array
   * - charge of all sixteen row lines on col with every cell at 0, in counts (signoff/cim_array.toml)
     - 0.00002 count
     - ff_hot
     - 0.1 count
     - extracted array
   * - extracted capacitance from col to all word and row lines (signoff/cim_array.toml)
     - 0 fF
     - layout
     - 1 fF
     - extracted array
   * - LU.b and wide-metal spacing violations in the drawn op-amp, cell and array
     - 0 and 0
     - layout
     - 0
     - layout

The drawn op-amp, cell and array also pass their own sign-off, ``signoff run signoff/opamp.toml``,
``signoff/cim_cell.toml`` and ``signoff/cim_array.toml``: zero DRC errors, an LVS match, and their
rows on the extracted block (the op-amp's unity-gain loop at tt, ss_cold and ff_hot, the cell's
write and read at the five corners, the array's step and coupling at tt, ss_cold and ff_hot).

CI run: ``.ci/run`` at commit 52333fe on a clean clone with an empty HOME, on an 8-core machine
(25 min 19 s, 166.4 CPU minutes). The column here is the tile's slice, with the bias core, its leg
and the phase generator sized for four columns.

Model
-----

model/olivecolumn.sv is a real-number SystemVerilog model of the column. Its synthesisable part,
model/olivecolumn_cells.sv, holds the sixteen weight latches, written by a word line inside the
write window, and counts the products of weights and row inputs. The real-number part times the
read cycle from clk, drives vout toward the transfer above with the settling constant tau
(dvout/dt = (target - vout)/tau), returns it to vcm when the window ends, and decides the
comparator bit DecisionNs after clk falls when tm was high at the rising edge: above is 1 when
vout - vth exceeds the comparator offset, less half the hysteresis if above was already 1 and
plus half of it if not.

The model bench (``make model``, and row model in CI) takes every parameter from block runs at the
corner that it is given, through the kit's models and the same netlists as the column:

.. list-table::
   :header-rows: 1
   :widths: 22 48 10 10 10

   * - Parameter
     - Block run
     - tt
     - ss_cold
     - ff_hot
   * - CuOverCf
     - the cells' units over the forty feedback units, read from the extracted array
     - 1/40
     - 1/40
     - 1/40
   * - LoopGain
     - charge amplifier loop, ac through a Tian probe, at 2 kHz
     - 65.4 dB
     - 67.8 dB
     - 56.4 dB
   * - OffsetV
     - op-amp and extracted array with the phases, biasgen and the row and word gates, count-0
       level less vcm
     - 2.78 mV
     - 0.38 mV
     - 4.50 mV
   * - TauNs
     - the same run, count 16, from the 10% and 1% points of the step
     - 2.82 ns
     - 1.92 ns
     - 2.17 ns
   * - PlatesUpNs
     - the same run, clk rising to the start of the equivalent exponential
     - 21.9 ns
     - 33.9 ns
     - 18.7 ns
   * - EnableNs, EnableOffNs, HoldNs
     - the same run: clk rising to en rising, clk falling to en falling and to xen falling
     - 12.4, 11.4, 6.1 ns
     - 16.8, 15.3, 8.2 ns
     - 9.7, 8.9, 4.8 ns
   * - ComparatorOffsetV, HysteresisV
     - StrongARM at 0.75 vdd, inp ramped up and down by 0.1 mV a decision
     - 0, below 0.1 mV
     - 0, below 0.1 mV
     - 0, below 0.1 mV

At ss_cold the count-16 step slews for most of its way, so the equivalent exponential starts late,
33.9 ns after clk rises; the model still meets the transistors there. The parameters are from the
``make model`` and ``make model-corners`` runs below. The blocks are simulated without mismatch, so the comparator's offset is zero within the ramp's
step. The bench then runs the model in Icarus and the transistor column in ngspice, both driven by
the sequencer's RTL, and compares the seventeen levels. The transistor column reads counts 0 to 8
and 9 to 16 in two runs side by side, each started by the sequencer at its first count.

Long records run on the model (``make model-records`` at commit 6fc2d07, with the parameters of
the ``make model`` run at tt):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Record
     - Largest error
     - Wrong counts
   * - every weight pattern (65536) with every row input high
     - 0.0086 count
     - 0
   * - 100000 weight and row-input pairs, seed 1 of $random
     - 0.0064 count
     - 0
   * - supply swept from 1.08 to 1.32 V in 20 mV steps, counts 0 to 16
     - 0.0086 count; step 0.9995 of vdd/40 at every supply
     - 0

The errors are against vcm + Vos - N vdd/40, in counts. The model is linear by construction, so
these records check the model's logic and timing (writes, window, products) over every pattern
rather than the circuit's linearity, which the column rows hold.

The model against the transistors at the other corners (``make model-corners``):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Model against transistors
     - Wrong bits of the sequencer run
     - Model's step
     - Settling constant
   * - tt
     - 0.020 count
     - 0
     - 29.98 mV
     - 2.82 ns
   * - ss_cold
     - 0.071 count
     - 0
     - 26.99 mV
     - 1.92 ns
   * - ff_hot
     - 0.037 count
     - 0
     - 32.95 mV
     - 2.17 ns
   * - sf_cold
     - 0.007 count
     - 0
     - 26.99 mV
     - 0.27 ns
   * - fs_hot
     - 0.056 count
     - 0
     - 26.94 mV
     - 2.93 ns

The row at tt is from ``make model``, the other corners from one run of ``make model-corners``,
both on the circuits and benches of commit 37584c4, with the extracted op-amp and array.
Each corner's own supply sets the step (1.08 V at ss_cold, sf_cold and fs_hot, 1.32 V at ff_hot).

Noise
-----

ngspice's devices are silent in a transient run, and it has no periodic noise analysis, so the
noise of the clocked circuit is an estimate. A .noise run of the charge amplifier in its amplify
phase at tt, with the extracted array and the 0.5 pF load (``signoff sim
signoff/long/datasheet.toml noise --corner tt``, on the circuits of commit 37584c4), gives 602 uV rms
at vout from 1 kHz to 10 GHz (593 uV from 1 MHz), 0.02 count. The auto-zero switch's sampled kT/C on the column, about 80 uV
on 0.65 pF and 1.5 times that at vout, adds little. Whether the kit's rppd contributes noise in
.noise was not checked on its own.

Curves
------

The plots are made by ``make datasheet`` (scripts/datasheet_plots.py) from the model bench's run
and the loop and power benches at tt, all with the extracted op-amp and array, on the circuits and
benches of commit 37584c4.

.. image:: datasheet/transfer.png

vout over counts 0 to 16 from the transistor column driven by the sequencer, with the model's
levels, and its deviation from the best-fit line.

.. image:: datasheet/settling.png

vout less its value 1 ns before clk falls, after en rises, for counts 16, 12 and 9 of the same
bench, until the plates drop; the band is 0.25 count and the solid line marks 40 ns. The bench runs
in test mode, so the comparator's clock rises when clk falls, 37.6 ns after en, and its kickback
moves vout by up to 0.39 count; 40 ns after en vout is still 0.10 to 0.34 count from its level
(counts 16 to 9). The decision is taken before the kick. In a read with tm low the comparator is
not clocked, and the settling figure above is from such reads.

.. image:: datasheet/loop.png

Amplify-phase loop gain and phase at tt.

.. image:: datasheet/supply.png

Supply current of the whole column over a count-16 and a count-0 cycle at tt.

Layout
------

The op-amp and the array are drawn from the kit's PCells by scripts under layout/ and checked by
their own sign-off configurations: zero errors in the kit's DRC deck, an LVS match, and rows on
the extracted block alone. The column's rows simulate both extractions.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Block
     - Size
     - Contents
   * - cim_cell
     - 4.8 x 4.2 um
     - 6T latch, product NOR2 and the 2.6 x 2.6 um unit capacitor over them; bl, blb, vdd and
       vss (a Metal4 sheet) run through vertically, wl and xb across on Metal3, col on a
       TopMetal1 strap over the unit
   * - cim_array
     - 47.8 x 78.6 um
     - sixteen cells stacked by translation with a dummy unit at each end, Cf as three columns
       of 16, 16 and 8 units at the cells' pitch inside a ring of dummy units, the reset and
       auto-zero switches at the op-amp's edge
   * - opamp
     - see the picture
     - common-centroid input pair and mirrors, Miller capacitors and nulling resistors beside
       the output stage

The step is set by the ratio of each cell's Cu, with the wiring from col to its plate, to Cf, with
the wiring from col to out. Every unit is drawn at 2.6 x 2.6 um, so the extracted units' ratio is
exactly 1/40, and each Cf column's col strap sees its plates as a cell's strap sees its own. The
row lines run under each cell's Metal4 vss sheet and col's bus enters the column below the first
row, so the extraction finds no capacitance from any row line to col.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - col's extracted wiring (scripts/array_wiring.py), CI run at commit 7a576f4
     - Figure
     - Source
   * - to out, besides the forty units
     - 13.92 fF
     - extracted array
   * - to the sixteen plates, besides their units
     - 5.52 fF
     - extracted array
   * - to the word and row lines
     - 0 fF
     - extracted array
   * - to the supplies, vcm and the switch lines
     - 36.78 fF
     - extracted array
   * - in all
     - 56.23 fF
     - extracted array
   * - step these imply at 1.2 V with the kit's typical 10.556 fF unit
     - 29.99 mV
     - extracted array
   * - step of the array with an ideal op-amp, simulated (array_step), tt
     - 29.995 mV
     - extracted array
   * - step of the whole column, tt (step row)
     - 29.96 mV
     - extracted array and op-amp
   * - the same with the array's schematic and estimated col wire (column bench at tt, outside CI)
     - 29.98 mV
     - schematic array, extracted op-amp

.. image:: cim_cell_layout.png

The cell (layout/cim_cell.py).

.. image:: cim_array_layout.png

The array (layout/cim_array.py): the cells on the left, Cf's three columns in their dummy ring, the
switches at the lower right.

.. image:: opamp_layout.png

The drawn op-amp (layout/opamp.py).

Open items
----------

signoff/pending lists what is not met, each with its recorded attempts: the wake excursion at
tt (doc/notes/bias-window.rst), the count-0 shift and the wake after a 1 MHz off phase at ff_hot
and fs_hot (doc/notes/held-lines.rst), the stretch off-current row at ff_hot
(doc/notes/off-current.rst), the wake excursion at five crossings outside the five corners
(doc/crossings.rst), the test-mode kick on vout before 40 ns after en, and the tile of columns
sharing one bias generator, which lies beyond the specification.
