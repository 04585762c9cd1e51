import math

import numpy as np
import pytest

from blenaro import MeasurementError, ladder
from blenaro.ladder import (Network, evaluate, generator_network, is_stable, peak, search,
                            settle_time, step_response)

GRADED = Network(0.017, ((0.29, 0.15), (0.49, 0.34), (0.83, 0.15)))


def test_one_section_is_first_order():
    # one section leaves no inner node, so only Cf and R remain
    t, v = step_response(Network(0.3), sections=1, resistance=2.0, current=0.5)
    assert np.max(np.abs(v - 0.5 * 2.0 * (1.0 - np.exp(-t / 0.6)))) < 1e-12
    assert settle_time(t, v, 1.0) == pytest.approx(0.6 * math.log(100), rel=1e-5)


@pytest.mark.parametrize("sections", [50, 100])
def test_cf_alone_settles_in_091_r_cw(sections):
    t, v = step_response(Network(0.45), sections=sections)
    assert settle_time(t, v, 1.0) == pytest.approx(0.91, abs=0.005)


@pytest.mark.parametrize("scaled", ["resistance", "wells"])
def test_double_r_or_cw_doubles_settling(scaled):
    t, v = step_response(GRADED)
    t2, v2 = step_response(GRADED, **{scaled: 2.0})
    final = 2.0 if scaled == "resistance" else 1.0
    assert settle_time(t2, v2, final) == pytest.approx(2.0 * settle_time(t, v, 1.0), rel=1e-6)


def test_cf_alone_needs_about_006_cw():
    assert not is_stable(Network(0.05))
    assert is_stable(Network(0.07))
    assert not evaluate(Network(0.05)).stable
    assert ladder.lowest_stable_cf() == pytest.approx(0.056, abs=0.002)


def test_taps_hold_up_a_small_cf():
    figures = evaluate(GRADED)
    assert figures.stable and not figures.stable_without_taps
    assert figures.meets


def _single(network, scale, gradient):
    t, v = step_response(network, mim_scale=scale, gradient=gradient)
    return settle_time(t, v, 1.0), peak(v, 1.0)


@pytest.mark.parametrize("scales", [(0.9, 1.0, 1.1), (1.1, 1.0, 0.9)])
def test_worst_over_mim_in_either_order(monkeypatch, scales):
    monkeypatch.setattr(ladder, "MIM_SCALES", scales)
    figures = evaluate(Network(0.45))
    uniform = [_single(Network(0.45), scale, 0.0) for scale in scales]
    graded = [_single(Network(0.45), scale, 0.13) for scale in scales]

    # the cases differ, so picking the first or last would show
    assert len({round(settle, 6) for settle, _ in uniform}) == 3
    assert figures.uniform_worst == max(settle for settle, _ in uniform)
    assert figures.slow_worst == max(settle for settle, _ in graded)
    assert figures.peak == max(top for _, top in uniform + graded)
    assert figures.tt == uniform[scales.index(1.0)][0]


def test_search_keeps_to_its_count():
    start = (0.29, 0.49, 0.83, 0.15, 0.34, 0.15, 0.017)
    network, figures, used = search(12, starts=(start,))
    assert used <= 12
    assert figures.meets
    assert figures.slow_worst <= evaluate(GRADED).slow_worst


def test_generator_network_in_fractions():
    text = "UNITS = 280\nCF_OF_CW = 0.017\nTAPS = [(81, 0.15), (137, 0.34), (232, 0.15)]\n"
    network = generator_network(text)
    assert network.cf == 0.017
    assert network.taps == ((81 / 280, 0.15), (137 / 280, 0.34), (232 / 280, 0.15))


@pytest.mark.parametrize("network", [
    Network(-0.02),
    Network(0.0),
    Network(float("nan")),
    Network(0.02, ((0.5, -0.1),)),
    Network(0.02, ((1.2, 0.1),)),
    Network(0.02, ((-0.1, 0.1),)),
    Network(0.02, ((0.5,),)),
    Network(0.02, (0.5, 0.1)),
    Network(0.02, ((0.5, "0.1"),)),
    Network(0.02, 7),
])
def test_garbled_network(network):
    with pytest.raises(MeasurementError):
        evaluate(network)


@pytest.mark.parametrize("text", [
    "",
    "UNITS = 280\nCF_OF_CW = 0.017\n",
    "UNITS = 280\nCF_OF_CW = 0.017\nTAPS = [(81, 0.15), (137,)]\n",
    "UNITS = 280\nCF_OF_CW = 0.017\nTAPS = [(300, 0.15)]\n",
    "UNITS = 280\nCF_OF_CW = -0.017\nTAPS = [(81, 0.15)]\n",
    "UNITS = 280\nCF_OF_CW = 0.017\nTAPS = [(81, 0.15)\n",
    "UNITS = 280\nCF_OF_CW = SIZE\nTAPS = [(81, 0.15)]\n",
])
def test_garbled_generator(text):
    with pytest.raises(MeasurementError):
        generator_network(text)


@pytest.mark.parametrize("options", [
    {"sections": 0}, {"resistance": -1.0}, {"wells": 0.0}, {"mim_scale": float("inf")},
    {"gradient": 1.5}, {"current": 0.0},
])
def test_garbled_circuit(options):
    with pytest.raises(MeasurementError):
        step_response(GRADED, **options)
