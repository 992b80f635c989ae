CI over 30 minutes with the model bench
=======================================

With the model bench and the sequencer's flow added, ``.ci/run`` took 34 min 34 s, and 35 min
28 s after the benches were listed longest first in signoff/olivecolumn.toml, which does not set
the order. signoff starts runs
in the order of the rows, and the included locked rows come first: the column bench's fifteen runs
(about 10 minutes each) fill the eight cores in two waves, the offset, settle, loop and power runs
queue behind them, and the model bench, a single run of about 9.5 minutes, started 23 minutes into
the run and ended last. The planted fault on the model's step then reran the whole block set for
another 87 s after the sign-off.

The changes that brought it back:

- the model bench runs its three block decks side by side, and reads its transistor ramp in two
  halves side by side (counts 0 to 8 and 9 to 16), each started by the sequencer at its first
  count, which the sequencer now takes as an input: 5.5 minutes instead of 9.5
- the model's step has a bench of its own (model_step: the netlist and the loop block run), so
  its planted fault reruns in seconds
- the second test-mode bit at the low end of the range is taken on the ramp's read of count 15,
  and the second count-0 bit on a readback of a cell that holds 0, so the column bench has no
  extra reads (37 cycles instead of 39)
- the two sign-off configurations run side by side

A run with all of these but the two halves took 32 min 24 s, and the run with the halves
27 min 36 s.

CPU time with the 50 ns window
------------------------------

With the power bench's held-bias column, the slow-rate bench and the doubled tail, a clean run of
``.ci/run`` at commit 6fc2d07 took 27 min 39 s and 201.7 CPU minutes (user and system time of the
whole run), over the 200 CPU minutes that a 2-core machine allows within CI's two hours. By the
runs' folder times the column bench took about 135 of them (fifteen runs of about 9 minutes), the
offset bench 23, the settle bench 9.4, the slow-rate bench 7.3 and the power bench 7.2. Two
benches now read less without judging less: the settle bench holds the bias for 200 ns instead of
500 ns before it takes the final value, and the power bench averages six cycles, three of each
count, instead of ten.

The next clean run, at commit 8037f0c, took 26 min 4 s and 197.0 CPU minutes; by folder times the
settle bench took 8.7 CPU minutes and the power bench 5.5.

The run after it, at commit 0955b04, ran the same decks with one more row read from the phases
bench and took 31 min 6 s and 237.8 CPU minutes, with nothing else running on the machine. The
CPU time of identical work varies by about a fifth between runs on this machine, so 197 CPU
minutes leaves no margin: the column bench, 15 runs of about 9 minutes, is where a further cut
would have to come from, by reading fewer cycles without judging less.

Two reads for the written pattern
---------------------------------

With the array drawn and extracted, the column bench would have taken more than its 135 minutes,
and the last runs were already over 200 CPU minutes. The column bench now reads its written
pattern in two reads, the pattern and its complement as row inputs, instead of sixteen one-hot
readbacks and three mixed reads: with x equal to the pattern the count is the number of ones that
the cells kept, so a lost one lowers it, and with x equal to the complement the count is 0 unless
a cell turned to 1. Every stored bit thus shows in a count, and the two reads are the bench's mixed
reads. The bench went from 37 cycles to 20, and at tt, with the array's schematic, one run took
277 CPU seconds against 493 for the 37-cycle deck, with errors 0, step 29.98 mV and INL
0.010 count in both. Runs that read nothing after their last sample (column, offset, settle and
coupling) end 5 ns after it.

Three clean CI runs with the extracted array took 20 min 41 s and 155.0 CPU minutes (commit
37584c4), 18 min 23 s and 139.5 (commit 9219018) and 19 min 12 s and 146.6 (commit 7a576f4, the
last, which differs from the one before only in the model bench's block run); the README has each
bench's share in the last. Their benches added up to 156.1, 139.9 and 146.9 minutes of run-folder
time, against the 140 that the plan gives each piece of work, which stays listed
(ci_bench_table).

The tile's benches
------------------

The tile bench reads seven cycles of four columns at tt, ss_cold and ff_hot, about 6.5 CPU minutes
a run, and the legs bench 20 mismatch runs of a core, four legs and the phase generator, about
17 s each. To make room, the solver's tolerance and the warm-up cycles were measured on the column
and offset benches, each run by ``signoff sim`` on the commit before the tile, with the
transient's time points counted by ngspice:

=============================  ============================  ======================================
setting                        time points, column at tt     outcome
=============================  ============================  ======================================
reltol 1e-4 (the benches')     87,148                        every run completes
reltol 5e-4                    54,052                        levels within 0.7 mV of 1e-4; mismatch
                                                             sample 8 of the column stopped on a time
                                                             step too small at a row input
reltol 5e-4, 50 fF on inputs   not counted                   all 15 column runs complete (CI run)
reltol 1e-3                    39,621                        a column sample and the settle bench's
                                                             operating point at ss_cold stopped
=============================  ============================  ======================================

The column bench runs at reltol 5e-4 with 50 fF of wire on each input; every other bench stays at
1e-4, since the settle and offset figures moved by up to 0.35 ns and 1.8 mV at 1e-3. Three quarters
of each cycle's time points fall on the phase generator's edges, which no option thins without
loosening the step control. The offset bench now reads after one warm-up cycle instead of two: on
each of its 30 samples the count-0 level moves by at most 0.15 mV, and the bench takes 0.61 of its
time points. The supply-ramp benches end 8 us after the ramp instead of 20 us, well after the
start-up that they time.
