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
through, 2.5 uA remains: the rest leaks through the large devices and junctions that stay biased
between windows, not through the cuts. No change was kept, and the row stays listed with its best
figure.
