"""Shared command line for the measurement modules."""

import argparse
import math
import sys

from blenaro import MeasurementError


class _Parser(argparse.ArgumentParser):
    # keep usage errors to one line on stderr, like measurement errors
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def run(prog, description, add_options, measure, argv=None, many=False):
    """Parse argv, call measure(args) and print its figures as name = value.

    measure returns a dict of figures. Nothing is printed on stdout unless
    every figure was found and is finite. A measurement error gives one line
    on stderr and exit status 1, and a usage error exit status 2.
    """
    parser = _Parser(prog=prog, description=description)
    if many:
        parser.add_argument("file", nargs="+", help="ngspice wrdata files")
    else:
        parser.add_argument("file", help="ngspice wrdata file")
    add_options(parser)
    args = parser.parse_args(argv)

    return emit(prog, lambda: measure(args))


def emit(prog, measure):
    """Print the figures that measure() returns as name = value, or one error line.

    Nothing is printed on stdout unless every figure is finite; a measurement
    error gives one line on stderr and exit status 1.
    """
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    # counts print whole, measured values to six digits
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
