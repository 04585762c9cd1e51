import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.linearity import nonlinearity_pct

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VG = 0.3


def reference(current, vout, vg):
    # window and fit written out from the normal equations
    above = vout - vg
    inside = (above >= 0.02 - 1e-12) & (above <= 0.2 + 1e-12)
    x, y = current[inside], vout[inside]
    n = x.size
    slope = (n * np.sum(x * y) - x.sum() * y.sum()) / (n * np.sum(x * x) - x.sum() ** 2)
    offset = (y.sum() - slope * x.sum()) / n
    fit = offset + slope * x
    deviations = np.zeros_like(vout)
    deviations[inside] = np.abs((y - fit) / (fit - vg) * 100)
    return deviations


def string_output(current, units, temperature, direction):
    # every unit follows I = I0 (exp(V/Vt) - 1), and the string is 10 GOhm at zero bias
    vt = BOLTZMANN * (temperature + 273.15) / CHARGE
    i0 = units * vt / 10e9
    through = -current if direction > 0 else current
    return VG + direction * units * vt * np.log(1 + through / i0), vt


@pytest.mark.parametrize("units", [300, 337])
@pytest.mark.parametrize("direction", [1, -1])
def test_exponential_string(units, direction):
    current = -np.linspace(0.0, 25e-12, 251)
    vout, vt = string_output(current, units, 30.0, direction)

    result = nonlinearity_pct(current, vout, VG)

    assert result == pytest.approx(reference(current, vout, VG).max(), rel=1e-9)
    # about 0.66 of the largest unit voltage over Vt
    assert result == pytest.approx(0.66 * 0.2 / (units * vt) * 100, rel=0.1)


def test_straight_line_is_zero():
    current = -np.linspace(0.0, 30e-12, 61)
    vout = VG + 0.001 + current * -8e9
    assert nonlinearity_pct(current, vout, VG) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("large_at", ["first", "last"])
def test_worst_point_either_end(large_at):
    current = -np.arange(0.0, 25e-12, 1e-12)
    vout = VG + current * -1e10
    if large_at == "first":
        large, small = 5, 15
        vout[5] += 0.0015
        vout[15] += 0.0015
    else:
        large, small = 15, 5
        vout[5] += 0.0005
        vout[15] += 0.006

    deviations = reference(current, vout, VG)
    assert np.argmax(deviations) == large
    assert deviations[large] > 1.5 * deviations[small]
    assert nonlinearity_pct(current, vout, VG) == pytest.approx(deviations.max(), rel=1e-9)


def test_window_is_above_vg_and_inclusive():
    # outputs on a 10 mV grid, 20 and 200 mV above vg among them
    current = -np.arange(0.0, 26e-12, 1e-12)
    vout = VG + current * -1e10

    # a current moved at an edge point leaves its output on the edge
    edge = current.copy()
    edge[2] *= 0.9
    edge[20] *= 1.02
    result = nonlinearity_pct(edge, vout, VG)
    assert result == pytest.approx(reference(edge, vout, VG).max(), rel=1e-9)
    assert result > 1.0

    outside = current.copy()
    outside[1] *= 0.5
    outside[21] *= 1.5
    assert nonlinearity_pct(outside, vout, VG) == pytest.approx(0.0, abs=1e-9)

    # the same record read against vg = 0 holds no point in the window
    with pytest.raises(MeasurementError):
        nonlinearity_pct(edge, vout - VG + 0.25, 0.0)


def test_four_points_are_too_few():
    current = -np.array([0.0, 4e-12, 8e-12, 12e-12, 16e-12, 24e-12])
    vout = VG + current * -1e10
    with pytest.raises(MeasurementError, match="4 points"):
        nonlinearity_pct(current, vout, VG)


def test_five_points_are_enough():
    current = -np.array([0.0, 4e-12, 8e-12, 12e-12, 16e-12, 20e-12, 24e-12])
    vout = VG + current * -1e10
    vout[3] += 0.001
    result = nonlinearity_pct(current, vout, VG)
    assert result == pytest.approx(reference(current, vout, VG).max(), rel=1e-9)
    assert result > 0.1


def test_sweep_short_of_window():
    current = -np.linspace(0.0, 15e-12, 31)
    vout = VG + current * -1e10
    with pytest.raises(MeasurementError, match="short of"):
        nonlinearity_pct(current, vout, VG)


def test_output_below_vg_misses_window():
    current = np.linspace(0.0, 25e-12, 26)
    vout = VG + current * -1e10
    with pytest.raises(MeasurementError):
        nonlinearity_pct(current, vout, VG)
