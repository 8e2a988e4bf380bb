"""Runs the hold, ramp and drift benches on the stand-in detectors of this folder with plain ngspice and prints each verdict."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent


def drift(trip_27, trip_slope, trip_bow):
    return {"trip_27": trip_27, "trip_slope": trip_slope, "trip_bow": trip_bow}


# the drift stand-ins trip at trip_27 + trip_slope (T - 27) + trip_bow (T - 27)^2; a slope of 4.14e-4 V/C gives
# 148 ppm/C and 4.27e-4 V/C 152 ppm/C, and a bow of 7.35e-6 V/C^2 152 ppm/C with its peak or valley at 27 C
DRIFT = ("trip_ppm", None, 150, 1)

# bench, detector, parameters, figure with its limits, verdict the row must give
CASES = [
    ("hold", "detector_3us", {}, ("reset_max_v", None, 0.4, 12), "met"),
    ("hold", "detector_released_at_2v", {}, ("reset_max_v", None, 0.4, 12), "missed"),
    ("hold", "detector_30us", {}, ("reset_max_v", None, 0.4, 12), "not measured"),
    ("ramp", "detector_3us", {"tramp": "1m", "cload": "1p"}, ("low_max_v", None, 0.4, 1), "met"),
    ("ramp", "detector_3us", {"tramp": "1m", "cload": "1p"}, ("release_v", 2.69, None, 1), "met"),
    ("ramp", "detector_releases_at_1v", {"tramp": "1m", "cload": "1p"}, ("release_v", 2.69, None, 1), "missed"),
    ("drift", "detector_drift", drift(2.80, 4.14e-4, 0), DRIFT, "met"),
    ("drift", "detector_drift", drift(2.80, 4.27e-4, 0), DRIFT, "missed"),
    ("drift", "detector_drift", drift(2.80, -4.14e-4, 0), DRIFT, "met"),
    ("drift", "detector_drift", drift(2.80, -4.27e-4, 0), DRIFT, "missed"),
    ("drift", "detector_drift", drift(2.84, 0, -7.35e-6), DRIFT, "missed"),
    ("drift", "detector_drift", drift(2.76, 0, 7.35e-6), DRIFT, "missed"),
    ("drift", "detector_drift", drift(2.879, 0, 0), DRIFT, "met"),
    ("drift", "detector_drift", drift(2.882, 0, 0), DRIFT, "not measured"),
    ("drift", "detector_drift", drift(2.742, 0, 0), DRIFT, "met"),
    ("drift", "detector_drift", drift(2.739, 0, 0), DRIFT, "not measured"),
    ("drift", "detector_drift", drift(3.4, 0, 0), DRIFT, "not measured"),
]


def run(bench, detector, params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    values = "".join(f".param {name}={value}\n" for name, value in params.items())
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{values}.include {HERE / (detector + '.spice')}\n{rest}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return log


def verdict(log, figure):
    name, least, most, count = figure
    values = [float(value) for value in re.findall(rf"^{name} = (\S+)$", log, re.M)]
    if re.search(r"^Error", log, re.M) or len(values) != count:
        return "not measured", values
    inside = all((least is None or value >= least) and (most is None or value <= most) for value in values)
    return ("met" if inside else "missed"), values


def main():
    failures = 0
    for index, (bench, detector, params, figure, expected) in enumerate(CASES):
        log = run(bench, detector, params, ROOT / "build" / "standins" / f"{index:02d}_{bench}_{detector}_{figure[0]}")
        found, values = verdict(log, figure)
        shown = ", ".join(f"{value:.4g}" for value in values) or "none"
        setting = " ".join(f"{name}={value}" for name, value in params.items())
        print(f"{bench} on {detector} {setting}: {figure[0]} {found} ({shown}), expected {expected}")
        failures += found != expected
    print(f"{len(CASES) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
