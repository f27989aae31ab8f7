# ============================================================================
# __main__.py    command line of the lane model
# ============================================================================
import argparse
import sys

from .estimate import figures
from .params import Params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("figures", help="print the model figures of one corner")
    run.add_argument("--params", required=True, help="parameter file (JSON)")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--bathtub", help="also write the bathtub plot to this PNG")
    run.add_argument("--phase-plot", help="also write the phase-response plot to this PNG")
    plot = commands.add_parser("training", help="plot a training trace")
    plot.add_argument("csv")
    plot.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.command == "figures":
            params = Params.from_json(args.params)
            for name, value in figures(params, seed=args.seed).items():
                print(f"{name} = {value:.6g}")
            if args.bathtub:
                from .plots import bathtub
                bathtub(params, args.bathtub, seed=args.seed)
            if args.phase_plot:
                from .plots import phase_response
                phase_response(params, args.phase_plot)
        else:
            from .plots import training_trace
            training_trace(args.csv, args.png)
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
