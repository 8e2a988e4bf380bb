bor33
=====

bor33 holds RESET_N low while its 3.3 V supply is below the falling trip of
2.80 V and for a release delay after the supply has come back. It is described
once in ``mound/blocks/bor33.py`` as instances of primitives and devices with
the nets between them, and the same description renders the netlist on each
kit. The sizes come from the sizing data of the kit (``doc/sizing.rst``) and
from the table of sizes in the description. This page describes the SKY130
block, which is signed off on its schematic. Its layout is not drawn yet.

Ports
-----

=======  =========  ===========================================================
Port     Direction  Function
=======  =========  ===========================================================
VDD      supply     monitored 3.3 V rail, also the block's own supply
VSS      ground     ground and substrate
RESET_N  output     low while VDD is below the trip and during the release delay
=======  =========  ===========================================================

The nets VREF, X, Y, TAP, DECISION and REL keep their names in the netlist, so
that benches can probe them as ``v(xdut.vref)`` and so on.

Circuit
-------

Core
~~~~

The bandgap core is the one-tile bipolar array (Q1 in the centre, eight Q2
units around it, a ring of dummies) with the emitter of Q1 on X and the eight
Q2 emitters on E2. Two equal resistors R2 hang from VREF, one to X and one to
Y, and R1 runs from Y to E2. R1 is four parallel strings of three units and each
R2 is eight units, all 0.69 µm wide res_xhigh_po units of 242 kΩ in one array
with a dummy unit at each end. Each string is written as one device of the
string's length, so the netlist has one device per string.

Amplifier A1 compares X with Y. Its PMOS input pair (14 units of 10/10 a side
in ABBA order, tail T) works into an NMOS mirror load, and a second NMOS stage
pulls the gate PG of the PMOS mirror whose eight-unit output drives VREF. A
gate capacitor on PG and another on the first-stage output O1 set the loop's
compensation. The PG mirror has two more outputs of two units each: the tail of
A1 and the PTAT copy MP3, which feeds the NMOS bias mirror NB. That mirror gives
the comparator's tail (CT), the load of its second stage (C2) and a
three-unit sense copy (SC) for the start-up.

Start-up
~~~~~~~~

An always-on PMOS pull-up of 0.42/240 feeds the node SU, and a diode-connected
NMOS sets its level. The sense copy SC steals that current through a small
device whose gate is on VREF, so SU is pulled to ground once the core current
is up. While SU is high, one NMOS sinks current from PG, which turns the output
device on, and a second path sources current into O1. Both are fully off in
normal operation, and SU also drives the hold device of the release capacitor.

Comparator and hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~

The divider is a second res_xhigh_po array: R_top of 55 units from VDD to TAP,
R_hys of two units from TAP to H and R_bot of 41 units from H to VSS, with units
of 84.2 kΩ. The comparator has an NMOS input pair with VREF and TAP on its gates
(ABBA, tail CT), a PMOS mirror load and a PMOS second stage into the NB mirror's
output C2. A CMOS Schmitt trigger turns C2 into BAD, high for a low supply, and
an inverter gives DECISION, high for a good supply.

The NMOS switch across R_hys has BAD on its gate, so R_hys is shorted while the
block is in reset and the rising trip lies above the falling one. A dummy of
half the switch's width sits on each side of it, source and drain tied, with
DECISION on its gate, so the charge that the switch moves at an edge is taken
back by the dummies.

Release and output
~~~~~~~~~~~~~~~~~~

A PMOS of 1/14 on PG charges the release capacitor (a thick-oxide NMOS of
20/18) on REL with a PTAT current. BAD discharges REL at once through an NMOS,
and SU holds it discharged, with no need of core bias, until the core current
is in its working range. A second Schmitt trigger turns REL into S, which
carries a small capacitor to VDD so that S starts high at power-up, and a
push-pull stage inverts S into RESET_N.

Devices and operating point
---------------------------

.. include:: bor33_sky130.rst

The line for the release current, the Schmitt triggers, the output and the
start-up draws 0.13 µA against 0.20 µA in the budget, because the release
current and the idle logic draw almost nothing and the start-up pull-up is the
whole line. The A1 output stage, the reference of the PG mirror, draws 0.07 µA
and has no line of its own. The total stays below the typical budget of
1.9 µA. ``tests/test_bor33.py`` compares each line with the budget within 25 %
and lists the first as an expected miss.

Figures at each corner
----------------------

The trip, hysteresis, Iq and delay rows of the specification and the
project's start-up rows are met on the schematic at every corner and
temperature. The 40-sample trip σ at tt is 14.5 mV against the 25 mV allowed,
from the same run. Every row waits for the block's layout, because it must
also hold on the extracted netlist.

.. include:: bor33_sky130_corners.rst

The falling trip spans 2.786 to 2.802 V, and the sizing report predicts
2.788 to 2.801 V at tt. Under the planted faults the same benches fail: with
one Q2 unit per tile the block never leaves reset and trip_fall reads 3.3 V,
with R_hys shorted the hysteresis falls to 0.9 to 2.3 mV, and without the two
devices through which the start-up acts VREF stays at 6 to 12 mV.

Switch kick
-----------

``make kick`` (``python -m mound.blocks.kick``) cuts the decision trigger's
input from the comparator and drives it with a 100 ns edge, 150 µs after VDD
has risen to 3.0 V, and measures TAP. The switch and its dummies then move
with the edges of the block's own trigger and buffer. VDD is held above the
trip, because at the trip the comparator's own nodes move TAP by a few
millivolts through the gate capacitance of its input pair.

======  =========  ================  =================  =================
Corner  Temp (°C)  Step at TAP (mV)  Kick closing (mV)  Kick opening (mV)
======  =========  ================  =================  =================
tt      27         34.5              0.025              0.005
ss      -40        34.5              0.014              0.004
ff      125        34.3              0.035              0.005
======  =========  ================  =================  =================

A third of the step, 11.5 mV, is the limit. With the trigger input stepped in
1 ns, the switch opens before DECISION has turned the dummies on, and the kick
at tt is 13.9 mV when the switch opens, over the third. The comparator's
second stage slews over hundreds of nanoseconds, so the block never makes
such an edge, but the dummies cancel the charge only while the two edges
overlap.

Bench times
-----------

One run of each bench at tt, ss and ff on one core, with the block's netlist
and the kit's models, took the times below (``signoff run`` runs several at a
time).

=======  ==========  =================
Bench    Runs        Time per run (s)
=======  ==========  =================
trip     9, and 40   4.1 to 4.7
iq       9           1.1 to 1.9
delay    9           1.9 to 2.7
startup  9           9.2 to 9.6
=======  ==========  =================

The trip bench's 40 runs are the Monte Carlo samples at tt. The faults add 9
runs each.

Mismatch
--------

``python -m mound.blocks.mismatch sky130`` runs the trip bench at tt and
27 °C with 40 samples (seeds 1 to 40) once for each line of the mismatch
budget, with the mismatch of every device outside that line switched off, and
once with all of it. The SKY130 model cards divide every mismatch term by
the square root of the instance parameter ``mult`` and use it nowhere else, so
the run gives each device outside the line a ``mult`` of 10¹² and leaves its
DC behaviour unchanged. The budget is that of the sizing report. The run is
not part of ``make check``.

==================  ==============  ===========
Line                Simulated (mV)  Budget (mV)
==================  ==============  ===========
A1 offset           13.55           14.12
Q1 against Q2       1.96            1.95
R2 pair and R1      5.13            5.30
Divider ratio       2.82            3.33
Comparator offset   5.46            2.37
All                 14.53           15.74
==================  ==============  ===========

The 40-sample trip σ of ``signoff run`` is 14.5 mV, the same figure as the
run with all mismatch. A1 sets most of the spread, as planned. The comparator
gives 2.3 times its budget line, because its input pair is two 10/4 units a
side (80 µm²) where the plan assumed 20/10 (200 µm²), with a smaller load as
well. The root sum of the lines is 15.9 mV, within the sampling error of a
40-sample σ (about 11 %) of the 14.5 mV of the whole.
