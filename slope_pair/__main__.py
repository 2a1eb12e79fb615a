"""Command line: `python -m slope_pair signoff BLOCK` (the main job), `python -m slope_pair unmet`."""
import argparse
import sys

from .errors import SlopePairError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="slope_pair", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    p_signoff = sub.add_parser("signoff", help="benches, layout, DRC, LVS, extraction, benches again, datasheet")
    p_signoff.add_argument("block", help="a folder under blocks/, e.g. comparator")
    p_signoff.add_argument("--corners", default="ci", choices=["ci", "full"],
                           help="corner set of the spec table: ci (3 corners) or full (45); default ci")
    p_signoff.add_argument("--samples", default="ci", choices=["ci", "full"],
                           help="Monte Carlo form of the spec table: ci (30 draws a corner) or full (200); default ci")
    sub.add_parser("unmet", help="print the unmet list from the stored results")
    args = parser.parse_args(argv)
    try:
        if args.command == "signoff":
            from .flow import signoff

            return signoff(args.block, args.corners, args.samples)
        if args.command == "unmet":
            from .flow import print_unmet

            return print_unmet()
    except SlopePairError as exc:
        print(str(exc).splitlines()[0] if str(exc) else type(exc).__name__, file=sys.stderr)
        return exc.exit_code
    except KeyboardInterrupt:
        print("interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
