Column bench too slow
=====================

The first whole-column run at tt had not finished after 14 minutes. A 300 ns slice of the schematic took 88 s:
the phase generator held 326 of the column's 736 transistors, most of them in chains of delay
cells, and the transient ran at reltol 1e-4.

The delay-cell chains became rc delays of rppd and cap_cmim (the delay block), which also makes
the gaps follow the passives rather than the MOS corner, and the column's transient benches run
at ngspice's default reltol with gear integration.

The transient benches later went back to reltol 1e-4 with KLU and a node shunt
(doc/notes/convergence.rst). The column bench then takes about 11.5 minutes of one core at tt
with the extracted op-amp, most of CI's time.
