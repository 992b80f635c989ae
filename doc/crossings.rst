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
The 49 runs took about 30 minutes on two cores, beside other runs.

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
row is marked missed. These figures are from the design with the 50 ns bias window
(doc/notes/bias-window.rst), in which every run went through.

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

================  ===============  ==============  =============  =============  ===============
crossing          phase_gap        autozero_delay  decision_time  bias_window    vout_valid
================  ===============  ==============  =============  =============  ===============
limit             at least 0.5 ns  6 to 11 ns      at least 4 ns  at most 50 ns  at least 40 ns
ss_cold_high      1.01             9.42            6.58           48.96          42.68
ff_hot_low        0.73             6.76            4.78           49.13          44.65
ff_cold_high      0.67             6.40            4.39           49.26          45.14
ss_fastpass_low   0.97             7.42            5.62           48.78          43.51
ss_fastpass_high  0.74             6.59            4.69           49.13          44.73
ff_slowpass_low   1.00             9.68            6.72           48.99          42.56
ff_slowpass_high  0.92             9.29            6.33           49.13          43.06
================  ===============  ==============  =============  =============  ===============

Bias generator (benches biasstart and biasstart_1us; the final leg current is the same in both):

================  =============  ================  ===========
crossing          bias_startup   bias_startup_1us  bias_leg
================  =============  ================  ===========
limit             at most 12 us  at most 3 us      10 to 40 uA
ss_cold_high      8.10           0.80              13.7
ff_hot_low        8.20           1.00              29.4
ff_cold_high      7.90           0.80              18.4
ss_fastpass_low   8.10           0.90              17.0
ss_fastpass_high  8.20           0.80              17.8
ff_slowpass_low   7.79           1.20              22.3
ff_slowpass_high  7.59           1.00              23.1
================  =============  ================  ===========

Loop margins (bench loop). The loop crosses 0 dB once at every crossing, so the margin at the last
crossing equals the one at the first (rows phase_margin_last and phase_margin_autozero_last).

================  ===============  =============  =====================  ====================
crossing          phase_margin     gain_margin    phase_margin_autozero  gain_margin_autozero
================  ===============  =============  =====================  ====================
limit             at least 55 deg  at least 6 dB  at least 45 deg        at least 6 dB
ss_cold_high      80.7             10.78          70.8                   9.11
ff_hot_low        77.6             12.18          65.2                   9.63
ff_cold_high      78.4             9.00           66.4                   6.27
ss_fastpass_low   75.2             12.51          59.5                   10.48
ss_fastpass_high  77.3             10.73          63.9                   8.42
ff_slowpass_low   80.5             12.15          71.2                   10.27
ff_slowpass_high  82.1             10.39          74.5                   8.38
================  ===============  =============  =====================  ====================

Wake and settling (bench settle):

================  ==================  ============  ==============  =================
crossing          settle              wake          wake_excursion  autozero_history
================  ==================  ============  ==============  =================
limit             at most 0.25 count  at most 5 ns  at most 50 mV   at most 0.1 count
ss_cold_high      0.011               3.78          58.3 missed     0.007
ff_hot_low        0.011               1.39          32.7            0.010
ff_cold_high      0.007               4.92          62.6 missed     0.004
ss_fastpass_low   0.012               2.10          52.0 missed     0.039
ss_fastpass_high  0.006               3.53          60.7 missed     0.004
ff_slowpass_low   0.010               3.46          46.2            0.009
ff_slowpass_high  0.010               3.31          54.0 missed     0.013
================  ==================  ============  ==============  =================

Rows missed
-----------

wake_excursion misses at five crossings, by 2 to 13 mV, the most at ff_cold_high (62.6 mV). It is
the overshoot of the wake that the row shows at tt (52.8 mV in CI, listed in signoff/pending): while the
bias is off d1 drifts toward vdd, so the first stage's mirror starts off at the wake and out rises
before the loop brings it back. The count-0 shift after a count-16 read stays at 0.039 count or
less at every crossing, so the excursion does not carry into the next read. The row stays listed,
with its attempts in doc/notes/bias-window.rst.

The landed design before the 50 ns window missed gain_margin_autozero at ff_cold_high (5.62 dB)
and stopped on a time step in the settle bench at ff_slowpass_high; with the doubled tail and the
new end of the window the first reads 6.27 dB and the second runs through.
