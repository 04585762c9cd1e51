"""Bias start-up time from a transient record of the bias current."""

import sys

import numpy as np

from blenaro import MeasurementError, command, wrdata
from blenaro.settling import as_record, settle_time

# the record's final value is the mean over its last part
FINAL_FRACTION = 0.1


def final_value(t, i):
    """Mean of the last tenth of the record in time."""
    t, i = as_record(t, i)
    tail = t >= t[-1] - FINAL_FRACTION * (t[-1] - t[0])
    return float(np.mean(i[tail]))


def startup_time(t, i, t_start, band=0.02):
    """Time from t_start after which i stays within band of its final value.

    The final value must be a current, not zero: a bias that never started
    would otherwise look settled.
    """
    final = final_value(t, i)
    if final == 0.0:
        raise MeasurementError("the bias current ends at zero: it never started")
    # settle_time takes its band as a fraction of |final - reference|
    return settle_time(t, i, final, 0.0, t_start, band=band)


def _options(parser):
    parser.add_argument("--t-start", type=float, required=True,
                        help="time of the supply ramp or the release in s")
    parser.add_argument("--min-current", type=float, required=True,
                        help="smallest final bias current in A that counts "
                             "as started")


def _measure(args):
    columns = wrdata.read(args.file, ["time", "ibias_ramp", "ibias_release"])
    t = columns["time"]
    figures = {}
    for name in ("ramp", "release"):
        i = columns["ibias_" + name]
        final = final_value(t, i)
        if abs(final) < args.min_current:
            raise MeasurementError(
                f"the bias current after the {name} ends at {final:.3g} A, "
                f"below {args.min_current:g} A: it did not start")
        figures[name + "_ms"] = startup_time(t, i, args.t_start) * 1e3
    figures["settle_ms"] = max(figures["ramp_ms"], figures["release_ms"])
    return figures


def main(argv=None):
    return command.run(
        "blenaro.startup",
        "Time for the bias current to come within 2% of its final value after "
        "a supply ramp and after power-down release; settle_ms is the later.",
        _options, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
