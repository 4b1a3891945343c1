Drawn core: generated cells, labels and dummies
===============================================

The first full build of layout/wasrel_core.tcl failed DRC in the timing stage and the
comparators, and then LVS twice, once with vbp shorted to pd and once with vbp shorted to vdd.
Each cause is below with its fix. After the last fix, `signoff run signoff/wasrel_core.toml
--only drc,lvs,pex -v` passes DRC with no violation and matches 86 devices and 18 ports.

Two devices in one generated cell
---------------------------------

Magic's device generator names each cell with a short hash of its parameters. The charge PMOS
(1 um fingers, nf 6) and the second inverter's PMOS (2 um fingers, nf 2) got the same name, and
the second call painted into the first cell. KLayout reported Gat.f, Cnt.f and Act.c at every
placement of either. The script now renames each generated cell (wasrel_core_deviceN) right
after it is made, so a later call with a colliding hash starts a new cell.

Via pads against gate straps
----------------------------

A via1 pad of 0.3 um centred on the drain contact of a 0.3 um wide device comes within 0.14 um
of the gate strap, which the generator draws 0.21 um from the contacts (M1.b). The pads of the
leg switches, the pull-downs and the comparator clamps are moved 0.1 um away from the strap.

Taps drawn inside out on the mirrored half
------------------------------------------

The tap procedure shrank its contact area from the first to the second corner. On the left half
the mirrored corners came in reversed order, so the contact area and its metal1 grew past the
diffusion instead. The half-core tap procedure now sorts the corners first.

Labels placed before their metal
--------------------------------

Port labels were placed before the metal3 columns were painted. Magic then attached the vbp
label to the metal4 pd wire that crosses the same point, and signoff reported vbp and pd as
shorted. The labels are now placed after the tracks and columns, and vbp sits on its metal2
feed to the comparator tails, where no other metal crosses.

Base dummies joined to the vbp strap
------------------------------------

The generator straps the gate of a single-finger device from one contact to the other in
metal1. The end dummies of the base rows shared a contact with the first column, so the
dummy's strap, tied to vdd, met that column's vbp strap. The base dummies now stand 0.51 um
off across a diffusion break with both contacts on the vdd track.

Resistors without EXTBlock
--------------------------

Magic writes poly resistors without EXTBlock (111/0), and signoff then sees no resistor there.
layout/resistor_layers.py adds it over each resistor's poly, grown by 0.18 um, after Magic has
written the GDS. The first loads were rhigh, which also needs nSD (7/0). The loads are now rppd, and
nSD over an rppd body would turn it into an rhigh, so the step adds EXTBlock alone.

Resistor bars side by side
--------------------------

The comparator's loads are four rppd bars of 12.5 um at a pitch of 0.98 um in one guard ring, two in
series for each load, which netgen merges to the schematic's 25 um. The EXTBlock of neighbouring
bars left gaps of 0.12 um (EXTB.b, 0.31 um), so the step now closes gaps narrower than that. The bar
heads' own metal2 pads are below the Metal2 minimum area (M2.d) where nothing else is wired to them,
and the series joins and the vss ends are drawn on metal2 as well as metal1.

An n-well tie at each end of the tail rows
------------------------------------------

The tail rows are 21 um long and were tied to vdd only at their outer end. KLayout reported LU.a
(P+ Activ in an n-well more than 20 um from a tie) at the axis end. A tie on the axis, shared by
both halves, now serves that end, with the vbp strap joiner moved 0.05 um outward to clear it.
