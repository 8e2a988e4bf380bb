"""Settling of VREF after a supply ramp of 10 us from 0 to 3.3 V.

Runs the block alone for 1 ms on the models, corner and cells of a run folder of signoff, and prints the last
instant at which VREF is more than 5 mV from its value at 1 ms.
    python -m studies.powerup build/signoff/bor33_sg13g2/spec/trip/ss_cold_temp_-40
"""
import argparse
import re
import sys
from pathlib import Path

from mound.blocks.signoff_run import StudyError, header, ngspice

BODY = """.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3)
.control
tran 0.2u 1m 0 5u
meas tran final find v(xdut.vref) at=1m
let away = abs(v(xdut.vref) - final) gt 0.005
let settle_us = vecmax(time * away) * 1e6
meas tran t_release when v(rst)=1.65 rise=1
let release_us = t_release * 1e6
echo "vref_v = $&final"
echo "settle_us = $&settle_us"
echo "release_us = $&release_us"
.endc
.end
"""
PRINTED = re.compile(r"^(vref_v|settle_us|release_us) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$", re.MULTILINE)


def settle(run):
    found = dict(PRINTED.findall(ngspice(run, "powerup.sp", header(run) + BODY)))
    if set(found) != {"vref_v", "settle_us", "release_us"}:
        raise StudyError(f"the power-up run in {run} printed {sorted(found)}")
    return {name: float(value) for name, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, nargs="+", help="run folders of signoff, with run.sp and cells.spice")
    args = parser.parse_args(argv)
    for run in args.run:
        figures = settle(run)
        print(f"{run}: VREF {figures['vref_v']:.4f} V, settled {figures['settle_us']:.1f} us, "
              f"RESET_N released at {figures['release_us']:.1f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
