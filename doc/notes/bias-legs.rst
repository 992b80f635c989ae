Four bias legs on one core
==========================

The tile runs four columns on one bias core (biasgen). Each column has its own leg (bias_leg), and
the four legs sit at the core on the same vn, vcas and vp lines, each sending its current over its
own wire to its column's iref. The core is sized for four legs: vn and vcas each carry 2.4 pF, and
the beta multiplier's unit device is 8 um by 2 um, four times the area of the first one, which
halves the legs' mismatch. Each leg is four units with a cascode, and its clamp, an nmos follower
from vp, carries the leg while the op-amp cuts it.

Legs bench
----------

tb/legs.sp runs the core and four legs, each into a copy of the op-amp's local reference over its
own wire of 20, 40, 60 or 80 fF, with en and az from the phase generator loaded as four columns. The
phase generator is powered up over 2 ns, since its operating point failed in 3 of 10 mismatch
samples at ss_cold; the clock starts 600 ns later, once the core's lines have recovered from the
power-up. The bench reads the second cycle. Each leg is metered at its output, where its current
leaves for the column, and the current where the wire arrives at the column's reference is printed
as well (reference_edge_pct).

Every figure below is from the schematic, from ``signoff sim`` of the legs bench.

==========================================  ================  ================  ========
figure, worst of the four legs (nominal)    ss_cold           sf_cold           limit
==========================================  ================  ================  ========
leg current 2 ns after en, against 45 ns    9.35%             5.05%             2%
the same where the wire reaches the column  33.9%             15.7%
current when az opens                       0.19%             0.14%             2%
leg current 45 ns after en                  12.97 uA          14.94 uA
==========================================  ================  ================  ========

Over ten mismatch samples at each corner the worst leg's current 2 ns after en lies up to 10.8% from
its value at 45 ns (ss_cold), the current when az opens within 0.21%, and the four legs within
2.46% of their mean, against 2%, 2% and 5% (the bench as committed, 20 runs).

Between windows the clamp holds iref at 0.14 V at ss_cold against 0.41 V in the window, so the leg's
cascode leaves saturation and, when en rises, the column's reference recharges iref and its wire.
The far leg, on 80 fF, recovers last. The core barely takes part: its lines move 6 mV (vcas) and
under 1 mV (vn) an edge, and from 6 ns after en on the legs' current stays within 0.7% of its value
at 45 ns. The row at 2 ns is missed and listed.

Attempts
--------

Each attempt ran the legs bench on the schematic; the first three read the current where the wire
reaches the column's reference.

Decoupling for four legs (kept). With 0.6 pF on vn and vcas, four legs lift vcas 19 mV an edge at
ss_cold; with 2.4 pF on each line that is 6 mV. The figure at 2 ns only moved from 35.9% to 33.6%.

A clamp held near the window level (not kept). A tenth-scale copy of the reference path gave the
follower a gate that holds iref 90 mV under its window level: 3.2% at ss_cold and 3.4% at sf_cold
2 ns after en. But the clamp then still carried about 2.5% of the leg in the window, and that share
follows mismatch exponentially: the spread reached 6.7% at ss_cold (10 samples).

A regulated clamp (not kept). A flipped follower held iref 45 mV under its window level, but its
pmos took several nanoseconds to turn off when en rose: at best 2.3% at ss_cold and 2.9% at sf_cold.

A full-size copy of the reference path switched by enb (not kept). A pmos diode the size of xref
behind an nmos switch the size of xsref, closed while en is low, holds iref at its window level and
carries nothing in the window. It met all three leg rows: worst over ten samples at each corner
1.45% 2 ns after en, 0.20% when az opens and a spread of 2.65%. But the op-amp's wake leans on the
charge that its reference draws from iref when the cut closes, which pulls vbp down and speeds the
bias lines. Without it, at ss_cold the column's wake took 5.46 ns against 5, vout strayed 56 mV
during it, and the count-0 shift after a count-16 read rose to 0.080 count (settle bench), where the
vp clamp gives 3.59 ns, 39 mV and 0.030; at fs_hot the count-0 level sat 8.2 mV above vcm and one
test-mode bit read wrong (column bench). The column's rows come first, so the vp clamp stays, and a
clamp that keeps the leg saturated needs the op-amp's wake to stop leaning on that charge.

Start-up
--------

With four legs the core starts on the 10 us and the 1 us supply ramps within the start-up rows at
every corner (biasstart and biasstart_1us, each reading the far column's leg; figures in the
README's CI run).
