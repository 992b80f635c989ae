Wake from the working state
===========================

Between windows the op-amp's inner nodes o1 and o2 were parked on out, which reset holds at vcm.
They work well below it (tt: o1 0.79 V and o2 0.68 V against 0.90 V), so at each en rise the output
device xm9 started cut off while the held vbn turned the full output load on, and out slewed down
by 250 to 370 mV before the loop caught it. At ff_hot it still rang when az opened 6.4 ns later,
and the residue that az froze followed the previous count (autozero_history 0.53 count, one wrong
test-mode bit). The figures here are from the settle bench on the schematic, with each change
applied in turn, at the corner named.

Fix
---

The op-amp now goes off only once out is back at vcm and its loop has settled there, so o1, o2
and the Miller charge are at their working values when the bias is cut and hold them through the
off phase. The phase generator orders the end of the window as follows:

1. The decision hold ends 4 ns or more after cclk rises, and xen drops the plates.
2. The op-amp, still amplifying, takes the count's charge back through Cf, so out returns to
   vcm plus the offset and the vcm pin never sees the count's charge.
3. After the return delay az closes, and the op-amp settles out and col in unity gain.
4. After the settling delay en falls, and rst closes once en_late has fallen.

The parking switches are gone, the output load's cut moved to its source side so that out never
shares charge with a drain node left at vss, and the load went from 360 to 320 uA to pay for the
longer window (supply 376 uA at tt, power bench). On the schematic the wake excursion is now 13 to
43 mV and the count-0 shift after a count-16 read 0.005 count or less at all five corners.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Wake excursion
     - Count-0 shift after 16
     - Outcome
   * - parking on out (as landed)
     - 326 to 338 mV at tt
     - 0.021 at tt, 0.53 at ff_hot
     - replaced
   * - no parking; rst and az closed at the end of the hold with the bias on, en 14 ns later
     - 54 mV at tt, 90 mV at ff_hot
     - 0.019 at tt, 0.17 at ff_hot
     - out still 30 mV short of vcm at ff_hot when en fell, because the vcm pin took the count's
       charge; 412 uA at tt
   * - the same, output switches driven through an rppd
     - 70 to 109 mV
     - 0.02 at ff_hot
     - no operating point at ss_cold
   * - plates dropped first, az closed after the return, rst after en
     - 54 mV at tt, 93 mV at ff_hot
     - 0.007 at tt, 0.017 at ff_hot
     - kept; 412 uA at tt
   * - output load cut on its source side
     - 17 to 20 mV at tt, 87 to 91 mV at ff_hot
     - 0.009, 0.018
     - kept; 403 uA at tt
   * - xm7 cut in series, so o2 holds while d5 decays
     - 110 mV at tt, 156 mV at ff_hot
     - 0.003
     - d5 came back from 0.15 V and the second stage rang; dropped
   * - d5 parked on vbn (and d1 on vbp)
     - 270 to 306 mV
     -
     - xm6 drained the held vbn; dropped
   * - output load 320 uA, nulling resistor xrm2 from 3 to 5 um
     - 120 mV at tt
     - 0.34 at tt
     - the loop rang at 650 MHz (doc/notes/gain-margin.rst); dropped
   * - output load 320 uA, longer input pair and short second-stage mirror
     - 13.5 to 43 mV over the five corners
     - 0.005 or less
     - kept
   * - d5 parked at vss and d1 at vdd between windows, so o1 and o2 stop drifting
     - 110 to 130 mV at tt, 135 to 190 mV at ff_hot
     - 0.007
     - both mirrors came back from the rails at wake; dropped

What is left comes from the diode nodes d1 and d5, which drift toward the rails while the bias is
off (d5 reaches 0.04 V at ff_hot) and take 2 to 3 ns to come back at wake, and from o2, which sags
with them, so the output device starts strong and out rises. On the schematic ff_hot gives 43 mV;
with the drawn op-amp extracted, whose wiring and junctions load o2 and d5, the settle bench gives
75.6 mV at ff_hot and 20 to 46 mV at the other corners (``signoff run signoff/olivecolumn.toml``),
so the row wake_excursion stands in signoff/pending at ff_hot. The count history that the residue
could carry stays below 0.03 count at every corner on the extracted op-amp.

With the 50 ns bias window the same state is reached by a shorter end: the plates drop when the
decision hold ends, az closes just after, the op-amp brings out back to vcm in unity gain, and en
falls once the return delay has run (bias-window.rst).
