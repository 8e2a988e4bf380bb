Design review of bor33
======================

This page holds the findings of three reviews of the bor33 plan. The design
review gave findings 1 to 9, and 2.1 to 2.4 in a second round on the changed
plan. The second review, filed as an issue, gave S1 and S2. The third review,
the design review's third round, measured both schematics on other seeds and
read the layout plan, and gave 3.1 to 3.6. Each finding gives its failing
case, its severity, the fix and the test or run that must show the fix, and
names the pending rows that stand for that test until it exists.

The reviews were worked by hand from the plan (MOUND architecture) and the
kits' model files, and their figures are hand estimates, except the trip σ
figures that the third review took with ``signoff sim`` on the schematics.
Each finding stays open until its test has run. Pending keys are those of the
project's list of open items. A key such as ``bor33_*:spec:iq`` stands for the
same row on both kits (``bor33_sky130:spec:iq`` and ``bor33_sg13g2:spec:iq``).
Where a status says that a row is met on the SKY130 schematic, the figures are
those of ``signoff run signoff/bor33_sky130.toml`` on 2026-12-25, listed in
``doc/bor33.rst``. Such a row stays on the pending list until the block's
layout exists, because every row must also hold on the extracted netlist.

Every σ of a Monte Carlo run on this page names its seeds, or says that they
were not recorded. ``signoff run`` and ``signoff sim --samples 40`` without
``--seed`` draw seeds 1 to 40 (``.option seed`` set to the sample number), and
``--seed K`` draws seeds K·10000 + 1 to K·10000 + 40. The budget lines of the
sizing report come from runs of 200 instances of each device with seed 11.

Summary
-------

=====  ===========================================================  ========  ======================================================
No.    Finding                                                      Severity  Status
=====  ===========================================================  ========  ======================================================
1      R2 and mirror mismatch reached the trip with a large gain    serious   SKY130 schematic: trip σ 12.1 mV over seeds 1 to 40, R2 step test in ``tests/test_bor33.py``; SG13G2 schematic: trip σ 22.5 mV over seeds 1 to 40
2      One SG13G2 tile cannot meet the trip σ row                   serious   SG13G2 schematic with 24 tiles: trip σ 22.5 mV over seeds 1 to 40, bipolar_ratio 1.012 to 1.041; core-only VREF σ 6.57 mV over seeds 1 to 40, 30 % above 24.8/√24 = 5.06 mV, a miss, and 5.48 mV over seeds 1 to 1000 (``make core-mc``)
3      The current budget left out the resistor tempco              serious   budget lines with their factors in the sizing report; schematic Iq at most 2.58 µA on SKY130 and 4.57 µA on SG13G2, both at ff and 125 °C
4      The start-up held the core in its zero state                 serious   rows startup_vref and startup_settle met and fault no_startup caught on the schematic of both kits; the SG13G2 power-up from a supply ramp settles in 208 µs at ss and -40 °C (392 µs before the start-up sink was narrowed)
5      The locked power-down ramp row could not be met              serious   schematic ramp_release at least 2.878 V (SKY130) and 2.895 V (SG13G2), ramp_low at most 0.077 V and 0.100 V, stand-ins in ``make standins``
6      The hysteresis relation was 1.8 times optimistic             moderate  R_hys sized by the exact relation, unit test in ``tests/test_sizing.py``; open, ``bor33_*:spec:hysteresis``
7      The ratio fault could void the trip run                      moderate  fault ratio_cut caught by trip_fall at 3.3 V at every corner and temperature of both kits in CI
8      The switch kick could make the comparator chatter            moderate  schematic rows fall_edges and rise_edges met on both kits (one edge each way); kick measured on SKY130 only
9      A VBE sweep at fixed current misses the real core current    moderate  swept at the core current; SKY130 VREF at -40 and 125 °C within 5 mV of the sizing in ``tests/test_bor33.py``; open on SG13G2
S1     A low or missing VREF reads as a good supply                 serious   schematic hold_low at every level at most 0.098 V on SKY130 and 0.0998 V on SG13G2, both in CI
S2     The release delay has no value, measurement or limit         moderate  schematic release delay 79.3 to 111.9 µs (SKY130) and 40.8 to 131.0 µs (SG13G2); open for the Verilog model and datasheet
2.1    hold_low measured the response, not the hold, after a fall   serious   hold bench with the window from RESET_N below 0.1 V; met on both schematics in CI, stand-ins in ``make standins``
2.2    With the hold path, the ratio fault left no trip figure      serious   ratio_cut fails trip_fall at 3.3 V on both kits in CI
2.3    The latched decision does not remove the switch kick         moderate  SKY130 schematic: half-size dummies, kick at most 0.04 mV against a 34 mV step (``make kick``), one edge each way
2.4    CI time did not fit at a minute per bench run                moderate  SKY130: 5.3 s a run; SG13G2: 29 s a run (a trip run 32 s, a hold run 136 s), the drift bench in CI with five temperatures and a shorter fall
3.1    The locked seeds were a lucky draw on SKY130                 moderate  closed on the schematic: ``make mismatch`` gives σ over five sets of 40 (seeds 1 to 40, 10001 to 10040, 20001 to 20040, 30001 to 30040, 40001 to 40040) with a chi-square 95 % interval, and each budget line over seeds 1 to 80; SKY130 16.54 mV over the 200 samples (15.06 to 18.34 mV), the locked seeds the lowest set at 12.07 mV
3.2    Extracted netlists lose what the benches probe               serious   open, waits for the block layout (no GDS of bor33 yet); ``bor33_*:spec:*``
3.3    The SG13G2 trip σ is above the design target                 serious   open, out of reach within the CI budget: 21.04 mV over the 200 samples (19.16 to 23.33 mV); over seeds 1 to 80 A1's offset 11.65 mV against 7.13 mV budgeted (its load) and the bipolar line 16.62 mV; every smaller A1 offset tried misses startup_settle or headroom (``studies.a1_resize``), and the 42 tiles needed with A1 as built would bring ``.ci/run`` to about 47 minutes; locked row 22.5 mV over seeds 1 to 40
3.4    The CI budget was spent before any layout existed            serious   open: drift bench back in the SG13G2 configuration (five temperatures, fall 2.89 to 2.74 V, 171 CPU s); CPU ledger ``doc/cpu_ledger.rst`` from ``make ledger``, now read from the ``.ci/run`` of 2026-12-26 11:55 on six cores of a machine on which the same SG13G2 runs take 3.6 times as long as on the one of the earlier ledger (4312 CPU s, 38 minutes on two cores); the extraction cost on SG13G2 waits for a layout
3.5    The router's layers were the primitives' layers              serious   closed on SKY130: primitives below met2 (``tests/test_mos.py``), the router on met3 and met4; ``routed_cell`` routed straight across the bipolar array and an ABBA pair passes DRC and LVS, and the ``outline`` check finds no router shape on a primitive's layers inside its outline
3.6    An ABBA pair σ row cannot fail                               serious   closed on SKY130: ratio rows of both pairs after extraction at every corner (1 within 1 %), four mutant netlists read 0.929, 0.867, 0.5 and 0.333; centroid fault ``abba_swap``; A1 offset 0.486 mV over 200 samples against 0.454 mV by Pelgrom
=====  ===========================================================  ========  ======================================================

Findings of the design review
-----------------------------

1. Core mismatch
~~~~~~~~~~~~~~~~

In the first form of the core, A1 compared the tops of the two branches above
R2. The 0.59 V across R2 then sat inside a balance of 54 mV of ΔVBE, and a 1 %
error in branch current moved the trip by about 170 mV. On SKY130 at tt, a
40-sample Monte Carlo would see a trip σ of 0.36 V or more from one pair of
4/4 PMOS mirror devices (12 mV·µm), and 38 to 64 mV from a 0.3 % R2 mismatch
alone. The trip_sigma row allows 25 mV, so the finding is serious.

A1 now drives VREF, both R2 hang from it, and A1 compares X (Q1) with Y (the
top of R1). An error in R2 or in the branch currents then enters VREF with a
weight of 0.3 to 0.9 V per unit, depending on the side. The offset of A1 still
reaches the trip with a gain of about 27, which is why its PMOS input devices
are about 1400 µm² each on SKY130. The contributions are listed in MOUND
architecture, section Mismatch budget.

The trip_sigma row on both kits must show the fix. In addition, a DC run at one
point with the Y-side R2 raised by 1 % must move VREF by the hand value within
30 %. That value is about +9 mV on SKY130, where the first form gave about
80 mV. On the SKY130 schematic the trip σ is 12.1 mV over seeds 1 to 40
(other seed sets give more, finding 3.1), and the DC run moves VREF by 9.0 mV
against a hand value of 8.9 mV (``tests/test_bor33.py``). SG13G2 is open under
``bor33_sg13g2:spec:trip_sigma``.

2. SG13G2 bipolar mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The SG13G2 mismatch model draws the emitter area of each npn13G2 instance with
a 10 % spread whatever its Nx, which gives 2.6 mV of VBE σ per unit. With one
tile (one Q1 and eight Q2) and all other devices ideal, a Monte Carlo at tt
would give 24.8 mV of VREF σ and 63 mV of trip σ. The finding is serious.

SG13G2 therefore uses N tiles of 3x3, each with Q1 in its centre, with N at
least 16 and set by the mismatch budget (20 to 25 expected). The sizing sets
N = 24 (6 x 4 tiles), for a trip σ budget of 17.6 mV, whose device spreads
come from runs of 200 instances with seed 11. The SKY130 pnp has an IS spread
of 0.22 %, and one tile is enough there. The array generator already takes N
tiles as rows and columns. The one-tile SKY130 array meets its
bipolar_ratio row after extraction at each corner and temperature, but that
row checks the unit count and not the spread.

A core-only Monte Carlo of VREF with 40 samples on SG13G2 must agree with
24.8/√N mV within 20 %, and the trip_sigma row on SG13G2 must then pass. With
24 tiles the trip σ on the SG13G2 schematic is 22.5 mV over seeds 1 to 40
(finding 3.3 gives five seed sets), and the array meets bipolar_ratio on its
schematic with 1.012 to 1.041. The core-only
deck ``studies/core_mc_sg13g2.sp`` (``make core-mc``) gives 6.57 mV of VREF σ
over seeds 1 to 40 against 5.06 mV, so the 20 % window is missed on 40
samples, and 5.48 mV over seeds 1 to 1000. The hand value with the emission
coefficient of the card and the move of VBE(Q1) with the PTAT current is
5.72 mV, and ``doc/bor33.rst`` gives the breakdown. Both rows wait for the
SG13G2 layout under ``prims_sg13g2:spec:bipolar_ratio`` and
``bor33_sg13g2:spec:trip_sigma``.

3. Current budget
~~~~~~~~~~~~~~~~~

On SG13G2 at ff, with rhigh at bcs (0.75 of typical) and 125 °C, the tc1 of
-2300 ppm/K takes the resistance to 0.795 of its 27 °C value. A copied PTAT
current then rises by 2.23 times and not by the 1.77 times of the first
budget. With the leg of MP3 added, that budget reached 6.2 to 6.8 µA against
the 6 µA limit, and SKY130 reached about 6.0 µA. The finding is serious.

Each line of the budget now carries its own factor, 1.95 (SKY130) and 2.23
(SG13G2) for copied currents and 1.48 and 1.68 for the divider. The leg of MP3
is listed, and the typical total is held to 1.9 µA to leave at least 1 µA for
leakage at 125 °C. The table is in MOUND architecture, section Current budget.

The iq row at ff_hot and 125 °C must pass on both kits, and the sizing
report's line-by-line figure must agree with the simulated one within 10 % at
that point. The sizing report (``doc/sizing.rst``) now gives every line with
its factor taken from the swept branch current and divider resistor. The
sweeps also showed that ngspice gives the SKY130 res_xhigh_po no temperature
coefficient, because the value of its body depends on its own voltage and
ngspice drops the model card's tc1 and tc2 for such a resistor. The simulated
factors are therefore 1.56 and 1.18 on SKY130, and the report lists the
card's 1.95 and 1.47 beside them. The iq row is open under
``bor33_*:spec:iq``.

4. Start-up polarity
~~~~~~~~~~~~~~~~~~~~

In the zero state at tt all copied currents are zero. A1 then has no tail
current and its output floats high, which holds the PMOS output device off.
Current injected into that gate only holds it at VDD, so the core never starts
and each bench would read a dead block. The finding is serious.

The start-up now sinks current from the gate of the output device of A1 (or
sources current into VREF) while the copied core current is below a threshold.
The threshold lies above the current at which A1 can hold the loop and below
0.57 of typical, the lowest working current at ss and -40 °C.

The startup bench must settle VREF from the zero state at three corners and
three temperatures. A copy of the design without the start-up circuit must stay
at VREF = 0, which shows that the bench can see the dead state. On SKY130 the
project's rows startup_vref (1.18 to 1.28 V) and startup_settle (at most
100 µs) hold the bench, and the fault no_startup, which leaves out the two
devices through which the start-up acts, leaves VREF at 6 to 12 mV and fails
startup_vref. SG13G2 is open with its block.

5. Power-down ramp row
~~~~~~~~~~~~~~~~~~~~~~

The first locked ramp row took the highest RESET_N after RESET_N first fell
through VDD/2. On a power-down with tramp = 10 µs at any corner, the window
therefore opened at RESET_N = VDD/2, about 1.35 V, against a limit of 0.4 V.
The rising clause ran until RESET_N rose through VDD/2 and had the same fault.
No design could meet the row, so the finding is serious.

The locked rows now read as below. A fall of RESET_N that never reaches 0.1 V
while VDD is at or above 0.8 V is a failed measurement.

============  ==============  ===============  ============================================================
Row           Figure          Limit            Definition
============  ==============  ===============  ============================================================
ramp_release  ramp.release_v  at least 2.69 V  VDD at the first instant at or after VDD = 0.8 V when RESET_N is above 0.4 V, on a rising ramp
ramp_low      ramp.low_max_v  at most 0.4 V    highest RESET_N after it first falls below 0.1 V, while VDD is at or above 0.8 V, on a falling ramp
============  ==============  ===============  ============================================================

The ramp bench must pass at each corner, tramp and load. At one point, a
behavioural stand-in with an ideal detector must read about 0 V, and a stand-in
that releases at VDD = 1.0 V must fail ramp_release. On the SKY130 schematic
the ramp bench passes at every corner, tramp and load (ramp_release at least
2.878 V, ramp_low at most 0.077 V). ``make standins`` runs it at tramp = 1 ms
on a stand-in that responds in 3 µs, which reads 0.098 V (the first sample
below 0.1 V) and releases at 2.70 V, and on one that releases at VDD = 1.0 V,
which fails ramp_release with 1.0 V. SG13G2 is open under
``bor33_sg13g2:spec:ramp_release`` and ``bor33_sg13g2:spec:ramp_low``.

6. Hysteresis relation
~~~~~~~~~~~~~~~~~~~~~~

On SKY130 the first sizing rule set R_hys to 2.86 % of the lower divider for
80 mV, which gives only 46 mV. A switch of W/L = 1 with its source near VREF
adds 20 to 30 kΩ with body effect, and the hysteresis falls to 35 to 39 mV,
below the 40 mV floor of the hysteresis row. The finding is moderate.

The plan now gives the exact relation, with k the ratio VDD/tap at the falling
trip,

.. math::

   \Delta V = V_\mathrm{fall}\,(1 - 1/k)\,\frac{s}{1 - s},
   \qquad s = \frac{R_\mathrm{hys}}{R_\mathrm{hys} + R_\mathrm{bot}}.

An 80 mV hysteresis needs s of about 4.9 % on SKY130 and 4.5 % on SG13G2. The
on-resistance of the switch is held to 5 % of R_hys at ss and -40 °C.

The hysteresis row must pass at each corner and temperature. A unit test must
match the relation against a direct solution of the divider, and the sizing
report must agree with simulation within 2 mV at tt. R_hys is now sized by the
exact relation, and ``tests/test_sizing.py`` matches the relation against the
divider solved directly. The comparison with simulation and the hysteresis
row are open under ``bor33_*:spec:hysteresis``.

7. Ratio fault and the trip run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bipolar ratio cut from 8 to 1 the core has no PTAT solution, and the
start-up threshold sets the current. The trip then moves to 1.9 to 2.5 V or
lower. A trip ramp that stops at 2.5 V would leave the figure undefined, and
signoff would void the run instead of failing it. A void run does not count as
a catch, so the finding is moderate.

The trip bench now ramps VDD down to 1.2 V, and the locked trip_fall row states
that a trip outside the window is still measured. The ratio_cut fault must fail
trip_fall on both kits with a printed figure. On SKY130 the fault fails
trip_fall at 3.3 V, because the hold path keeps the dead core's block in reset
(finding 2.2). On SG13G2 the start-up loop oscillated with the dead core at
-40 °C until its sink was narrowed to a quarter of its diode (``doc/bor33.rst``,
Start-up and loop stability on SG13G2); since then the fault fails trip_fall at
3.3 V at every corner and temperature there too.

8. Switch kick and chatter
~~~~~~~~~~~~~~~~~~~~~~~~~~

The hysteresis switch couples about 5 fC into roughly 80 fF at the tap, which
gives a step of about 60 mV for about 0.1 µs. The step is larger than the 20 to
36 mV of hysteresis seen at the tap, and a fast comparator could toggle several
times at the trip. The finding is moderate.

The switch is now driven from the latched decision, after the comparator. On
the slow ramps the trip bench must count one RESET_N edge each way and no more,
and the count is printed beside the trip. The trip bench counts the edges of
DECISION, and the project's rows fall_edges and rise_edges hold each count to
one. Both are met on the SKY130 schematic at every corner and temperature
(finding 2.3 gives the kick itself). SG13G2 is open with its block.

9. VBE sweep current
~~~~~~~~~~~~~~~~~~~~

The core current varies as T/R1(T), by 1.67 times from 27 to 125 °C at tt on
SG13G2. A VBE sweep at fixed current misses about 0.15 mV/K of VBE slope on
SG13G2, which is about 60 mV of trip span and 130 ppm/°C of drift. The finding
is moderate.

The sizing now sweeps VBE(T) at the core current as it varies, solving
I = ΔVBE(I)/R1(T) at each temperature (``doc/sizing.rst``). The VREF(T)
predicted by the sizing report must agree with the core bench at -40, 27 and
125 °C within 5 mV. On SKY130 at tt the DC operating point of the block gives
VREF within 1 % of the report at 27 °C and within 5 mV at -40 and 125 °C
(``tests/test_bor33.py``). SG13G2 is open with its block.

Noted, not counted
------------------

Three items were noted without being counted as findings. The npn13G2 model
is validated from a VBE of about 0.65 V, while the core runs its units at 0.45
to 0.80 V, so the SG13G2 datasheet must state that the bandgap rests on an
extrapolated model (``mound:view:datasheet``). With PTAT bias the SG13G2
comparator tail spans 0.5 to 2.2 times its typical value over the corners,
which the delay row checks (``bor33_sg13g2:spec:delay``). The sign-off of the block is
about 130 ngspice runs per kit, so each bench run is held to about a minute on
one core and CI records the time of each step.

Second review
-------------

The second review of the plan was filed as an issue and was also worked by
reading only. Its two cases concern the comparator and the release stage. Both
parts are unbuilt, so the cases are open, and their fixes are to be built into
the description of the release stage.

S1. A low or missing VREF reads as a good supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator reports a good supply whenever VREF is below the tap, and no
locked row holds VDD at a level below the trip. On SKY130, let VDD rise from 0
to 2.5 V in 10 µs and stay there. The tap is at about 1.09 V at once, while
VREF lags because the gates of A1 at X and Y (about 4 pF) charge through R2
(about 2 MΩ), about 8 µs per time constant. Until VREF passes the tap, the
comparator reports a good supply and the release capacitor charges. RESET_N
can then rise at VDD = 2.5 V if the release delay is shorter than the settling
of VREF.

The ramp row with tramp = 10 µs misses the case, because VDD is already at
3.3 V at release. At 1.2 V, ss and -40 °C only leakage sets the decision, and
the slowest ramp crosses 0.8 to 1.3 V in 1.5 ms, too fast to show it. The case
releases reset at a low supply and is serious.

The fix is to hold the release capacitor discharged, through a path that needs
no core bias, until VREF has settled. A project bench must hold VDD at
several levels from 0.8 to 2.6 V after fast rises and falls, and RESET_N must
stay low at each level. The project's bor33 configurations on both kits hold
this as the row hold_low: VDD rises from 0 V in 10 µs, or falls from 3.3 V in
10 µs, to 0.8, 1.2, 1.6, 2.0, 2.3 or 2.6 V and stays there for 1 ms, and the
highest RESET_N over each hold must be at most 0.4 V. On SKY130 the release
capacitor is held discharged by release_hold, whose gate is the start-up node
SU, and the row is met on the schematic with at most 0.098 V. SG13G2 is open
under ``bor33_sg13g2:spec:hold_low``.

S2. The release delay has no value, measurement or limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan says only that the delay stage holds RESET_N low for a while after
the supply has come up. No locked row measures the time from a good-supply
decision to release, and a release delay of 10 µs would pass each of them. The
charging current spans 0.57 to 1.95 times typical on SKY130, so the delay
spreads by about 3.4 times before the spread of the capacitor and of the
Schmitt threshold is added. The behavioural Verilog model takes the release
delay as a parameter, and the datasheet must state it. The case is moderate.

The fix is to state a minimum and a maximum release delay, to measure the
delay at each corner and temperature, and to hold it to those limits in the
project's own checks, from which the Verilog model and the datasheet take
their figure. The project's bor33 configurations hold it as the row
release_delay: VDD steps from 2.5 V, held until RESET_N is low and settled, to
3.3 V in 1 µs, and the time from the start of the step to RESET_N rising
through VDD/2 must lie between 30 and 300 µs at every corner and temperature.
The window of ten to one leaves room for the 3.4 times current spread and the
spread of the capacitor and the threshold. On the SKY130 schematic the delay is
79.3 to 111.9 µs, and on the SG13G2 schematic 40.8 to 131.0 µs. ngspice gives the poly resistor no temperature coefficient,
so the spread in silicon will be wider than simulated. The views are open under
``mound:view:verilog`` and ``mound:view:datasheet``.

Second round: the changed plan
------------------------------

The plan changed after the foundation landed. The block is now designed and
benched at transistor level on both kits before the remaining primitives, and
the release stage gained a hold path and a release delay of 30 to 300 µs. A
second round read the changed plan, the locked rows, the project's rows
hold_low and release_delay and the issues, and looked for faults at limits and
mode changes. It was worked by reading only.

2.1. hold_low after a fall
~~~~~~~~~~~~~~~~~~~~~~~~~~

On SKY130, take a corner with the falling trip at 2.69 V. VDD falls from 3.3 V
to 2.6 V in 10 µs and stays there. VDD crosses the trip at 8.7 µs and the hold
window opened at 10 µs, when a block that meets the delay row with a 3 µs
response still has RESET_N near 2.6 V. The row then read about 2.6 V against
0.4 V, the fault that finding 5 removed from ramp_low. The finding is serious.

On a fall the window now opens when RESET_N first falls below 0.1 V, and a fall
that has not come within 20 µs of reaching the level is a failed measurement.
The levels, the 0.4 V limit and the 1 ms hold are unchanged. The hold bench
must pass at every corner and temperature, and two stand-ins of the project's
own must be run outside CI: a detector that responds in 3 µs must pass, and one
that releases 30 µs into a 2.0 V hold must fail. The hold bench builds its
window from samples, because a measure of the maximum from a crossing time can
take the sample before the crossing. On the SKY130 schematic the row is met at
every corner, temperature and level, and RESET_N is below 0.1 V at most
0.55 µs after VDD reaches its level. ``make standins`` shows the 3 µs stand-in
passing and the one that releases at 2.0 V failing with 2.0 V. On the SG13G2
schematic the row is met in CI with at most 0.0998 V, and RESET_N is below
0.1 V at most 1.03 µs after VDD reaches its level.

2.2. Ratio fault under the hold path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one Q2 unit the core has no PTAT solution and runs below its working
range, so the hold path keeps the release capacitor discharged from the start.
RESET_N stays at 0 V through the whole trip ramp and never falls through VDD/2,
so a trip bench that waits for that fall prints no trip.fall_v and the fault is
no catch. Moving the hold threshold below the start-up threshold would release
a core that is still starting. The finding is serious.

The circuit is right to hold reset for a dead core, so the bench changed. The
trip bench holds VDD at 3.3 V for 500 µs, longer than the release delay, and
trip.fall_v is the VDD at the first instant of the falling ramp at which
RESET_N is below VDD/2. A block that never releases reads 3.3 V and fails the
2.91 V limit with a figure. The measures of the decision's edges are listed as
may fail, so that a decision that never moves leaves a figure and not a void
run. On both kits the fault ratio_cut fails trip_fall with 3.3 V at every
corner and temperature.

2.3. Switch kick
~~~~~~~~~~~~~~~~

A switch sized to 5 % of R_hys at ss and -40 °C needs W/L of about 14 and
injects about 8 fC into the tap's 80 fF, about 100 mV against a 36 mV
hysteresis step at the tap. The kick points back across VREF at both edges,
and the comparator's first stage can integrate enough of it to revert the
decision. The finding is moderate.

The switch on SKY130 is a 2/0.5 NMOS with BAD on its gate, and a dummy of half
its width on each side, source tied to drain, has DECISION on its gate, so the
dummies take back the channel charge that the switch moves. ``make kick``
drives the decision trigger's input with a 100 ns edge, so that the switch and
the dummies see the edges of the block's own trigger and buffer, and measures
TAP at VDD = 3.0 V. At tt, ss and ff the step at TAP is 34.3 to 34.5 mV and
the kick beyond it at most 0.035 mV, against a third of the step, 11.5 mV. A
trigger input stepped in 1 ns gives 13.9 mV when the switch opens, over the
third, because the dummies then turn on after the switch has opened. The
comparator's second stage moves its output over hundreds of nanoseconds. On
the slow ramps of the trip bench DECISION changes once each way at every
corner and temperature (rows fall_edges and rise_edges). SG13G2 is open with
its block.

2.4. CI time
~~~~~~~~~~~~

About 122 bench runs per kit on the schematic, 27 more for the faults and the
vce bench on SG13G2 come to about 300 runs. At a minute each on two cores CI
would take about 150 minutes against its limit of 60. The finding is moderate.

Each bench run must average about 15 s on one core, and the time of each bench
is measured on its first run. On SKY130 at tt, ss and ff, one run on one core
took 4.1 to 4.7 s for trip, 1.1 to 1.9 s for iq, 1.9 to 2.7 s for delay and
9.2 to 9.6 s for startup. In the whole SKY130 run of the specification, 122
runs took 648 s of CPU, 5.3 s a run on average, with the hold bench (12
transients a run) at 12.1 s and the drift bench (7 temperatures a run) at
14.4 s. On SG13G2 the 128 runs of the specification add up to 3738 s,
29 s a run, with a trip run at 32.0 s and a hold run at 135.9 s; the drift
bench took about 107 s a run and was left out of CI until it was cut to
five temperatures and a shorter fall, with a third fewer solver iterations.
The times of each bench are in ``doc/bor33.rst``.

Third round: the schematics measured, and the layout plan
---------------------------------------------------------

The third round came once both schematics met their locked rows and the plan
had been extended to the layout, with the block layout, the router's layers,
the rows of the primitives and a ledger of CI time. It ran ``signoff sim`` on
the schematics with seed sets other than the locked one, and a reader who had
taken no part in the changes went through the plan, the locked rows, the
block description, the netlists, the benches and the configurations. Apart
from those seed sets nothing was simulated. The findings are those of MOUND
design review, third round.

3.1. Lucky seeds
~~~~~~~~~~~~~~~~

On the SKY130 schematic the trip bench at tt with 40 samples gives a trip σ of
12.1 mV over the locked seeds 1 to 40. Three further sets of 40 samples gave
17.6, 19.3 and 19.6 mV, and the seeds of those three sets were not recorded.
The comparison of the whole block with its budget (12.1 against 15.7 mV) and
each line of the per-line study rested on the locked draw alone, so the
margin to the trip_sigma row looked about half as large again as it is. The
finding is moderate.

The design target of 18 mV is now judged on at least 200 samples in five seed
sets with a 95 % interval, and each line of the budget is judged the same
way. The locked row stays the gate. The project's mismatch study must print σ
and its interval for each kit and each line, and the documents must name the
seeds of every σ they give.

``python -m mound.blocks.mismatch`` with the kit's name (``make mismatch`` for
both kits) runs the whole block through ``signoff sim`` in five sets of 40
(seeds 1 to 40, 10001 to 10040, 20001 to 20040, 30001 to 30040 and 40001 to
40040) and gives σ with its interval from the chi-square distribution, and it
runs each line of the budget on the falling half of the trip bench over seeds
1 to 80. On SKY130 the 200 samples give 16.54 mV, with a 95 % interval of
15.06 to 18.34 mV, below the 18 mV target, and the sets give 12.07, 17.77,
17.87, 17.69 and 16.93 mV. The locked seeds are the lowest set. A1's line is
14.16 mV against its budget of 14.12 mV, and the comparator's 3.63 mV against
2.37 mV. The figures and both kits' tables are in ``doc/bor33.rst``, and every
σ of a Monte Carlo run in these documents names its seeds or says that they
were not recorded. The finding is closed on the schematic.

3.2. Probes on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leakage bench reads the current of each off device by its schematic name
(``@m.xdut.xstartup_sink...[id]``), and ``signoff`` renumbers the devices of
an extracted netlist, so every extracted leakage run would stop on an ngspice
error and be voided. Under a layout fault only the nets labelled in the top
cell can be probed. The trip bench reads ``v(xdut.y)`` and the startup bench
sets VREF, X, Y and PG, so the three block faults would void their runs and
not fail their rows. The finding is serious.

The fix is to label every net that a bench names in the block's top cell, and
to have the leakage bench find each off device in the extracted netlist by
the nets on its terminals, failing when a role matches no device or more than
one. A pytest must compare the nets named in ``benches/`` with the labels of
the built GDS, and the first extracted run must print every leakage figure and
catch the three block faults with figures. The finding is open until the block
layout exists, and there is no GDS of bor33 yet. The pending rows
``bor33_*:spec:*`` stand for it.

3.3. SG13G2 trip σ
~~~~~~~~~~~~~~~~~~

The SG13G2 schematic gave a trip σ of 22.5 mV over seeds 1 to 40 and 20.8 mV
over another set of 40, whose seeds were not recorded, about 21.7 mV pooled.
That is above the design target of 18 mV and the 17.6 mV of the sizing budget.
An extracted netlist orders its devices differently, so the locked seeds draw
anew on every extraction, and at 21.7 mV the binding row of 25 mV would fail
about one extraction in twelve. The finding is serious.

Before the SG13G2 layout, a per-line study on SG13G2, with switches of its own
as the core-only study has for the npn13G2, must find the missing
contribution, and the design is resized until the estimate over 200 samples
meets 18 mV. Any npn13G2 units added are weighed against the CI budget. The
test is five seed sets of 40 on the schematic with the 95 % interval, and
later the locked row on the extracted netlist.

The five sets of the mismatch study (seeds as in finding 3.1) give 21.04 mV
over 200 samples on SG13G2, with a 95 % interval of 19.16 to 23.33 mV. Over
seeds 1 to 80 the lines give A1's offset 11.65 mV against a budget line of
7.13 mV and the bipolar pair 16.62 mV against 15.30 mV, and the resistors,
divider and comparator lie within 0.4 mV of their lines. The contribution
that the budget leaves out is A1's load: the budget assumed the planned load
of 4/160, and the block uses 10/60, whose offset referred to A1's input is
larger. Without A1 the other lines already give 17.5 mV at 24 tiles.

``python -m studies.a1_resize`` tried seven other sizes of A1's load, second
stage and O1 capacitor. Each one that lowers A1's offset misses
startup_settle, reaches its limit, or leaves A1's pair without headroom at ff
and 125 °C. The budget's planned load of 4/160 leaves the loop with no gain
there. Set A (load and second stage 10/120) was run whole: 18.57 mV over the
200 samples, and startup_settle at 111.5 to 167.2 µs against 100 µs. Only
more tiles lower the bipolar line. With A1 as built the target needs about 42
tiles, which would bring ``.ci/run`` from 38 to about 47 minutes (36 tiles
cost about 18 % more CPU a run), and 36 tiles meet it only with an A1 that
misses startup_settle or settles at its limit. The target
is out of reach within the CI budget of finding 3.4, and the block keeps its sizes, with the
locked row met at 22.5 mV over seeds 1 to 40. The finding stays open, with
its best figure of 21.04 mV, until the layout or a change of architecture
changes the trade. The figures are in ``doc/bor33.rst``.

3.4. CI budget
~~~~~~~~~~~~~~

The SG13G2 configuration took 73.6 CPU minutes on the schematic and SKY130
about 13, which is at least 43 minutes on two cores even if the runs pack
perfectly. The drift bench had been left out of the SG13G2 configuration for
time, which the plan does not allow, and it adds about 5 CPU minutes. Layout
checks, re-extraction under each layout fault and parasitic capacitors come on
top, on a kit whose runs already stall without a tight charge tolerance, and
a measurement on SKY130 cannot tell what SG13G2 will cost. The finding is
serious.

The drift bench goes back into the SG13G2 configuration, and a ledger of CPU
time per bench and configuration is kept with the documents. The cost of
extraction is measured on SG13G2 itself with its primitives (trip, hold and
startup at ss and -40 °C on the extracted array and A1 pair) before its block
layout, and savings are looked for on the schematic first. From here on,
``.ci/run`` must finish in under 45 minutes on two cores at every step, with
the time of each bench printed.

The drift bench is back in the SG13G2 configuration with five temperatures
and a fall from 2.89 to 2.74 V, and its three runs took 171 s of CPU. ``make
ledger`` (``python -m mound.ledger``) writes the CPU ledger
``doc/cpu_ledger.rst`` from the last ``signoff run`` of each configuration.
The ledger of the ``.ci/run`` of 2026-12-26 08:11 on two cores gives 4312
CPU seconds of ngspice in 334 runs, 3764 of them in bor33_sg13g2 (3283 in its
131 spec runs and 481 in its 27 fault runs) and 542 in bor33_sky130. That
``.ci/run`` took 38 minutes on an otherwise idle machine, its ``make check``
step 2264 s, and the SG13G2 configuration 32 of those minutes, so any growth
of the SG13G2 core costs CI time almost one for one (finding 3.3). The cost of extraction on
SG13G2 is not measured yet, because no SG13G2 cell has a layout. The finding
stays open.

3.5. Router layers
~~~~~~~~~~~~~~~~~~

The plan gave li1 and the first metal to the primitives, and met1 and met2 to
the router, which treats the shapes of a primitive as blockages. The SKY130
bipolar array as signed off already covers itself with a met1 collector mesh
and met2 straps, and SG13G2 has no li1, so its arrays and interleaved mirrors
need Metal1 and Metal2 inside. Every net would then have to run around the
arrays and their closed rings, which a small test cell would not show. The
finding is serious.

The fix is for each kit's table to name the highest layer that a primitive
may draw (met2 on SKY130, Metal2 on SG13G2). The router takes the next two
layers, and the pins of a primitive are brought up to its top layer on the
routing grid. The router's test cell must hold the built bipolar array and an
ABBA pair, with nets routed straight across both, and pass DRC and LVS, and a
check of the project's own must find no router shape on a primitive's layers
inside its outline. The SKY130 table names met2 as the primitives' top layer
(``primitive_top``), and a test holds every drawn MOS cell below it, pins
included. The router takes met3 and met4, and its test cell ``routed_cell``,
with nets routed straight across the one-tile bipolar array and an ABBA pair,
passes DRC and LVS, while the project's ``outline`` check finds no router
shape on a primitive's layers inside its outline. The finding is closed on
SKY130 and waits for the SG13G2 adapter there.

3.6. ABBA pair rows
~~~~~~~~~~~~~~~~~~~

The kits' mismatch models depend only on the W and L of each device, so an
ABBA and an AABB arrangement give the same σ. On the SKY130 A1 pair, one
missing unit moves σ by about 2 % and one unit wired to the wrong side by
0.3 %, both far inside the scatter of about 11 % of a σ over 40 samples, so a
σ row cannot fail for the faults it is there to catch. The samples also run
at the typical corner only. The finding is serious.

The pair is judged instead with the mismatch off, at every corner, by the
ratio of its drain currents at equal gate and drain voltages and the block's
bias, held to 1 within 1 %. The Pelgrom comparison over 200 samples becomes a
study, and the arrangement is judged by the centroid check. Two planted cases
on the pair must fail the ratio row, one with a unit fewer and one with a unit
moved to the other side and a netlist to match, so that LVS passes. On
SKY130 both pairs are drawn and signed off with these rows, the four mutant
netlists read 0.929, 0.867, 0.5 and 0.333, and the σ study is in Primitives
on SKY130 (ABBA pairs). The finding is closed on SKY130 and waits for the
SG13G2 adapter there.
