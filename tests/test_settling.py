import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.settling import error_pct, settle_time, transimpedance, value_at

VG = 0.3
TAU = 10e-3
T_START = 5e-3


def first_order(start, final, t_end=150e-3, step=10e-6):
    t = np.arange(0.0, t_end + step / 2, step)
    v = np.where(t < T_START, start,
                 final + (start - final) * np.exp(-(t - T_START) / TAU))
    return t, v


def test_rising_first_order():
    t, v = first_order(VG, VG + 0.05)
    assert settle_time(t, v, VG + 0.05, VG, T_START) == pytest.approx(
        TAU * np.log(100), rel=1e-5)


def test_falling_first_order():
    # starts 100 mV above vg and falls to 50 mV above, so the band is 0.5 mV
    t, v = first_order(VG + 0.1, VG + 0.05)
    assert settle_time(t, v, VG + 0.05, VG, T_START) == pytest.approx(
        TAU * np.log(100), rel=1e-5)


def test_band_is_a_fraction_of_the_output_above_vg():
    t, v = first_order(VG, VG + 0.05)
    assert settle_time(t, v, VG + 0.05, VG, T_START, band=0.02) == pytest.approx(
        TAU * np.log(50), rel=1e-5)


def test_time_counts_from_start():
    t, v = first_order(VG, VG + 0.05)
    full = settle_time(t, v, VG + 0.05, VG, 0.0)
    assert full == pytest.approx(T_START + TAU * np.log(100), rel=1e-5)


def test_last_exit_below_final():
    # the band is 1 mV, left last from below between 3 and 4 ms
    t = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3])
    v = VG + np.array([0.0, 0.12, 0.098, 0.097, 0.1005, 0.1, 0.1])
    assert settle_time(t, v, VG + 0.1, VG, 0.0) == pytest.approx(3e-3 + 2 / 3.5 * 1e-3, rel=1e-9)


def test_last_exit_above_final():
    t = np.array([0.0, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3])
    v = VG + np.array([0.0, 0.08, 0.102, 0.103, 0.0995, 0.1, 0.1])
    assert settle_time(t, v, VG + 0.1, VG, 0.0) == pytest.approx(3e-3 + 2 / 3.5 * 1e-3, rel=1e-9)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_last_excursion_counts_whatever_its_size(order):
    t, v = first_order(VG, VG + 0.05)
    early, late = (0.01, 0.002) if order == "large first" else (0.002, 0.01)
    v[8000:8100] += early
    v[10000:10100] += late

    # the band is 0.5 mV, and the late glitch falls back over one 10 us step
    expected = t[10099] + 10e-6 * (1 - 0.0005 / late) - T_START
    assert settle_time(t, v, VG + 0.05, VG, T_START) == pytest.approx(expected, rel=1e-6)


def test_settled_before_start_is_zero():
    t, v = first_order(VG, VG + 0.05)
    assert settle_time(t, v, VG + 0.05, VG, 120e-3) == 0.0


def test_never_settles():
    t, v = first_order(VG, VG + 0.05, t_end=30e-3)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(t, v, VG + 0.05, VG, T_START)


def test_settled_only_at_last_sample():
    t = np.array([0.0, 1e-3, 2e-3, 3e-3])
    v = VG + np.array([0.0, 0.05, 0.09, 0.1])
    with pytest.raises(MeasurementError, match="last sample"):
        settle_time(t, v, VG + 0.1, VG, 0.0)


def test_start_outside_record():
    t, v = first_order(VG, VG + 0.05)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(t, v, VG + 0.05, VG, 0.2)


def test_final_equal_to_vg():
    t, v = first_order(VG, VG + 0.05)
    with pytest.raises(MeasurementError):
        settle_time(t, v, VG, VG, T_START)


def test_value_at_interpolates():
    t = np.array([0.0, 1e-3, 3e-3])
    v = np.array([0.3, 0.32, 0.36])
    assert value_at(t, v, 0.5e-3) == pytest.approx(0.31)
    assert value_at(t, v, 2.5e-3) == pytest.approx(0.35)
    assert value_at(t, v, 3e-3) == pytest.approx(0.36)
    with pytest.raises(MeasurementError):
        value_at(t, v, 3.1e-3)


def test_error_pct():
    assert error_pct(0.3495, 0.35, VG) == pytest.approx(1.0)
    assert error_pct(0.3510, 0.35, VG) == pytest.approx(2.0)
    assert error_pct(0.3495, 0.35, 0.2) == pytest.approx(1 / 3)


def test_transimpedance_sign():
    assert transimpedance(0.35, 0.30, -5e-12) == pytest.approx(10e9)
    assert transimpedance(0.33, 0.31, -2e-12) == pytest.approx(10e9)
    assert transimpedance(0.25, 0.30, -5e-12) == pytest.approx(-10e9)
    with pytest.raises(MeasurementError):
        transimpedance(0.35, 0.30, 0.0)
