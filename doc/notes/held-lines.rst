Held lines over long off phases
===============================

Between bias windows the op-amp's current paths are cut. The bias lines vbn and vbp keep their
level on their own capacitance (a 0.6 pF cap_cmim on vbn and 0.22 pF on vbp, beside the gates that
hang on them), and the nodes that the cuts leave behind float: s10, the source of the output load
xm10 above its cut xs10, the mirror diode nodes d1 and d5, and the second-stage output o2. At
10 MHz the off phase is what the window leaves of the 100 ns cycle. At 1 MHz, the slowest read
rate aimed at, clk stays low for 950 ns, and the next window starts from wherever these nodes have drifted
by then.

Drift after a count-16 read
---------------------------

The drift bench (tb/drift.sp, typed out by scripts/benches.py) reads count 0 at 10 MHz, then
count 16, then holds clk low for 1.1 us. It samples each node 1 ns before en falls (on) and 33 ns,
100 ns, 300 ns and 1 us after en falls. The command

::

    python3 scripts/drift_table.py

runs it at tt and ff_hot with ``signoff sim ... --schematic`` into build/drift and prints the
table below. The levels are in mV, on the op-amp's schematic, with the phase generator in which en
stays high for 48.6 to 49.3 ns. The last column is the change per e-fold of off time from 100 ns to
1 us.

======  ===  =====  ======  ======  ======  ======  ==========================
corner  net  on     33 ns   100 ns  300 ns  1 us    per e-fold, 100 ns to 1 us
======  ===  =====  ======  ======  ======  ======  ==========================
tt      vbn  394.0  443.0   444.1   445.0   445.9   +0.8
tt      vbp  688.6  681.0   679.5   678.2   676.8   -1.2
tt      s10  7.4    368.7   400.3   430.1   459.3   +25.6
tt      d1   782.1  979.0   1016.5  1052.7  1090.9  +32.3
tt      d5   426.1  167.6   131.7   97.3    60.7    -30.8
tt      o2   654.8  603.0   592.5   581.2   567.8   -10.8
ff_hot  vbn  384.7  462.1   462.6   462.4   461.3   -0.6
ff_hot  vbp  838.0  820.5   819.4   819.4   821.2   +0.8
ff_hot  s10  11.6   479.1   495.9   498.2   497.3   +0.6
ff_hot  d1   939.7  1211.2  1249.5  1270.6  1274.4  +10.8
ff_hot  d5   353.4  57.9    26.2    13.2    12.4    -6.0
ff_hot  o2   830.8  709.4   689.4   657.1   571.7   -51.1
======  ===  =====  ======  ======  ======  ======  ==========================

Mechanisms
----------

When en falls, xs10 opens and the output load xm10 keeps drawing current from out, which reset
holds at vcm, into s10. s10 rises until xm10 is in weak inversion, and from there xm10's
subthreshold current charges s10 by about one Ut per e-fold of time, because the source enters
the channel current with Ut rather than n Ut (25.6 mV per e-fold at tt, where Ut is 25.9 mV). At
ff_hot, s10 stops at about 497 mV within 100 ns, where leakage balances the current.

s10 couples into vbn through xm10's gate-source capacitance. Most of the coupling happens in the
first nanoseconds, while xm10 still has a channel: in the first 33 ns s10 rises by 361 mV and vbn
by 49 mV at tt (467 mV and 77 mV at ff_hot), but from 33 ns to 1 us s10 rises by 91 mV and vbn by
only 2.9 mV. vbn therefore starts every window well above its working level, and a longer off
phase adds little to that. vbp moves a few mV in either direction.

The mirror diodes xld1 on d1 and xm6 on d5 keep conducting into their own nodes once the tail and
the second-stage input branch are cut, with nothing to balance them. Their gate-source voltages
collapse by about n Ut per e-fold of time, so d1 rises toward vdd and d5 falls toward vss (32.3 and
30.8 mV per e-fold at tt, n about 1.2). At ff_hot both reach the rails within 1 us: d5 is at
12 mV and d1 is 46 mV below vdd. o2, between xm7, whose gate is d5, and the load xm8, cut on its
source side, sags with d5. At ff_hot its fall speeds up with time (118 mV from 100 ns to 1 us),
which is the shape of a leakage current rather than a subthreshold drift.

Effect on the read
------------------

The slowrate bench (tb/slowrate.sp) reads count 0 at 10 MHz, then count 16, then holds clk low
for 950 ns and reads count 0 again. It prints the shift of the count-0 level at clk's falling edge
against the 10 MHz level, the wake excursion of the read after the long off phase (as the settle
bench defines it), and the six nodes' levels 33 ns after en falls and at the end of the off
phase. The same read with clk low for 150, 250 and 450 ns is the sweep (``make slowrate-sweep``).
Figures are on the extracted op-amp with the schematics of every other block, from one run of
``make slowrate-sweep`` on a clean clone at commit 8037f0c, as count-0 shift and wake excursion:

=======  =================  =================  =================  =================
corner   clk low 150 ns     250 ns             450 ns             950 ns (1 MHz)
=======  =================  =================  =================  =================
tt       0.012, 43.0 mV     0.014, 37.1 mV     0.018, 27.2 mV     0.025, 30.4 mV
ss_cold  0.008, 41.7 mV     0.008, 40.3 mV     0.008, 38.0 mV     0.008, 34.1 mV
ff_hot   0.018, 60.2 mV     0.003, 80.2 mV     0.094, 117.6 mV    0.469, 206.0 mV
sf_cold  0.001, 38.8 mV     0.000, 35.1 mV     0.001, 30.1 mV     0.004, 22.1 mV
fs_hot   0.045, 26.6 mV     0.040, 27.7 mV     0.030, 37.7 mV     0.022, 62.5 mV
=======  =================  =================  =================  =================

The count-0 level holds within 0.1 count up to 450 ns off at every corner in this sweep; on the
current circuit, reads at ff_hot fail 0.1 count with clk low 450 ns, count 16 the most. At 1 MHz
the count-0 level moves 0.47 count at ff_hot, where d1, d5 and o2 reach the rails within the off
phase, and the rows slowrate_shift and slowrate_wake stay listed.
The wake excursion at ff_hot passes 50 mV from 150 ns off on, and at 10 MHz it is 40.6 mV (settle
bench). o2 starts the window far below its working level, so the output device xm9 wakes strongly
on and out rises before the loop catches it.
