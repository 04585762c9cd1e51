import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.loop import (crossover_hz, lowest_phase_margin_deg, loop_figures,
                          phase_margin_deg)

F = np.geomspace(0.01, 1e8, 1001)


def response(f, gain, poles=(), zeros=()):
    s = 1j * f
    loop_gain = np.full(f.shape, gain, dtype=complex)
    for pole in poles:
        loop_gain /= 1 + s / pole
    for zero in zeros:
        loop_gain *= 1 + s / zero
    return loop_gain


def phase_deg(f, poles=(), zeros=()):
    # unwrapped by construction
    phase = np.zeros_like(f)
    for pole in poles:
        phase -= np.degrees(np.arctan(f / pole))
    for zero in zeros:
        phase += np.degrees(np.arctan(f / zero))
    return phase


def test_two_pole_loop():
    gain, p1, p2 = 1e4, 10.0, 1e5
    # |T| = 1 is a quadratic in f^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - gain ** 2
    fc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))

    loop_gain = response(F, gain, (p1, p2))
    figures = loop_figures(F, loop_gain)
    assert figures.crossover_hz == pytest.approx(fc, rel=1e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert 50 < margin < 54

    # phase falls steadily, so the lowest margin is the margin itself
    assert figures.lowest_phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert crossover_hz(F, loop_gain) == figures.crossover_hz
    assert phase_margin_deg(F, loop_gain) == figures.phase_margin_deg
    assert lowest_phase_margin_deg(F, loop_gain) == figures.lowest_phase_margin_deg


def test_first_crossing_counts():
    # |T| dips below 1 near 1 kHz and rises again above 10 kHz
    f = np.geomspace(1.0, 1e6, 601)
    loop_gain = response(f, 10.0, (10.0, 1e5), (1e4,)) * response(f, 1.0, (1e4,), (1e3,))
    fc = crossover_hz(f, loop_gain)
    magnitude = np.abs(loop_gain)
    first = np.flatnonzero(magnitude < 1)[0]
    assert f[first - 1] <= fc <= f[first]
    assert fc < 1e3


def test_unwrapped_past_180():
    # three poles at 1 kHz with a gain of 20 cross over beyond -180 degrees
    poles = (1e3, 1e3, 1e3)
    fc = 1e3 * np.sqrt(20 ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(fc / 1e3))
    figures = loop_figures(F, response(F, 20.0, poles))
    assert figures.crossover_hz == pytest.approx(fc, rel=1e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert margin < -20


def test_conditionally_stable_loop():
    poles = (1.0, 1.0, 1.0, 1e6)
    zeros = (100.0, 1e3)
    loop_gain = response(F, 1e9, poles, zeros)
    figures = loop_figures(F, loop_gain)

    below = F < figures.crossover_hz
    expected = 180 + phase_deg(F[below], poles, zeros).min()
    assert figures.lowest_phase_margin_deg == pytest.approx(expected, abs=1e-6)
    assert figures.lowest_phase_margin_deg < -50
    assert figures.phase_margin_deg > 45


@pytest.mark.parametrize("deep_at", ["first", "last"])
def test_deeper_dip_either_side(deep_at):
    # pole-zero doublets lag by up to 69 degrees (ratio 30) and 42 degrees (ratio 5)
    low, high = ((10.0, 300.0), (1e3, 5e3)) if deep_at == "first" else ((10.0, 50.0), (1e3, 3e4))
    poles = (1.0, low[0], high[0], 2e6)
    zeros = (low[1], high[1])
    figures = loop_figures(F, response(F, 1e8, poles, zeros))

    deep = low if deep_at == "first" else high
    center = np.sqrt(deep[0] * deep[1])
    assert figures.crossover_hz > 10 * deep[1]
    expected = 180 + phase_deg(F[F < figures.crossover_hz], poles, zeros).min()
    assert figures.lowest_phase_margin_deg == pytest.approx(expected, abs=1e-6)
    assert figures.lowest_phase_margin_deg == pytest.approx(
        180 + phase_deg(np.array([center]), poles, zeros)[0], abs=0.5)
    assert figures.lowest_phase_margin_deg < 30


def test_starts_below_one():
    with pytest.raises(MeasurementError, match="starts at"):
        loop_figures(F, response(F, 0.5, (10.0,)))


def test_never_crosses():
    with pytest.raises(MeasurementError, match="never falls below 1"):
        loop_figures(F, response(F, 1e12, (1.0,)))


def test_flipped_sign_is_refused():
    with pytest.raises(MeasurementError, match="lead"):
        loop_figures(F, -response(F, 1e4, (10.0, 1e5)))
