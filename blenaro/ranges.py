"""Gain, range ratio and test-mode slope from DC points, currents taken from the output window."""

import argparse
import sys

import numpy as np

from blenaro import MeasurementError, command, wrdata
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW, nonlinearity_pct
from blenaro.operating import check_points

# a current within this of a sweep point is that point
CURRENT_MATCH = 1e-18


def _ordered(current, values):
    current = np.asarray(current, dtype=float)
    values = np.asarray(values, dtype=float)
    if current.ndim != 1 or current.shape != values.shape or current.size < 2:
        raise MeasurementError("current and output must be 1-D, equal in length, "
                               "with two points or more")
    order = np.argsort(current)
    current, values = current[order], values[order]
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("two points share one current")
    return current, values


def value_at(current, values, at):
    """Values at the currents in at, by linear interpolation inside the record."""
    current, values = _ordered(current, values)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < current[0] - CURRENT_MATCH) or np.any(at > current[-1] + CURRENT_MATCH):
        raise MeasurementError(
            f"currents {at * 1e12} pA lie outside the record, "
            f"{current[0] * 1e12:.4g} to {current[-1] * 1e12:.4g} pA")
    return np.interp(at, current, values)


def window_currents(current, vout, vg):
    """Currents at which the output is 20 mV and 200 mV above VG.

    The output must fall monotonically with the current, as a transimpedance
    front end's does, and must pass both levels inside the record.
    """
    current, vout = _ordered(current, vout)
    above = vout - vg
    if np.any(np.diff(above) >= 0):
        raise MeasurementError("the output does not fall steadily with the current")
    if above[0] < WINDOW_HIGH or above[-1] > WINDOW_LOW:
        raise MeasurementError(
            f"output spans {above[-1] * 1e3:.1f} to {above[0] * 1e3:.1f} mV above VG, "
            f"short of the {WINDOW_LOW * 1e3:g} to {WINDOW_HIGH * 1e3:g} mV window")
    # np.interp needs a rising abscissa: the output read backwards
    levels = np.array([WINDOW_LOW, WINDOW_HIGH])
    return tuple(np.interp(levels, above[::-1], current[::-1]))


def slope(current, vout, currents):
    """Transimpedance between two currents, in Ohm, positive for a falling output."""
    low, high = currents
    if low == high:
        raise MeasurementError("the two currents are equal")
    v_low, v_high = value_at(current, vout, [low, high])
    return (v_high - v_low) / (low - high)


def range_figures(columns, vdd, output, reference=None, nominal_ratio=None):
    """A range's linearity, its output against another output, and test mode.

    Every comparison takes the two currents at which the range's own output
    is 20 mV and 200 mV above VG, so that each slope spans its window. The
    reference, where given, is read at the same currents in the same sweep,
    and the ratio of the two slopes is held to the nominal ratio.
    """
    current = columns["i_in"]
    test = f"test{output[len('vout'):]}"
    checked = [(output, "we", output), (test, "we_test", f"{output} in test mode")]
    if reference is not None:
        checked.append((reference, "we", reference))
    for name, electrode, what in checked:
        check_points(current, columns[name], columns[electrode], columns["vg"], vdd, what)
    currents = window_currents(current, columns[output], float(np.mean(columns["vg"])))
    gain = slope(current, columns[output], currents)
    test_gain = slope(current, columns[test], currents)
    if gain <= 0:
        raise MeasurementError("the range shows no transimpedance")
    figures = {"gain_gohm": gain / 1e9,
               "nonlinearity_pct": nonlinearity_pct(current, columns[output],
                                                    float(np.mean(columns["vg"]))),
               "test_gain_gohm": test_gain / 1e9,
               "test_slope_error_pct": 100.0 * abs(test_gain / gain - 1.0),
               "window_low_pa": currents[0] * 1e12,
               "window_high_pa": currents[1] * 1e12}
    if reference is not None:
        base = slope(current, columns[reference], currents)
        if base <= 0:
            raise MeasurementError(f"{reference} shows no transimpedance")
        ratio = gain / base
        figures.update({"reference_gain_gohm": base / 1e9,
                        "ratio": ratio,
                        "ratio_error_pct": 100.0 * abs(ratio / nominal_ratio - 1.0)})
    return figures


def gain_figures(columns, vdd, output="vout"):
    """Transimpedance between the first and last point of a two-point record."""
    current = columns["i_in"]
    if current.size != 2:
        raise MeasurementError(f"{current.size} points, two expected")
    check_points(current, columns[output], columns["we"], columns["vg"], vdd, "gain points")
    return {"gain_gohm": slope(current, columns[output], (current[0], current[1])) / 1e9}


COLUMNS = {
    "range": ["i_in", "vout", "vout_x10", "we", "test", "test_x10", "we_test", "vg"],
    "gain": ["i_in", "vout", "vout_x10", "we", "vg"],
}

# the output that carries each range, and the output it is held against
OUTPUTS = {1.0: ("vout", None, None), 10.0: ("vout", None, None),
           100.0: ("vout_x10", "vout", 10.0)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blenaro.ranges", description=__doc__.splitlines()[0])
    parser.add_argument("figure", choices=sorted(COLUMNS))
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--range", type=float, dest="range_gohm",
                        help="the range simulated, in GOhm")
    args = parser.parse_args(argv)

    def measure():
        if args.range_gohm is None:
            raise MeasurementError("the figures need --range")
        if args.range_gohm not in OUTPUTS:
            raise MeasurementError(f"no output carries a {args.range_gohm:g} GOhm range")
        output, reference, ratio = OUTPUTS[args.range_gohm]
        columns = wrdata.read(args.file, COLUMNS[args.figure])
        if args.figure == "gain":
            return gain_figures(columns, args.vdd, output)
        return range_figures(columns, args.vdd, output, reference, ratio)

    return command.emit("blenaro.ranges", measure)


if __name__ == "__main__":
    sys.exit(main())
