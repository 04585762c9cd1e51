import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.rangechange import change_figures, hold_time, pick_current

VG = 0.3


def test_pick_current_known_answer():
    # 100 GOhm with 108 mV at zero input: 200 mV at -0.92 pA
    current, gain = pick_current(0.108, 0.098)
    assert gain == pytest.approx(1e11, rel=1e-9)
    assert current == pytest.approx(-0.92e-12, rel=1e-9)


def test_pick_current_above_the_window():
    # slow corner: zero input already above 200 mV, so the current is positive
    current, _ = pick_current(0.51, 0.414)
    assert current == pytest.approx(0.31 / 9.6e11, rel=1e-9)


def test_pick_current_catches_a_factor_of_two():
    single, _ = pick_current(0.108, 0.098)
    double, _ = pick_current(0.108, 0.088)
    assert double == pytest.approx(single / 2, rel=1e-9)


def test_pick_current_refuses_a_rising_output():
    with pytest.raises(MeasurementError, match="rises with the probe"):
        pick_current(0.108, 0.118)


def test_hold_time_follows_the_gain():
    assert hold_time(99e9) == pytest.approx(0.12)
    assert hold_time(961e9) == pytest.approx(0.5766, rel=1e-6)


def record(tau_divided, tau_through, request=0.1, back=0.3, stop=0.5):
    t = np.arange(0.0, stop, 50e-6)
    through, divided = VG + 0.020, VG + 0.200
    vout = np.full_like(t, through)
    up = (t >= request) & (t < back)
    vout[up] = divided + (through - divided) * np.exp(-(t[up] - request) / tau_divided)
    down = t >= back
    vout[down] = through + (divided - through) * np.exp(-(t[down] - back) / tau_through)
    ready = np.where((t > request + 0.003) & (t < request + 0.093), 0.0, 1.2)
    ready = np.where((t > back + 0.003) & (t < back + 0.093), 0.0, ready)
    return t, vout, ready, divided, through


@pytest.mark.parametrize("slower", ["divided", "through"])
def test_change_figures_take_the_slower_direction(slower):
    taus = (8e-3, 3e-3) if slower == "divided" else (3e-3, 8e-3)
    t, vout, ready, divided, through = record(*taus)

    figures = change_figures(t, vout, ready, VG, 0.1, 0.3, divided, through)

    # 1% of each range's own output above VG
    to_divided = taus[0] * np.log((divided - through) / (0.01 * (divided - VG)))
    to_through = taus[1] * np.log((divided - through) / (0.01 * (through - VG)))
    assert figures["to_100_ms"] == pytest.approx(to_divided * 1e3, rel=0.01)
    assert figures["to_10_ms"] == pytest.approx(to_through * 1e3, rel=0.01)
    assert figures["settle_ms"] == pytest.approx(max(to_divided, to_through) * 1e3, rel=0.01)
    assert figures["ready_100_ms"] == pytest.approx(93, abs=0.1)


def test_change_figures_first_change_not_settled_before_the_second():
    t, vout, ready, divided, through = record(60e-3, 3e-3)
    with pytest.raises(MeasurementError, match="never settles"):
        change_figures(t, vout, ready, VG, 0.1, 0.3, divided, through)


def test_change_figures_requests_outside_the_record():
    t, vout, ready, divided, through = record(8e-3, 3e-3)
    with pytest.raises(MeasurementError, match="do not lie in the record"):
        change_figures(t, vout, ready, VG, 0.1, 0.6, divided, through)


def test_change_figures_refuse_an_unsettled_start():
    t, vout, ready, divided, through = record(8e-3, 3e-3)
    vout = np.where(t <= 0.1, vout + 0.001, vout)
    with pytest.raises(MeasurementError, match="wake-up had not settled"):
        change_figures(t, vout, ready, VG, 0.1, 0.3, divided, through)
