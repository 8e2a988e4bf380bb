import argparse
import sys
from pathlib import Path

from mound import tech
from mound.sizing import design, kits, ngspice, report, technote


def example():
    ratio = technote.diode_ratio(2e-3, 22.0, 0.026)
    tc = technote.diode_compensated_tc(2e-3, 22.0, 0.026, ratio * 2e-3, 300.0)
    return {"ratio": ratio, "tc_times_t": tc * 300.0,
            "zero_tc": technote.zero_tc_voltage(report.TECHNOTE["vbe"], report.TECHNOTE["slope"], report.TECHNOTE["kelvin"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.sizing", description="size the bor33 core and divider "
                                     "from swept VBE(T) and write the sizing data and report")
    parser.add_argument("--kit", action="append", help="a kit to size (default: every kit)")
    parser.add_argument("--data", default="mound/sizing/data", help="folder of the per-kit data files")
    parser.add_argument("--doc", default="doc/sizing.rst", help="the report; '' writes none")
    args = parser.parse_args(argv)
    names = args.kit or sorted(kits.KITS)
    try:
        chosen = [kits.get(name) for name in names]
    except tech.UnknownKit as error:
        parser.error(str(error))

    run = report.run_name()
    results = {}
    for kit in chosen:
        try:
            found = design.tiles_for(kit) if kit.tiles_fixed is None else design.size(kit, kit.tiles_fixed)
        except (ngspice.SimulationError, ValueError) as error:
            print(f"sizing of {kit.name} failed: {error}", file=sys.stderr)
            return 1
        found["run"] = run
        results[kit.name] = found
        folder = Path(args.data)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{kit.name}.py").write_text(report.data_file(found))
        print(f"{kit.name}: {found['tiles']} tile(s), R1 {found['r1'] / 1e3:.2f} kohm, R2/R1 {found['r2_over_r1']:.4g}, "
              f"VREF {found['vref']:.4f} V, trip {found['fall_trip']:.4f} V, hysteresis {found['hysteresis'] * 1e3:.1f} mV, "
              f"trip sigma budget {found['mismatch_budget']['total'] * 1e3:.2f} mV")
    if args.doc:
        Path(args.doc).write_text(report.document(results, example()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
