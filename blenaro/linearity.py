"""Nonlinearity of the converter over its output window."""

import sys
from dataclasses import dataclass

import numpy as np

from blenaro import MeasurementError, command, wrdata
from blenaro.operating import check_points

WINDOW_LOW = 0.020
WINDOW_HIGH = 0.200
MINIMUM_POINTS = 5

# a point on a window edge counts, with 1 nV allowed for rounding in vout - vg
EDGE_SLACK = 1e-9


@dataclass(frozen=True)
class WindowFit:
    inside: np.ndarray
    fit: np.ndarray
    deviation_pct: np.ndarray


def window_fit(current, vout, vg):
    """Best-fit line through the window and each window point's deviation from it.

    Only points whose output lies 20 mV to 200 mV above vg take part, and
    inside marks them in the record. The fit and the deviation, in % of the
    fitted output above vg, are given at those points. The record must reach
    both edges of the window, so that a sweep cut short cannot report a
    flattering figure.
    """
    current = np.asarray(current, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if current.shape != vout.shape or current.ndim != 1 or current.size == 0:
        raise MeasurementError("current and vout must be 1-D, equal in length "
                               "and not empty")

    above = vout - vg
    if above.max() < WINDOW_HIGH - EDGE_SLACK or above.min() > WINDOW_LOW + EDGE_SLACK:
        raise MeasurementError(
            f"output spans {above.min() * 1e3:.1f} to {above.max() * 1e3:.1f} mV "
            f"above vg, short of the {WINDOW_LOW * 1e3:g} to "
            f"{WINDOW_HIGH * 1e3:g} mV window")

    inside = (above >= WINDOW_LOW - EDGE_SLACK) & (above <= WINDOW_HIGH + EDGE_SLACK)
    count = int(inside.sum())
    if count < MINIMUM_POINTS:
        raise MeasurementError(
            f"{count} points in the window, at least {MINIMUM_POINTS} needed")

    # least-squares line through the window
    x = current[inside]
    y = vout[inside]
    spread = x.std()
    if spread == 0.0:
        raise MeasurementError("every point in the window has the same current")

    # currents are near 1e-12, so fit on a centred and scaled copy to keep
    # the normal matrix well conditioned
    scaled = (x - x.mean()) / spread
    design = np.column_stack([np.ones_like(scaled), scaled])
    (offset, slope), *_ = np.linalg.lstsq(design, y, rcond=None)
    fit = offset + slope * scaled

    deviation = (y - fit) / (fit - vg) * 100.0
    return WindowFit(inside, fit, deviation)


def nonlinearity_pct(current, vout, vg):
    """Worst deviation from the best-fit line, in % of the fitted output above vg."""
    return float(np.max(np.abs(window_fit(current, vout, vg).deviation_pct)))


def _options(parser):
    parser.add_argument("--vg", type=float, required=True,
                        help="virtual ground in V")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in V")


def _measure(args):
    columns = wrdata.read(args.file, ["i_in", "vout", "we", "vg"])
    check_points(columns["i_in"], columns["vout"], columns["we"], columns["vg"], args.vdd,
                 "sweep")
    return {"nonlinearity_pct": nonlinearity_pct(
        columns["i_in"], columns["vout"], args.vg)}


def main(argv=None):
    return command.run(
        "blenaro.linearity",
        "Nonlinearity of vout against i_in, outputs 20 to 200 mV above vg.",
        _options, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
