import argparse
import os
import sys
import warnings

import numpy as np

from . import ac, gain_step, hd3, loop, noise, offset
from .common import MeasureError, format_figures

KINDS = {
    "ac": (ac, "transimpedance, passband corners and peaking from ac.raw"),
    "hd3": (hd3, "harmonic distortion and swing from hd3.raw"),
    "noise": (noise, "integrated noise from noise.raw and ac.raw"),
    "offset": (offset, "output offset from offset.txt"),
    "loop": (loop, "loop gain by Tian's method from loop_v.raw and loop_i.raw"),
    "gain_step": (gain_step, "settling after a gain pin step from gain_step.raw and gain_step.txt"),
}


class Parser(argparse.ArgumentParser):
    # argparse prints the usage over several lines. Keep to one line, as for
    # every other failure.
    def error(self, message):
        self.exit(2, f"measure: {message}\n")


def build_parser():
    parser = Parser(prog="python3 -m measure",
                    description="Print figures from the files a testbench wrote in its run folder.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND", parser_class=Parser)
    for name, (module, about) in KINDS.items():
        sub = kinds.add_parser(name, help=about, description=about)
        sub.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
        module.add_arguments(sub)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.dir is None:
            args.dir = os.environ.get("SIGNOFF_DIR")
            if not args.dir:
                raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        if not os.path.isdir(args.dir):
            raise MeasureError(f"run folder {args.dir} does not exist")
        # Warnings from numpy or spicelib would add lines to stderr. Every
        # result is checked to be finite before it is printed instead.
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            lines = format_figures(KINDS[args.kind][0].run(args))
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"measure {args.kind}: {message}", file=sys.stderr)
        return 1
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"measure {args.kind}: internal error: {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
