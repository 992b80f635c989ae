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
