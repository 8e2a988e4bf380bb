"""Runs the hold and ramp benches on the stand-in detectors of this folder with plain ngspice and prints each verdict."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent

# bench, detector, parameters, figure with its limits, verdict the row must give
CASES = [
    ("hold", "detector_3us", {}, ("reset_max_v", None, 0.4, 12), "met"),
    ("hold", "detector_released_at_2v", {}, ("reset_max_v", None, 0.4, 12), "missed"),
    ("hold", "detector_30us", {}, ("reset_max_v", None, 0.4, 12), "not measured"),
    ("ramp", "detector_3us", {"tramp": "1m", "cload": "1p"}, ("low_max_v", None, 0.4, 1), "met"),
    ("ramp", "detector_3us", {"tramp": "1m", "cload": "1p"}, ("release_v", 2.69, None, 1), "met"),
    ("ramp", "detector_releases_at_1v", {"tramp": "1m", "cload": "1p"}, ("release_v", 2.69, None, 1), "missed"),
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
    for bench, detector, params, figure, expected in CASES:
        log = run(bench, detector, params, ROOT / "build" / "standins" / f"{bench}_{detector}_{figure[0]}")
        found, values = verdict(log, figure)
        shown = ", ".join(f"{value:.3g}" for value in values) or "none"
        print(f"{bench} on {detector}: {figure[0]} {found} ({shown}), expected {expected}")
        failures += found != expected
    print(f"{len(CASES) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
