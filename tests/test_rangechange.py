import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.rangechange import change_figures, pick_current

VG = 0.3


def test_pick_current_known_answer():
    # 10 GOhm with 10 mV at zero input leaves its window at -19 pA; 1 GOhm
    # with 5 mV enters its own at -15 pA
    current, gain_10, gain_1 = pick_current((0.010, 0.000), (0.005, -0.005))
    assert gain_10 == pytest.approx(1e10, rel=1e-9)
    assert gain_1 == pytest.approx(1e9, rel=1e-9)
    assert current == pytest.approx(-17e-12, rel=1e-9)


def test_pick_current_catches_a_factor_of_two():
    single, _, _ = pick_current((0.010, 0.000), (0.005, -0.005))
    double, _, _ = pick_current((0.010, -0.010), (0.005, -0.015))
    assert double == pytest.approx(single / 2, rel=1e-9)


def test_pick_current_refuses_windows_apart():
    # 10 GOhm leaves its window at -19 pA, 1 GOhm enters its own only at -25 pA
    with pytest.raises(MeasurementError, match="do not overlap"):
        pick_current((0.010, 0.000), (-0.005, -0.015))


def test_pick_current_refuses_swapped_ranges():
    with pytest.raises(MeasurementError, match="not below"):
        pick_current((0.005, 0.004), (0.010, -0.090))


def test_pick_current_refuses_a_rising_output():
    with pytest.raises(MeasurementError, match="rises with the probe"):
        pick_current((0.010, 0.020), (0.005, -0.005))


def record(tau_wide, tau_narrow, request=0.1, back=0.3, stop=0.5):
    t = np.arange(0.0, stop, 50e-6)
    narrow, wide = VG + 0.180, VG + 0.022
    vout = np.full_like(t, narrow)
    wide_part = (t >= request) & (t < back)
    vout[wide_part] = wide + (narrow - wide) * np.exp(-(t[wide_part] - request) / tau_wide)
    narrow_part = t >= back
    vout[narrow_part] = narrow + (wide - narrow) * np.exp(-(t[narrow_part] - back) / tau_narrow)
    ready = np.where((t > request + 0.003) & (t < request + 0.093), 0.0, 1.2)
    ready = np.where((t > back + 0.003) & (t < back + 0.093), 0.0, ready)
    return t, vout, ready, wide, narrow


@pytest.mark.parametrize("slower", ["wide", "narrow"])
def test_change_figures_take_the_slower_direction(slower):
    taus = (8e-3, 3e-3) if slower == "wide" else (3e-3, 8e-3)
    t, vout, ready, wide, narrow = record(*taus)

    figures = change_figures(t, vout, ready, VG, 0.1, 0.3, wide, narrow)

    # 1% of each range's own output above VG
    to_wide = taus[0] * np.log((narrow - wide) / (0.01 * (wide - VG)))
    to_narrow = taus[1] * np.log((narrow - wide) / (0.01 * (narrow - VG)))
    assert figures["to_1_ms"] == pytest.approx(to_wide * 1e3, rel=0.01)
    assert figures["to_10_ms"] == pytest.approx(to_narrow * 1e3, rel=0.01)
    assert figures["settle_ms"] == pytest.approx(max(to_wide, to_narrow) * 1e3, rel=0.01)
    assert figures["ready_1_ms"] == pytest.approx(93, abs=0.1)


def test_change_figures_first_change_not_settled_before_the_second():
    t, vout, ready, wide, narrow = record(60e-3, 3e-3)
    with pytest.raises(MeasurementError, match="never settles"):
        change_figures(t, vout, ready, VG, 0.1, 0.3, wide, narrow)


def test_change_figures_requests_outside_the_record():
    t, vout, ready, wide, narrow = record(8e-3, 3e-3)
    with pytest.raises(MeasurementError, match="do not lie in the record"):
        change_figures(t, vout, ready, VG, 0.1, 0.6, wide, narrow)


def test_change_figures_refuse_an_unsettled_start():
    t, vout, ready, wide, narrow = record(8e-3, 3e-3)
    vout = np.where(t <= 0.1, vout + 0.003, vout)
    with pytest.raises(MeasurementError, match="wake-up had not settled"):
        change_figures(t, vout, ready, VG, 0.1, 0.3, wide, narrow)
