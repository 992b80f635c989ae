Bias window
===========

The specification gives the op-amp's bias a 50 ns window in each 100 ns cycle, and states the
supply current at 50% bias duty. The window is en high, from en rising to en falling at vdd/2,
with the column's real loads on en. In the landed design it ran 63.0 ns (ff_hot) to 71.4 ns
(ss_cold), because the decision came on clk's falling edge, about 49 ns after en, and the hold,
the return of out to vcm and a unity-gain settling interval all followed it with the bias on.

Budget
------

Everything that must happen with the bias on, in order, with the landed op-amp (settle bench
with vout saved, count 16, extracted op-amp; phases bench on the schematic phase generator):

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss_cold
     - ff_hot
   * - wake and auto-zero, en rising to az opening
     - 8.0 ns
     - 10.3 ns
     - 6.4 ns
   * - amplify, en rising to the count-16 output within 0.1 count
     - 28 ns
     - 38 ns
     - 22 ns
   * - decision hold, at least 4 ns (decision_time)
     - 7.1 ns
     - 9.4 ns
     - 5.6 ns
   * - return of a count-16 output, 0.43 to 0.53 V at i_tail/cm1 (hand estimate)
     - 7 ns
     - 10 ns
     - 5 ns
   * - sum with no spare
     - 42 ns
     - 57 ns
     - 33 ns

Two conditions bound the end of the window. The output must still hold the count 40 ns after en
at every corner, because the specification's settling row reads it there, so the plates may drop
no earlier than en + 40 ns at the fastest corner. The window must end by en + 50 ns at the
slowest. That leaves 10 ns for the hold and the return together, and it leaves no room for the
spread of a timed delay. The auto-zero delay, an rppd and cap_cmim time constant, spans 6.4 to
10.3 ns over the corners, a ratio of 1.6, so an end placed at en + 40 ns at ff_hot by such a delay
would fall near en + 64 ns at ss_cold.

Design
------

The end of the window is therefore timed by clk's falling edge, which the specification places
50 ns after its rise, and the start is moved instead. en rises after a start delay made of copies
of the hold delay and the return delay, so the window is clk's high time less the difference
between the start delay and the delays behind clk's fall, which track each other over the corners.
The decision stays on clk's falling edge and lies inside the window, about 34 to 41 ns after en.
The sequencer and the model keep their timing, because the bit still comes with clk's falling
edge.

The return stays inside the window. Going off in the amplify state and resetting out with the
bias off leaves the Miller capacitors holding a charge of (Cm1 + Cm2) times the count's swing,
up to 0.46 pC at count 16, and with the bias off no node at the working level of o1 or o2 can
supply it. Out's reset then pushes o1 and o2 by an amount that follows the count, which is the
residue that once made the count-0 output depend on the read before it
(wake-and-history.rst). Parking the inner nodes on a fixed level instead gave a wake of 330 mV
(wake-from-working-state.rst).

To fit the return, the first stage's tail doubles to 80 uA, which doubles i_tail/cm1 to about
86 V/us at ss_cold. The input pair takes half the w/l at the same area (5.6/1.4 um), so gm1, the
crossover and the mismatch stay as they were, and xm5 halves so that o1 still sits at d1. At the
end of the hold the plates drop and az closes just after, so the return runs in unity gain, where
the loop settles fastest, and en falls once the return delay has run. rst closes after en.

Attempts
--------

Figures from ``signoff sim signoff/olivecolumn.toml BENCH --corner C`` in copies of the project
with each change applied in turn. The phases bench simulates the phase generator's schematic with
the column's loads; settle figures are on the op-amp's schematic unless marked extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - en high
     - Other figures
     - Outcome
   * - 1: end on clk's falling edge, en delayed by copies of the hold and return delays, en
       falls after the return and az and rst close after it; op-amp as landed
     - 47.6 to 48.6 ns
     - at ss_cold the decision came 30.2 ns after en and the plates dropped 37.9 ns after it,
       where the count-16 output was still 0.75 count from its final value
     - settle and test level missed at ss_cold
   * - 2: as 1 with the tail at 80 uA, the pair at 5.6/1.4 um, xm5 halved and a 4 to 6 ns return
     - 47.2 to 48.6 ns
     - ss_cold settles to 0.02 count 30 ns after en; wake excursion 159 mV at tt and ff_hot,
       91 mV at ss_cold, because en fell with out still 70 mV short of vcm at tt and the reset
       with the bias off moved o1 by 100 mV through Cm1
     - wake missed at every corner
   * - 3: as 2 with az closed just after the plates drop, so the return runs in unity gain
     - 48.6 to 49.3 ns
     - wake excursion 48 mV at tt, 33 mV at ff_hot, 37 mV at ss_cold; count-0 shift after
       count 16 at most 0.009 count
     - kept

On the drawn op-amp, extracted, attempt 3 gives a wake excursion of 52.9 mV at tt, 40.5 mV at
ff_hot, 45.1 mV at ss_cold, 44.5 mV at sf_cold and 37.7 mV at fs_hot, and a count-0 shift after
count 16 of 0.039 count or less. The excursion after a count-0 read is about as large as after a
count-16 read, so what is left is the wake itself rather than an unfinished return. While the bias
is off, d1 drifts toward vdd and d5 toward vss, s9 and s8 sink to about 0.9 V, s10 rises to
0.35 V and lifts vbn by about 45 mV, and o2 sags by 100 mV. At the wake the first stage's mirror is
off until the tail has pulled d1 down, so o1 falls alone, and out overshoots by about 50 mV
before the loop brings it back within 6 ns. The variants below were run on attempt 3, on the
settle bench at tt with the op-amp's schematic (48.1 mV) unless marked extracted:

.. list-table::
   :header-rows: 1

   * - Variant
     - Wake excursion
     - Outcome
   * - tail 60 uA
     - 84 mV at tt, 67 mV at ss_cold
     - slower return; dropped
   * - tail 100 uA
     - 48.2 mV
     - no gain; dropped
   * - tail 120 uA
     - 55.5 mV
     - dropped
   * - vbn hold capacitor 1.2 pF instead of 0.6 pF
     - 49.0 mV
     - no gain; dropped
   * - first-stage loads cut by xs1, 16/0.13 um on enb (doc/notes/off-current.rst)
     - 46.3 mV; extracted 50.8 mV at tt, 79.2 mV at ff_hot and 61.1 mV at fs_hot
     - worse at the hot corners; dropped
   * - hold delay 38 um and return delay 48 um, so the return gets 1 ns more at tt
     - extracted 52.6 mV at tt and 45.6 mV at ff_hot, with the hold at 4.09 ns and vout valid
       only 40.2 ns after en at ss_cold
     - no gain, margins gone; dropped

The row wake_excursion stays listed at tt. In the CI run at commit 8037f0c, whose settle bench holds
the bias for 200 ns before its final value, it reads 52.8 mV at tt and 38.3 to 45.7 mV at the
other corners.
