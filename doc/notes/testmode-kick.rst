Comparator kick in test mode
============================

With the 50 ns window the comparator decides on clk's falling edge, 33.6 to 40.7 ns after en, and
so before the point 40 ns after en where the settling row reads vout. The StrongARM's kickback
moves vout by up to 0.41 count when cclk rises, and the loop has not brought it back by en + 40 ns:
0.09 to 0.34 count from its level at tt, counts 16 to 9 (transistor column of the model bench,
driven by the sequencer in test mode, ``make datasheet`` at commit 26a3d64; the datasheet's
settling plot). The decision itself is taken before the kick, so the test bits are right at every
corner (column and sequencer_column rows).

Reads with tm low do not clock the comparator and meet the settling row, which the settle bench
judges that way. A decision after en + 40 ns would need the window past 50 ns, or en rising earlier
after clk, which has the same effect. The case stays in signoff/pending as testmode_kick.
