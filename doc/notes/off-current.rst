Off current at ff_hot
=====================

The stretch row holds the op-amp's supply current between windows under 2 uA at the fast corner
and 85 C. It reads 4.63 uA on the extracted op-amp in CI and 4.02 uA on the schematic (offcur
bench, ff_hot). Every current path is cut by a minimum-length switch, so the switches' channel
leakage was the first suspect. Three lengths of all seven cut switches (xsref, xsbn, xstail, xs5,
xs8, xs9 and xs10) were run on the schematic at ff_hot, each in a copy of the project with
``signoff sim signoff/olivecolumn.toml offcur --corner ff_hot --schematic``:

=====================  =================
cut switch length      off current
=====================  =================
0.13 um (as drawn)     4.02 uA
0.2 um                 3.85 uA
0.3 um                 3.58 uA
0.5 um                 2.49 uA
=====================  =================

Even at 0.5 um, which quadruples the switches' on resistance that the wake and the settling run
through, 2.5 uA remains, so most of the current does not pass through the cuts' channels. No
change was kept, and the row stays listed with its best figure. The breakdown below shows where
the current goes instead.

Where the current goes
----------------------

The breakdown is of the op-amp with its 40 uA tail. At ff_hot each off phase lasts 37.0 ns, and
the bench's figure is a charge of about 149 fC drawn in it. Most of that charge is not leakage.
Half of it comes in the first nanosecond after en falls, while the nodes that the cuts leave
floating move to their off levels. A quarter comes in the last nanosecond before en rises, when
the wake has already begun. Between 6 and 1 ns before en rises the op-amp draws only 0.33 uA, and
that current is still falling.

The table gives each device's share of the bench's average in uA, on the schematic at ff_hot,
from the breakdown run described under Method. A pmos's share is the current of its source and
its n-well on vdd. For xm5, xm8 and xm9, whose sources sit behind a cut, it is the n-well alone.
The last three columns are taken after count 0: the first nanosecond after en falls, the last
nanosecond before en rises, and the average from 6 to 1 ns before en rises.

=======  ==========  ==========  ===========  ==========  ==============
device   after 0     after 16    first ns     last ns     6 to 1 ns
=======  ==========  ==========  ===========  ==========  ==============
xld2     0.838       0.824       0.483        0.003       0.087
xld1     0.796       0.782       0.476        0.002       0.074
xs9      0.698       0.753       -0.075       0.697       0.087
xm9      0.697       0.685       0.606        0.045       0.024
xpbn     0.310       0.308       0.299        -0.002      0.007
xref     0.229       0.227       0.217        -0.002      0.005
xm8      0.174       0.173       0.119        0.009       0.010
xcbp     0.108       0.107       0.049        0.003       0.009
xs8      0.081       0.081       -0.062       0.117       0.016
xm5      0.067       0.063       0.040        0.008       0.005
xs5      0.005       0.007       -0.055       0.050       0.006
others   -0.005      -0.005      0.000        -0.004      0.000
total    3.998       4.003       2.098        0.927       0.330
=======  ==========  ==========  ===========  ==========  ==============

The "others" row holds xdrefp's n-well and the n-wells of the reset and auto-zero transmission
gates, which also sit on the op-amp's supply. In this run the total matches the bench's own
measure of i(vdda) to the last digit. The bench run without the added sources read 3.986 and
4.017 uA: the sources shift the time steps a little. Shares over parts of the phase are averages
over each part, weighted by its length. Together the parts come to 4.10 uA. They exceed the
full-phase measure by about 2%, and the gap lies in the last 0.1 ns, where the current climbs to
750 uA.

The op-amp's nodes, in V, 1 ns before en falls (working level) and 2 ns before en rises (end of
the off phase), on the schematic at ff_hot:

=====  ============  ============  =============  =============
node   working, 0    end, 0        working, 16    end, 16
=====  ============  ============  =============  =============
s5     1.313         1.112         1.312          1.115
s8     1.306         0.955         1.306          0.955
s9     1.306         0.989         1.305          0.989
s10    0.011         0.485         0.012          0.490
d1     0.952         1.215         0.957          1.216
d5     0.315         0.067         0.320          0.067
o1     0.990         1.031         0.985          1.035
o2     0.858         0.673         0.850          0.672
vbn    0.376         0.467         0.382          0.474
vbp    0.838         0.818         0.838          0.818
dref   0.838         1.320         0.838          1.320
dbn    0.395         1.320         0.398          1.320
abn    0.376         0.000         0.380          0.000
tail   0.590         0.931         0.579          0.931
dtail  0.569         0.000         0.558          0.000
out    0.991         0.989         0.977          0.989
=====  ============  ============  =============  =============

Mechanisms
----------

First-stage loads, xld1 and xld2 (1.6 uA)
   The tail cut stops the pair, but the diode-connected load mirror stays on. It charges d1,
   which carries the mirror's 21 um2 of gate, and o1, which carries Cm1, toward vdd: d1 rises
   from 0.95 to 1.22 V. This is a device left on behind a cut, and it causes the same drift of d1
   that the wake sees. Near the end of the off phase the mirror still draws 0.16 uA, most of it
   into the capacitance of d1 and o1.

Output stage, xm9's n-well and xs9 (1.4 uA)
   When xs9 opens, xm9 is still on, with o2 near 0.7 V, and it empties s9 into out until s9
   reaches 0.99 V. The junction between xm9's sixteen source fingers and its n-well on vdd takes
   that 0.32 V step from vdda, about 22 fC in the first nanosecond. The charge goes back to vdd at
   the wake, mostly after the window has closed.

   At the other end of the phase, the wake starts inside the window. enb is one inv_2 driving
   74 um of pmos gate, so it crosses vdd/2 61 ps after en on the falling edge and 37 ps after en
   on the rising edge. When en reaches vdd/2 and closes the window, enb is still at 0.82 V. The
   pmos cuts conduct once enb is below about 1.0 V, which happens 26 ps before the window
   closes. In that time xs9 starts to recharge s9, which puts 0.70 uA into the figure. On the
   falling edge, likewise, enb is only at 0.36 V when the window opens.

Bias line and reference, xpbn and xref (0.54 uA)
   Their gates stay on the held vbp, so they carry their 30 uA until their drains dbn and dref,
   which are cut on the nmos side, reach vdd from 0.40 and 0.84 V. That takes under 1 ns after en
   falls.

Second stage, xm8, xs8, xm5 and xs5 (0.33 uA)
   s8 and s5 step down and recharge in the same way as s9.

Hold capacitor of vbp, xcbp (0.11 uA)
   vbp sinks from 0.838 to 0.818 V over the off phase. The capacitor's other plate is on vdd, so
   it draws that charge from vdda.

Leakage proper is small. From 6 to 1 ns before en rises, the kit model's channel current of the
cuts, with their gates at the rail, is 87 nA in xs9 (0.33 V across it), 57 nA in xs10, 14 nA in
xstail, 13 nA in xs8, 6 nA in xs5 and 4 nA in xsbn. Over the whole op-amp, gate-induced drain
leakage is under 0.01 nA, junction leakage 1.3 nA (0.33 nA on each side of xm9) and gate
tunnelling 1.1 nA. The held lines' diode links, xdref and xdbn, carry under 1 nA.

Most of the figure is therefore charge per off phase, and the bench's average falls about as that
charge over the length of the phase. As drawn, the edges move 137 fC. With 0.33 uA on top, the
row would need an off phase of about 80 ns.

Attempts on the named devices
-----------------------------

Each attempt changed only the op-amp's netlist, in a copy of the project. The off current was run
with ``signoff sim signoff/olivecolumn.toml offcur --corner ff_hot --schematic``, and the
breakdown was repeated for each attempt. Figures are in uA, on the schematic at ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - After count 0
     - After count 16
     - 6 to 1 ns before en rises
   * - as drawn
     -
     - 3.99
     - 4.02
     - 0.33
   * - 1
     - first-stage loads cut: xs1, pmos 8/0.13 um on enb between vdd and the loads' sources (s1),
       at the cuts' density of about 0.2 um per uA
     - 2.86
     - 2.90
     - 0.15
   * - 2
     - 1, and source-side cuts of xref and xpbn: pmos 3/0.13 um on enb, at xs8's density
     - 2.84
     - 2.87
     - 0.15
   * - 3
     - 1, and the n-wells of xm5, xm8 and xm9 on their sources s5, s8 and s9
     - 2.27
     - 2.32
     - 0.15

Attempt 1 removes 1.3 uA of the loads' 1.6 uA. Through the off phase, d1 stays within 0.09 V of
its working level (0.94 to 0.85 V) and o1 within 0.02 V, instead of drifting up to 1.22 and
1.03 V. The new xs1 adds 0.1 uA of its own at the wake.

Attempt 2 only moves the charge. When the sources of xref and xpbn drop, their gate-source
capacitance pulls vbp down by 68 mV (0.818 to 0.750 V), and xcbp then draws 0.39 uA instead of
0.11 uA. A held line that shifts like this changes the current at the next wake, so the attempt
was not taken further.

Attempt 3 removes xm9's share. xm8's gate-to-well capacitance then pulls vbp down by 36 mV, and
xpbn, xref and xcbp take back part of the gain. The schematic carries no n-well-to-substrate
capacitance, and with this change that capacitance would hang on s5, s8 and s9, so 2.32 uA is
optimistic. The layout would also need three more wells.

The cost of attempts 1 and 3 was checked on the schematic with the settle bench (``signoff sim
signoff/olivecolumn.toml settle --corner tt --schematic``, and the same at ff_hot) and the loop
bench (``signoff sim signoff/olivecolumn.toml loop --corner ff_hot --schematic``):

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - As drawn
     - Attempt 1
     - Attempt 3
   * - settle (count)
     - tt / ff_hot
     - 0.0044 / 0.0056
     - 0.0047 / 0.0059
     - 0.0047 / 0.0059
   * - wake_excursion (mV)
     - tt / ff_hot
     - 15.4 / 43.1
     - 18.7 / 46.0
     - 27.8 / 46.1
   * - wake (ns)
     - tt / ff_hot
     - 0.26 / 1.14
     - 0.30 / 0.28
     - 1.30 / 0.26
   * - autozero_history (count)
     - tt / ff_hot
     - 0.0001 / 0.0037
     - 0.0007 / 0.0044
     - 0.0007 / 0.0031
   * - phase_margin, phase_margin_autozero (deg)
     - ff_hot
     - 81.5, 72.2
     - 81.3, 71.9
     - 81.8, 72.8
   * - gain_margin, gain_margin_autozero (dB)
     - ff_hot
     - 8.87, 6.74
     - 9.18, 7.02
     - 8.87, 6.93

At ss_cold, where xs1 takes headroom from the pair, the same benches gave the following for
attempt 1 against the op-amp as drawn: settle 0.0615 against 0.0601 count, wake_excursion 19.1
against 16.5 mV, phase margin 81.3 against 81.5 deg and gain margin in auto-zero 11.3 against
11.1 dB.

On the schematic, attempt 1 looked the one to keep. It removes the largest named item, halves the current left at the
end of the off phase, and keeps d1 and o1 near their working levels. Its cost is about 3 mV more
wake excursion at tt, ff_hot and ss_cold, and the ff_hot row is already missed on the extracted
op-amp. On its own it does not meet the row with a 37 ns off phase. It leaves 102 fC of edge
charge and 0.15 uA, so it would meet the row with an off phase longer than about 55 ns. In the
layout it adds one pmos and moves the load row's sources onto s1. Attempts 2 and 3 were not kept.

With the 50 ns window
---------------------

The window now ends sooner, so the off phase at ff_hot lasts about 51 ns, and the first stage's
tail is 80 uA (doc/notes/bias-window.rst). The offcur bench then gives 3.90 uA on the schematic
and 4.23 uA on the extracted op-amp. Attempt 1, with xs1 widened to 16/0.13 um for the doubled
current, gives 2.56 uA on the schematic and 2.69 uA extracted, but on the extracted op-amp it
raises the wake excursion at 10 MHz to 79.2 mV at ff_hot and 61.1 mV at fs_hot (40.5 and 37.7 mV
without it), and it does not meet the slow-rate rows either (0.32 count and 218 mV at ff_hot,
76 mV at fs_hot, against 0.47 count, 206 mV and 62.5 mV without it). It was not kept, and the row
stays listed at 4.23 uA.

Method
------

The breakdown starts from a run folder of the bench, made with ``signoff sim
signoff/olivecolumn.toml offcur --corner ff_hot --schematic --out DIR``. In a copy of
DIR/spec/offcur/ff_hot, every terminal of every device in the op-amp's subcircuit in cells.spice
gets a 0 V source of its own between its net and the device. The vdd pins of the charge
amplifier's two transmission gates in run.sp get one as well, because the gates' n-wells are on
the metered supply. The deck's control block is then replaced by one that does the following:

- Save those currents and the op-amp's nodes: xdut.xamp.xamp.NODE inside the op-amp, and vout,
  vcm, xdut.col and xdut.iref for its ports.
- For each transistor, save the PSP model's operating variables ids, igidl, igisl, ijd, ijs, igd,
  igs and igb, as in ``@n.xdut.xamp.xamp.xm9.nsg13_lv_pmos[ids]``.
- Run the bench's own ``tran 0.5n 405n``, and find off1, on1, off2 and on2 with its meas lines.
- Average each vector with ``meas tran ... avg`` over each off phase, over its first and last
  nanosecond, and from 6 ns to 1 ns before en rises.

The copy runs with ``ngspice -b run.sp``, with the kit's OSDI models loaded by a .spiceinit like
signoff's, in about 80 s of CPU. Two checks confirm the run: the currents into the terminals on
vdd must add up to the bench's i(vdda), and each device's terminal currents must add up to zero.

These names are those of the column in which the op-amp sat inside a charge-amplifier parent. The
column now places the op-amp directly (xdut.xamp.NODE), and the reset and auto-zero switches sit
in the drawn array on vdd, so the offcur bench's vdda carries the op-amp alone and the switches'
n-wells need no source of their own.
