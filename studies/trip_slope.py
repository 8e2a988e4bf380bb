"""Falling trip of bor33 against the slope of the supply ramp.

Runs the falling half of the trip bench alone at each slope, on the models, corner and cells of a trip run of
signoff: VDD holds 3.3 V for 500 us, drops to 2.93 V and then falls to 2.67 V at the slope.
    python -m studies.trip_slope build/signoff/bor33_sg13g2/spec/trip/ss_cold_temp_-40
"""
import argparse
import re
import sys
from pathlib import Path

from mound.blocks.signoff_run import StudyError, header, ngspice

SLOPES_MV_PER_MS = (12.5, 25, 50, 100)
SPAN_V = 0.26
PRINTED = re.compile(r"^fall_v\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", re.MULTILINE)

BODY = """.option method=gear rshunt=1e12 vntol=1e-7 reltol=5e-4
xdut vdd 0 rst bor33
vdd vdd 0 pwl(0 0 10u 3.3 500u 3.3 520u 2.93 {end:.6e} 2.67)
.control
tran 0.2u {end:.6e} 0 5u
let rlow = v(rst) - v(vdd)/2
meas tran t_fall when rlow=0 fall=1 from=500u
meas tran fall_v find v(vdd) at=t_fall
.endc
.end
"""


def fall_v(log):
    found = PRINTED.findall(log)
    if len(found) != 1:
        raise StudyError("the run printed no falling trip")
    return float(found[0])


def trip(run, slope):
    # a slope in mV/ms is the same number in V/s
    end = 520e-6 + SPAN_V / slope
    return fall_v(ngspice(run, f"slope_{slope:g}.sp", header(run) + BODY.format(end=end)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a trip run folder of signoff, with run.sp and cells.spice")
    args = parser.parse_args(argv)
    for slope in SLOPES_MV_PER_MS:
        print(f"{slope:6g} mV/ms  fall_v {trip(args.run, slope):.6f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
