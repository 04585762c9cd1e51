import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.noise import integrated_rms


def uneven_frequencies(f_first, f_last, count, seed=7):
    # log-spaced with random gaps, and no sample on 0.1 Hz or 1 kHz
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count - 1)
    log_f = np.concatenate([[0.0], np.cumsum(steps)])
    f = f_first * (f_last / f_first) ** (log_f / log_f[-1])
    assert not np.any(np.isclose(f, 0.1) | np.isclose(f, 1000.0))
    return f


def test_white_density():
    f = uneven_frequencies(0.013, 7.7e3, 57)
    density = np.full_like(f, 30e-15)
    assert integrated_rms(f, density, 0.1, 1000.0) == pytest.approx(
        30e-15 * np.sqrt(1000.0 - 0.1), rel=1e-9, abs=0)


def test_flicker_density():
    f = uneven_frequencies(0.013, 7.7e3, 43)
    density = np.sqrt(4e-28 / f)
    assert integrated_rms(f, density, 0.1, 1000.0) == pytest.approx(
        np.sqrt(4e-28 * np.log(1000.0 / 0.1)), rel=1e-6, abs=0)


def test_rising_density():
    # density proportional to f, so the power integrates to f^3 / 3
    f = uneven_frequencies(0.013, 7.7e3, 43)
    density = 1e-16 * f
    expected = 1e-16 * np.sqrt((1000.0 ** 3 - 0.1 ** 3) / 3)
    assert integrated_rms(f, density, 0.1, 1000.0) == pytest.approx(expected, rel=1e-6, abs=0)


def test_narrow_band_between_samples():
    f = np.array([1.0, 10.0, 100.0])
    density = np.array([1e-13, 1e-14, 1e-15])
    # density falls as 1/f, so the power integrates to 1/f
    expected = 1e-13 * np.sqrt(1 / 2.0 - 1 / 5.0)
    assert integrated_rms(f, density, 2.0, 5.0) == pytest.approx(expected, rel=1e-6, abs=0)


def test_data_outside_band_is_ignored():
    f = np.array([1e-3, 0.05, 0.2, 5.0, 300.0, 2000.0, 1e5])
    density = np.array([1e-9, 20e-15, 20e-15, 20e-15, 20e-15, 20e-15, 1e-9])
    assert integrated_rms(f, density, 0.1, 1000.0) == pytest.approx(
        20e-15 * np.sqrt(999.9), rel=1e-9, abs=0)


def test_zero_density_outside_band_is_allowed():
    f = np.array([1e-3, 0.05, 0.2, 5.0, 300.0, 2000.0, 1e5])
    density = np.array([0.0, 20e-15, 20e-15, 20e-15, 20e-15, 20e-15, 0.0])
    assert integrated_rms(f, density, 0.1, 1000.0) == pytest.approx(
        20e-15 * np.sqrt(999.9), rel=1e-9, abs=0)


def test_band_on_data_edges():
    f = np.geomspace(0.1, 1000.0, 41)
    density = np.full_like(f, 1e-14)
    assert integrated_rms(f, density, 0.1, 1000.0) == pytest.approx(
        1e-14 * np.sqrt(999.9), rel=1e-9, abs=0)


@pytest.mark.parametrize("band", [(0.05, 1000.0), (0.1, 2000.0)])
def test_band_outside_data(band):
    f = np.geomspace(0.1, 1000.0, 41)
    with pytest.raises(MeasurementError, match="not inside the data"):
        integrated_rms(f, np.full_like(f, 1e-14), *band)


def test_swapped_band():
    f = np.geomspace(0.1, 1000.0, 41)
    with pytest.raises(MeasurementError, match="band"):
        integrated_rms(f, np.full_like(f, 1e-14), 1000.0, 0.1)


def test_zero_density_in_band():
    f = np.geomspace(0.1, 1000.0, 41)
    density = np.full_like(f, 1e-14)
    density[20] = 0.0
    with pytest.raises(MeasurementError, match="positive"):
        integrated_rms(f, density, 0.1, 1000.0)


def test_falling_frequency():
    f = np.geomspace(1000.0, 0.1, 41)
    with pytest.raises(MeasurementError, match="rising"):
        integrated_rms(f, np.full_like(f, 1e-14), 0.1, 1000.0)
