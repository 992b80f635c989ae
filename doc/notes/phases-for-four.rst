Phase generator for four columns
================================

In the tile one phase generator serves all four columns. rst, rstb, az and azb drive four arrays'
reset and auto-zero switches, en and enb four op-amps' switch gates, and cclk four comparators,
each over a wire that crosses every column. xen and wen still drive one row nand2 and one word-line
and2 a row. The generator's last stages are sized for the four columns, and the column uses the
same cells, so the column that the phases rows judge is the tile's slice.

Each switch pair splits at one node and ends in two equal inverters, each fed by an inverter. rst
and az take one inverter after the split and rstb and azb two, so the pair's skew is about the
delay of one small inverter with one column's loads and with four. When the single-stage side was
fed from the gate before the split instead, its inverter took that gate's slow edge and its delay
grew faster with the load than the other side's. en takes one inverter more than enb behind the
split; the two last stages are equal, and enb's pmos load, about 1.4 times en's, takes up most of
that stage.

=====  ==========  ==========================================================================
line   last stage  load in each column of the tile
=====  ==========  ==========================================================================
rst    inv_4       reset switch nmos (0.5 um), 20 fF of wire
rstb   inv_4       reset switch pmos (2 um), 20 fF
az     inv_4       auto-zero switch nmos (1 um), 20 fF
azb    inv_4       auto-zero switch pmos (4 um), 20 fF
en     inv_8       op-amp switches, 48 um of nmos gate, 15 fF
enb    inv_8       op-amp switches, 74 um of pmos gate, 15 fF
cclk   buf_4       comparator clock, 20 fF
xen    inv_2       none; the 16 row nand2 inputs and 25 fF, once for the tile
wen    buf_2       none; the 16 word-line and2 inputs and 25 fF, once for the tile
=====  ==========  ==========================================================================

Figures
-------

Every figure is from the schematic phase generator with the drawn op-amp and array as its loads.
One column is ``signoff sim signoff/olivecolumn.toml phases --corner C``. Four columns is a copy of
the phases bench with four op-amps, each with its own bias leg, four arrays, four comparators with
their output loads, and the row-gate inputs once. There each crossing line runs past the columns
as 50 Ohm (about 110 um of minimum-width Metal2) and the wire above a column, and the figures are
read at the far column. xen and wen carry 25 fF for each column at the generator, more than the
tile's one row-driver wire. The far column's edges trail the generator's by 0.05 to 0.06 ns.

==================  =======  =======  =======  =======  =======  =======  =======
figure              limit    loads    tt       ss_cold  ff_hot   sf_cold  fs_hot
==================  =======  =======  =======  =======  =======  =======  =======
min_gap_ns          >= 0.5   one      0.869    1.279    0.663    1.021    0.881
\                            four     0.860    1.253    0.656    0.984    0.886
pair_skew_ns        <= 0.2   one      0.044    0.068    0.031    0.056    0.057
\                            four     0.043    0.065    0.029    0.052    0.084
az_ns               6 to 11  one      8.000    10.311   6.430    8.933    7.668
\                            four     8.078    10.503   6.462    9.068    7.775
errors              0        one      0        0        0        0        0
\                            four     0        0        0        0        0
en_high_ns          <= 50    one      49.016   48.555   49.254   48.754   48.992
\                            four     48.938   48.425   49.206   48.662   48.883
valid_ns            >= 40    one      43.694   41.250   45.076   42.755   43.742
\                            four     43.489   41.022   44.928   42.526   43.453
hold_after_cclk_ns  >= 4     one      5.664    7.655    4.453    6.404    5.595
\                            four     5.779    7.887    4.520    6.573    5.736
==================  =======  =======  =======  =======  =======  =======  =======

A run of the phases bench takes 94 to 114 s of CPU with one column's loads and 226 to 283 s with
four.

The lines start at their levels, and neither load shows a glitch. With one column's light loads
the switch lines step 55 to 90 mV past the rail for about 50 ps just before their own edge at
ss_cold, the input edge coupling through the last inverter; the step is away from the switching
threshold. The slowest edge at the far column is en and enb's, 0.47 ns from 10 to 90% at ss_cold.

Attempts
--------

With the cells that served one column, four columns' loads put the pairs 0.34, 0.50, 0.22, 0.34
and 0.50 ns apart at tt, ss_cold, ff_hot, sf_cold and fs_hot, with every other row met (four-column
copy, schematic). rstb and azb came from one inv_1 and enb from one inv_2 at half the drive of en's
last stage. With four times the load these single stages ran later than the other side's extra
stage, and rstb, azb and enb rose up to half a nanosecond after their partners fell.

Equal last stages, with rstb and azb still fed from the a221oi and the nand3, gave 0.09 ns at
ss_cold and 0.11 ns at fs_hot with four columns, but 0.20 ns at ss_cold with one (two-cycle copies
of both benches, schematic). The a221oi's three series pmos, loaded by two inv_4 inputs, made a
slow edge that went straight into the rstb inverter, and the skew moved by 0.11 ns between the two
loads. Feeding both last stages from inverters fixed it.

Operating point
---------------

With some sizes of the inverters after the split (inv_2 or inv_4), the phases bench's operating
point at ss_cold or at sf_cold failed in every homotopy and in ngspice's transient start, with one
column's loads and with four. Which sizes converged changed with any one inverter and with the bias
leaf, and with one column's loads and the phase lines held by ideal sources at their levels the
operating point converges, so the failures mark an ill-conditioned operating point rather than one
sizing. The generator sized for one column fails the same way with four columns' loads at ss_cold
and sf_cold. The kept sizes, inv_2 after the rst and az splits and inv_4 at the en split, are one
of the sets that converge at all five corners with one column's loads, with the present bias leaf.
The four-column copy at sf_cold runs with a 1 TOhm node shunt in place of 500 GOhm; at 300 GOhm
every figure there is the same within 0.006 ns.
