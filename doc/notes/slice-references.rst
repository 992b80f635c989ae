The slice's own references
==========================

Each column of the tile (spice/column_slice.spice) has its own vth and vcm nodes. vth reaches the
slice's comparator through about 5 kOhm of rppd into 0.49 pF, vout's load outside the op-amp, so
that the comparator's kick lands on a node of the same size as its own vout and stays common mode,
while the other slices' kicks reach it only through the shared pin. vcm reaches the slice's op-amp
and reset switch through about 300 Ohm into 3.75 pF.

The first slice gave vcm the same kind of resistor as vth, about 2 kOhm. With the SoC's 1 kOhm
in front of it, vcm_local then took about 11 ns to recover from the charge that the op-amp's input
pair and the reset switch move at each window edge, longer than the auto-zero interval. The op-amp
sampled vcm_local while it was still moving, and vout followed the rest of its recovery after az
opened. In the column at ss_cold (settle bench, schematic, run by ``signoff sim`` outside CI) the
count-0 shift after a count-16 read rose from 0.048 to 0.072 count and the settling error from
0.002 to 0.014 count, and the column bench read one wrong test-mode bit at fs_hot, where the count-0
level sat 8.9 mV above vcm.

vcm needs no resistor for the comparator's sake, since the comparator does not see it, and the
op-amps of the four slices kick vcm alike at the same edges. The series rppd was cut to about
300 Ohm, which keeps vcm_local's recovery within a few nanoseconds of what the pin alone gives.
