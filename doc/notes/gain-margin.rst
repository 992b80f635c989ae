Gain peak past the crossover
============================

The loop bench judged stability by the phase margin at the first 0 dB crossing. While the output
load was trimmed, the auto-zero loop showed 55 deg at ff_hot but only 1.3 dB of gain margin: the
loop gain flattened near 0 dB between 200 and 400 MHz while its phase fell through -180 deg
(loop bench, schematic, ff_hot). The flat part comes from the mirror poles at d1 and d5, a few
hundred MHz with their long devices, close above a crossover of 170 MHz. A longer nulling resistor
xrm2 then raised the first-crossing margin to 67 deg while the gain margin went to -3.4 dB, and the
settle bench rang at about 650 MHz through the whole window.

The input pair now runs longer and narrower (8 um by 1 um, the same gate area and so the same
mismatch), which halves gm1 and the crossover, and the second-stage mirror xm6 and xm7 is short
(0.25 um), which moves the d5 pole up. The tail current, and with it the slew rate, is unchanged.
On the schematic the gain margin is now 8.9 dB in the amplify phase and 6.7 dB in auto-zero at
ff_hot, 10 to 12 dB at tt and ss_cold, with 72 to 82 deg of phase margin (loop bench); the
settling error at 40 ns grew to 0.06 count at ss_cold (settle bench), against 0.25.

The loop bench prints the gain margin and the phase margin at the last 0 dB crossing, and own rows
hold both in each phase, so a peak past the first crossing fails a row.

Auto-zero margin at ff, 1.32 V and -40 C
----------------------------------------

At the crossing ff_cold_high, outside the five corners, the auto-zero loop has 5.62 dB of gain
margin on the extracted op-amp against the 6 dB row (make crossings). Three changes of the inner
Miller loop were tried, each drawn, passed through DRC and LVS, and run on the extracted op-amp:

======================  ==============================  ===========================================
cm2 and rm2             auto-zero gain margin,          cost
                        ff_cold_high
======================  ==============================  ===========================================
21 um square, 2 um      8.8 dB (8.8 to 14.0 dB at       autozero_history 0.080 count at ss_cold
                        every corner and crossing)      (0.027 now); at ss with fast passives,
                                                        -40 C and 1.08 V the operating point
                                                        failed, and with a 10 or 100 GOhm shunt
                                                        the history read 0.14 and 0.19 (0.042 now)
20 um square, 2.5 um    7.9 dB                          the settle bench's operating point at
                                                        ss_cold failed
19 um square, 2.5 um    7.2 dB                          the same
======================  ==============================  ===========================================

The first change also brought the wake excursion at ff_hot from 75.6 to 56.3 mV and at ff_hot_low
from 63.0 to 49.9 mV. None was kept: the auto-zero history, a row that the five corners hold,
would have traded a crossing miss of a stability row for a near miss at ss_cold and a miss at a
crossing, and the two smaller steps lost the operating point of a corner that CI runs. The
op-amp stays at cm2 17.5 um square and rm2 3 um, and the crossing stands in signoff/pending.
