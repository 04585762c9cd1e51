"""Test-mode entry figures: the output when READY rises again after TEST."""

import sys

import numpy as np

from blenaro import MeasurementError, command, wrdata
from blenaro.settling import as_record, error_pct, value_at
from blenaro.wakeup import peak_ratio


def crossing(t, signal, after, rising=True):
    """First time after `after` that signal passes half of its highest value.

    The signal must lie on the far side of the threshold at `after`, so an
    edge that came before it is never taken.
    """
    t, signal = as_record(t, signal)
    threshold = 0.5 * signal.max()
    if threshold <= 0:
        raise MeasurementError("the signal never goes high in the record")
    side = signal >= threshold if rising else signal < threshold
    start = int(np.searchsorted(t, after, side="left"))
    if start >= t.size:
        raise MeasurementError(f"no sample at or after {after:g} s")
    if side[start]:
        edge = "high" if rising else "low"
        raise MeasurementError(f"the signal is already {edge} at {after:g} s")
    found = np.flatnonzero(side[start:])
    if found.size == 0:
        edge = "rises" if rising else "falls"
        raise MeasurementError(f"the signal never {edge} after {after:g} s")
    index = start + int(found[0])
    before, at = signal[index - 1], signal[index]
    share = (threshold - before) / (at - before)
    return float(t[index - 1] + share * (t[index] - t[index - 1]))


def entry_figures(t, vout, ready, test, final, vg):
    """entry_error_pct, entry_ms, ready_low_ms and entry_peak_ratio of one record.

    TEST must rise while READY is high, READY must then fall, and the error
    is taken where READY rises again.
    """
    t, vout = as_record(t, vout)
    first_ready = crossing(t, ready, t[0])
    test_rise = crossing(t, test, t[0])
    if test_rise < first_ready:
        raise MeasurementError(
            f"TEST rises at {test_rise * 1e3:.3g} ms, before READY "
            f"at {first_ready * 1e3:.3g} ms")
    ready_fall = crossing(t, ready, test_rise, rising=False)
    ready_again = crossing(t, ready, ready_fall)
    return {
        "entry_error_pct": error_pct(value_at(t, vout, ready_again), final, vg),
        "entry_ms": (ready_again - test_rise) * 1e3,
        "ready_low_ms": (ready_fall - test_rise) * 1e3,
        "entry_peak_ratio": peak_ratio(t, vout, final, vg, test_rise),
    }


def _options(parser):
    parser.add_argument("--levels", required=True,
                        help="one-row file with final and vg")


def _measure(args):
    record = wrdata.read(args.file, ["time", "vout", "ready", "test"])
    levels = wrdata.read(args.levels, ["final", "vg"])
    if len(levels["final"]) != 1:
        raise MeasurementError(f"{args.levels}: expected one row of levels")
    return entry_figures(record["time"], record["vout"], record["ready"],
                         record["test"], float(levels["final"][0]),
                         float(levels["vg"][0]))


def main(argv=None):
    return command.run(
        "blenaro.testentry",
        "Output error against the settled test-mode output when READY rises "
        "again after TEST, from time, vout, ready and test.",
        _options, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
