Drawing the cell under logic rules
==================================

layout/cim_cell.py draws the cell at 4.8 by 4.2 um with every schematic size as typed. The kit's
DRC deck found five faults on the way, each mended in the drawing rather than waived.

Metal1 area (M1.d)
------------------

A Via1 landing on a single source or drain strip of the PCells, the poly contacts of wl and xb,
and the isolated mid node of the product gate's PMOS pair each held less than 0.09 um^2 of Metal1.
Each now has a pad of about 0.29 by 0.32 um.

Poly notch (Gat.b)
------------------

The poly pad of the qb contact ended 0.095 um short of the product gate's PMOS gate, which left a
notch between them. The link is widened to the pad's edge, so pad and gate are one shape.

Metal1 neck (M1.a)
------------------

The q strips of the latch's NMOS and PMOS sit 0.03 um apart in x, so the riser that joins them
narrowed to 0.13 um where they met. The riser is now wide enough to cover both strips.

Metal2 notch (M2.b)
-------------------

The Metal2 pad of the plate's via stack stood 0.045 um out from the plate's 0.2 um riser, just
below its horizontal run. The stack moved to the riser's corner, at (3.05, 2.45).

Mirrored stacking (NBL.b)
-------------------------

The ntap1 PCell draws its buried n-layer 0.24 um around the diffusion, so a stack of cells
mirrored about x faces two of them 0.78 um apart, against 1.5 um; a trial 16-cell stack failed
NBL.b eight times. The column stacks the cell by translation alone, which passes DRC and LVS.
