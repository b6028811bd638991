# ==============================================================================
# __main__.py  Command line for the bench measurements
# ==============================================================================

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError
from measure import gm, headroom, internal_loops, loop, noise, offset, readout, startup, step, supply, swing, thd

BENCHES = {
    "loop":           lambda args: loop.run(args.dir, supply_voltage(args)),
    "step":           lambda args: step.run(args.dir),
    "swing":          lambda args: swing.run(args.dir),
    "offset":         lambda args: offset.run(args.dir, args.level, supply_voltage(args)),
    "supply":         lambda args: supply.run(args.dir),
    "thd":            lambda args: thd.run(args.dir, args.freq, args.periods),
    "readout":        lambda args: readout.run(args.dir, args.edges, args.delay),
    "startup":        lambda args: startup.run(args.dir),
    "gm":             lambda args: gm.run(args.dir, supply_voltage(args), args.aux_share,
                                            args.followers, args.response),
    "headroom":       lambda args: headroom.run(args.dir),
    "internal_loops": lambda args: internal_loops.run(args.dir, supply_voltage(args)),
    "noise":          lambda args: noise.run(args.dir, supply_voltage(args)),
    "resistor_noise": lambda args: noise.resistor_run(args.dir, temperature(args)),
    "noise_devices":  lambda args: noise.device_run(args.dir, ROOT),
}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    common.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in V (default $SIGNOFF_VDD)")
    common.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"),
                        help="temperature in C (default $SIGNOFF_TEMP)")

    top = argparse.ArgumentParser(prog="python3 -m measure")
    benches = top.add_subparsers(dest="bench", required=True)
    options = {name: benches.add_parser(name, parents=[common]) for name in BENCHES}
    options["thd"].add_argument("--freq", type=float, default=1e6)
    options["thd"].add_argument("--periods", type=int, default=4)
    options["offset"].add_argument("--level", choices=offset.LEVELS, default="mid",
                                   help="input level that the deck was run at")
    options["readout"].add_argument("--edges", type=int, default=12)
    options["readout"].add_argument("--delay", type=float, default=200e-9)
    options["gm"].add_argument("--aux-share", type=float, default=0.5)
    options["gm"].add_argument("--followers", action="store_true",
                               help="also read vgs_fp vgs_cp vgs_fn vgs_cn from gm.dat")
    options["gm"].add_argument("--response", action="store_true",
                               help="also read aux.dat (frequency aux_p aux_n)")
    return top


def supply_voltage(args):
    if args.vdd is None:
        raise MeasureError("no supply voltage, give --vdd or set SIGNOFF_VDD")
    try:
        value = float(args.vdd)
    except ValueError:
        raise MeasureError(f"supply voltage {args.vdd!r} is not a number") from None
    if not value > 0:
        raise MeasureError(f"supply voltage {value} V is not positive")
    return value


def temperature(args):
    if args.temp is None:
        raise MeasureError("no temperature, give --temp or set SIGNOFF_TEMP")
    try:
        value = float(args.temp)
    except ValueError:
        raise MeasureError(f"temperature {args.temp!r} is not a number") from None
    if not -273.15 < value < 500:
        raise MeasureError(f"temperature {value} C is out of range")
    return value


def text(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
        if not os.path.isdir(args.dir):
            raise MeasureError(f"run folder {args.dir} does not exist")
        report = BENCHES[args.bench](args)
        for name, value in report.figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    # warnings to stderr, figures to stdout
    for warning in report.warnings:
        print(f"{args.bench}: {warning}", file=sys.stderr)
    for name, value in report.figures.items():
        print(f"{name} = {text(value)}")
    for comment in report.comments:
        print(f"* {comment}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
