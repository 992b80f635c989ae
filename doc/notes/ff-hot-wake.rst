Auto-zero residue at ff_hot
===========================

At ff_hot the auto-zero interval is shortest (6.4 ns) and the op-amp's currents are 1.55 times
their tt values, because the constant-gm leg gives 31 uA there. The wake still rings by about
60 mV when az opens, so the frozen residue follows small differences in the state at wake. After a
count-16 read the held vbn line starts 8 mV lower than after a count-0 read, through the output
load's gate-drain overlap and its drain's larger swing, and the count-0 output moves by 0.48 count
(settle bench on the schematic, row autozero_history, limit 0.1; 0.38 to 0.53 count over the CI runs as the bench options changed). The same offset and a 1.3% low gain put the
column bench's count-16 level past the threshold half a count below it, which is the one wrong
read at ff_hot.

Attempts on the settle bench at ff_hot, none kept:

.. list-table::
   :header-rows: 1

   * - Change
     - az_shift_count at ff_hot
   * - hold capacitors 1.5 pF on vbn and 0.6 pF on vbp
     - 0.26
   * - hold capacitor 3 pF on vbn
     - 0.47
   * - output load switched on through a 3 ns rc and off at once
     - no figure, the transient stopped on a time step too small

The residue does not fall steadily with the hold capacitance, so the cause is the ringing at the
end of auto-zero rather than the coupling into vbn alone. The op-amp now stays on until out is back
at vcm and wakes from its working state, which brings the shift to 0.004 count at ff_hot
(wake-from-working-state.rst).
