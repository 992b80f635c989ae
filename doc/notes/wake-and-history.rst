Wake transient and count history
================================

With the second-stage output parked at vss between windows, the output device was off when en
rose while its load was on, so out jumped by 0.2 V and rang for more than 8 ns. Auto-zero opened
on that ringing and left an 80 mV output offset. Leaving the inner nodes floating instead made the
result depend on the previous read: when reset pulled out back to vcm after a count-16 read, Cm1
and Cm2 lifted both inner nodes, and the next count-0 read came out 1.3 counts off
(schematic, development bench with ideal phases, tt).

The output stage is now a PMOS common source with an NMOS current-source load, so both inner
nodes work near 0.75 vdd. Parking both on out at vcm made the Miller charge the same after every
count, but the wake then started far from the working point; wake-from-working-state.rst has the
scheme that replaced it.
