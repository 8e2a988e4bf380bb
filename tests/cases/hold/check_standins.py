"""Runs benches/hold.sp on the stand-in detectors of this folder with plain ngspice and prints each verdict."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
LIMIT = 0.4

# detector, verdict the hold_low row must give
EXPECTED = {
    "detector_3us": "met",
    "detector_released_at_2v": "missed",
    "detector_30us": "not measured",
}


def run(detector, folder):
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n.include {HERE / (detector + '.spice')}\n{rest}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return log


def verdict(log):
    values = [float(value) for value in re.findall(r"^reset_max_v = (\S+)$", log, re.M)]
    if re.search(r"^Error", log, re.M) or len(values) != 12:
        return "not measured", values
    return ("met" if max(values) <= LIMIT else "missed"), values


def main():
    folder = ROOT / "build" / "standins"
    failures = 0
    for detector, expected in EXPECTED.items():
        log = run(detector, folder / detector)
        found, values = verdict(log)
        cases = re.findall(r"^((?:rise|fall) to \S+ V)$", log, re.M)
        print(f"{detector}: hold_low {found}, expected {expected}")
        for case, block in zip(cases, re.split(r"^(?:rise|fall) to \S+ V$", log, flags=re.M)[1:]):
            low = re.search(r"^fall_low_us = (\S+)$", block, re.M)
            value = re.search(r"^reset_max_v = (\S+)$", block, re.M)
            after = f", below 0.1 V {float(low.group(1)):.1f} us after VDD reached the level" if low else ""
            if value:
                print(f"  {case}: reset_max_v {float(value.group(1)):.3g} V{after}")
            else:
                print(f"  {case}: no hold window")
        failures += found != expected
    print(f"{len(EXPECTED) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
