Wiring and dummies at d5 set the auto-zero loop's gain margin
==============================================================

The drawn op-amp (layout/opamp.py) keeps the schematic's devices and finger widths: the input pair
in a common-centroid ABBA row with dummies at its ends, the unit row of xnbn, xtail and the sixteen
fingers of xm10, whose sources reach the cut xs10 in the row above, and the Miller caps beside the
rows. The figures below are from the op-amp's own loop bench (opamp_loop) in unity-gain
auto-zero with the column's load. The extracted figures are from `signoff run signoff/opamp.toml`
on Magic's netlist, the schematic figures from `signoff sim signoff/opamp.toml opamp_loop
--schematic`.

Figures
-------

The phase margin is read at the first and at the last 0 dB crossing, and the gain margin where the
phase first reaches -180 deg. The loop crosses 0 dB once at every corner, so both phase margins
agree.

========  ==========  ===========  ================  ================  ===========
corner    netlist     crossing     phase margin      phase margin      gain margin
                                   (first)           (last)
========  ==========  ===========  ================  ================  ===========
tt        schematic   71.2 MHz     71.5 deg          71.5 deg          8.69 dB
tt        extracted   71.0 MHz     70.1 deg          70.1 deg          9.16 dB
ss_cold   schematic   53.7 MHz     70.9 deg          70.9 deg          11.13 dB
ss_cold   extracted   53.5 MHz     69.4 deg          69.4 deg          11.72 dB
ff_hot    schematic   91.8 MHz     72.2 deg          72.2 deg          6.74 dB
ff_hot    extracted   91.5 MHz     70.9 deg          70.9 deg          7.23 dB
========  ==========  ===========  ================  ================  ===========

The rows ask for 45 deg at both crossings and 6 dB of gain margin.

The loop gain at ff_hot, plotted from the extracted deck of the same run, falls through 0 dB at
91.5 MHz and does not come back: from 200 to 450 MHz it lies on a shelf between -8.4 and -5.6 dB,
and its phase passes -180 deg once, at 353 MHz, 7.2 dB down. On so flat a shelf a little more lag
at the d5 pole moves the -180 deg point a long way, so the gain margin is the first figure to go.

Cause
-----

A non-dominant pole of the loop sits at the second-stage mirror node d5, whose own capacitance is
only a few tens of femtofarads. The extracted ff_hot deck of the run above gave 7.23 dB; the same
deck with the wiring capacitors of one net removed gave 7.93 dB for d5 (8.1 fF of wiring),
7.59 dB for o2 (23.1 fF), 7.39 dB for o1 (14.1 fF) and 7.31 dB for out, and 8.03 dB with all
wiring capacitors removed. Every femtofarad on d5 is worth about 0.09 dB of gain margin and a
twentieth of a degree of phase margin.

Dummy strips count the same way. With xm5's end dummies on d5 and a dummy after xm6, the first cut
of this layout gave 6.05 dB at ff_hot. Moving xm5's dummies onto s5, so that d5 keeps only the two
inner strips, gave 6.90 dB, and ending the xm6 and xm7 row with xm6 and no dummy gave 7.23 dB.
Dropping the dummy before xm7 as well would add 0.11 dB; it stays, so each xm7 finger has a gate on
either side. Each figure in this paragraph is from `signoff sim signoff/opamp.toml opamp_loop
--corner ff_hot` on that layout's extraction.

What was tried
--------------

On the earlier netlist, interleaving the o1, d5 and o2 tracks with static ones cost 0.7 deg at
ff_hot against the adjacent order at the same 0.4 um spacing, and widening the spacing to 0.6 um cost
a little more, since the stubs across the taller channel grew. The layout keeps the adjacent order,
the mirror above the input pair, xm5 above xm6 and xm7, and xm6's gate taken from the end strip in
Metal1 rather than through a stub of its own. A change that adds load at d5 or o2 (a wider xm6 or
xm7, a longer route, a dummy on either net) needs the loop bench rerun on the extracted netlist.
