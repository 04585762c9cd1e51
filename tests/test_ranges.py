import numpy as np
import pytest

from blenaro import MeasurementError, wrdata
from blenaro.operating import check_points
from blenaro.ranges import gain_figures, range_figures, slope, window_currents

VG = 0.3
VDD = 1.2


def columns(current, vout_x10, vout, test_x10, we_offset=1e-4):
    vg = np.full_like(current, VG)
    we = vg + we_offset
    return {"i_in": current, "vout": vout, "vout_x10": vout_x10, "we": we,
            "test": vout.copy(), "test_x10": test_x10, "we_test": we.copy(), "vg": vg}


def x10_figures(record):
    return range_figures(record, VDD, "vout_x10", "vout", 10.0)


def straight(current, above_at_zero, gain):
    return VG + above_at_zero - current * gain


@pytest.mark.parametrize("order", [1, -1])
def test_window_currents_known_answer(order):
    current = np.linspace(1e-12, -2e-12, 31)[::order]
    vout = straight(current, 0.05, 1e11)

    low, high = window_currents(current, vout, VG)

    assert low == pytest.approx(0.3e-12, rel=1e-9)
    assert high == pytest.approx(-1.5e-12, rel=1e-9)


def test_window_currents_positive_currents():
    # the 100 GOhm range at the slow corner: zero input sits above the window
    current = np.linspace(0.6e-12, 0.2e-12, 21)
    vout = straight(current, 0.51, 9.6e11)

    low, high = window_currents(current, vout, VG)

    assert low == pytest.approx(0.49 / 9.6e11, rel=1e-9)
    assert high == pytest.approx(0.31 / 9.6e11, rel=1e-9)


def test_window_currents_short_record():
    current = np.linspace(0.0, -1e-12, 11)
    with pytest.raises(MeasurementError, match="short of the 20 to 200 mV window"):
        window_currents(current, straight(current, 0.05, 1e11), VG)


def test_window_currents_refuse_a_rising_output():
    current = np.linspace(1e-12, -2e-12, 31)
    vout = straight(current, 0.05, 1e11)
    vout[12] = vout[10]
    with pytest.raises(MeasurementError, match="does not fall steadily"):
        window_currents(current, vout, VG)


def test_slope_sign_and_swapped_currents():
    current = np.linspace(0.0, -2e-12, 21)
    vout = straight(current, 0.01, 1e10)
    assert slope(current, vout, (0.0, -1e-12)) == pytest.approx(1e10, rel=1e-9)
    assert slope(current, vout, (-1e-12, 0.0)) == pytest.approx(1e10, rel=1e-9)


def test_slope_outside_the_record():
    current = np.linspace(0.0, -2e-12, 21)
    with pytest.raises(MeasurementError, match="outside the record"):
        slope(current, straight(current, 0.01, 1e10), (0.0, -3e-12))


@pytest.mark.parametrize("factor", [1.0, 2.0, 0.5])
def test_range_ratio_catches_a_factor_of_two(factor):
    current = np.linspace(1e-12, -3.5e-12, 46)
    record = columns(current, straight(current, 0.05, 1e11 * factor),
                     straight(current, 0.01, 1e10), straight(current, 0.05, 1e11 * factor))

    figures = x10_figures(record)

    assert figures["ratio"] == pytest.approx(10 * factor, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(100 * abs(factor - 1), abs=1e-6)
    assert figures["test_slope_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_range_figures_take_the_window_of_the_range():
    # curvature in the range: the slope depends on the two currents chosen
    current = np.linspace(1e-12, -1.4e-12, 241)
    vout = straight(current, 0.1, 1e11) + 2e21 * current ** 2
    record = columns(current, vout, straight(current, 0.01, 1e10), vout * 1.0)

    figures = x10_figures(record)

    low, high = figures["window_low_pa"] * 1e-12, figures["window_high_pa"] * 1e-12
    expected = ((VG + 0.2) - (VG + 0.02)) / (low - high) / 1e10
    assert figures["ratio"] == pytest.approx(expected, rel=1e-4)


def test_test_mode_error_in_both_directions():
    current = np.linspace(1e-12, -1.4e-12, 25)
    for scale in (0.99, 1.01):
        record = columns(current, straight(current, 0.1, 1e11), straight(current, 0.01, 1e10),
                         straight(current, 0.1, 1e11 * scale))
        assert x10_figures(record)["test_slope_error_pct"] == pytest.approx(1.0, rel=1e-6)


def test_range_figures_refuse_electrode_off_ground():
    current = np.linspace(1e-12, -1.4e-12, 25)
    record = columns(current, straight(current, 0.1, 1e11), straight(current, 0.01, 1e10),
                     straight(current, 0.1, 1e11))
    record["we_test"][7] = VG + 1.5e-3
    with pytest.raises(MeasurementError, match="vout_x10 in test mode: point 7 .* off VG"):
        x10_figures(record)


def test_range_figures_refuse_the_reference_on_a_rail():
    # VOUT_X10 inside its window while VOUT sits on the rail: no closed-loop point
    current = np.linspace(1e-12, -1.4e-12, 25)
    record = columns(current, straight(current, 0.1, 1e11), straight(current, 0.01, 1e10),
                     straight(current, 0.1, 1e11))
    record["vout"][3] = VDD - 0.01
    with pytest.raises(MeasurementError, match="vout: point 3 .* within 50 mV of a rail"):
        x10_figures(record)


def test_ten_gohm_range_has_no_ratio():
    current = np.linspace(10e-12, -25e-12, 36)
    vout = straight(current, 0.05, 1e10)
    record = columns(current, vout * 1.0, vout, vout * 1.0)
    record["test"] = straight(current, 0.05, 1.02e10)

    figures = range_figures(record, VDD, "vout")

    assert "ratio" not in figures
    assert figures["gain_gohm"] == pytest.approx(10.0, rel=1e-6)
    assert figures["test_slope_error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_range_linearity_of_a_bent_output():
    current = np.linspace(1e-12, -3.5e-12, 91)
    bent = straight(current, 0.05, 1e11) + 1e22 * current ** 2
    figures = x10_figures(columns(current, bent, straight(current, 0.005, 1e10), bent))
    straight_figures = x10_figures(columns(current, straight(current, 0.05, 1e11),
                                           straight(current, 0.005, 1e10),
                                           straight(current, 0.05, 1e11)))
    assert figures["nonlinearity_pct"] > 1.0
    assert straight_figures["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rail", [0.03, VDD - 0.03])
def test_check_points_refuse_either_rail(rail):
    current = np.array([0.0, -1e-12, -2e-12])
    vout = np.array([0.4, rail, 0.6])
    with pytest.raises(MeasurementError, match="point 1 .* within 50 mV of a rail"):
        check_points(current, vout, VG, VG, VDD)


def test_check_points_accept_points_just_inside():
    current = np.array([0.0, -1e-12])
    check_points(current, np.array([0.051, VDD - 0.051]), np.array([VG + 0.9e-3, VG - 0.9e-3]),
                 VG, VDD)


def test_check_points_refuse_a_missing_number():
    current = np.array([0.0, -1e-12])
    with pytest.raises(MeasurementError, match="not a finite number"):
        check_points(current, np.array([0.4, np.nan]), VG, VG, VDD)


def test_gain_between_two_points():
    current = np.array([0.0, -1e-12])
    record = {"i_in": current, "vout": np.array([0.3107, 0.3206]),
              "vout_x10": np.array([0.407, 0.506]),
              "we": np.full(2, VG + 3e-4), "vg": np.full(2, VG)}
    assert gain_figures(record, VDD, "vout_x10")["gain_gohm"] == pytest.approx(99.0, rel=1e-9)
    assert gain_figures(record, VDD)["gain_gohm"] == pytest.approx(9.9, rel=1e-9)


def test_gain_needs_two_points():
    current = np.array([0.0, -1e-12, -2e-12])
    record = {"i_in": current, "vout": np.array([0.4, 0.5, 0.6]),
              "we": np.full(3, VG), "vg": np.full(3, VG)}
    with pytest.raises(MeasurementError, match="two expected"):
        gain_figures(record, VDD)


def test_garbled_gain_record(tmp_path):
    path = tmp_path / "rangegain.dat"
    path.write_text("i_in vout we vg\n0 0.4O7 0.3003 0.3\n-1E-12 0.506 0.3003 0.3\n")
    with pytest.raises(MeasurementError, match="line 2"):
        wrdata.read(path, ["i_in", "vout", "we", "vg"])
