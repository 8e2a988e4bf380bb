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

.. image:: pictures/guard_ring.png
   :alt: guard_ring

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

.. image:: pictures/bipolar_array.png
   :alt: bipolar_array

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

Thick-oxide MOS body
--------------------

The block's transistors are nfet_g5v0d10v5 and pfet_g5v0d10v5, drawn by
``mound/devices/sky130_mos.py`` from the layers that the decks recognise:
diffusion, poly, the thick-oxide marker (hvi), nsdm or psdm, and for a PMOS an
n-well. A row is a line of fingers along x, with W vertical. Neighbouring
fingers share a contacted strip where their nets agree and the diffusion
breaks where they do not, and the orientation of every finger is chosen to
break it as few times as possible. A channel longer than 20 µm is a stack of
20 µm gates joined by uncontacted diffusion. Gates on the array's gate net
reach down to a poly bar below the row, and every other gate (a dummy's) has
a contact head above the diffusion, tied in li1 to the strips on both sides.
Every contacted strip carries a licon column, li1, an mcon column and met1.

==================================  =========  ============================
Dimension                           Value      Rule that sets it
==================================  =========  ============================
contacted strip between two gates   0.28 µm    licon.11 on both sides
contacted strip at an island's end  0.29 µm    licon.5c, poly.7, difftap.14
uncontacted strip inside a stack    0.30 µm    poly.2 and poly.7
diffusion break                     0.30 µm    difftap.15a
gate end beyond the diffusion       0.13 µm    poly.8
head contact above the diffusion    0.25 µm    licon.9, licon.4
poly bar below the diffusion        0.34 µm    poly.8 and poly.2
npc around a poly contact           0.10 µm    licon.6, kept everywhere
n-well around the n-tap ring        0.33 µm    difftap.19
diffusion to the ring's tap         ≥ 0.47 µm  difftap.15b
==================================  =========  ============================

Strip widths are whole multiples of 10 nm, so a row's half width stays on the
5 nm grid and rows of different widths share one centre. No MOS cell draws
above met2, which the technology table names as the primitives' top layer.

Current mirrors
---------------

A mirror is drawn on a grid of slots in rows, one finger (a whole stack) to a
slot, with a dummy at both ends of every row. The slots are filled in pairs
that are point-symmetric about the array centre, and the groups are dealt out
over the pairs so that each spreads across the grid. Only one group can hold
the centre slot, so where more than one group has an odd unit count every
unit is split into two fingers of half the width. The emitted netlist is the
one of the drawn array, with the split fingers and one dummy gate for every
end. The rows and columns are chosen for the outline nearest a square, and
the rows' estimated height is held to 25.5 µm, so that the ring around them
stays within the 15 µm tap distance of LU.2 from every part.
Each row has a met2 bus above it for every drain net and one below it for S.
The buses end on met1 tracks at the left, two grid steps apart, which join the
rows and carry the gate bar, and each port's pin sits on its bus on the
routing grid, 0.37 µm long along x so that the router's via2 can land on it. The guard
ring is the body's tap (B): an n-tap ring in the array's well for PMOS, a
p-tap ring for NMOS, with a via to a met2 pin on its bottom side.

=====================  ======================  =========  ============  ===============
Cell                   Ratio and unit (µm)     Fingers    Grid          Size (µm)
=====================  ======================  =========  ============  ===============
bor33_pg_mirror        PMOS 1:8:2:2 of 2/4     1          3 x 5         40.60 x 21.05
bor33_nb_mirror        NMOS 1:1:1:3 of 4/20    2 of 2/20  4 x 3         110.93 x 26.82
bor33_comparator_load  PMOS 1:1 of 4/40        2 of 2/40  4 x 1         88.27 x 22.89
bor33_a1_load          NMOS 1:1 of 4/80        2 of 2/80  4 x 1         128.54 x 22.68
=====================  ======================  =========  ============  ===============

The A1 load, two loose stacks before, is one mirror (IN on DX, OUT1 on O1).

.. image:: pictures/bor33_pg_mirror.png
   :alt: bor33_pg_mirror

.. image:: pictures/bor33_nb_mirror.png
   :alt: bor33_nb_mirror

.. image:: pictures/bor33_comparator_load.png
   :alt: bor33_comparator_load

.. image:: pictures/bor33_a1_load.png
   :alt: bor33_a1_load

ABBA pairs
----------

A pair is drawn on the same body as the mirrors, in rows of the order ABBA,
so that each pair of equal units shares its drain and each pair of different
units shares the source S, and the diffusion never breaks inside a row. With
more than one row, the lower half of the rows is the upper half turned about
the array centre, which crosses the rows' order (ABBA over BAAB). A's gates
reach down to a poly bar below each row and B's up to a second bar above the
dummy heads. The dummy at each end of every row has every terminal on the
body B, as the pair's netlist has always written it, so it stands on an island
of its own beside the row. The rows are as many as keep the outline nearest a
square while every row stays within the tap distance of the ring above or
below it, which for the 10 µm wide A1 units allows two rows.

======================  ===========================  ===================  ===============  =========
Cell                    Units                        Rows                 Size (µm)        Area
======================  ===========================  ===================  ===============  =========
bor33_a1_pair           PMOS 14 a side of 10/10      2, ABBA over BAAB    175.66 x 31.63   5556 µm²
bor33_comparator_pair   NMOS 2 a side of 10/4        1, ABBA              37.34 x 17.16    641 µm²
======================  ===========================  ===================  ===============  =========

.. image:: pictures/bor33_a1_pair.png
   :alt: bor33_a1_pair

.. image:: pictures/bor33_comparator_pair.png
   :alt: bor33_comparator_pair

Each pair has a row of its drain-current ratio I(DA)/I(DB) at equal gate and
drain voltages, with S fed the block's tail current (148.85 nA from the PG
mirror into A1, 150.09 nA into the NB mirror from the comparator), held to 1
within 1 % at every corner and temperature with the mismatch off. Every unit
then sits at the same voltages, so the ratio is that of the units: one unit
fewer on side A reads 13/14 = 0.929 on A1 and 1/2 on the comparator, and a
unit of side A wired to side B 13/15 = 0.867 and 1/3
(``python -m studies.pair_mutant`` on four mutant netlists of the project's
own in ``tests/cases/mutants``, at tt and 27 °C, each failing its row). The
drawn cells read 1.00000 there. After extraction the A1 pair reads 1 at every
point and the comparator pair up to 1.00102 at 125 °C, where the drain
junctions leak and DA's two end diffusions are twice the area of DB's shared
one. The planted fault ``abba_swap`` swaps the first A of the top row with the
B beside it, and the centroid check then finds DA 0.84 µm and DB 0.63 µm off
the centre of the A1 pair.

The A1 pair's input offset, over 200 samples at tt and 27 °C in five seed sets
of 40 (seeds 1 to 40, 10001 to 10040, 20001 to 20040, 30001 to 30040 and 40001
to 40040), is 0.486 mV (95 % interval 0.443 to 0.539 mV), 1.073 times the
Pelgrom value of 0.454 mV from the kit's threshold coefficient of 12 mV·µm and
14 units of 100 µm² a side (``python -m studies.pair_offset``, table in
Offset of A1's input pair). The sets give 0.403, 0.396, 0.481, 0.473 and
0.642 mV. The last lies high for a set of 40 (1.41 times the hand value) from
a broad spread, not from one sample.

MOS capacitors and the start-up pull-up
---------------------------------------

A capacitor is one row of fingers sharing their strips, all on BOTTOM, with
the gates joined by the bar on TOP, inside a ring of the body's tap, which is
BOTTOM too. The start-up pull-up (0.42/240, a stack of twelve gates) is drawn
as a cell of its own, to sign off the longest stack that the block uses.

=====================  ====================  ===============  =========
Cell                   Device                Size (µm)        Area
=====================  ====================  ===============  =========
bor33_pg_cap           PMOS 1 x 8/20         25.84 x 13.69    354 µm²
bor33_o1_cap           NMOS 4 x 20/20        86.41 x 25.44    2198 µm²
bor33_release_cap      NMOS 1 x 20/18        23.71 x 25.44    603 µm²
bor33_trigger_cap      PMOS 1 x 4/4          10.02 x 9.55     96 µm²
bor33_startup_pullup   PMOS 0.42/240         249.45 x 5.87    1464 µm²
=====================  ====================  ===============  =========

.. image:: pictures/bor33_pg_cap.png
   :alt: bor33_pg_cap

.. image:: pictures/bor33_o1_cap.png
   :alt: bor33_o1_cap

.. image:: pictures/bor33_release_cap.png
   :alt: bor33_release_cap

.. image:: pictures/bor33_trigger_cap.png
   :alt: bor33_trigger_cap

Resistor arrays
---------------

A resistor unit is one strip of res_xhigh_po, drawn by
``mound/devices/sky130_res.py``: poly of the block's width (0.69 µm) with the
body marker (66/13) over the unit's length and a contact head at each end.
Each head holds one slot contact of 0.19 by 2.0 µm (licon.1b and licon.1c)
under li1, and mcons up to met1, so the poly runs 2.08 µm past the body at
each end. URPM, NPC and PSDM cover all the strips of an array as one box,
0.2 µm beyond the poly (rpm.3), because strips at the closest pitch of
0.90 µm (poly.2) would leave their own covers too close. The body marker's
length is the l that Magic extracts, and the sized length is drawn to the
nearest grid step (76.755 µm for 76.7546 µm).

``mound/primitives/resistor_array.py`` places the units of all the resistors
of a cell in one row. Resistors with an even unit count take pairs of slots
mirrored about the row's middle, dealt from the middle outwards so that each
spreads along the row. A resistor with an odd count takes the middle slot.
Where two resistors have odd counts, as RTOP (55) and RBOT (41) in the
divider, a dummy strip takes the middle and the two take mirrored triples
whose offsets from the middle sum to nought, so that every centroid still
lands on the middle. Each resistor's units, read from the left, make its
strings of ``series`` units, joined head to head alternately at the top and
at the bottom. Every head reaches a met2 track above or below the row in
met1, nets whose extents do not overlap share a track, and each port's pin
sits on its track on the routing grid. Two dummy strips stand at each end of
the row on BODY, which is also the p-tap ring around the array, at least
0.58 µm from the poly (poly.9 asks 0.48 µm). The netlist still writes each
string as one device of the string's length, and signoff merges the series
units before it compares sizes.

====================  ====================================================  =============  ========
Cell                  Resistors (units 0.69 µm wide)                        Size (µm)      Area
====================  ====================================================  =============  ========
bor33_core_resistors  R2X 8, R2Y 8, R1 4 strings of 3, units 76.75 µm long  33.44 x 88.83  2970 µm²
bor33_divider         RTOP 55, RHYS 2, RBOT 41, units 26.69 µm long         97.34 x 38.23  3721 µm²
====================  ====================================================  =============  ========

In the core the row reads, from the left, 1 Y X 1 Y X 1 1 Y X 1 Y X 1 1 X Y 1
X Y 1 1 X Y 1 X Y 1 (X for R2X, Y for R2Y, 1 for R1). In the divider RHYS
stands on both sides of the middle dummy. The planted fault ``r2x_one_side``
moves every R2X unit to the left end of the row, and the centroid check then
finds R2X 9.0 µm off the centre.

.. image:: pictures/bor33_core_resistors.png
   :alt: bor33_core_resistors

.. image:: pictures/bor33_divider.png
   :alt: bor33_divider

Each array has rows of its ratios after extraction, at tt, ss_cold and ff_hot,
each at -40, 27 and 125 °C, with the mismatch off and the biases of the block
at tt and 27 °C. Each figure is the ratio over its unit-count value.

==================  ========================================  ==================  ==============
Row                 Ratio over its unit-count value           Extracted figures   Window
==================  ========================================  ==================  ==============
core_r2_match       R2X / R2Y over 1                          1.00000             0.998 to 1.002
core_r2_r1          mean of R2X and R2Y / R1 over 8 / (3/4)   0.99983             0.995 to 1.005
divider_fall_ratio  (RHYS + RBOT) / total over 43/98          1.00049             0.998 to 1.002
divider_rise_ratio  RBOT / (RTOP + RBOT) over 41/96           1.00051             0.998 to 1.002
==================  ========================================  ==================  ==============

The figures do not move with corner or temperature, because the kit's
res_xhigh_po body in ngspice leaves out its temperature coefficients and
scales every strip alike at a corner. The divider reads 0.05 % high from the
kit's voltage term: RTOP sits higher above the body than RBOT. At tt and 27 °C
the schematic gives R2X = 1936.4 kΩ. A hand value from the sheet resistance of
2000 Ω/sq and two head resistances per unit, at the drawn 76.75 by 0.69 µm,
gives 1781.1 kΩ, 8.0 % low; with the model's effective sizes (the body 56 nm
narrower and 59 nm shorter) it gives 1937.0 kΩ, within 0.05 %
(``parameters_res_nom.spice`` and ``models_resistors.spice`` of the kit,
worked in ``benches/res_core.sp``).

Over 200 samples at tt and 27 °C in five seed sets of 40 (seeds 1 to 40,
10001 to 10040, 20001 to 20040, 30001 to 30040 and 40001 to 40040),
``python -m studies.res_mismatch`` gives σ of R2X/R2Y of 0.285 % (95 %
interval 0.259 to 0.316 %) against the budget line of 0.3 % and the hand value
of 0.319 %, which leaves the line undecided, and σ of the falling-trip tap
ratio of 0.122 % (0.111 to 0.135 %) against its line of 0.056 % (the budget's
0.1 % of RTOP/(RHYS + RBOT), referred to the tap), which is above it. The hand
value of the tap ratio, 0.124 %, shows that the divider's units are too small
for that line, about 3.4 mV of trip against the 1.6 mV budgeted, as the sizing
report already gives. The table is in Mismatch of the SKY130 resistor arrays.

Results of the MOS cells
------------------------

The pictures are rendered from the built GDS by ``make pictures``
(``python -m mound.pictures``). Every cell passes DRC on both decks, LVS with sizes and extraction in
``signoff run signoff/prims_sky130.toml`` of 2026-12-26, and the project's own
checks: each mirror group's centroid lies 0 nm from the array centre, every
row ends in a dummy, every ring side holds at least 10 contacts, and every pin
lies 0 nm from the grid. The rows below are measured on the extracted
netlists at tt, ss_cold and ff_hot, each at -40, 27 and 125 °C, with mismatch
off. A mirror row is the output current over the input current and the unit
ratio, with IN fed the block's current into that mirror at tt and 27 °C and
each output held at its node's voltage in the block. A capacitor row is the
small-signal capacitance at 1 kHz over Cox·W·L, with Cox from toxe (11.6 nm
for the NMOS, 11.75 nm for the PMOS), at the gate's bias in the block.

======================  ==================  ================  ==============
Row                     Extracted figures   Worst at          Window
======================  ==================  ================  ==============
pg_mirror_out1          1.0289 to 1.0341    ff_hot, 125 °C    0.95 to 1.10
pg_mirror_out2          1.0187 to 1.0259    ss_cold, -40 °C   0.95 to 1.10
pg_mirror_out3          1.0380 to 1.0432    ff_hot, -40 °C    0.95 to 1.10
nb_mirror_out1          0.9900 to 0.9910    ss_cold, -40 °C   0.95 to 1.10
nb_mirror_out2          1.0128 to 1.0146    ss_cold, 125 °C   0.95 to 1.10
nb_mirror_out3          0.9991 to 1.0013    ss_cold, -40 °C   0.95 to 1.10
comparator_load_out1    1.0222 to 1.0302    ff_hot, -40 °C    0.95 to 1.10
a1_load_out1            0.9998 to 1.0003    ss_cold, -40 °C   0.95 to 1.10
pg_cap_ratio            0.5790 to 0.6131    ff_hot, -40 °C    0.45 to 0.75
o1_cap_ratio            0.9372 to 0.9531    ss_cold, 125 °C   0.85 to 1.15
release_cap_ratio       0.9816 to 0.9890    ss_cold, 125 °C   0.85 to 1.15
trigger_cap_ratio       1.0306 to 1.0408    ff_hot, -40 °C    0.85 to 1.15
======================  ==================  ================  ==============

The mirror outputs read above 1 where they sit at a larger drain voltage than
the input. For the PG mirror the unit's Early voltage at its 72.9 nA is about
30.6 V, and 1 + ΔVSD/VA gives 1.034, 1.023 and 1.044 for the three outputs
against 1.031, 1.021 and 1.040 on the schematic at tt and 27 °C. The PG
capacitor's gate sits near threshold (PG is a diode of one mirror unit below
VDD), so it reads well below Cox·W·L. For the release capacitor in strong
inversion the schematic gives 1047.1 fF against a hand value of 1074.8 fF
(Cox·W·L less the length correction of the model, plus the overlap), 2.6 %
lower, which the inversion layer's charge centroid explains. After extraction
the trigger capacitor, the smallest, reads about 5 % above the schematic from
its wiring.

``python -m studies.mirror_mutant`` runs the PG mirror's bench at tt and
27 °C on a mutant netlist of the project's own with one OUT1 unit left out
(``tests/cases/mutants``). The drawn cell reads 1.03054 and the mutant
0.90172, outside the window. The planted fault ``mirror_unit_moved`` moves the
first unit of the PG mirror's top row to the other end of that row after the
bottom row is made as its mirror image, and the centroid check then finds
OUT1, OUT2 and OUT3 1.1 to 2.0 µm off the centre.

Netlist primitives of the block
-------------------------------

One more primitive of the block has a netlist and no layout yet. It writes its
subcircuit through the same template, with its dummies as real devices, so
that the layout generator can later emit the same text for LVS.

==============  =============================================  ==============================================================
Primitive       Ports                                          Netlist
==============  =============================================  ==============================================================
resistor_array  NAME_A and NAME_B of each resistor, BODY       strings of equal units in series and parallel, each string written as one device of the string's length, dummy units at both ends on BODY
==============  =============================================  ==============================================================

On SG13G2, where no MOS is drawn yet, a mirror's netlist keeps its units whole
with one dummy gate at each end, and a pair's its single row of ABBA with one
dummy unit at each end. A channel longer than the kit's longest
binned length (20 µm on SKY130, 10 µm on SG13G2) is written as a series stack
of equal devices whose inner nets are named after the device. The bipolar
array takes the count of Q2 units per tile as a parameter, so that the
block's ratio fault can cut it.
