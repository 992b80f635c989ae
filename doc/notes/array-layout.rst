Drawing the array
=================

layout/cim_array.py places the sixteen cells by translation with a dummy unit above and below,
Cf as three columns of 16, 16 and 8 units at the cells' pitch inside a ring of dummy units, and
the reset and auto-zero switches at the edge that faces the op-amp. Each Cf column has one col
strap on TopMetal1 drawn like the cells' strap, and col's bus runs on TopMetal2 through the lower
dummy row to the switches. The faults below were met on the way, in this order. Their figures
come from ``signoff extract signoff/cim_array.toml cim_array``, the array's own bench and the
column bench at tt, run by hand on each drawing outside CI; the last drawing's figures are also
those of the CI run at commit 7a576f4.

Out not joined
--------------

LVS found out in two pieces: Cf's Metal4 out line stopped short of the switches' out track. The
track now starts at Cf's exit.

Via stacks too close
--------------------

The Metal2 and Metal3 pads of the via stacks on the switches' substrate tie stood 0.2 um apart
(M2.b, M3.b). The stacks are now 1.2 um apart.

Step 29.2 mV from merged bottom plates
--------------------------------------

The first drawing merged Cf's bottom plates into one Metal5 sheet. col's TopMetal1 lines then
coupled 0.60 fF a unit to out, against the 0.33 fF a cell's line couples to its own plate, 24 fF
in all, and the extracted step fell to 29.2 mV. Each Cf unit is now drawn like a cell's: its own
plate, reached by a via under the capacitor through a window in a Metal4 vss sheet and joined on
Metal3 below the sheet. The step rose to 29.82 mV, still 0.6% low: col reached out through
15.67 fF of wiring (0.36 fF a Cf unit and 1.2 fF in the auto-zero switch) against 0.33 fF from a
cell's strap to its own plate. At count 16 that error is 0.11 count, which the column bench's
test_level figure showed at tt (0.108 count against 0.14).

Cf's wiring matched to the cells'
---------------------------------

Vss strips on Metal5 between Cf's units removed almost nothing (14.16 to 14.12 fF): Magic counts
a TopMetal1 edge's fringe to every Metal5 shape within 8 um, with no shielding by shapes on the
same layer, so each col strap also saw its neighbouring units' plates. Cf is therefore drawn as
three stand-alone columns, each with only vss dummies beside it, as the cells' column has. Each
unit then couples 0.321 fF to out, the bus no longer crosses out's plates, and out's via in the
auto-zero switch jogs aside so that out no longer runs beside col on Metal3. About 0.8 fF stays in
the switch, most of it the devices' own source and drain strips. A TopMetal2 strap 3.0 um wide over
the cells' column adds about 0.02 fF to each cell and balances it: col reaches out through
13.92 fF besides the units and the cells' plates through 13.81 fF in forty cells' worth, and the
array bench's step is 29.995 mV at tt (array_step). A wider strap coupled 1 aF to the first row
lines, so it stays at 3.0 um.

col beside out in the auto-zero switch
--------------------------------------

col's and out's wires ran side by side on Metal1 to Metal3 for about 6.5 um in the auto-zero
switch, 1.9 fF. One-finger devices with col's track under the NMOS and the PMOS vias placed low cut
it to 1.2 fF, and out's jog (above) to 0.8 fF.

col over a row line
-------------------

Where col's bus first crossed the column at a cell boundary, it passed over the 0.15 um end of a
row line that the cell's vss sheet leaves bare, 1 aF to word4. The bus now reaches the column
through the lower dummy row, below every row line, and the extraction finds no row line on col.

Dummies beside col's line
-------------------------

A dummy unit drawn by the kit's PCell at the cells' pitch would sit 0.84 um from the end of col's
TopMetal1 line, under the 1.64 um that TM1.b asks. The dummies are drawn from their layers, with
the top plate cut back 0.86 um on the inner side and tied to its own bottom plate.

col leaves Cf on TopMetal2
--------------------------

On TopMetal1 the dummy ring blocks col's way out (TM1.b), and inside the block the 0.4 and 1.0 um
gaps between plates leave no room for the 1.04 um landing of a via down to Metal5. col therefore
leaves Cf on TopMetal2.

Widened switch pads (M2.b)
--------------------------

Growing the switches' Metal2 pads by 0.35 um left the reset switch's vcm pad 0.105 um from the
auto-zero switch's col pad. The pads now grow 0.25 um, away from the other strip of their device.
