"""Settling and gain figures from a transient record."""

import sys

import numpy as np

from blenaro import MeasurementError, NotSettledError, command, wrdata


def as_record(t, v):
    """Time and value as float arrays, checked: 1-D, equal, rising time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasurementError("time and value must be 1-D, equal in length, "
                               "with at least two samples")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not in ascending order")
    return t, v


def _span(final, vg):
    span = abs(final - vg)
    if span == 0.0:
        raise MeasurementError("final value equals vg, so no band can be set")
    return span


def settle_time(t, v, final, vg, t_start, band=0.01):
    """Time from t_start after which |v - final| stays within band*|final - vg|.

    The last exit from the band is interpolated linearly between samples. A
    record that is settled at t_start gives zero.
    """
    t, v = as_record(t, v)
    if not t[0] <= t_start < t[-1]:
        raise MeasurementError(
            f"t_start {t_start:g} s lies outside the record "
            f"({t[0]:g} to {t[-1]:g} s)")
    span = _span(final, vg)
    tolerance = band * span

    error = v - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise NotSettledError(
            f"never settles: {abs(error[-1]) / span * 100:.3g}% "
            f"off the final value at the end of the record")
    if last == t.size - 2:
        raise MeasurementError("settled only at the last sample")

    # crossing of the band edge on the side the record leaves from
    edge = np.copysign(tolerance, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return max(0.0, float(crossing - t_start))


def value_at(t, v, t_at):
    """Value of the record at t_at, interpolated linearly."""
    t, v = as_record(t, v)
    if not t[0] <= t_at <= t[-1]:
        raise MeasurementError(
            f"{t_at:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(t_at, t, v))


def error_pct(v_at, final, vg):
    """Distance from the final value in % of the final output above vg."""
    return 100.0 * abs(v_at - final) / _span(final, vg)


def transimpedance(v_signal, v_zero, current):
    """Transimpedance in ohms, positive when a negative current raises the output."""
    if current == 0.0:
        raise MeasurementError("input current is zero")
    return (v_signal - v_zero) / (-current)


def _options(parser):
    parser.add_argument("--vg", type=float, required=True,
                        help="virtual ground in V")
    parser.add_argument("--final", type=float, required=True,
                        help="final output in V")
    parser.add_argument("--t-start", type=float, default=0.0,
                        help="time of enable in s (default 0)")
    parser.add_argument("--t-ready", type=float, required=True,
                        help="time at which READY rises in s")


def _measure(args):
    columns = wrdata.read(args.file, ["time", "vout"])
    t, v = columns["time"], columns["vout"]
    settle = settle_time(t, v, args.final, args.vg, args.t_start)
    ready = error_pct(value_at(t, v, args.t_ready), args.final, args.vg)
    return {"settle_ms": settle * 1e3, "ready_error_pct": ready}


def main(argv=None):
    return command.run(
        "blenaro.settling",
        "Settling time to 1% and the error when READY rises, from time and vout.",
        _options, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
