"""Wake-up figures of the whole converter: settling, error at READY and gain."""

import sys

import numpy as np

from blenaro import MeasurementError, NotSettledError, command, wrdata
from blenaro.settling import _span, as_record, error_pct, settle_time, transimpedance, value_at


def ready_time(t, ready):
    """First time READY rises through half of its high level."""
    t = np.asarray(t, dtype=float)
    ready = np.asarray(ready, dtype=float)
    threshold = 0.5 * ready.max()
    if threshold <= 0 or ready[0] >= threshold:
        raise MeasurementError("READY never rises in the record")
    index = int(np.argmax(ready >= threshold))
    before, after = ready[index - 1], ready[index]
    share = (threshold - before) / (after - before)
    return t[index - 1] + share * (t[index] - t[index - 1])


def peak_ratio(t, vout, final, vg, t_start):
    """Largest excursion after t_start over the final one, both from vg.

    Above 1 the output overshoots; a record that moves against its final
    value gives a ratio under zero.
    """
    t, vout = as_record(t, vout)
    span = final - vg
    _span(final, vg)
    after = t >= t_start
    if not np.any(after):
        raise MeasurementError(f"no sample at or after {t_start:g} s")
    return float(np.max((vout[after] - vg) / span))


def after_ready_error(t, vout, final, vg, t_ready):
    """Largest error against the final value from READY to the record's end, in %.

    READY means the output has settled, so the output must stay where READY
    found it; the error at READY alone misses an overshoot that comes later.
    """
    t, vout = as_record(t, vout)
    after = t >= t_ready
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"the record ends at READY ({t_ready:g} s)")
    at_ready = error_pct(value_at(t, vout, t_ready), final, vg)
    return max(at_ready, float(np.max(np.abs(vout[after] - final))) / _span(final, vg) * 100.0)


def _settled_figures(t, vout, ready, final, zero, vg, enable, current):
    """The figures that do not need the output to settle in the record.

    ready is None for a record that is not held to READY, which then gives
    no figure of READY.
    """
    figures = {}
    if ready is not None:
        t_ready = ready_time(t, ready)
        figures = {"ready_error_pct": error_pct(value_at(t, vout, t_ready), final, vg),
                   "after_ready_error_pct": after_ready_error(t, vout, final, vg, t_ready),
                   "ready_ms": (t_ready - enable) * 1e3}
    return {**figures,
            "peak_ratio": peak_ratio(t, vout, final, vg, enable),
            "gain_gohm": transimpedance(final, zero, current) / 1e9}


def wakeup_figures(t, vout, ready, final, zero, vg, enable, current):
    """settle_ms, ready_error_pct, after_ready_error_pct, ready_ms, peak_ratio and gain_gohm of one record.

    A record that ends before the output settles raises NotSettledError.
    """
    settle = settle_time(t, vout, final, vg, enable) * 1e3
    return {"settle_ms": settle,
            **_settled_figures(t, vout, ready, final, zero, vg, enable, current)}


def unsettled_figures(t, vout, ready, final, zero, vg, enable, current):
    """The figures other than settle_ms, for a record that never settles."""
    return {**_settled_figures(t, vout, ready, final, zero, vg, enable, current),
            "end_error_pct": error_pct(vout[-1], final, vg)}


def _options(parser):
    parser.add_argument("--levels", required=True,
                        help="one-row file with final, zero, vg, enable, the input current, "
                             "and 1 where the record runs past READY or 0 where it is not held to it")


def _measure(args):
    record = wrdata.read(args.file, ["time", "vout", "ready"])
    levels = wrdata.read(args.levels, ["final", "zero", "vg", "enable", "current", "ready"])
    if len(levels["final"]) != 1:
        raise MeasurementError(f"{args.levels}: expected one row of levels")
    level = {name: float(column[0]) for name, column in levels.items()}
    if level["current"] == 0:
        raise MeasurementError(f"{args.levels}: the input current is zero")
    if level["ready"] not in (0.0, 1.0):
        raise MeasurementError(f"{args.levels}: ready must be 0 or 1, not {level['ready']:g}")
    ready = record["ready"] if level["ready"] == 1.0 else None
    values = (record["time"], record["vout"], ready, level["final"],
              level["zero"], level["vg"], level["enable"], level["current"])
    try:
        return wakeup_figures(*values)
    except NotSettledError as error:
        # the other figures stand; settle_ms is left out, so the wake-up
        # row reads as not measured, and the reason goes to stderr
        print(f"blenaro.wakeup: settle_ms not measured: {error}", file=sys.stderr)
        return unsettled_figures(*values)


def main(argv=None):
    return command.run(
        "blenaro.wakeup",
        "Settling time, error at READY and transimpedance of the wake-up run.",
        _options, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
