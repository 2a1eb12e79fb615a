"""Command line: `python -m slope_pair signoff BLOCK` (the main job), `python -m slope_pair unmet`,
`python -m slope_pair model CASE` (the behavioural view on one case)."""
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
    p_model = sub.add_parser("model", help="the behavioural view on one case: sampler, SAR, TDC, buffer, reconstruction")
    p_model.add_argument("case", help="a case file (CSV: time_s, vin_V) or the name of one in tests/cases/model/")
    p_model.add_argument("--sampler", default="ideal", choices=["ideal", "front_end"],
                         help="ideal extrema, or the thesis's envelope-detector front end; default ideal")
    p_model.add_argument("--corner", default="tt", help="a CI corner of the spec table; default tt")
    p_model.add_argument("--no-skip", action="store_true", help="full SAR search, without the extrema-enhanced skip")
    p_model.add_argument("--chip-seed", type=int, default=None,
                         help="a Monte Carlo chip (comparator offsets, DAC capacitors) from this seed; default nominal")
    p_model.add_argument("--out", default=None, help="output folder; default build/model/<case>")
    args = parser.parse_args(argv)
    try:
        if args.command == "signoff":
            from .flow import signoff

            return signoff(args.block, args.corners, args.samples)
        if args.command == "model":
            from .model.pipeline import ModelConfig, model_command

            config = ModelConfig(sampler=args.sampler, corner=args.corner, skip=not args.no_skip,
                                 chip_seed=args.chip_seed)
            return model_command(args.case, config, args.out)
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
