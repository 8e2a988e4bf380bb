# MOUND

MOUND generates bor33, a brown-out and power-on-reset monitor for a 3.3 V rail, on SKY130 and IHP SG13G2. A bandgap core made of a common-centroid bipolar array, two equal resistors R2 and one R1 sets the reference, a resistor divider with a hysteresis tap compares the supply against it, and a delay stage holds RESET_N low after the supply has come up. Every layout and netlist is drawn from Python: a technology table per kit in `mound/tech`, device bodies in `mound/devices`, primitives in `mound/primitives` and the project's own layout checks in `mound/checks`.

What exists today is the technology tables of both kits, the pnp_05v5 unit, the guard ring and the bipolar array (cell `bipolar_array`, one 3x3 tile with a dummy ring) on SKY130, the thick-oxide MOS body and res_xhigh_po strips with the block's current mirrors and ABBA pairs (common centroid with dummies), interdigitated resistor arrays and MOS capacitors drawn at the block's sizes on SKY130, the two-metal router (`mound/route`) with its routed test cell, all with their netlists, layout checks and sign-off, the sizing of the core and divider on both kits in `mound/sizing`, and the bor33 block on both kits at transistor level. The block is described once in `mound/blocks/bor33.py` and rendered to `build/sky130/netlist/bor33.spice` and `build/sg13g2/netlist/bor33.spice`, the SG13G2 one with a core of 24 npn13G2 tiles. On SKY130 every row of its specification and of the project's own is met on the schematic. On SG13G2 every row benched in `make check` is met on the schematic, the stretch row drift among them, but the trip σ over 200 samples is above the design target of 18 mV (see `doc/bor33.rst`). Neither has a layout yet. The sizing sweeps VBE(T) of each kit's bipolar in ngspice, sizes R1, R2/R1, the divider and the SG13G2 tile count, and writes one data file per kit in `mound/sizing/data` and the report `doc/sizing.rst`.

## Set-up and use

A fresh machine needs only this clone and the tools below on PATH:

    make          # builds every layout and netlist of every kit into build/
    make check    # runs the tests, the layout checks and signoff run on every configuration, then prints signoff/pending

`make` makes a Python venv in build/venv with the packages named in pyproject.toml. Builds, tests and checks read nothing outside the clone. `signoff run` also compares the locked limits with the ones in `../shared/lock` where that folder exists beside the clone, and leaves the comparison out where it does not. `.ci/run` does the same from an empty HOME and prints the wall time of each step. The emitted netlists are also committed in `views/`, and sign-off fails when they differ from the ones just built, so after a change to a generator run `make views` and commit the result.

`make sizing` runs the sizing again and rewrites the data files and `doc/sizing.rst`, which are committed. It takes about a minute. `make bor33-doc` rewrites the device table and operating point of bor33 in `doc/bor33_sky130.rst`, `make kick` measures the charge kick of the hysteresis switch at TAP at three corners, `make mismatch` gives the trip σ of each kit with its 95 % interval over five seed sets of 40 and over 80 samples for each line of the mismatch budget, and writes the table to `doc/bor33_mismatch_sky130.rst` and `doc/bor33_mismatch_sg13g2.rst` (about 6 CPU hours on SG13G2, so `MISMATCH_WORKERS=6` or more where the cores are there), `make core-mc` runs the 40-sample Monte Carlo of VREF with the SG13G2 core alone, and `make standins` runs the hold, ramp and drift benches on stand-in detectors. The scripts in `studies/` (loop gain, power-up, slope of the trip ramp, A1's load on SG13G2) are run by hand as `python -m studies.NAME`. None of these is part of `make check`.

`make pictures` renders a small PNG of each SKY130 cell that `doc/primitives.rst` shows into `doc/pictures` (python -m mound.pictures). `python -m studies.mirror_mutant` and `python -m studies.pair_mutant` run the mirror and pair benches on mutant netlists (a unit fewer, a unit on the wrong side) and show that their rows fail, `python -m studies.pair_offset` compares the A1 pair's offset σ over 200 samples with the Pelgrom value, and `python -m studies.res_mismatch` gives the resistor arrays' ratio σ over 200 samples against the mismatch budget.

`make ledger` writes `doc/cpu_ledger.rst`, the CPU seconds of the ngspice runs of the last `signoff run` of each configuration, per bench and per fault, with their totals, read from the run folders in `build/signoff`. A run's time is taken from the creation of its log to the last write of it, which is its CPU time only while no core of the machine is oversubscribed. The command fails when a configuration has no finished run there, and `make ledger CONFIGS="prims_sky130 bor33_sky130"` narrows it to the configurations named. It is not part of `make check` either.

The primitives and their measured figures are described in `doc/primitives.rst`, the router in `doc/router.rst` (`python -m studies.route_benchmark` times it), the sizing in `doc/sizing.rst`, the block in `doc/bor33.rst`, and the findings of the design reviews with their status in `doc/design_review.rst`.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help` describes it). Each configuration in `signoff/` includes its locked limits file. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`, the list of open items that `make check` prints.

| Configuration | Holds |
|---|---|
| signoff/prims_sky130.toml | bipolar_array and guard_ring on SKY130, bor33's mirrors, ABBA pairs, resistor arrays, MOS capacitors and start-up pull-up as cells of their own, the router's routed_cell, their benches (dvbe, mirror, pair and resistor ratios, gate capacitances) and the planted faults |
| signoff/prims_sg13g2.toml | the 24-tile npn13G2 array on SG13G2 and its dvbe bench, on the schematic |
| signoff/bor33_sky130.toml | bor33 on SKY130: every bench on the schematic, and the block faults |
| signoff/bor33_sg13g2.toml | bor33 on SG13G2: every bench on the schematic, the VCE bench, and the block faults |

## Tools

| Tool | Version driven | Notes |
|---|---|---|
| ngspice | 45 | batch mode, one thread a run |
| Magic | 8.3 | DRC and extraction, through signoff |
| netgen | 1.5 | LVS, through signoff |
| KLayout | 0.30 | DRC through signoff; the klayout.db module comes from PyPI's `klayout` 0.30 package, the nearest served to the installed KLayout 0.30 |
| Python | 3.11 | numpy, scipy, sympy, jinja2 and pytest from PyPI |

The kits are read from `$PDK_ROOT` (sky130A and ihp-sg13g2).
