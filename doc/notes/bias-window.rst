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
