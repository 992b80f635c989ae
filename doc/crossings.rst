Crossings outside CI
====================

The column's rows are judged at the five corners of the locked limits (tt, ss_cold, ff_hot,
sf_cold and fs_hot). The specification's ranges, 1.08 to 1.32 V and -40 to 85 C, also allow
combinations that none of these corners holds: slow transistors cold at the high supply, fast
transistors hot at the low supply or cold at the high supply, and passives that lean against the
transistors. Each block's shortest bench is run once at each of these crossings before the corners
count as closed. These runs are not part of CI.

Crossings
---------

================  =======  ======  ===========  ======================
crossing          process  supply  temperature  res, cap and hbt
================  =======  ======  ===========  ======================
ss_cold_high      ss       1.32 V  -40 C        wcs
ff_hot_low        ff       1.08 V  85 C         bcs
ff_cold_high      ff       1.32 V  -40 C        bcs
ss_fastpass_low   ss       1.08 V  -40 C        bcs
ss_fastpass_high  ss       1.32 V  -40 C        bcs
ff_slowpass_low   ff       1.08 V  85 C         wcs
ff_slowpass_high  ff       1.32 V  85 C         wcs
================  =======  ======  ===========  ======================

The first three keep the passives of the locked corner with the same transistors. The hbt corner
follows the passives, and the column uses no bipolar device.

Running the crossings
---------------------

``signoff/long/crossings.toml`` includes ``signoff/olivecolumn.toml`` and adds only the seven
corners, so the benches, cells, rows and limits are those of the sign-off. The Makefile's
``signoff`` target reads only ``signoff/*.toml``, which keeps ``signoff/long/`` out of CI.

::

    make crossings

builds the op-amp's layout (target ``gds``) and runs ``signoff sim signoff/long/crossings.toml
BENCH --corner CROSSING`` for every bench below at every crossing, two runs at a time, each on one
core. The printed output of a run goes to ``build/crossings/BENCH.CROSSING.txt``, and its deck,
netlists and ngspice log to ``build/crossings/BENCH/CROSSING/``. A missed row is printed and the
runs go on. At the end the target lists the missed rows, and it fails if any run gave no figures.
The 49 runs took about 14 minutes on two cores.

=============  ================================================  ================================
bench          block                                             rows
=============  ================================================  ================================
cell           cim_cell, two cells on shared bit lines           cell_write_read
strongarm      strongarm                                         comparator, comparator_time
phases         phases, driving the charge amplifier's switches   phase_gap, autozero_delay,
                                                                 decision_time
biasstart      biasgen on a 10 us supply ramp                    bias_startup, bias_leg
biasstart_1us  biasgen on a 1 us supply ramp                     bias_startup_1us, bias_leg_1us
loop           opamp in the charge amplifier, both phases        the phase and gain margins
settle         opamp wake and settling in the whole column       settle, wake, wake_excursion,
                                                                 autozero_history
=============  ================================================  ================================

Results
-------

The benches phases, loop and settle simulate the op-amp as extracted by Magic from
``build/gds/opamp.gds``, with its wiring capacitance, and every other block from its schematic,
with junction areas and estimated wire loads. The benches cell, strongarm, biasstart and
biasstart_1us simulate schematics only. The closing line of each run names the schematics that it
simulated, and each run's netlist names the extracted op-amp. All figures come from one run of
``make crossings``, and each is the named bench at the named crossing. A figure that misses its
row is marked missed, and "no figure" marks a run that stopped.

Cell and comparator (benches cell and strongarm):

================  ===============  ===================  ===============
crossing          cell_write_read  comparator           comparator_time
================  ===============  ===================  ===============
limit             at most 0 bits   at most 0 decisions  at most 4 ns
ss_cold_high      0                0                    0.88
ff_hot_low        0                0                    1.12
ff_cold_high      0                0                    0.64
ss_fastpass_low   0                0                    1.41
ss_fastpass_high  0                0                    0.87
ff_slowpass_low   0                0                    1.13
ff_slowpass_high  0                0                    0.86
================  ===============  ===================  ===============

Phase generator (bench phases):

================  ===============  ==============  =============
crossing          phase_gap        autozero_delay  decision_time
================  ===============  ==============  =============
limit             at least 0.5 ns  6 to 11 ns      at least 4 ns
ss_cold_high      1.26             9.38            8.22
ff_hot_low        0.98             6.72            5.97
ff_cold_high      0.83             6.37            5.54
ss_fastpass_low   1.33             7.36            6.84
ss_fastpass_high  0.98             6.56            5.85
ff_slowpass_low   1.25             9.64            8.41
ff_slowpass_high  1.10             9.26            7.98
================  ===============  ==============  =============

Bias generator (benches biasstart and biasstart_1us; the final leg current is the same in both):

================  =============  ================  ===========
crossing          bias_startup   bias_startup_1us  bias_leg
================  =============  ================  ===========
limit             at most 12 us  at most 3 us      10 to 40 uA
ss_cold_high      8.10           0.80              13.7
ff_hot_low        8.20           0.99              29.4
ff_cold_high      7.89           0.80              18.4
ss_fastpass_low   8.10           0.90              17.0
ss_fastpass_high  8.20           0.80              17.8
ff_slowpass_low   7.79           1.20              22.3
ff_slowpass_high  7.59           0.99              23.1
================  =============  ================  ===========

Loop margins (bench loop). The loop crosses 0 dB once at every crossing, so the margin at the last
crossing equals the one at the first (rows phase_margin_last and phase_margin_autozero_last).

================  ===============  =============  =====================  ====================
crossing          phase_margin     gain_margin    phase_margin_autozero  gain_margin_autozero
================  ===============  =============  =====================  ====================
limit             at least 55 deg  at least 6 dB  at least 45 deg        at least 6 dB
ss_cold_high      82.7             10.2           74.1                   8.75
ff_hot_low        79.0             11.2           67.4                   8.88
ff_cold_high      80.5             8.12           70.0                   5.62 missed
ss_fastpass_low   77.8             12.4           63.9                   10.5
ss_fastpass_high  79.6             10.1           67.7                   7.97
ff_slowpass_low   81.9             11.5           73.4                   9.74
ff_slowpass_high  83.4             9.52           76.4                   7.66
================  ===============  =============  =====================  ====================

Wake and settling (bench settle):

================  ==================  ============  ==============  =================
crossing          settle              wake          wake_excursion  autozero_history
================  ==================  ============  ==============  =================
limit             at most 0.25 count  at most 5 ns  at most 50 mV   at most 0.1 count
ss_cold_high      0.023               3.82          31.8            0.002
ff_hot_low        0.005               1.38          63.0 missed     0.003
ff_cold_high      0.004               0.87          29.9            0.007
ss_fastpass_low   0.004               0.33          19.1            0.042
ss_fastpass_high  0.004               0.62          23.7            0.005
ff_slowpass_low   0.013               0.30          39.8            0.0005
ff_slowpass_high  no figure           no figure     no figure       no figure
================  ==================  ============  ==============  =================

Rows missed
-----------

gain_margin_autozero at ff_cold_high (bench loop) is 5.62 dB against at least 6 dB. The
auto-zero loop gain crosses 0 dB at 103 MHz with 70 deg of phase margin and then lies on a shelf
between -5.2 and -5.8 dB from 240 to 400 MHz. Its phase passes -180 deg on that shelf, at
354 MHz. This is the shelf of the mirror poles described in the note "Gain peak past the
crossover", whose last section records three attempts on the inner Miller loop, none kept.

wake_excursion at ff_hot_low (bench settle) is 63.0 mV against at most 50 mV. In the wake after
the count-16 read, vout jumps 63 mV above its later level 0.5 ns after en rises, while the
op-amp's supply current peaks at 1.04 mA against a working level of 0.70 mA. vout then dips 21 mV
below that level 2.5 ns after en, and moves by 6 mV over the last nanosecond before az opens,
6.7 ns after en. The excursion is the kick at the wake, not ringing at the end of auto-zero.

Runs that stopped
-----------------

phases and settle at ss_fastpass_low first gave no figures. The operating point failed (gmin
stepping, source stepping and the transient operating point), with a singular matrix at the RC node
of a delay cell in phases (xrst_delay in the phases bench, xsettle_delay in the settle bench), and
the column bench at ss_cold failed the same way in a whole sign-off run. The transient benches now
allow the operating point 1000 iterations (``itl1=1000``), and both benches ran through at this
crossing; their figures in the tables above are from those reruns (``signoff sim
signoff/long/crossings.toml phases`` and ``settle --corner ss_fastpass_low``).

settle at ff_slowpass_high gives no figures. The transient stops at 1217.57 ns on a time step too
small at node vcm, 0.6 ns after az opens in the wake after the count-16 read. The same deck, run
again with one solver setting changed at a time (rshunt 1e11, reltol 1e-3, trtol 1 or gmin 1e-11),
runs through every time, with settle 0.005 to 0.020 count, wake_excursion 43.7 to 44.4 mV and
autozero_history 0.002 to 0.004 count, all met, so the stop is numerical. CI's benches keep their
setting.

Wake waveforms
--------------

vout, en, az and the op-amp's supply current of the settle bench were read around the wake after
the count-16 read (en rising near 1207 ns). They come from the settle decks that ``make crossings``
leaves under ``build/crossings/settle/CROSSING/``, run again in ngspice with a ``write`` of these
four vectors after the transient, and each run printed the same figures as in the table above. The
kick on vout comes within 0.7 ns of en, except at ss_cold_high (2.2 ns), and the dip that follows
within 5 ns. Over the last nanosecond before az opens, vout moves by 7 mV or less at every crossing
that was read, and part of that is the step that az's own edge couples in. The op-amp's supply
current overshoots to 1.5 to 2.1 times its working level as en rises and stays within 10% of that
level from 0.3 to 3.8 ns after en (row wake). At ff_cold_high its ringing touches the edge of that
band again about 4 ns after en, so a working level 1% lower would read about 4.2 ns there.

================  ===========  =================  =================  =================
crossing          az interval  kick above level   dip below level    vout in the last
                                                                     ns before az opens
================  ===========  =================  =================  =================
ss_cold_high      9.38 ns      31.8 mV            22.0 mV            6.1 mV
ff_cold_high      6.37 ns      29.9 mV            24.4 mV            5.2 mV
ss_fastpass_high  6.56 ns      22.3 mV            23.7 mV            5.0 mV
ff_hot_low        6.73 ns      63.0 mV            21.1 mV            6.0 mV
ff_slowpass_low   9.64 ns      39.8 mV            18.9 mV            5.3 mV
ff_slowpass_high  9.26 ns      43.8 mV            26.4 mV            7.2 mV
================  ===========  =================  =================  =================

The level is vout when az opens. At ff_slowpass_high the figures run up to the stop at 1217.57 ns.
