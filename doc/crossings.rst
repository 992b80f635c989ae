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
corners, so the benches, cells, rows and limits are those of the sign-off;
``signoff/long/cell-crossings.toml`` and ``signoff/long/array-crossings.toml`` do the same for the
drawn cell's and the drawn array's own configurations. The Makefile's ``signoff`` target reads only
``signoff/*.toml``, which keeps ``signoff/long/`` out of CI.

::

    make crossings CROSSING_JOBS=5

draws the layouts (target ``gds``) and runs ``signoff sim CONFIG BENCH --corner CROSSING`` for
every bench below at every crossing, CROSSING_JOBS runs at a time (two unless set), each on one
core. The printed output of a run goes to ``build/crossings/BENCH.CROSSING.txt``, and its deck,
netlists and ngspice log to ``build/crossings/BENCH/CROSSING/``. A missed row is printed and the
runs go on. At the end the target lists the missed rows, and it fails if any run gave no figures.
The 56 runs took about 6 minutes with five at a time on an 8-core machine.

=============  ================================================  ================================
bench          block                                             rows
=============  ================================================  ================================
cell           cim_cell, two drawn cells on shared bit lines     cell_write_read
cim_array      the drawn array with an ideal op-amp's out        array_step, array_coupling
strongarm      strongarm                                         comparator, comparator_time
phases         phases, driving the array's switches              phase_gap, autozero_delay,
                                                                 decision_time
biasstart      biasgen on a 10 us supply ramp                    bias_startup, bias_leg
biasstart_1us  biasgen on a 1 us supply ramp                     bias_startup_1us, bias_leg_1us
loop           opamp and array, both phases                      the phase and gain margins
settle         opamp wake and settling in the whole column       settle, wake, wake_excursion,
                                                                 autozero_history
=============  ================================================  ================================

Results
-------

The benches phases, loop and settle simulate the op-amp and the array as extracted by Magic from
``build/gds/opamp.gds`` and ``build/gds/cim_array.gds``, with their wiring capacitance, and every
other block from its schematic, with junction areas and estimated wire loads. The benches cell and
cim_array simulate the extracted cell and array alone, and strongarm, biasstart and biasstart_1us
simulate schematics only. All figures come from one run of ``make crossings`` on the circuits of
commit 39e8251, and each is the named bench at the named crossing. The phases bench at
ss_fastpass_low first failed its operating point there; it ran again with the 500 GOhm node shunt
that the deck now uses (doc/notes/convergence.rst), and its figures are from that run. A figure
that misses its row is marked missed.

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

Array (bench cim_array):

================  ===============  =================
crossing          array_step       array_coupling
================  ===============  =================
limit             28.5 to 31.5 mV  at most 0.1 count
ss_cold_high      30.00            4.5e-06
ff_hot_low        29.96            2.8e-05
ff_cold_high      29.99            0.0e+00
ss_fastpass_low   29.99            0.0e+00
ss_fastpass_high  30.00            0.0e+00
ff_slowpass_low   29.96            2.8e-05
ff_slowpass_high  29.96            2.3e-05
================  ===============  =================

Phase generator (bench phases):

================  ===============  ==============  =============  =============  ==============
crossing          phase_gap        autozero_delay  decision_time  bias_window    vout_valid
================  ===============  ==============  =============  =============  ==============
limit             at least 0.5 ns  6 to 11 ns      at least 4 ns  at most 50 ns  at least 40 ns
ss_cold_high      1.01             9.42            6.58           48.96          42.68
ff_hot_low        0.73             6.76            4.78           49.13          44.65
ff_cold_high      0.67             6.40            4.39           49.26          45.14
ss_fastpass_low   0.97             7.42            5.62           48.77          43.52
ss_fastpass_high  0.75             6.60            4.69           49.12          44.73
ff_slowpass_low   1.00             9.68            6.73           48.99          42.55
ff_slowpass_high  0.92             9.29            6.33           49.13          43.06
================  ===============  ==============  =============  =============  ==============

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
ss_cold_high      80.7             10.85          70.0                   8.982
ff_hot_low        77.6             12.10          64.0                   9.293
ff_cold_high      78.4             8.97           65.1                   5.995 missed
ss_fastpass_low   75.3             12.32          58.2                   10.042
ss_fastpass_high  77.4             10.66          62.5                   8.094
ff_slowpass_low   80.5             12.19          70.5                   10.111
ff_slowpass_high  82.1             10.49          73.9                   8.277
================  ===============  =============  =====================  ====================

Wake and settling (bench settle):

================  ==================  ============  ==============  =================
crossing          settle              wake          wake_excursion  autozero_history
================  ==================  ============  ==============  =================
limit             at most 0.25 count  at most 5 ns  at most 50 mV   at most 0.1 count
ss_cold_high      0.011               4.02          56.9 missed     0.004
ff_hot_low        0.007               1.39          30.9            0.008
ff_cold_high      0.005               5.03 missed   59.0 missed     0.007
ss_fastpass_low   0.011               2.12          48.5            0.030
ss_fastpass_high  0.005               3.79          58.8 missed     0.000
ff_slowpass_low   0.007               3.45          45.3            0.008
ff_slowpass_high  0.007               3.55          51.4 missed     0.013
================  ==================  ============  ==============  =================

Rows missed
-----------

wake_excursion misses at four crossings, by 1 to 9 mV, the most at ff_cold_high (59.0 mV). It is
the overshoot of the wake that the row shows at tt (51.8 mV, listed in signoff/pending): while the
bias is off d1 drifts toward vdd, so the first stage's mirror starts off at the wake and out rises
before the loop brings it back. The count-0 shift after a count-16 read stays at 0.030 count or
less at every crossing, so the excursion does not carry into the next read. The row stays listed,
with its attempts in doc/notes/bias-window.rst.

At ff_cold_high the auto-zero loop's gain margin reads 5.995 dB against 6 dB, and the wake takes
5.03 ns against 5 ns. With the array's schematic and its 25 fF col estimate they read 6.27 dB and
4.92 ns; the drawn col carries 56 fF, most of it to the Metal4 vss sheets that shield it from the
row lines, and in unity gain that load sits on the op-amp's output. Both are listed in
signoff/pending under cross_corners.

The landed design before the 50 ns window missed gain_margin_autozero at ff_cold_high (5.62 dB)
and stopped on a time step in the settle bench at ff_slowpass_high; with the doubled tail and the
new end of the window the first read 6.27 dB and the second runs through.
