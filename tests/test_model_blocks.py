import pathlib

import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro import blocks, netlists

ROOT = pathlib.Path(__file__).resolve().parent.parent


def unit_conductance(voltage, i0, vt, units):
    return i0 / (units * vt) * np.exp(np.asarray(voltage) / (units * vt))


# unit law

def test_unit_law_known_answer():
    biases = np.linspace(0, 0.6, 13)
    i0, vt = blocks.fit_unit_law(biases, unit_conductance(biases, 8e-10, 0.0287, 280), 280)
    assert i0 == pytest.approx(8e-10, rel=1e-9)
    assert vt == pytest.approx(0.0287, rel=1e-9)


def test_unit_law_tells_vt_apart():
    biases = np.linspace(0, 0.6, 13)
    _, vt = blocks.fit_unit_law(biases, unit_conductance(biases, 8e-10, 2 * 0.0287, 280), 280)
    assert vt == pytest.approx(2 * 0.0287, rel=1e-9)


def test_unit_law_single_unit():
    biases = np.linspace(0, 0.6, 13) / 280
    i0, vt = blocks.fit_unit_law(biases, unit_conductance(biases, 8e-10, 0.0287, 1), 1)
    assert 280 * vt / i0 == pytest.approx(280 * 0.0287 / 8e-10, rel=1e-9)


@pytest.mark.parametrize("conductance", [[1e-10, 0.0, 1.1e-10], [1.1e-10, 1.05e-10, 1e-10], [1e-10, 1e-10]])
def test_unit_law_refuses_bad_sweeps(conductance):
    with pytest.raises(MeasurementError):
        blocks.fit_unit_law(np.linspace(0, 0.6, len(conductance)), conductance, 280)


def test_unit_law_refuses_one_bias():
    with pytest.raises(MeasurementError):
        blocks.fit_unit_law([0.3, 0.3, 0.3], [1e-10, 1e-10, 1e-10], 280)


# well junction and leakage

def test_junction_known_answer():
    bias = np.array(blocks.WELL_BIASES_V)
    cj0, phi, grading = blocks.fit_junction(bias, 24e-15 / (1 + bias / 0.5) ** 0.3)
    assert cj0 == pytest.approx(24e-15, rel=0.01)
    assert phi == pytest.approx(0.5, rel=0.02)
    assert grading == pytest.approx(0.3, rel=0.02)


def test_junction_refuses_a_negative_capacitance():
    with pytest.raises(MeasurementError):
        blocks.fit_junction([0.2, 0.5, 0.8], [20e-15, -19e-15, 18e-15])


def test_leakage_known_answer_in_both_orders():
    for bias, current in (((0.3, 0.8), (7.36e-15, 9.56e-15)), ((0.8, 0.3), (9.56e-15, 7.36e-15))):
        saturation, conductance = blocks.fit_leakage(bias, current)
        assert conductance == pytest.approx(4.4e-15, rel=1e-9)
        assert saturation == pytest.approx(7.36e-15 - 0.3 * 4.4e-15, rel=1e-9)


@pytest.mark.parametrize("bias, current", [((0.3, 0.3), (7e-15, 8e-15)), ((0.3, 0.8), (9e-15, 7e-15))])
def test_leakage_refuses_bad_points(bias, current):
    with pytest.raises(MeasurementError):
        blocks.fit_leakage(bias, current)


# op-amp

def test_pole_known_answer():
    frequency = np.logspace(-2, 8, 101)
    gain, pole = blocks.pole_frequency(frequency, 880 / np.sqrt(1 + (frequency / 417) ** 2))
    assert gain == pytest.approx(880, rel=1e-6)
    assert pole == pytest.approx(417, rel=0.01)


def test_pole_refuses_a_flat_sweep():
    with pytest.raises(MeasurementError):
        blocks.pole_frequency([1, 10, 100], [880, 879, 878])


# ten-times amplifier

def test_gain_known_answer():
    inputs = np.array(blocks.X10_WINDOW_V)
    gain, offset = blocks.fit_gain(inputs, 9.84 * inputs - 3.4e-3)
    assert gain == pytest.approx(9.84, rel=1e-9)
    assert offset == pytest.approx(-3.4e-3, rel=1e-9)


def test_gain_tells_a_short_divider_apart():
    inputs = np.array(blocks.X10_WINDOW_V)
    gain, _ = blocks.fit_gain(inputs, 8.9 * inputs)
    assert gain == pytest.approx(8.9, rel=1e-9)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.002, 0.011, 0.020], [0.02, 0.02, 0.02]),
    ([0.002, 0.011, 0.020], [0.2, 0.11, 0.02]),
    ([0.011, 0.011, 0.011], [0.1, 0.11, 0.12]),
    ([0.002, 0.020], [0.02, 0.2]),
])
def test_gain_refuses_a_flat_falling_or_short_sweep(inputs, outputs):
    with pytest.raises(MeasurementError):
        blocks.fit_gain(inputs, outputs)


def test_divider_resistance_known_answer():
    unit, long_unit = ("1.5u", "290u"), ("1.5u", "580u")
    r1, r2 = blocks.divider_resistance({unit: 1 / 270e3, long_unit: 1 / 540e3}, [unit] * 7 + [long_unit], [unit])
    assert r1 == pytest.approx(9 * 270e3, rel=1e-12)
    assert r2 == pytest.approx(270e3, rel=1e-12)


def test_divider_resistance_refuses_a_dead_or_unmeasured_unit():
    unit = ("1.5u", "290u")
    with pytest.raises(MeasurementError):
        blocks.divider_resistance({unit: 0.0}, [unit] * 9, [unit])
    with pytest.raises(MeasurementError):
        blocks.divider_resistance({unit: 1 / 270e3}, [unit] * 9, [("3u", "290u")])


CORE = (ROOT / "cells/blenaro_core.spice").read_text()
X10_CELLS = ("beta_bias", "x10_amp", "range_divider")


def test_x10_deck_places_the_blocks_as_the_core():
    lines = blocks.x10_placement(netlists.read_placement(CORE, X10_CELLS)).splitlines()
    assert [line.split()[-1] for line in lines] == list(X10_CELLS)
    assert "vout_x10" in lines[1].split() and "vout" in lines[1].split()


@pytest.mark.parametrize("old, new", [
    ("xx10 vout x10_feedback", "xx10 vsense x10_feedback"),
    ("xdivider vout_x10 x10_feedback vg", "xdivider vout_x10 x10_feedback vg_far"),
    ("vss vg ibias_x10 bias_p", "vss vg ibias_elsewhere bias_p"),
])
def test_x10_deck_refuses_a_node_it_does_not_drive(old, new):
    assert old in CORE
    with pytest.raises(MeasurementError):
        blocks.x10_placement(netlists.read_placement(CORE.replace(old, new), X10_CELLS))
