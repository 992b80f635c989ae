Model loop gain read from a saturated op-amp
============================================

The model's finite-gain term takes the charge amplifier's loop gain from an ac block run. The
first version read it at 100 Hz with 1 TOhm from out to col, for a zero with Cf below 1 Hz,
together with the transient benches' 1 TOhm node shunt. It read -70.7 dB.

The operating point showed the cause. The shunt and the feedback resistor divided out down to
col, and a few picoamperes of leakage of the reset and auto-zero switches on col, through 1 TOhm,
put out 0.27 V above col, so the op-amp sat at 1.18 V with its output stage in triode.

With 1 GOhm and no shunt the operating point at tt was right, and the gain read at 2 kHz (above
the zero with Cf near 0.4 kHz, below the op-amp's first pole near 15 kHz) was 70.0 dB. At ss_cold
the same deck settled with out at the rail and col 0.1 V below vcm and read -75.8 dB. The block
run now keeps 1 GOhm and puts the 1 TOhm shunt back, which makes the operating point right at
all five corners: 68.5 dB at tt, 60.9 to 70.5 dB over the corners (the model bench's loop block
run at each corner).
