Operating points that fail at ss_cold
=====================================

The loop bench's amplify phase has no DC path at the column node. With a 100 MOhm resistor
standing for the auto-zeroed operating point, the operating point at ss_cold did not converge and
the AC run had no crossover. A 1 MOhm resistor and a nodeset of the column and output at vcm
converge at every corner, and the zero that the resistor makes with Cf stays near 0.4 MHz.

The phases bench's operating point at ss_cold failed with the default sparse solver whenever the
rppd and the cap_cmim were both present. It runs with KLU, which this bench may use because it
has no noise analysis.

The column's transient benches first ran with KLU and 100 Ohm input drivers. One of the 30
offset samples at tt stopped with a time step too small on vcm. A 1 TOhm shunt on every node
(``rshunt=1e12``) let that sample through, but then the operating point at ss_cold failed with
KLU, and with the sparse solver mismatch samples 2 and 7 of the column bench stopped on a time
step too small at row inputs, which were driven through 100 Ohm into a bare gate.

Each bench input is now driven through 1 kOhm into 10 fF of estimated wire, and the transient
benches run with KLU and no shunt. The runs that had stopped (column at ss_cold and ff_hot,
column samples 2 and 7, offset samples 3 and 15, settle at ss_cold, power at tt) all run through.
The loop bench, an AC run, keeps the sparse solver with the shunt, which converges at every
corner without ngspice's transient fallback. The shunt draws 1 pA a volt, far below every current
that it measures.

Once the op-amp stopped parking its inner nodes, o1, o2 and the bias lines float between windows,
and the phases bench's operating point at ss_cold failed again. The transient benches now run with
the 1 TOhm shunt beside KLU as well. In a whole sign-off run the column bench at ss_cold then
stopped in its operating point with a singular matrix at a delay cell's rc node, as did the phases
and settle benches at ss with fast passives, -40 C and 1.08 V (make crossings). Allowing the
operating point 1000 iterations (``itl1=1000``) lets all of them converge; without the shunt, or
with the sparse solver, the column at ss_cold still failed (column deck at ss_cold, extracted
op-amp, rerun with each option). The settle bench at ff with slow passives, 85 C and 1.32 V still
stops on a time step too small at vcm 0.6 ns after az opens, and stands in signoff/pending.

The model bench's charge-amplifier block run first tied the comparator's clock to ground, and its
operating point at ss_cold failed with a singular matrix at the settle delay's rc node, with the
column's options. With the comparator clocked by cclk, as in the column, it converges at every
corner. A 10 GOhm shunt in place of the 1 TOhm one also converged, and was not kept.

With the 50 ns window and the doubled tail, two of the column bench's ten mismatch samples at tt
(seeds 3 and 4) stopped on a time step too small at node vcm, one near en rising and one near xen
rising. The same decks ran through with the node shunt at 100 GOhm and with gmin at 1e-11, each
changed alone. The column bench now uses a 100 GOhm shunt; on a floating node it
passes about 10 pA, which moves 100 fF by 0.1 mV per microsecond.

When the column began to place the op-amp and the array directly, in place of a charge-amplifier
parent, the settle and offcur benches, which put the op-amp on a supply of its own, stopped at 77
ns on a time step too small at clk, inside the first write window, with the 1 TOhm shunt. With the
column bench's 100 GOhm shunt both run through, but in a whole sign-off run the settle bench's
operating point at ss_cold then failed every homotopy and fell back to ngspice's transient start,
and with the drawn array the offset bench's mismatch sample 9 at tt stopped on a time step too
small at vcm 216 ns in, at 100 GOhm as at 1 TOhm. The operating point at ss_cold converges at 300
GOhm, 500 GOhm and 1 TOhm but not at 100 or 200 GOhm, and sample 9 runs through at 500 GOhm. The
settle and offset benches therefore use 500 GOhm, the column and offcur benches keep 100 GOhm, and
the rest 1 TOhm. At the crossing ss_fastpass_low the phases bench, which now drives the extracted
array, failed its operating point at 1 TOhm and converges at 100 to 500 GOhm; it uses 500 GOhm too,
and its figures at the five corners moved by less than 0.005 ns.

The shunt is not free: on sample 9, its deck rerun by hand with each shunt, the offset read 0.50 mV
at 500 GOhm, 0.52 mV at 100 GOhm with gmin at 1e-11, and 0.78 mV at 10 GOhm, where the shunt's
current begins to move the floating col node while the op-amp is off. Shunts of 100 GOhm and more
stay within a few tenths of a millivolt of each other, against an 18 mV row.

Four columns and the generators sized for them made the operating points more fragile. The tile
bench's operating point at ss_cold failed at 100 and 10 GOhm, then at 500 GOhm after the vcm
resistor and the supply decoupling changed, and converged at 1 TOhm, 300 and 200 GOhm; after the
bias leg's clamp changed it failed at 1 TOhm and converged at 500 GOhm at all three of its
corners, which the bench now uses. The phases bench, with the generator sized for four columns,
converges at ss_cold at 1 TOhm, 300 and 200 GOhm and not at 500 GOhm, and uses 1 TOhm. Each value
was found with operating-point-only copies of the decks at each corner, run by ``signoff sim``
outside CI; a different sizing anywhere in the tile can move it again. Two transient stalls came
with the tile as well. The tile bench at ff_hot stopped at 472 ns on a time step too small at vdd,
behind the grid's 1 Ohm, until the tile carried its own 5.4 pF of supply decoupling. The legs
bench's mismatch sample 3 at sf_cold stopped at the clock buffer's inner node while the clock came
straight from the source; it now comes through the tester's 1 kOhm and 10 fF, as in the column's
benches.
