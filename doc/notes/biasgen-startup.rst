Bias generator start-up
=======================

The bias generator is a beta multiplier. Its start-up branch pulls the pmos mirror on until the
cascode bias vcas shows the mirror conducting. The output leg feeds the op-amp's local reference,
which cuts the leg with an nmos series switch while en is low. A follower clamp then holds iref up,
so the leg kicks little charge into vn and vcas when the cut closes.

Start-up benches
----------------

Three benches ramp the supply from 0 to vdd, over 10 us (biasstart), 1 us (biasstart_1us) and
200 us (biasstart_200us). Each loads the leg with a replica of the op-amp's local reference (xref,
xsref, xdref, xdrefp and xcbp, with the gates of xpbn and xm8 on vbp). A 10 MHz source at 50% duty,
low first, drives en and enb through 1 kOhm and a kit buffer and inverter on the ramped supply, so
the switch toggles as it does in the op-amp from the first cycle on. The leg current is sampled
45 ns into each bias window. Its final value is the mean of the last ten windows, and the start-up
time is the first window within 5% of it, so it has a resolution of 100 ns. The own current is the
generator's supply current averaged over the last ten whole cycles. The three benches run one
deck, tb/biasstart.sp, with the ramp as its parameter, and each run ends 8 us after the ramp.

Every figure below is from the schematic, from biasstart, biasstart_1us and biasstart_200us run
by ``signoff sim`` at each corner. They were taken with the generator of one column, one leg and 0.6 pF on
vn and vcas; the core of the tile, with four legs and 2.4 pF on each line, is in
doc/notes/bias-legs.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up, 10 us ramp
     - 1 us ramp
     - 200 us ramp
     - Leg current
     - Own current
   * - tt
     - 7.80 us
     - 0.80 us
     - 155.7 us
     - 19.9 uA
     - 22.7 uA
   * - ss_cold
     - 8.00 us
     - 0.80 us
     - 159.5 us
     - 13.1 uA
     - 14.9 uA
   * - ff_hot
     - 7.60 us
     - 1.00 us
     - 152.6 us
     - 30.6 uA
     - 35.1 uA
   * - sf_cold
     - 8.10 us
     - 0.80 us
     - 161.7 us
     - 15.2 uA
     - 17.4 uA
   * - fs_hot
     - 8.20 us
     - 1.20 us
     - 163.3 us
     - 25.0 uA
     - 27.6 uA

The generator starts on all three ramps at every corner, and each ramp ends in the same leg and
own current. On the two slow ramps the leg reaches its band once the supply passes 0.86 V
(ss_cold) to 1.0 V (ff_hot), because the leg needs the reference's vsg and the cascodes'
headroom. On the 1 us ramp it arrives no later than 0.2 us after the ramp's end. The start-up time is thus
set by the supply, and the row bias_startup (12 us on the 10 us ramp) holds with 3.8 us to spare.

The start-up time is measured against whatever final value the run reaches, so the row bias_leg
holds that value between 10 and 40 uA. Before the generator starts, the leg carries 0.5 uA or less
(biasstart at tt, first 4.4 us), and a generator whose resistor is a twelfth of its length gave
244 uA (biasstart at tt with xr at l=4u, schematic).

The own current is higher while the leg is cut, because the clamp then carries the leg from the
generator's supply (32.7 uA cut against 12.7 uA in the window at tt). The clamp holds iref at
0.34 V at tt, 0.14 V at ss_cold and 0.51 V at ff_hot while the leg is cut, against 0.56, 0.41 and
0.71 V in the window. When en rises, the charge on dref gives a leg spike of 87 to 97 uA, and the
leg is within 2% of its window value after 1.3 ns at tt, 2.8 ns at ss_cold and 0.7 ns at ff_hot
(biasstart at each corner, last cycle, schematic).

At the crossing of ff, 1.32 V and -40 C the 10 us ramp gives 7.90 us and 18.4 uA (biasstart,
schematic). The 200 us ramp takes about 2 minutes of CPU a corner, so it runs outside CI.

Stuck at ss_cold
----------------

The start-up branch first sensed vn. At ss_cold it switched off while both cascodes were still
off, and the generator only started 13.5 us into the 10 us supply ramp (biasstart bench,
schematic). The start-up now senses vcas. The clamp was added because the collapsed leg came back
22% high and took 16 to 24 ns to settle.
