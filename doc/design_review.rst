Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each finding below was worked through by hand on the kit's numbers, and the plan carries its fix.
The last column names the bench or row that covers it, all in ``signoff/olivecolumn.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - critical
     - tt, count 0. With rst opened and en raised while az was open, the inverting input device
       formed its channel from the floating column and moved 3 to 7 fC through Cf, so the count-0
       output sat 6 to 20 mV to one side and mean plus three sigma exceeded 18 mV.
     - The op-amp wakes in unity gain through az. The column and out settle to vcm plus the
       offset with the input pair already on, and only then does az open.
     - offset row (30 samples, typical); settle bench, transitions 0 to 16, 16 to 0 and 0 to 8
   * - F2
     - critical
     - Test mode, count 0, threshold half a count below. A sampling capacitor took the StrongARM's
       kickback alone and moved by 15 to 50 mV. At ss_cold the sample switch had a dead band near
       mid-rail, and a single input pair could not decide at one end of the output range.
     - No sample switch. The comparator reads vout while the op-amp drives it, vth carries the
       same on-chip capacitance, and the StrongARM has NMOS and PMOS input pairs.
     - column bench, comparator bits half a count either side of both ends of the range (counts 0
       and 16 beyond it, counts 0 and 15 inside it) at every corner
   * - F3
     - critical
     - ss_cold, count 16. A 10 uA reference recharged 180 to 260 fF of PMOS gate line that had been
       pulled to vdd, which took 16 to 23 ns, so settling needed 49 ns against 40 ns.
     - Current paths are cut in series and the gate lines keep their bias on their own
       capacitance, so the sources conduct within 5 ns of en.
     - settle bench, wake_ns (row wake); settle row
   * - F4
     - major
     - Off phase after count 0. The first-stage output, held by Cm1, kept the second-stage input
       branch conducting tens of uA. A DC operating point with en low hid it.
     - Every branch is cut between windows, the second-stage input branch included. Off current is
       averaged in transient.
     - offcur bench, after a count-0 and after a count-16 read (stretch row off_current)
   * - F5
     - major
     - Edges within a 2 ns tolerance of each other: xen rising before rst opened lost the charge,
       en falling before the decision moved vout by 7 counts, and a tm change could cut a runt
       comparator clock.
     - Each dependent edge is launched by the edge it follows, and tm is sampled on clk's rising
       edge.
     - phases bench, min_gap_ns at every corner (row phase_gap)
   * - F6
     - major
     - ff_hot, a write right after a read. A word-line pulse at 50 ns flipped a cell while xen was
       still high and moved vout by one count before the decision.
     - Word lines are gated inside the column by a write window that opens after xen falls and
       closes when clk rises.
     - column bench, the first write pulse of each write window starts on clk's falling edge, and
       every weight reads back
   * - F7
     - major for tiling
     - 32 columns sharing one PMOS bias line: the switching of every local reference kicked the
       shared line by 67 mV inside the settling window.
     - biasgen gives each column its own cascoded leg into the column's local reference.
     - legs bench and tile bench (section The tile below)
   * - F8
     - major
     - ss_cold, count 16. Slew was taken as 100 V/us where I_tail/Cm1 gives 50 to 63 V/us, and xen
       rising at 2 ns with the op-amp off lifted the column above vdd.
     - Slew is budgeted as I_tail/Cm1. xen rises only after az opens, with a 1 to 2 ns edge.
     - settle bench and row; column rows
   * - F9
     - major
     - An inverter-chain auto-zero interval spread from 5 to 20 ns over the corners, and the held
       bias lines leak away while clk is stopped.
     - az opens after an RC delay of rppd and cap_cmim, which tracks the op-amp's bandwidth under a
       constant-gm bias. The first read after power-up from a discharged supply or an idle clock
       is discarded.
     - phases bench, az_ns at every corner (row autozero_delay); settle row
   * - F10
     - major
     - A comparator clock 46 ns after clk rises cannot come from gate delays, and tm sampled on
       clk's falling edge would gate that same edge's comparator clock with its old value.
     - cclk rises on clk's falling edge, en falls only after it, and tm is sampled on the rising
       edge.
     - column bench, test-mode bits; phases bench

Second reading of the plan
--------------------------

Three further cases were found by reading the plan and the specification. Each was then run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case in the plan
     - Outcome
     - Covered by
   * - R1
     - ss_cold, count 16 then count 0. The op-amp turned off before reset returned out to vcm,
       so Cm1 kept the charge of the high count, and the op-amp had to slew it back inside the
       auto-zero interval, leaving about 0.9 count in the next read.
     - Held in simulation once the inner nodes float: a count-0 read after count 16 came out 1.3
       counts off at tt (schematic, development bench with ideal phases). The op-amp now stays on
       until out is back at vcm, so the Miller charge at each wake is the same after every count
       (case C1 below).
     - settle bench, az_shift_count at every corner (row autozero_history)
   * - R2
     - Test mode. The phase generator waited only for cclk to rise, so reset could pull vout back
       to vcm 2 ns later while a comparator that meets its block budget was still deciding.
     - en, and after it rst, az and xen, stay in their amplify states at least 4 ns after cclk
       rises, with the same delay after clk falls when tm is 0. Decisions at 5 mV are checked over
       0.35 to 0.8 vdd.
     - phases bench, en_after_cclk_ns at every corner (row decision_time); strongarm bench
       (rows comparator and comparator_time)
   * - R3
     - Production test. The comparator reads vout directly, so output offset and comparator
       offset share the half-count window, and about 5% of columns within every budget would
       return wrong bits at half-count thresholds.
     - Fixed in the test procedure. The tester finds the count-0 crossing and places every
       threshold from it with the nominal step vdd/40, so the output offset and the comparator's
       offset at the count-0 level drop out. What remains is split within half a count at 1.08 V
       (13.5 mV): the column's level error against that ladder at most 0.14 count (3.8 mV), and
       the comparator's offset change from 0.75 vdd to each lower level at most 9.5 mV at three
       sigma on the comparator alone (8.4 mV at 0.35 vdd at tt, 30 samples). The datasheet gives
       the procedure.
     - column bench, rows test_level (every corner) and test_level_mismatch (10 samples);
       strongarm_offset bench, rows comparator_shift_035 to comparator_shift_065 (30 samples);
       model bench, row sequencer_column (the sequencer's RTL driving the transistor column at
       thresholds half a count either side of every count)

Review of the landed column
---------------------------

The column bench at tt and the settle bench at tt, ss_cold and ff_hot were read with the op-amp's
inner nodes saved. The cases below came from those waveforms, and one more from the compensation
work they led to.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - C1
     - Every wake kicked out by 250 to 370 mV, because o1 and o2 were parked on out at vcm, far
       above their working levels; at ff_hot the residue followed the previous count.
     - Fixed at the cause. The op-amp returns out to vcm and settles before en falls, so it wakes
       from its working state (doc/notes/wake-from-working-state.rst). Since the 50 ns window
       (case W1) the return runs in unity gain at the end of the window. A smaller kick from the
       diode nodes remains: 52.8 mV at tt on the extracted op-amp against the 50 mV row, listed
       in signoff/pending.
     - settle bench, rows wake_excursion (50 mV), autozero_history and wake at every corner
   * - C2
     - The count ramp read count k after count k-1, so a residue that follows the previous count
       was a straight line that the fit absorbed.
     - Fixed. The counts are read in steps of 4 modulo 17, so the count before each read does not
       track it, and three reads mix stored weights and row inputs.
     - column bench, rows column, inl and inl_mismatch
   * - C3
     - Offset margin 2.3 mV at tt, from one-sided injection of the az switch and the op-amp's own
       offset.
     - Fixed by the new end of window, without the parking switches: mean -2.5 mV and sigma
       2.75 mV, so mean and three sigma lie within -10.7 to 5.8 mV (offset bench, 30 samples,
       schematic), and -8.8 to 7.9 mV with the op-amp extracted. A half-size dummy switch on col,
       tried on the first six samples, moved the mean from -1.5 to +3.6 mV and was not kept.
     - offset row, 30 samples, on the extracted op-amp
   * - C4
     - The start-up row was measured against whatever final current the run reached.
     - Fixed. The replica toggles from en low at 10 MHz and rows hold the final leg current; the
       1 us and 200 us ramps run too.
     - biasstart and biasstart_1us benches, rows bias_leg and bias_startup_1us; make biasstart-slow
   * - C5
     - The phases bench loaded en and enb with 60 fF each.
     - Fixed. The phase outputs drive the real charge amplifier, comparator and row and
       word-line gates.
     - phases bench
   * - C6
     - The leg clamp and vcas move at each en edge.
     - Recorded against F7, harmless in one column.
     - F7 above
   * - C7
     - A read of random weights and inputs stopped at ss_cold on a time step too small.
     - Fixed. Every transient bench runs gear with KLU, reltol 1e-4 and a 1 TOhm node shunt,
       because the op-amp's inner nodes float between windows.
     - every transient bench at every corner and sample in CI
   * - C8
     - MIM bottom plates sat on the held vbp line and on the nulling-resistor side of o1 and o2.
     - Fixed. Each bottom plate is on vdd or on out.
     - LVS of the drawn op-amp, which compares plate order
   * - C9
     - The auto-zero loop had 1.3 dB of gain margin at ff_hot, hidden by 55 deg at the first
       crossing; a longer nulling resistor made it oscillate at 650 MHz.
     - Fixed. Longer input pair and short second-stage mirror (doc/notes/gain-margin.rst).
     - loop bench, gain_margin and last-crossing rows; opamp_loop on the extracted op-amp
   * - C10
     - With the column's real loads on en and enb the pair crossed up to 0.15 ns apart at
       ss_cold, against the 0.03 ns that xenb's sizing assumed with equal loads, and no row held
       it.
     - Kept. The column benches run the real phase generator into the real loads, so the charge
       that the skew injects is inside the offset, settle and autozero_history rows, all met. The
       phases bench's pair_skew_ns, the largest gap at vdd/2 over the rst, az and en pairs, reads
       0.037 to 0.094 ns over the five corners, and a row now holds it within 0.2 ns. With the
       generator sized for four columns each pair ends in two equal inverters, and the skew reads
       0.026 to 0.054 ns with one column's loads and at most 0.064 ns with four (CI run at commit
       52333fe, phases and tile benches).
     - phases bench, row pair_skew at every corner

Review of the built specification
---------------------------------

With the whole specification built, the column was read again at the phases bench's edges over
the five corners and at the settle bench with the op-amp's inner nodes and held lines saved, and
the plan for the next pieces of work (the window restored, the array and the column drawn) was
read by hand. The cases below came from those readings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - W1
     - Every corner. en was high 63.0 to 71.4 ns of each 100 ns cycle, so the supply row ran at
       about 66% duty instead of the specification's 50%, and the switched bias saved a third
       less than it should.
     - Fixed (doc/notes/bias-window.rst, with its budget and three recorded attempts). The end of
       the window is timed by clk's falling edge, en rises after copies of the hold and return
       delays, the return runs in unity gain, and the first stage's tail doubles to 80 uA for its
       slew. In the CI run at commit 8037f0c en is high 48.6 to 49.3 ns (phases bench, schematic
       phase generator), and the supply current is 317 uA at tt, 0.54 of the same column with the
       bias held on (power bench, extracted op-amp).
     - phases bench, rows bias_window, vout_valid and phase_order at every corner; power bench, rows
       supply_current and bias_saving at tt
   * - V1
     - Every corner, count 16. A decision on clk's falling edge, 49 ns after en, followed by a
       4 ns hold and a return slewed at i_tail/cm1 (43 V/us at ss_cold) cannot end by en + 50 ns,
       and a window ended by a delay from en spreads 1.6 to 1 over the corners.
     - Fixed with W1. The decision stays on clk's falling edge and moves inside the window,
       34 to 41 ns after en. The output still holds the count 41.3 ns or more after en (CI run
       at commit 8037f0c), and the settle bench takes its final value at clk's falling edge of a
       200 ns clk-high window, which holds the bias on.
     - phases bench, rows vout_valid and decision_time; settle row; column bench, rows test_level
       and column
   * - W4
     - Test mode, tt. With the decision on clk's falling edge 37.8 ns after en, the comparator's
       kickback now lands before the settling row's 40 ns point and leaves vout 0.09 to 0.34
       count from its level there (counts 16 to 9).
     - Listed in signoff/pending (testmode_kick). Reads with tm low have no comparator clock and
       meet the row, and the test bits are decided before the kick. A decision after en + 40 ns
       would take the window past 50 ns.
     - model bench's transistor run (the datasheet's settling plot); settle row, tm low
   * - W2, V2
     - 1 MHz, tt and ff_hot, after count 16. While the bias is off, s10 floats up and lifts vbn by
       45 to 92 mV through xm10's gate capacitance, and d1, d5 and o2 drift toward the rails, at
       85 C within 1 us. The datasheet allowed any stop under 10 us.
     - Recorded and partly met (doc/notes/held-lines.rst). The count-0 level after a 950 ns off
       phase moves 0.47 count at ff_hot and 0.025 count or less elsewhere; the sweep holds it
       within 0.1 count up to 450 ns off, but reads of higher counts fail 0.1 count there at
       ff_hot, so the datasheet gives the levels at 10 MHz alone. The wake after a long off phase
       passes 50 mV at ff_hot and fs_hot. Both 1 MHz rows are listed.
     - slowrate bench, rows slowrate_shift and slowrate_wake at every corner; make
       slowrate-sweep; scripts/drift_table.py
   * - W3
     - ff_hot. The off current rose from 2.21 to 4.63 uA, and the attempts had changed only the
       cut switches' length.
     - Broken down by device (doc/notes/off-current.rst): most of it is charge drawn while the
       floating nodes move in the first and last nanosecond of the off phase, the true leakage
       is about 0.33 uA. A cut of the first-stage loads reached 2.69 uA but raised the wake at
       ff_hot to 79 mV and was not kept; 4.23 uA stays listed.
     - offcur bench (stretch row off_current)
   * - V5
     - CI on a 2-core machine: the last runs took 141 to 205 CPU minutes against 120 minutes of
       CI, and slow-rate rows with samples would add more.
     - The slow-rate rows are one nominal run a corner (about 1.5 CPU minutes each), the offset
       row keeps its 30 samples at 10 MHz, and the sweep runs outside CI. A clean run took
       201.7 CPU minutes, so the settle bench's held windows and the power bench were shortened;
       the next took 197 CPU minutes and 26 min 4 s on 8 cores (README).
     - README, CI time
   * - D1
     - Datasheet claims outran the circuit: a 2 MHz rate, discarding one read after any
       power-up, the comparator's 9.5 mV in place, settling in test mode.
     - Words narrowed; circuit unchanged.
     - no bench

The array drawn
---------------

Cases V3 and V4 were raised on the plan for the drawn array; A1 and A2 came from its extraction and
from the column benches once they ran on it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - V3
     - The charge amplifier used one tgate subcircuit at two sizes (rst 0.5/2 um, az 1/4 um), and
       signoff simulates every instance of a drawn cell from its one extraction, so a drawn tgate
       would fail LVS or run both switches at one size.
     - Fixed for the array. scripts/netlists.py types out reset_switch and autozero_switch at
       their own sizes, and the array draws each once; tgate is gone. The delay cell, used at
       several sizes, stays inside the phase generator until that is drawn.
     - LVS of cim_array (signoff/cim_array.toml), which compares device sizes
   * - V4
     - Drawn and listed cell by cell, the array would leave the col route to a parent that no
       bench extracts, and dropping the 25 fF col wire estimate would flatter the feedback
       factor; the extracted units' ratio is 1.000 by construction and shows nothing.
     - Fixed. The sixteen cells, Cf, both switches and the col route are one drawn leaf,
       cim_array, and the column benches simulate its extraction with the op-amp's. col carries
       56.2 fF of wiring, 13.92 fF of it to out besides the units and 5.52 fF to the plates;
       the row lines reach col through no extracted capacitance, because each cell's Metal4 vss
       sheet lies between its row lines and col and col's bus enters the column below the first
       row (doc/notes/array-layout.rst).
     - array_wiring figures and row array_row_wiring (1 fF); rows array_step and
       array_coupling on the array alone; coupling row on the column at every corner
   * - A1
     - tt, extracted array, first drawing. col reached out through 15.67 fF of wiring against
       forty cells' 13.0 fF to their plates, so the step came out 0.6% low (29.79 mV in the
       column bench at tt, run by hand outside CI) and took 0.108 count of the 0.14-count test window at count 16.
     - Fixed. Cf is drawn as three stand-alone columns whose col straps see their plates as a
       cell's strap sees its own, out's via in the auto-zero switch jogs away from col, and a
       TopMetal2 strap over the cells balances the switch's remaining 0.8 fF. The array's own
       step is 29.995 mV at tt and the column's 29.96 mV (CI run at commit 7a576f4).
     - array_step; step and test_level rows on the column
   * - A2
     - Every bench with the op-amp on its own supply (settle, offcur), tt. Once the op-amp
       became a direct instance of the column, both stopped at 77 ns on a time step too small at
       clk, within the first write window, with the 1 TOhm node shunt. With the drawn array the
       offset bench's sample 9 stopped the same way, the settle bench's operating point at
       ss_cold fell back to ngspice's transient start, and the phases bench's failed at
       ss_fastpass_low.
     - Fixed with node shunts of 100 GOhm (column, offcur) and 500 GOhm (settle, offset,
       phases), each a value at which every corner, sample and crossing converges; the offset of
       sample 9 moves by a few tenths of a millivolt between them (doc/notes/convergence.rst).
     - settle and offcur benches at every corner, offset bench's 30 samples, make crossings
   * - W7
     - CI on a clean clone took 197 to 238 CPU minutes with the same decks, over the 170 that
       leave a fifth of spread under the 200 that a 2-core machine has within CI's two hours.
     - Met for the whole run. The column bench reads its pattern in two reads (20 cycles
       instead of 37), and three clean runs with the extracted array took 139.5 to 155.0 CPU
       minutes and 18 to 21 minutes (the last, at commit 7a576f4, 146.6 CPU minutes). Their
       benches add up to 139.9 to 156.1 minutes, about the plan's 140 a piece of work, which
       stays listed (ci_bench_table).
     - README, CI time; doc/notes/ci-time.rst

The tile
--------

F7 was raised on the first plan and waited for the tile; T1, T2 and T5 were raised on the plan for
the tile, and W7 on the restored window. Every figure is from the schematic, from ``signoff sim``
of the named bench in the working tree that the tile landed with; the CI run of that commit is in
the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - F7
     - Columns sharing one PMOS bias line kick it at every window edge, and every column's
       reference moves inside its settling window.
     - Fixed. The core (biasgen) feeds each slice over its own cascoded leg (bias_leg), which
       sends a current, not a gate voltage, so each column's switching lands on its own iref.
       The victim column's levels move 0.045 count at most when the other three read 16
       instead of 0 (tile bench at tt, ss_cold and ff_hot).
     - crosstalk and tile_errors (tile bench); leg_edge, leg_autozero, leg_spread (legs bench)
   * - T1
     - Test mode, four comparators kicking one shared vth decoupling: a victim half a count from
       its threshold is decided by its neighbours.
     - Fixed. Each slice has its own vth node behind about 5 kOhm of rppd into 0.49 pF, vout's
       load, and its own vcm node behind about 300 Ohm into 3.75 pF; the column of one is the
       same slice. A first vcm resistor of 2 kOhm recovered too slowly for the auto-zero
       interval (doc/notes/slice-references.rst). In the tile bench the victim sits half a count inside its level at counts 0
       and 16 while the other three decide the other way, and every bit is right.
     - tile_errors (tile bench, two test-mode reads)
   * - T2
     - CI. Cutting the column bench's readback from 16 reads to 2 saves about 51 CPU minutes,
       and a tile bench at five corners plus four-leg start-up runs brings the total back to
       185 to 200.
     - The column bench reads its pattern and its complement (20 cycles). The tile bench runs
       seven cycles at tt, ss_cold and ff_hot only, and the legs bench reads its two corners on
       a copy of each column's reference instead of four op-amps. The offset bench reads after
       one warm-up cycle instead of two, which moves no sample by more than 0.15 mV, and the
       column bench runs at reltol 5e-4 with 50 fF on its inputs (0.6 of its time points);
       reltol 1e-3 stopped a column sample and the settle bench's operating point at ss_cold,
       and 5e-4 with 10 fF on the inputs stopped column sample 8 (doc/notes/ci-time.rst).
     - README, CI time
   * - T5
     - ss_cold and sf_cold, every en edge. The clamp let each leg half collapse between windows,
       four legs put four times the charge on the core's 0.6 pF vcas line, and identical
       schematic legs show no spread.
     - Partly fixed. vn and vcas carry 2.4 pF each, so four legs lift vcas 6 mV an edge at
       ss_cold where 0.6 pF gave 19 mV, and the core's unit device is 8 by 2 um, which halves
       the legs' spread; the spread and the current when az opens are met with mismatch. The
       current 2 ns after en is missed and listed (leg_edge): the clamp lets iref fall to 0.14 V
       at ss_cold, and the column's reference recharges it and its wire when the cut closes,
       9.35% on the far leg. A clamp that held iref at its window level met the row (1.45% over
       ten samples) but slowed the op-amp's wake past 5 ns at ss_cold and moved the count-0
       level at fs_hot, so it was not kept (doc/notes/bias-legs.rst).
     - leg_edge, leg_autozero, leg_spread (legs bench, 10 samples at ss_cold and sf_cold);
       bias_startup, bias_startup_1us, bias_leg and bias_leg_1us with four legs
   * - W7
     - CI on a clean clone took 197 to 238 CPU minutes with the same decks.
     - Not held. With the tile's benches clean runs took 163.9, 166.4 (commit 52333fe) and
       180.8 CPU minutes (commit 19f4017, the same decks but for comments), so the spread takes
       the whole run past 170, and the benches add up to 166.7 minutes against the plan's 140 a
       piece of work; both stay listed (ci_bench_table). The tile bench is 20.2 of them and the
       legs bench 5.0.
     - README, CI time; doc/notes/ci-time.rst

Review of the test sequencer
----------------------------

The sequencer's RTL, its Icarus benches and the flow's timing reports were read against the pin
table and the read cycle.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - The row inputs change a few hundred picoseconds after a falling edge twice in a run, inside
       the 5 ns hold after clk falls.
     - No fix needed. They rise in the dummy read's hold, when every cell has just been cleared,
       so no plate moves, and fall after the last read, whose result was taken with tm low. The
       datasheet states both.
     - sequencer_column row (transistor column); seqbench checks the hold on every read whose
       result is returned
   * - S2
     - The sequencer takes above on the falling edge that also starts the next decision, so its
       hold margin is the column's delay from clk falling to above changing.
     - That delay is cclk's gates plus the comparator's resolve time. In the model bench's
       transistor runs above moved 0.94, 1.48 and 0.69 ns after clk fell at the earliest (tt,
       ss_cold, ff_hot). The flow first assumed 1 ns; it now times the path with a minimum input
       delay of 0.5 ns at its fast corner, and the worst hold slack stays 0.129 ns, on a word
       line.
     - sequencer_hold row; sequencer_column row
   * - S3
     - Writing count k's pattern in a single word-line pulse leaves the zeros of the pattern to a
       clear at the start, so a cell that turned to 1 on its own would not be rewritten.
     - Kept. Such a cell reads as one count too many at every later read, which the half-count
       thresholds catch.
     - seqbench (pattern after every write); sequencer_column row
