import argparse
import sys

from mound import tech as kits
from mound.checks import CheckError, centroid, pins, ring

CHECKS = {"centroid": centroid.check, "ring": ring.check, "pins": pins.check}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.checks", description="check generated layouts as read back from GDS")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--dummy", metavar="NET", help="net of the centroid check's dummy units "
                        "(default B in a pnp array, S in a MOS array, BODY in a resistor array)")
    parser.add_argument("--source", metavar="NET", help="net of the matched units' sources in a MOS array "
                        "(default the dummy net)")
    args = parser.parse_args(argv)
    options = {name: value for name, value in (("dummy", args.dummy), ("source", args.source)) if value is not None}
    if options and args.check != "centroid":
        parser.error(f"--{next(iter(options))} applies to the centroid check only")
    try:
        tech = kits.get(args.kit)
    except kits.UnknownKit as error:
        parser.error(str(error))

    failed = False
    for path in args.gds:
        try:
            result = CHECKS[args.check](path, tech, **options)
        except CheckError as error:
            print(f"FAIL {args.check} {path}: {error}")
            failed = True
            continue
        print(result.line())
        failed = failed or not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
