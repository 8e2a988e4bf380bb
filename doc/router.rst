Router
======

The router (``mound/route``) joins the met2 pins of placed primitives on the
two layers above them, met3 along x and met4 along y, which the technology
table names as the router's layers. It works on the routing grid of 0.46 µm.
Each net owns the grid nodes of its wires and keeps every other net off the
nodes around them, so that wires of different nets stand at least two grid
steps (0.92 µm) apart, which holds met3.2 and met4.2 for a supply wire of
0.6 µm and for the 0.5 µm square pads that vias and pins get (m3.6, m4.4a).
A node within the spacing of a blockage, widened by the widest thing a node
can hold, is never used. A pin is reached by a via2 from the primitive's met2
pin and a change of layer by a via3. The primitives' pins are 0.37 µm long
along x so that a via2 keeps via2.4a, and the pins of different ports stand
at least two grid steps apart so that each can be reached.

Nets are routed in the order supplies, the first net of each matched pair,
then the rest. A net grows from its first pin to the nearest pin not yet
reached by an A* search whose estimate counts the steps and the vias that a
change of row and the goal's layer ask for. The second net of a matched pair
is the first one's path mirrored about the axis that the description gives,
and its pins must be the mirror image of the first net's. A net that cannot be
routed raises an error naming it, and the cell builder writes nothing for that
cell, because every net is routed before anything is drawn. The build prints
a report of each net (length on each layer, vias and bends) and keeps it in
``build/sky130/route``.

Routed test cell
----------------

``routed_cell`` (``mound/blocks/routed.py``) holds the one-tile bipolar array,
an ABBA pair of 2 NMOS units of 10/4 µm a side and two PMOS mirrors of 1:1
units of 2/4 µm, the second the first's mirror image about the pair's axis.
Its ten nets run E1 and E2 from the array's emitters to the pair's gates
straight across the array, TAIL from the pair's sources across the pair to
the cell's right edge, DA and DB to the mirrors, OL and OR from the mirrors'
outputs to the top edge as a matched pair, and the supplies VDD (five pins)
and VSS. It passes DRC on both decks, LVS and extraction in ``signoff run
signoff/prims_sky130.toml``, and the planted fault ``route_missing_via``,
which draws the first bend of the first net without its via, fails LVS.

.. image:: pictures/routed_cell.png
   :alt: routed_cell

Report of the build of 2026-12-26:

=====  ==========  ==========  ====  =====
Net    met3 (µm)   met4 (µm)   Vias  Bends
=====  ==========  ==========  ====  =====
E1     45.08       26.68       4     2
E2     46.00       25.30       4     2
BASE   8.74        23.00       3     2
VSS    54.74       7.36        4     2
VDD    92.46       41.40       11    6
DA     9.20        18.86       4     2
DB     36.80       18.40       6     4
TAIL   43.24       10.12       3     2
OL     19.78       3.68        3     2
OR     19.78       3.68        3     2
=====  ==========  ==========  ====  =====

The project's own checks read the built cell. ``outline`` finds no shape of
the top cell on a layer that a placed primitive draws inside that primitive's
outline. ``report`` finds the drawn length of every net on each layer equal
to the report's (0 µm apart). ``symmetric`` reads the netlist that ``signoff
extract`` writes and sums the capacitance on each net of the matched pair: OL
has 8.563 fF and OR 8.589 fF, 0.30 % apart against the 5 % allowed.

Speed
-----

``python -m studies.route_benchmark`` times ``Router.route`` alone and the
whole cell build, on one core, on 2026-12-26:

=============  ====  ====  ==========  =========  =========
Case           Nets  Pins  Grid nodes  Route (s)  Build (s)
=============  ====  ====  ==========  =========  =========
routed_cell    10    19    49,704      0.08       0.41
bor33_nets     29    183   597,720     3.33       4.41
paired_seed1   56    183   597,720     11.27      12.33
=============  ====  ====  ==========  =========  =========

The two larger cases place all 44 instances of bor33 at their sizes by hand in
seven rows. ``bor33_nets`` routes the block's own nets. ``paired_seed1`` keeps
VDD and VSS and pairs every other pin with a pin of another instance at random
(seed 1), 56 nets in all.
