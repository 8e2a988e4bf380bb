Primitives on SKY130
====================

The primitives are drawn with klayout.db from the recognition layers of the
kit's decks and the rule values of the technology table (``mound/tech``). No
kit cell is copied or instanced. Each primitive writes its own netlist through
a jinja2 template, and that netlist is the schematic that LVS compares the
layout with. Parallel devices are repeated instances, never ``m=``.

pnp_05v5 unit
-------------

The unit is a vertical pnp (``sky130_fd_pr__pnp_05v5_W3p40L3p40``). Its emitter
is a 3.40 um square of p+ diffusion in an n-well that forms the base. The base
is contacted by an n-tap ring inside the well, and the collector is the
substrate, tied by a p-tap ring around the well. The pnp marker (82/44) covers
the well and its collector ring, which makes Magic read the well as the base
of a bipolar.

==============================  =========  =====================================
Feature                         Half-size  Rule that sets it
==============================  =========  =====================================
emitter diffusion               1.700 um   model W3p40L3p40
emitter to base tap             0.300 um   difftap.3 and psd.5a on both sides
base tap ring width             0.480 um   licon.7 and nwell.1
n-well edge                     2.660 um   difftap.10
collector ring inner edge       2.790 um   difftap.11
==============================  =========  =====================================

Guard ring
----------

A guard ring is a closed tap ring around a box, drawn as four side strips
(bottom and top across the full width, left and right between them). Every
side holds a row of licons along its middle, li1 over the whole side, a row of
mcons and met1 over the whole side. A p-tap ring carries psdm, and an n-tap
ring carries nsdm and an n-well that encloses the tap by 0.18 um. The
contacted tap ring itself is drawn by ``mound/devices/tap.py``, below both the
guard ring and the pnp unit, whose base ring is the same drawing in the unit's
own well.

Bipolar array
-------------

The array is built from tiles of 3x3 units with Q1 in the centre of each tile
and eight Q2 around it. The tiles form a grid of rows and columns, and one ring
of dummy units surrounds the whole grid, so every row and column ends in a
dummy at both ends. A dummy has its emitter tied to the base. The unit pitch
is 6.90 um (15 routing tracks), which leaves 0.27 um between the collector
rings of neighbours. The collector rings are joined into one mesh of psdm,
li1 and met1. A p-tap guard ring and an n-tap guard ring in a well of its own
surround the units.

Each column carries met2 straps: one over the right side of the base rings, one
for E2 and, in the columns of the tile centres, one for E1. Above the array
met1 bars join the E2 straps and the E1 straps, and below it a met1 bar joins
the base straps. The cell ``bipolar_array`` has one tile, which is what SKY130
needs. The cell ``bipolar_array_4x4`` has 16 tiles, the least that SG13G2
needs, and is signed off on SKY130 as a test of the generator.

=====  =============================================================
Pin    Net
=====  =============================================================
E1     emitters of Q1, one unit per tile
E2     emitters of Q2, eight units per tile
B      common base, with the dummies' emitters
C      common collector, the substrate under the array
VDD    n-tap guard ring and its well
=====  =============================================================

Every pin sits on the routing grid of 0.46 um, on met1.

Results
-------

The figures below come from ``signoff run signoff/prims_sky130.toml`` on the
extracted netlists, at the corners tt, ss_cold and ff_hot, each at -40, 27 and
125 °C. The ratio is ΔVBE between Q1 and Q2 at 0.3 uA per Q1 unit on each
side, divided by VT·ln 8.

=====================  ==================  =====================  ==============
Cell                   Area                bipolar_ratio          Limit
=====================  ==================  =====================  ==============
bipolar_array          1521.4 um²          1.0123 to 1.0144       0.98 to 1.06
bipolar_array_4x4      10270 um²           1.0123 to 1.0144       0.98 to 1.06
guard_ring             103.37 um²          (no bench)
=====================  ==================  =====================  ==============

At tt and 27 °C the schematic gives a ratio of 1.0128 and a VBE of Q1 of
648.1 mV. A hand evaluation of the Gummel-Poon equations of the model card
gives 1.0130 and 648.3 mV (``tests/test_dvbe_hand.py``). Most of the 1.3 %
above unity comes from the reverse Early voltage (VAR = 4.3 V), because the
two sides sit about 54 mV apart in VEB, and a smaller part from the
recombination base current (NE = 1.64), which is larger at the lower current
per Q2 unit. Seven or nine Q2 units would give about 0.95 or 1.07, both
outside the window.

The layout checks of ``mound/checks`` read the same GDS: the centroids of E1
and E2 lie 0 nm from the array centre on both arrays, every ring side holds at
least 10 contacts, and every pin lies 0 nm from the grid. The ring check finds
each ring from the device diffusion it encloses. Every device must sit inside
a closed ring, and any piece of tap that encloses no device is reported as an
open ring, so a ring broken into pieces fails however it was broken.

Netlist primitives of the block
-------------------------------

The block uses four more primitives whose netlists exist and whose layouts are
not drawn yet. Each writes its subcircuit through the same template, with its
dummies as real devices, so that the layout generator can later emit the same
text for LVS.

==============  =============================================  ==============================================================
Primitive       Ports                                          Netlist
==============  =============================================  ==============================================================
mirror          IN, OUT1 to OUTn, S, B                         equal units: reference units diode-connected on IN, each output a count of units, one dummy at each end with every terminal on S
abba_pair       DA, DB, GA, GB, S, B                           unit devices of sides A and B in the order ABBA, one dummy at each end with every terminal on B
resistor_array  NAME_A and NAME_B of each resistor, BODY       strings of equal units in series and parallel, each string written as one device of the string's length, dummy units at both ends on BODY
mos_capacitor   TOP, BOTTOM                                    thick-oxide gate capacitor, gates on TOP, drain, source and body of every finger on BOTTOM
==============  =============================================  ==============================================================

A channel longer than the kit's longest binned length (20 µm on SKY130) is
written as a series stack of equal devices whose inner nets are named after
the device. The bipolar array takes the count of Q2 units per tile as a
parameter, so that the block's ratio fault can cut it.
