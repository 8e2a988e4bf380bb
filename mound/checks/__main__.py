import argparse
import sys

from mound import tech as kits
from mound.checks import CheckError, centroid, outline, pins, report, ring, symmetric

CHECKS = {"centroid": centroid.check, "ring": ring.check, "pins": pins.check, "outline": outline.check,
          "report": report.check, "symmetric": symmetric.check}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mound.checks", description="check generated layouts as read "
                                     "back from GDS, and extracted netlists")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("gds", nargs="+", metavar="FILE", help="layouts in GDS, or extracted SPICE netlists for the "
                        "symmetric check")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--dummy", metavar="NET", help="net of the centroid check's dummy units "
                        "(default B in a pnp array, S in a MOS array, BODY in a resistor array)")
    parser.add_argument("--source", metavar="NET", help="net of the matched units' sources in a MOS array "
                        "(default the dummy net)")
    parser.add_argument("--nets", nargs=2, metavar="NET", help="the two nets of the symmetric check")
    parser.add_argument("--report", metavar="JSON", help="routing report of the report check "
                        "(default route/CELL.json beside the layout's folder)")
    args = parser.parse_args(argv)
    options = {name: value for name, value in (("dummy", args.dummy), ("source", args.source)) if value is not None}
    if options and args.check != "centroid":
        parser.error(f"--{next(iter(options))} applies to the centroid check only")
    if (args.nets is None) != (args.check != "symmetric"):
        parser.error("the symmetric check, and only that, takes --nets")
    if args.report is not None:
        if args.check != "report" or len(args.gds) != 1:
            parser.error("--report applies to the report check of one layout only")
        options["report"] = args.report
    try:
        tech = kits.get(args.kit)
    except kits.UnknownKit as error:
        parser.error(str(error))

    failed = False
    for path in args.gds:
        try:
            if args.check == "symmetric":
                result = symmetric.check(path, *args.nets)
            else:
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
