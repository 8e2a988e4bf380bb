bor33
=====

bor33 holds RESET_N low while its 3.3 V supply is below the falling trip of
2.80 V and for a release delay after the supply has come back. It is described
once in ``mound/blocks/bor33.py`` as instances of primitives and devices with
the nets between them, and the same description renders the netlist on each
kit. The sizes come from the sizing data of the kit (``doc/sizing.rst``) and
from the table of sizes in the description. This page describes the SKY130
block first, which is met on its schematic in every row, and then the SG13G2
block. Neither layout is drawn yet.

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

On SKY130 the netlist also has a DC solution with VREF near VDD, A1 and the
PG mirror driven hard and RESET_N low. The start-up acts only on a core with
too little current, so it does not leave that state. A plain DC operating
point at 3.3 V can land in it, and so can one from the node set of the core
and of A1 that ``mound/blocks/operating.py`` gives, which reaches the working
state at tt but not at ss_cold. A simulation of the block therefore starts
from a supply ramp.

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

Every binding row of the specification and every row of the project's own is
met on the schematic at every corner and temperature, and at every tramp and
cload of the ramp rows. The trip σ at tt is 16.6 mV over 40 samples (seeds 1
to 40) against the 25 mV allowed, with the drawn primitives' netlists; before
them the same seeds gave 12.1 mV, the lowest of five sets (Mismatch, below). Every row waits for the block's layout, because it must also
hold on the extracted netlist. The table gives, at each corner, the figure
nearest the row's limit.

.. include:: bor33_sky130_corners.rst

The falling trip spans 2.785 to 2.802 V, and the sizing report predicts 2.788
to 2.801 V at tt. Under the planted faults the same benches fail: with one Q2
unit per tile the block never leaves reset and trip_fall reads 3.3 V, with
R_hys shorted the hysteresis falls to 0.9 to 2.3 mV, and without the two
devices through which the start-up acts VREF stays at 6 to 12 mV.

Slope of the trip ramp
~~~~~~~~~~~~~~~~~~~~~~

The trip_fall row asks for a ramp slow enough that the response delay moves
the trip by less than 1 mV. ``python -m studies.trip_slope`` runs the falling
half of the trip bench alone at four slopes on the models and cells of a trip
run of ``signoff run``. The falling trip rises as the slope falls, almost in
proportion to the slope, so the shift at each slope is about its distance
from the figure at 12.5 mV/ms plus that distance again at half the slope.

=======  =========  =========  ==========  ==========  ==========  ==========
Kit      Corner     Temp (°C)  12.5 mV/ms  25 mV/ms    50 mV/ms    100 mV/ms
=======  =========  =========  ==========  ==========  ==========  ==========
SKY130   tt         27         2.799971    2.799758    2.799215    2.798426
SKY130   ss_cold    -40        2.796518    2.796178    2.795705    2.794691
SG13G2   tt         27         2.800729    2.800408    2.799794    2.798690
SG13G2   ss_cold    -40        2.805172    2.804703    2.803831    2.802344
=======  =========  =========  ==========  ==========  ==========  ==========

At 50 mV/ms the shift is about 0.9 mV at tt and 1.0 mV at ss on SKY130 and
1.2 and 1.6 mV on SG13G2, so the trip bench falls at 20 mV/ms, where it is
about 0.4 mV on SKY130 and 0.65 mV on SG13G2 at ss and -40 °C. The rising
ramp stays at 50 mV/ms, because the hysteresis row sets no such bound. The
figures come from the netlists and configurations of this page. A first run
of the SG13G2 deck at 50 mV/ms and ss stalled under the KLU solver, which is
why the configuration keeps ngspice's default solver.

Ramps, holds and the release delay
----------------------------------

On a rising ramp RESET_N is released at the end of the release delay, at
3.3 V for tramp of 10 and 100 µs and between 2.88 and 3.24 V for 1 and 10 ms.
On a falling ramp RESET_N stays below 0.1 V from its first fall to the end of
the window at VDD = 0.8 V. The delay row is met for a fall from 3.3 V to
2.5 V in 1 µs that stops at 2.5 V. On SKY130 a fall at that rate that goes on
to about 1 V is flagged later at -40 °C, because the release Schmitt trigger
switches slowly at that supply.

The ramp bench starts its rise from the DC operating point at 0.1 V, with the
slope of a ramp from 0 V, because at ff and 125 °C the solver failed to
converge below about 30 mV and a run from 0 V took up to 150 s. No device
conducts at 0.1 V, and the row's window opens at 0.8 V.

The hold bench holds VDD for 1 ms at each level after a rise from 0 V or a
fall from the released state. Before a fall the supply rises from 0 V to 3.3 V
in 10 µs and stays there for 600 µs, and the bench checks that RESET_N is
released, because the DC operating point at 3.3 V does not converge on
SG13G2. After a rise RESET_N stays below 2 mV. After a
fall the window opens at the first sample below 0.1 V, which is what the
figures of 45 to 98 mV are, and RESET_N falls below 0.1 V at most 0.55 µs
after VDD reaches its level (1.03 µs on SG13G2). ``make standins`` runs the hold and ramp benches on
stand-in detectors of ``tests/cases/standins``, behavioural subcircuits that
are not part of ``make check``. On the hold bench the one that responds in
3 µs passes, the one that releases 30 µs into a 2.0 V hold fails with 2.0 V,
and one that responds in 30 µs gives no window on a fall, a failed
measurement. On the ramp bench at tramp = 1 ms the 3 µs detector reads
0.098 V on the fall (the first sample below 0.1 V) and releases at 2.70 V,
and one that releases at VDD = 1.0 V fails ramp_release with 1.0 V.

The release delay, from a step of VDD from 2.5 to 3.3 V to RESET_N rising
through VDD/2, is 79.3 to 111.9 µs. The bench holds 2.5 V for 500 µs before
the step, because the SG13G2 core takes up to about 200 µs to start at that
supply. ngspice gives the res_xhigh_po body no
temperature coefficient, because its value depends on its own voltage, so the
charging current lacks the fall of resistance with temperature that silicon
will show. The sizing report gives the card's factors.

=======  =============  =============  ==============
Corner   -40 °C (µs)    27 °C (µs)     125 °C (µs)
=======  =============  =============  ==============
tt       107.2          97.7           88.0
ss_cold  111.9          104.0          94.6
ff_hot   99.8           89.3           79.3
=======  =============  =============  ==============

Drift
-----

The drift bench raises VDD to 3.3 V in 10 µs, holds it until 500 µs, lowers
it to 2.89 V in 10 µs and then ramps it down to 2.74 V at 100 mV/ms. One run
does this at -40, -10, 27, 75 and 125 °C and gives the box-method drift of the
five falling trips, (max − min) / (mean × 165 °C). A temperature at which
RESET_N is still low when the fall starts, or at which the trip lies above
2.88 V or is not reached by 2.74 V, is an error and leaves the run without a
figure. The response delay at 100 mV/ms lowers every trip by about 2 mV
(Slope of the trip ramp, above).

The box-method drift is 26.8 ppm/°C at tt, 27.4 at ss and 24.8 at ff on
SKY130, against the stretch limit of 150 ppm/°C, with the same caveat on the
resistor's temperature coefficient. The trips below come from ``signoff sim
signoff/bor33_sky130.toml drift --schematic`` and the same command on
``signoff/bor33_sg13g2.toml``. On SKY130 the trip peaks near 27 °C and is
lowest at 125 °C. On SG13G2 it rises with temperature, by 2 to 4 mV from -40
to 75 °C and by 22 to 35 mV from there to 125 °C, where VREF rises by 8 to
13 mV.

=======  =======  =======  =======  =======  =======  =======  ========
Kit      Corner   -40 °C   -10 °C   27 °C    75 °C    125 °C   ppm/°C
=======  =======  =======  =======  =======  =======  =======  ========
SKY130   tt       2.79244  2.79676  2.79845  2.79507  2.78609  26.82
SKY130   ss_cold  2.79474  2.79901  2.80050  2.79739  2.78787  27.38
SKY130   ff_hot   2.78966  2.79415  2.79604  2.79312  2.78460  24.83
SG13G2   tt       2.79794  2.79827  2.79869  2.79976  2.82704  62.88
SG13G2   ss_cold  2.80234  2.80323  2.80434  2.80636  2.84102  83.37
SG13G2   ff_hot   2.80105  2.80183  2.80279  2.80454  2.82626  54.43
=======  =======  =======  =======  =======  =======  =======  ========

RESET_N is released 125 to 205 µs after the start on SKY130 and 135 to 298 µs
on SG13G2 (ss and -40 °C), so at least 200 µs before the fall.
``make standins`` runs the bench on a stand-in detector whose trip is set per
case as a line or a parabola in temperature. A line of 148 ppm/°C passes and
one of 152 ppm/°C fails, rising or falling with temperature, and a parabola
of 152 ppm/°C fails with its peak or its valley at 27 °C, where the end points
alone would give about 81 ppm/°C. A trip at 2.879 V or 2.742 V gives a figure,
and one at 2.882 V or 2.739 V, or a detector that never releases, leaves none.

Length of the bench
~~~~~~~~~~~~~~~~~~~

The bench first ran seven temperatures (50 and 100 °C as well) and a fall from
2.93 to 2.65 V, which took about 107 s a run on one core on SG13G2. It was
shortened to fit the CI time. On SG13G2 that deck, run to 10 µs, to 500 µs and
to its end at each corner and at -40, 27 and 125 °C, spends 17 % of the
solver's iterations on the 10 µs power-up, 41 % on the start-up and the hold
and 42 % on the fall. A temperature takes 850 to 1,450 accepted time points
before 500 µs, most of them in the power-up, the start-up and the release of
RESET_N. The trip takes about 400 to 500 more within 20 µs of it (at tt and
-40 and 125 °C), with steps far below 1 µs, and the rest of the fall runs at
the largest step of 5 µs. Only the count of temperatures, the length of the
ramp and the largest step therefore shorten a run much.

* The box figure takes the highest and the lowest trip. Over the seven
  temperatures these lie at 27 and 125 °C on SKY130 and at -40 and 125 °C on
  SG13G2 at every corner, so any five temperatures that include -40, 27 and
  125 °C give the same spread, and only the mean moves. On the seven trips of
  the old runs the five of the bench give the figure within 0.05 % on both
  kits. A fourth-order fit to the SKY130 trips puts the peak at 23 to 27 °C.
* The ramp from 2.89 to 2.74 V reaches about 45 mV past the trips of both kits
  (2.784 to 2.841 V) and lasts 1.5 ms in place of 2.8 ms.
* A largest step of 10 µs took 3 to 5 % fewer iterations on SG13G2 but raised
  the SKY130 figure by 3.7 to 5.4 %, and 200 mV/ms took 4 % fewer iterations on
  SG13G2 at ss and raised the figure by 1.7 % there and by 0.3 to 5.1 % on
  SKY130, so the bench keeps 5 µs and 100 mV/ms.
* The last 200 µs of the hold take 2 to 3 % of the time points, so the fall
  still starts at 500 µs, at least 200 µs after the latest release.

On SG13G2 every trip that both benches measure agrees within 0.01 mV. On
SKY130 the trips move by up to 0.4 mV when the ramp or the largest step
changes, and the figure does not settle as the step shrinks. The new bench
gives 24.83 to 25.69 ppm/°C at ff with largest steps of 0.5, 1, 2 and 5 µs,
and the old one 25.58 at 1 µs, so the fall of the ff figure from 25.63 to
24.83 ppm/°C lies within that spread.

=======  =======  ===============  ===============  ================  ================
Kit      Corner   Before (ppm/°C)  After (ppm/°C)   Before (s a run)  After (s a run)
=======  =======  ===============  ===============  ================  ================
SKY130   tt       26.86            26.82            15.9              10.1
SKY130   ss_cold  27.73            27.38            19.3              10.8
SKY130   ff_hot   25.63            24.83            15.8              9.2
SG13G2   tt       62.90            62.88            126.9             78.9
SG13G2   ss_cold  83.41            83.37            121.9             70.7
SG13G2   ff_hot   54.44            54.43            103.6             71.4
=======  =======  ===============  ===============  ================  ================

The times are wall times of the old and the new deck run side by side on one
core each, on a machine loaded by other runs, in the run folders of ``signoff
sim``. The new deck takes 32 to 33 % fewer solver iterations on SG13G2 and 36
to 41 % fewer on SKY130.

Leakage at 125 °C
-----------------

The threshold of a MOSFET falls linearly with temperature, and the
space-charge and lateral bipolar currents grow exponentially with it (A
Temperature-Dependent DC Model for Quarter-Micron LDD pMOSFET's Operating in a
Bi-MOS Structure, sections III, IV and V), so the leakage bench runs at ff and
125 °C only. It reads the channel current of every device that is off with
RESET_N released and gives each as a share of the branch it disturbs. Each
share is held to 1 %, which moves a copied current or the release delay by
about 1 %, and the sum to the 1.0 µA that the current budget keeps for leakage.

The bench is one deck for both kits. The instance paths and current
parameters of the devices differ between the kits, so each configuration
includes a file of its own (``benches/leakage_sky130.inc`` and
``benches/leakage_sg13g2.inc``) whose control section sets an ngspice variable
for every current that the bench reads, and the bench substitutes the
variable where it reads the current (for example ``$leakage_hold``). On SG13G2 the bench reads ``ids`` of the PSP 103 devices
and ``ibody`` of the rhigh strip. Of the two stacked segments of
release_source it reads the one whose drain is REL, which differs from the
other by 0.05 %.

==================  ===========  ===========  =======  ==============================================
Row                 SKY130       SG13G2       Limit    Branch disturbed
==================  ===========  ===========  =======  ==============================================
leakage_startup     0.012 %      0.019 %      1 %      A1 second stage (PG) and A1 load (O1)
leakage_switch      3.3e-13 %    3.7e-17 %    1 %      divider current
leakage_release     0.32 %       0.25 %       1 %      release charging current
leakage_total       0.0019 µA    0.00032 µA   1.0 µA   leakage line of the current budget
==================  ===========  ===========  =======  ==============================================

The figures come from ``signoff run`` of each configuration. On both kits
most of the total is the output pull-down, 1.82 of 1.89 nA on SKY130 and 0.24
of 0.32 nA on SG13G2. SU, the gate of the start-up sink and of release_hold,
rests at 52 mV on SG13G2 at this corner, because the kick there is 0.42/8. The total on SG13G2 is printed far below 1 µA, so the
bench lists ``total_ua`` in ``as_printed``.

The ngspice models of SKY130 give the junctions only gmin times their reverse
bias at 125 °C, so the figures are channel currents. PSP 103 gives the
junctions of SG13G2 a reverse current of their own and adds an avalanche
current at the drain. Over the six off devices these come to 0.013 nA, about
4 % of their channel current, and the rows leave them out as on SKY130.

``tests/test_leakage_hand.py`` runs the leakage bench itself at ff and 125 °C
on the built netlist of each kit. Its copy of the bench's control section
prints the gate and drain voltages of release_hold at the end of the run, and
the test takes the device's size from the netlist and its channel current from
the bench's ``hold_na``. On SKY130 the device alone at that bias is compared
with a hand evaluation of the BSIM4 weak-inversion current from the kit's
model card. On SG13G2 the device alone at that bias, with its bulk tied apart
so that the source pin carries the channel current alone, is compared with
the bench's figure. On the design of commit 2f6a721 the test's run
(``pytest -rP tests/test_leakage_hand.py``, which prints the figures) found
release_hold (2/8) with its gate at 29.4 mV and its drain at 3.30 V on SKY130,
where the bench and the device alone read 1.00 pA and the hand evaluation
1.47 pA. On SG13G2 the gate was at 52.2 mV and the drain at 3.30 V, and the
bench read 31.37 pA against 31.38 pA at the source pin of the device alone.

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

The CPU ledger (``doc/cpu_ledger.rst``, written by ``make ledger``) gives the
CPU seconds of every bench and fault of each configuration, from the run
folders of the last ``signoff run``. In the ``.ci/run`` of 2026-12-26 08:11
on two cores the 122 runs of the SKY130 specification took 462 s of CPU, 3.8 s
a run, and its 27 fault runs 80 s. The trip bench's 49 runs hold 40 Monte
Carlo samples at tt (seeds 1 to 40) and take 218 s, a hold run holds 12
transients and takes 11.9 s, and a drift run holds 5 and takes 5.4 s. The
longest trip run is a sample whose first transient left the physical range and
was repeated with a shorter step.

Mismatch
--------

The first form of ``python -m mound.blocks.mismatch sky130`` ran the trip
bench at tt and 27 °C with 40 samples (seeds 1 to 40) once for each line of
the mismatch budget, with the mismatch of every device outside that line
switched off, and once with all of it. The table gives its figures. The SKY130
model cards divide every mismatch term by the square root of the instance
parameter ``mult`` and use it nowhere else, so the run gives each device
outside the line a ``mult`` of 10¹² and leaves its DC behaviour unchanged. The
budget is that of the sizing report, whose device spreads come from runs of
200 instances with seed 11. The run is not part of ``make check``.

==================  ==============  ===========
Line                Simulated (mV)  Budget (mV)
==================  ==============  ===========
A1 offset           13.54           14.12
Q1 against Q2       1.96            1.95
R2 pair and R1      5.26            5.30
Divider ratio       2.88            3.33
Comparator offset   3.75            2.37
All                 12.07           15.74
==================  ==============  ===========

The trip σ of ``signoff run`` over the same seeds is 12.1 mV, the same figure
as the run with all mismatch. A1 sets most of the spread, as planned. The
comparator gives 1.6 times its budget line, because its input pair is two 10/4
units a side (80 µm²) where the plan assumed 20/10 (200 µm²). A pair of 200
µm² was tried and gave 12.0 mV of trip σ over seeds 1 to 40, but it loads TAP,
whose source resistance is about 2 MΩ, and the delay at ss and -40 °C rose
from 2.6 to 4.0 µs against the 5 µs limit. The root sum of squares of the
lines is 15.4 mV against 12.1 mV for the whole. Each σ of 40 samples carries
about 11 % of sampling error, and lines that are independent in the model are
not uncorrelated in 40 samples.

The study now runs the whole block through ``signoff sim`` in five sets of 40
samples (seeds 1 to 40, 10001 to 10040, 20001 to 20040, 30001 to 30040 and
40001 to 40040) and gives each σ with its 95 % interval from the chi-square
distribution. Each line of the budget is run on the falling half of the trip
bench over 80 samples (seeds 1 to 80), which reproduces the trip of the whole
bench sample by sample. On SG13G2 the kit's cards take ``mm_ok=0`` to switch a
device's mismatch off, which also skips its draws, so the devices of a line
draw other numbers than in the whole block. ``python -m mound.blocks.mismatch``
takes the kit's name, and ``make mismatch`` runs it on both kits and writes
the tables below and in the SG13G2 section. The figures are those of ``make
mismatch`` on 2026-12-26 (SKY130 on two workers, SG13G2 on six), with the
design as it stands.

.. include:: bor33_mismatch_sky130.rst

On SKY130 the block gives 16.54 mV over the 200 samples, with a 95 % interval
of 15.06 to 18.34 mV, below the design target of 18 mV, so the SKY130 block
keeps its sizes. The sets give 12.07 mV (seeds 1 to 40), 17.77 mV (10001 to
10040), 17.87 mV (20001 to 20040), 17.69 mV (30001 to 30040) and 16.93 mV
(40001 to 40040), so the locked seeds are the lowest of the five by about a
third. The root sum of squares of the lines is 16.0 mV. A1's offset gives
14.16 mV, its budget line. The comparator gives 3.63 mV against 2.37 mV, as
in the first form of the study, and the devices outside every line (the
mirrors and the second stages) 1.26 mV. A 40-sample σ drawn from a block of
16.54 mV exceeds the 25 mV of the trip_sigma row with a probability of about
10⁻⁵ (chi-square with 39 degrees of freedom), and from SG13G2's 21.04 mV with
a probability of 4.6 %.


bor33 on SG13G2
---------------

The same description renders the block on SG13G2 with sg13_hv_nmos,
sg13_hv_pmos, rhigh and npn13G2. The kit's table marks its bipolar unit as run
with the collector tied to the base, and the bipolar array then writes each
unit as a diode from collector to emitter, with the ports C1, C2, E and BN in
place of the pnp array's E1, E2, B, C and VDD. The core is 24 tiles (6 by 4),
as the mismatch budget of the sizing report asks, and channels longer than
10 µm are stacked. A1 has a PMOS pair of four 10/40 units a side, for the
trip σ, and the sizes of every device are in the table SIZES of the
description.

The kit's models need tighter transient control than SKY130's. The
configuration sets ``abstol=1e-16``, because the bipolar units run at
nanoamperes (at ``1e-14`` one Monte Carlo sample of the trip bench stalled on
the rising ramp once the start-up sink was 0.5/8; at ``1e-15`` and ``1e-16``
every run of the configuration passed, at ``1e-16`` in about 4 % less time),
and ``chgtol=1e-17 trtol=1``, without which runs stall with a
time step too small where the Schmitt trigger regenerates or the core closes
its loop. With ``chgtol=1e-16`` two of the 40 Monte Carlo samples of the trip
bench still stalled on the rising ramp, and ``trtol=3`` or the KLU solver
stalled in other runs. The configuration's comment lists what was tried.

.. include:: bor33_sg13g2_corners.rst

The trip σ over 40 samples (seeds 1 to 40) is 22.5 mV against the 25 mV
allowed, above the 17.6 mV of the sizing report's budget, whose device spreads
come from runs of 200 instances with seed 11. The first sizes of A1 (two 10/40
units a side) gave 34.8 mV over seeds 1 to 40, because A1's offset was 0.59 mV
(seeds not recorded) against the 0.27 mV planned.

Over 200 samples in the five seed sets of the mismatch study (Mismatch,
above) the block gives 21.04 mV, with a 95 % interval of 19.16 to 23.33 mV,
above the design target of 18 mV. The table gives the sets and the lines of
the budget, each over seeds 1 to 80.

.. include:: bor33_mismatch_sg13g2.rst

The sets give 22.48 mV (seeds 1 to 40), 16.76 mV (10001 to 10040), 22.03 mV
(20001 to 20040), 22.16 mV (30001 to 30040) and 21.35 mV (40001 to 40040).
The root sum of squares of the lines is 21.0 mV, the figure of the whole
block. Against the sizing budget of 17.63 mV the block has 11.5 mV more in
quadrature, and two lines hold it. A1's offset gives 11.65 mV against its line
of 7.13 mV, 9.2 mV more in quadrature, and the bipolar line gives 16.62 mV
against 15.30 mV, 6.5 mV more, which lies inside its interval of 14.38 to
19.68 mV. The resistors, the divider and the comparator are within 0.4 mV of
their lines, and every other device together gives 0.02 mV. Without A1 the
lines leave 17.5 mV, so at 24 tiles the design target cannot be met with
margin whatever A1's size.

A1's load sets its offset. The sizing budget's A1 line assumes the planned
load of 4/160 (``doc/sizing.rst``), while the block uses 10/60, the size at
which A1's pair keeps its headroom at ff and 125 °C and the loop its phase
margin. ``python -m studies.a1_resize`` renders the block with other sizes of
the load and of the second stage that follows it, and runs each set three
ways at the models and options of the configuration: the VREF σ at 3.3 V with
A1's mismatch alone over seeds 1 to 40, referred to the trip through k =
2.731, the loop margins of ``studies.bor33_loop`` at its three corners, and
the startup bench at its nine points. The table below is its run of
2026-12-26 on six cores.

.. include:: bor33_a1_resize.rst

Every set that lowers A1's offset costs start-up time or headroom. Longer
loads (A to C) put more gate area on DX, so the mirror follows the pair more
slowly and the amplifier takes longer to pull VREF back after the overshoot
of the start-up. Set A halves A1's offset to 5.9 mV of trip and settles in
167 µs against the 100 µs of startup_settle. Narrower loads (D and E) keep
DX light, but their gate voltage rises, so A1's pair nears the edge of
saturation at ff and 125 °C, where the loop gain falls to 50 and 15 dB. D
settles in 99.9 µs, at the row's limit. Twice the tail current (F) feeds a
larger load but settles in 132 µs, and the budget's planned load of 4/160 (G)
pushes the pair out of saturation at ff and 125 °C, where the loop has no gain
left.

Set A was also run whole, on the design branch at commit 7cf9230 of the
project's history. ``signoff run signoff/bor33_sg13g2.toml -j 4`` missed
startup_settle with 111.5 to 167.2 µs at all nine points and met every other
row, with a trip σ of 18.05 mV over seeds 1 to 40. The mismatch study gave
18.57 mV over the same 200 samples (95 % interval 16.91 to 20.59 mV, sets
18.05, 18.38, 19.23, 18.19 and 19.13 mV), still above the target.

The bipolar line is the one left, and only more tiles lower it, because the
kit draws the area of every npn13G2 instance with the same spread whatever its
Nx. The second table compares 24 tiles with 36 (6 by 6, the resistors as sized
for 24) with the bipolar mismatch alone over seeds 1 to 40. At 36 tiles the
bipolar line of the whole block would fall to about 16.62·√(24/36) = 13.6 mV.
With A1 as built that gives 18.7 mV in all, and the target then needs about
42 tiles. With the smaller A1 offsets of set A or set D it gives 15.8 or 16.9
mV, but A misses startup_settle and D settles at its limit. The power-up runs
of the second table take about 18 % more CPU with 36 tiles (43 % more npn13G2
instances), and 42 tiles (7 by 6, 64 % more instances) would take about 27 %
more if the cost scales with the instances. The SG13G2 configuration took 32
of the 38 minutes of the ``.ci/run`` of the CPU ledger on two cores
(``doc/cpu_ledger.rst``), so 42 tiles would bring ``.ci/run`` to about 47
minutes against a budget of 45. The design target of 18 mV is therefore out
of reach at 24 tiles, and no design with more tiles that was found keeps both
the rows' margins and the CI budget. The block keeps
its sizes. Its best figure over 200 samples is 21.04 mV, and the locked row
gives 22.5 mV over seeds 1 to 40 against 25 mV, a margin that a new draw on
the extracted netlist loses with a probability of about 4.6 %.

The corner tables and the comparison below come from the SKY130 ``signoff
run`` of the ``.ci/run`` of 2026-12-26 11:25 on a clean clone and from
``signoff run signoff/bor33_sg13g2.toml`` of 2026-12-26 09:41, both with the
netlists of the drawn primitives (Primitives on SKY130). Every row that they
bench is met on the schematic and every fault is caught.

On SKY130 the block's mirrors, pairs and divider are now the drawn arrays:
the NB mirror, the comparator load and A1's load have each unit split into
two fingers, A1's load is one mirror, every row of an array ends in a dummy
and the divider has a dummy strip in its middle. The rows with the mismatch
off move by a few per mille or less, except the delay, 2.59 to 2.63 µs at
ss_cold and -40 °C, and the ramp_low sample, 0.077 to 0.090 V, both far from
their limits. The trip σ over seeds 1 to 40 moves from 12.1 to 16.6 mV,
because the split devices and the dummies draw other numbers for the same
seeds. Over the 200 samples of five seed sets (seeds 1 to 40, 10001 to
10040, 20001 to 20040, 30001 to 30040 and 40001 to 40040) it is 16.54 mV
(95 % interval 15.06 to 18.34 mV), as before; the sets give 16.59, 16.36,
19.14, 14.05 and 16.00 mV. The budget lines were not run again on this
netlist. On SG13G2, where no MOS is drawn yet, only A1's load changed, to one
mirror with a dummy gate at each end, and the comparator load's dummies lost
their second gate. No row with the mismatch off moved, and the trip σ over
seeds 1 to 40 moves from 22.5 to 24.8 mV for the same reason, 0.2 mV inside
the 25 mV of the row. The 200 samples of the SG13G2 study were not run again
on this netlist.

==============  ==========================================  =================================
Row             SG13G2 worst (corner)                       SKY130 worst (corner)
==============  ==========================================  =================================
trip_fall       2.843 V (ss_cold, 125 °C), low 2.800 V      2.787 V (ff_hot, 125 °C), high 2.804 V
trip_sigma      24.8 mV (seeds 1 to 40)                     16.6 mV (seeds 1 to 40)
hysteresis      70.8 mV (ff_hot, 125 °C)                    75.4 mV (ff_hot, 125 °C)
iq              4.57 µA (ff_hot, 125 °C)                    2.59 µA (ff_hot, 125 °C)
delay           3.41 µs (ss_cold, -40 °C)                   2.63 µs (ss_cold, -40 °C)
ramp_release    2.894 V (tt, 1 pF, 10 ms)                   2.884 V (ff_hot, 1 pF, 10 ms)
ramp_low        0.099 V (ff_hot, 50 fF, 10 µs)              0.090 V (ff_hot, 1 pF, 1 ms)
npn_vce         0.664 V (ss_cold, -40 °C)
hold_low        0.0998 V (ss_cold, -40 °C)                  0.097 V (tt, 125 °C)
release_delay   40.8 to 131.1 µs                            79.4 to 110.7 µs
startup_vref    1.026 to 1.041 V                            1.224 to 1.231 V
startup_settle  81.7 µs (ss_cold, -40 °C)                   47.7 µs (ss_cold, -40 °C)
drift           83.4 ppm/°C (ss_cold)                       26.0 ppm/°C (ss_cold)
leakage_total   0.00030 µA (ff_hot, 125 °C)                 0.0019 µA (ff_hot, 125 °C)
==============  ==========================================  =================================

The SKY130 column is that of its own last ``signoff run``. A ramp_low figure
near 0.1 V is the first sample below 0.1 V, where the row's window opens. At
tt and 27 °C the block draws 2.20 µA against the 1.9 µA of the budget, mostly
through the PTAT copy of four units that the comparator needs for its speed.
The release delay at -40 °C is longer than on SKY130, because after the step
to 3.3 V the core has to finish its start-up before the release current is
at its value. The delay at ss and -40 °C is 3.41 µs with the start-up sink of
0.5/8, against 2.88 µs with the sink of 2/8; at the other eight points it
moved by less than 0.02 µs. The drift is three times SKY130's and stays
within the stretch limit of 150 ppm/°C (62.9 ppm/°C at tt and 54.4 at ff).

Every fault is caught on SG13G2 as on SKY130, and all three are in ``make
check``. hysteresis_short leaves 0.98 to 2.24 mV of hysteresis, no_startup
leaves VREF between -0.06 and 4.9 mV, and ratio_cut reads trip_fall at 3.3 V
at all nine points, because with no ΔVBE the block is never released. Before
the start-up sink was narrowed, the start-up oscillated with that dead core at
-40 °C and the trip run at ss and -40 °C did not finish in the 30 minutes that
signoff allows a run (Start-up and loop stability on SG13G2, below). The 24-tile array alone meets the bipolar_ratio row
on its schematic at every corner and temperature with 1.012 to 1.041
(``signoff/prims_sg13g2.toml``, bench ``benches/dvbe_npn.sp``).

========  ====  ==================  ==================
Bench     Runs  Mean per run (s)    Range (s)
========  ====  ==================  ==================
trip      49    32.0                27 to 36
ramp      24    17.2                11 to 30
hold      9     135.9               108 to 161
release   9     16.2                13 to 19
startup   9     9.8                 6 to 14
iq        9     8.4                 6 to 11
delay     9     13.7                11 to 16
vce       9     10.1                8 to 12
leakage   1     8                   8
drift     3     77.3                72.8 to 83.2
========  ====  ==================  ==================

The times are those of the whole run above on six cores, from the writing of
each deck to the end of its log. The drift line is that of ``signoff sim
signoff/bor33_sg13g2.toml drift --schematic -j 2`` with the bench of five
temperatures, on a machine loaded by other runs; the earlier bench of seven
temperatures took 105 to 110 s a run on one core (Drift, above). The 128 runs
of the specification add up to 3738 s, and the whole run, faults included,
took 73.6 minutes of CPU, both without the drift bench. Before the start-up sink was narrowed the same benches took
35.2 s a trip run, 265.4 s a hold run (104 to 802 s) and up to 127 s for a
run at -40 °C of the other benches. A largest step of 20 µs in place of 5 µs
on the trip bench took about two fifths off its CPU time, but runs stalled
(time step too small) in three of its 49 runs and in the faults' trip runs,
so the bench keeps 5 µs.

Core-only Monte Carlo
~~~~~~~~~~~~~~~~~~~~~

The design review asks that a 40-sample Monte Carlo of VREF with the core
alone agree with 24.8/√24 = 5.06 mV within 20 %, that is 4.05 to 6.07 mV. The
deck ``studies/core_mc_sg13g2.sp`` holds bor33_bipolar, bor33_core_resistors
and their two instance lines, which ``studies/core_mc.py`` takes from
``views/sg13g2/bor33.spice``, and an ideal amplifier in place of A1 that holds
X = Y. The amplifier belongs to the study and not to the block. Its gain is
swept from 1 to 10⁷ in one DC run, because a start at full gain often lands in
the zero-current state of the core. Each sample is one ngspice run on one core
at tt and 27 °C, with ``.option seed`` set to the sample number from 1 up. The
kit draws the area of every npn13G2 instance from a Gaussian of σ 0.1
(hbt_typ_mismatch), and ``--mismatch Q1`` or ``--mismatch Q2`` gives every
other unit ``mm_ok=0``. That changes the numbers the other units draw, so each
run of the table is a sample of its own. ``make core-mc`` runs the first row
and is not part of ``make check``.

===================================  ====================  =========  ======  =========
Run (``python -m studies.core_mc``)  Mismatch              Seeds      σ (mV)  Hand (mV)
===================================  ====================  =========  ======  =========
``--samples 40``                     every unit            1 to 40    6.57    5.72
``--samples 40 --resistors``         every unit and rhigh  1 to 40    6.62    5.88
``--samples 1000``                   every unit            1 to 1000  5.48    5.72
``--samples 1000 --mismatch Q1``     Q1 units              1 to 1000  5.57    5.45
``--samples 1000 --mismatch Q2``     Q2 units              1 to 1000  1.75    1.74
``--samples 1000 --resistors``       every unit and rhigh  1 to 1000  5.62    5.88
===================================  ====================  =========  ======  =========

The σ of 6.57 mV over seeds 1 to 40 is 30 % above 5.06 mV and misses the
window. The σ of 5.48 mV over seeds 1 to 1000 lies inside it.

The hand value is n·VT·0.1·√((1 + G + 1/ln 8)²/N + (G + 1/ln 8)²/(8N)), with n
= 1.018 (nf of the card), G = 8.667 (the drawn R2/R1) and N = 24. The term
1/ln 8 is the move of VBE(Q1) with the PTAT current, which follows ΔVBE. The
same expression with n = 1 and without that term gives 5.35 mV, and the
review's 24.8 mV equals VT·0.1·(1 + G) with the zero-slope G of 8.60, which is
the Q1 term of one tile alone. The rows with rhigh add the 1.32 mV of the
resistor line of the sizing report (200 instances, seed 11). With rhigh on,
every unit draws the same area as without it, and the difference between the
two runs over seeds 1 to 1000 has a σ of 1.37 mV.

``tests/test_core_mc.py`` sets the area of every Q1 unit, or of every Q2 unit,
to 1.2 with the mismatch off. VREF moves by -49.05 mV against a hand value of
-48.82 mV for Q1 and by +44.03 mV against +43.82 mV for Q2, and the test holds
each within 5 %. A step of 1 % either way gives -268.4 and +242.0 mV per unit
of ln(area), 0.5 % above the hand weights. With these weights the logarithms
of the mean Q1 and Q2 areas, read from the devices of each sample, give every
VREF of the 1000-sample run within 0.02 mV. The spread of VREF is therefore
set by the draws alone. The draws have a σ of 0.0996 per unit over seeds 1 to
1000, but the mean area of the 24 Q1 units spreads 18 % more than 0.1/√24 over
seeds 1 to 40 and 4.7 % less over seeds 1 to 1000, which gives the 6.57 and
5.48 mV. A 40-sample σ has a spread of about 11 % of its own, so with the 5.75
mV that the simulated weights give it falls above the window about one time in
three. Whether the low figure of the 1000 seeds is chance, about two standard
errors, or a small correlation between the draws of one run was not found. The
simulated R2/R1 is 8.666, the whole current of a unit at a fixed VBE, base
current included, scales exactly with its drawn area, and the dummy units have
every terminal on VSS, so none of them adds to the spread. The figures of 6.57
and 6.62 mV over seeds 1 to 40 and 5.94 mV over seeds 1 to 200 agree with
those of the earlier run outside the repository.

Start-up and loop stability on SG13G2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core loop closes through the gate of A1's second stage, so
``studies/bor33_loop.py`` breaks it there once and takes the loop gain by
Middlebrook's double injection, with a voltage in series with the gate in one
copy of the block and a current into O1 in another. The plain operating point does not
converge on the kit's models, so the study takes it from a transient power-up
(``optran``). The dominant pole is O1 with its 24 units of o1_cap, and the
phase falls fast above about 10 kHz, with 50 ° of lag beyond the dominant pole
at 20 kHz, so the loop cannot be made much faster by a smaller o1_cap. The
table was taken with the start-up's earlier sizes. With startup_source 0.3/10
and kick 0.42/8 the study at tt and 27 °C gave 68.1 dB, 12.4 kHz and 58.3 °,
and with the final sizes (startup_sink 0.5/8 as well) 68.6 dB, 13.1 kHz and
57.5 °; the other corners were not run again.

=======  =========  ==============  ===========  ==============
Corner   Temp (°C)  DC gain (dB)    Unity (kHz)  Phase margin
=======  =========  ==============  ===========  ==============
tt       27         68.6            13.0         57.7 °
ss_cold  -40        70.2            10.2         57.5 °
ff_hot   125        61.5            15.1         59.6 °
=======  =========  ==============  ===========  ==============

The start-up was slow for a large-signal reason. From the zero state the
start-up source holds O1 at about 0.85 V in the initial operating point,
above its final 0.70 V, so the second stage pulls PG down hard and VREF
overshoots to 2.6 V. A1 then drives O1 down to 0.58 V, and O1 climbs back at
about 2 mV/µs while the start-up pulses, because A1's tail is a copy of the
still low core current. The start-up source (startup_source) is therefore
0.3/10 on SG13G2 in place of 2/8, which keeps the overshoot small and still
lifts O1 at 125 °C, where VREF waits near 0.6 V until O1 has come up. Other
changes were slower at ss and -40 °C than the 107.5 µs before: an o1_cap of
16 units gave 127.7 µs and a tail of four units 119.9 µs. Three or six PMOS
units from VDD into T, with SP on their gates, gave 121 and 143 µs.

Before A1 works, the start-up and the core form a loop of their own (VREF
turns the kick on, the kick pulls SU down, SU releases the sink on PG). With a
kick of 0.42/2 that loop oscillated at about 600 kHz, SU swinging between 0.1
and 0.63 V, for the first 100 to 300 µs of every power-up, and the solver
spent most of its time points there. The kick is 0.42/8 on SG13G2, which
lowers the loop's gain so that SU settles. A power-up then takes 4617 solver
iterations in place of 24444 at tt and 27 °C, and the zero-state start-up
settles in 82.8 µs at ss and -40 °C and 62.5 µs at ss and 125 °C. The weaker
kick holds SU at 52 mV in place of 14 mV at ff and 125 °C with RESET_N
released, which the leakage rows measure.

That loop still oscillated whenever the core did not hold itself: in the
fault ratio_cut, where the core has no ΔVBE, and at a low supply in the hold
bench. With A1 off, the sink's current is the whole current of PG, the mirrors
copy it four times into NB and six times into SC, and the kick takes SC from
SU, so the loop's current gain is 24 times the sink's size over the diode's.
On the ratio_cut netlist at ss and -40 °C, in a power-up of 150 µs, VREF
swung between 0.83 and 1.07 V and SU between 0.12 and 0.75 V with a period of
about 45 µs, and a trip run did not finish in 30 minutes. Of the changes tried
on that netlist, a sense copy of two units and an NMOS of 10/10 as a capacitor
on SU still oscillated; a sense copy of one unit and a kick of 0.42/30 settled,
but at VREF of 1.045 and 1.173 V, above the 1.027 V of the working core at
that corner, so with a working core the kick would not turn the start-up fully
off; a sink of 0.5/8, a quarter of the diode, settled at VREF = 0.865 V. The
sink is 0.5/8 on SG13G2. On the ratio_cut netlist it settles at tt and 27 °C
(VREF 0.70 V), tt and -40 °C (0.83 V) and ff and -40 °C (0.78 V); at ss and
ff and 125 °C VREF still moved by 70 and 30 mV over the last 60 µs of the
150 µs, without oscillating. With the working core the zero-state start-up
settles in 81.8 µs at ss and -40 °C, against 82.5 µs with the sink of 2/8, and
the sink's share in the leakage rows falls. The oscillation had also slowed
the hold bench, whose falls leave the core without its loop at a low supply:
its run at ss and -40 °C took 145 s alone on one core, where it had taken
802 s in a whole run on six cores, and a fall took 2,200 accepted time points
in place of 15,900.

From a supply that rises in 10 µs the core settles later than from the zero
state. ``python -m studies.powerup`` runs the block alone on the models and
cells of a trip run of ``signoff run`` and gives the last instant at which
VREF is more than 5 mV from its value at 1 ms.

=======  =========  ==================  ==================  ==================  ==================
Corner   Temp (°C)  source 2/8,         source 0.3/10,      source 0.3/10,      source 0.3/10,
                    kick 0.42/2 (µs)    kick 0.42/2 (µs)    kick 0.42/8 (µs)    kick 0.42/8,
                                                                                sink 0.5/8 (µs)
=======  =========  ==================  ==================  ==================  ==================
tt       27         164.1 (197.9)       211.6 (247.3)       180.7 (220.3)       168.4 (199.1)
ss_cold  -40        233.4 (302.3)       333.2 (410.5)       391.8 (475.9)       208.0 (298.5)
ff_hot   125                            126.0 (129.3)       108.8 (115.6)       135.7 (134.8)
=======  =========  ==================  ==================  ==================  ==================

The instant at which RESET_N is released is in parentheses. T charges from
the still small tail current through the body capacitance of A1's pair before
A1 can regulate. Three PMOS units from VDD into T with SP on their gates
brought the ramp case to about 210 µs at ss and -40 °C but the zero-state
case to 121 µs, so that assist is not in the block. With the sink of 0.5/8
the ramp case settles in 208.0 µs at ss and -40 °C in place of 391.8 µs, and
RESET_N is released 201 µs before the trip bench starts its fall at 500 µs in
place of 24 µs; at ff and 125 °C it settles 27 µs later than before. The
power-up from a ramp still takes over twice the zero-state start-up at ss and
-40 °C, which no row measures.
