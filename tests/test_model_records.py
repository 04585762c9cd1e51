import json

import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro import modeldecks, modelrecords

ARRAY = """.subckt feedback_array s0 s1 s2 s3 s4 vss
X5 s4 s0 cap_cmim l=7.5u w=7.5u
X6 s4 s1 cap_cmim l=20u w=20u
X7 s4 s2 cap_cmim l=30u w=30u
X8 s3 s4 cap_cmim l=10u w=10u
C1 s0 vss 2f
C2 s1 vss 3f
C4 s1 s2 4f
C5 s2 s4 1f
.ends
"""


# sweep span and crossing

def test_sweep_span_known_answer():
    first, last = modeldecks.sweep_span(0.108, 0.098, 0.1e-12)
    assert first == pytest.approx(0.98e-12, rel=1e-9)
    assert last == pytest.approx(-1.32e-12, rel=1e-9)
    first, last = modeldecks.sweep_span(0.010, 0.060, -5e-12)
    assert first == pytest.approx(0.0, abs=1e-24)
    assert last == pytest.approx(-23e-12, rel=1e-9)


def test_sweep_span_refuses_a_rising_output():
    with pytest.raises(MeasurementError):
        modeldecks.sweep_span(0.108, 0.118, 0.1e-12)
    with pytest.raises(MeasurementError):
        modeldecks.sweep_span(0.108, 0.098, 0.0)


def test_crossing_known_answer_in_either_order():
    current = np.linspace(1e-12, -1e-12, 21)
    output = 0.1 - 1e11 * current
    assert modeldecks.crossing(current, output, 0.11) == pytest.approx(-0.1e-12, rel=1e-9)
    assert modeldecks.crossing(current[::-1], output[::-1], 0.11) == pytest.approx(-0.1e-12, rel=1e-9)


def test_crossing_refuses_a_level_outside_or_a_rising_output():
    current = np.linspace(1e-12, -1e-12, 21)
    with pytest.raises(MeasurementError):
        modeldecks.crossing(current, 0.1 - 1e11 * current, 0.25)
    with pytest.raises(MeasurementError):
        modeldecks.crossing(current, 0.1 + 1e11 * current, 0.11)


# ten-times transfer

def x10_sweep(gain=10.0, offset=0.0):
    current = np.linspace(1e-12, -1.2e-12, 41)
    vout = 0.0108 - 1e10 * current + 2e20 * current ** 2
    return current, vout, gain * vout + offset


def test_x10_figures_known_answer():
    current, vout, vout_x10 = x10_sweep()
    result = modelrecords.x10_figures(0.108, current, vout, vout_x10)
    assert result["x10_ratio"] == pytest.approx(10.0, rel=1e-9)
    # roots of 2e20 i^2 - 1e10 i + 0.0108 at 2 mV and at 20 mV
    low = (1e10 - np.sqrt(1e20 - 8e20 * 0.0088)) / 4e20
    high = (1e10 - np.sqrt(1e20 + 8e20 * 0.0092)) / 4e20
    assert result["x10_window_low_pa"] == pytest.approx(low * 1e12, abs=1e-4)
    assert result["x10_window_high_pa"] == pytest.approx(high * 1e12, abs=1e-4)
    assert result["x10_gain_gohm"] == pytest.approx(0.18 / (low - high) / 1e9, rel=1e-4)
    assert result["x10_zero_mv"] == pytest.approx(108.0)


def test_x10_figures_tell_a_short_gain_apart():
    current, vout, vout_x10 = x10_sweep(gain=9.0, offset=0.01)
    assert modelrecords.x10_figures(0.107, current, vout, vout_x10)["x10_ratio"] == pytest.approx(9.0, rel=1e-9)


def test_x10_figures_refuse_an_output_short_of_its_window():
    current, vout, vout_x10 = x10_sweep()
    with pytest.raises(MeasurementError):
        modelrecords.x10_figures(0.108, current[:10], vout[:10], vout_x10[:10])


# 1 GOhm transfer

def wide_sweep(gain=1e9, offset=0.004):
    current = np.linspace(-5e-12, -250e-12, 50)
    return current, offset - gain * current


def test_wide_figures_known_answer():
    current, vout = wide_sweep()
    result = modelrecords.wide_figures(0.004, current, vout)
    assert result["wide_gain_gohm"] == pytest.approx(1.0, rel=1e-9)
    assert result["wide_nonlinearity_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["wide_window_low_pa"] == pytest.approx(-16.0, rel=1e-9)
    assert result["wide_window_high_pa"] == pytest.approx(-196.0, rel=1e-9)
    assert result["wide_zero_mv"] == pytest.approx(4.0)


def test_wide_figures_tell_a_double_gain_apart_in_either_order():
    current, vout = wide_sweep(gain=2e9)
    result = modelrecords.wide_figures(0.004, current[::-1], vout[::-1])
    assert result["wide_gain_gohm"] == pytest.approx(2.0, rel=1e-9)
    assert result["wide_window_high_pa"] == pytest.approx(-98.0, rel=1e-9)


def test_wide_figures_read_the_bend():
    current = np.linspace(-5e-12, -250e-12, 50)
    straight = modelrecords.wide_figures(0.0, current, -1e9 * current)["wide_nonlinearity_pct"]
    bent = modelrecords.wide_figures(0.0, current, -1e9 * current + 1e16 * current ** 2)["wide_nonlinearity_pct"]
    twice = modelrecords.wide_figures(0.0, current, -1e9 * current + 2e16 * current ** 2)["wide_nonlinearity_pct"]
    assert straight == pytest.approx(0.0, abs=1e-9)
    assert bent > 0.05
    assert twice == pytest.approx(2 * bent, rel=0.05)


@pytest.mark.parametrize("current, vout", [
    (wide_sweep()[0], 0.004 + 1e9 * wide_sweep()[0]),
    (wide_sweep()[0][:5], wide_sweep()[1][:5]),
    (wide_sweep()[0], np.full(50, 0.1)),
])
def test_wide_figures_refuse_a_rising_short_or_flat_output(current, vout):
    with pytest.raises(MeasurementError):
        modelrecords.wide_figures(0.004, current, vout)


# window sweep of the model

def fake_model(monkeypatch, zero, resistance):
    probes = []

    def levels(folder, header, osdi, cards, currents, name="model", wide=False):
        probes.append((currents[0], wide))
        return [zero - resistance * current for current in currents], [0.0 for _ in currents]

    def sweep(folder, name, title, header, osdi, cards, first, last, points, wide=False):
        return np.array([first, last]), np.zeros(2), np.zeros(2)

    monkeypatch.setattr(modeldecks, "model_levels", levels)
    monkeypatch.setattr(modeldecks, "sweep", sweep)
    return probes


def test_wide_window_from_a_probe_toward_the_window(monkeypatch):
    probes = fake_model(monkeypatch, 0.004, 1e9)
    zero, current, _ = modeldecks.wide_sweep(None, None, None, {})
    assert zero == 0.004
    assert probes == [(0.0, True), (-modeldecks.WIDE_PROBE, True)]
    assert current[0] == pytest.approx(-(modeldecks.SWEEP_LOW_V - 0.004) / 1e9, rel=1e-9)
    assert current[1] == pytest.approx(-(modeldecks.SWEEP_HIGH_V - 0.004) / 1e9, rel=1e-9)


def test_wide_window_probes_down_from_a_high_zero(monkeypatch):
    probes = fake_model(monkeypatch, 0.150, 1e10)
    _, current, _ = modeldecks.wide_sweep(None, None, None, {})
    assert probes[1] == (modeldecks.WIDE_PROBE, True)
    assert current[0] == pytest.approx((0.150 - modeldecks.SWEEP_LOW_V) / 1e10, rel=1e-9)


# sequencer timing

def test_edges_after_enable():
    edges = modelrecords.sequencer_edges({"bias": 2, "follow": 2, "settle": 90}, 1e-3, 1e-3, 0.5e-3)
    assert edges["follow"] == pytest.approx(5.5e-3)
    assert edges["settle"] == pytest.approx(7.5e-3)
    assert edges["ready"] == pytest.approx(97.5e-3)
    short = modelrecords.sequencer_edges({"bias": 2, "follow": 2, "settle": 9}, 1e-3, 1e-3, 0.5e-3)
    assert short["ready"] == pytest.approx(16.5e-3)


def test_ready_waits_for_a_late_settle_timer():
    cycles = {"bias": 2, "follow": 2, "settle": 90}
    early = modelrecords.sequencer_edges(cycles, 1e-3, 1e-3, 0.5e-3, timer=50.2e-3)
    assert early["ready"] == pytest.approx(97.5e-3)
    late = modelrecords.sequencer_edges(cycles, 1e-3, 1e-3, 0.5e-3, timer=400.2e-3)
    assert late["ready"] == pytest.approx(7.5e-3 + 403e-3)
    longer = modelrecords.sequencer_edges(cycles, 1e-3, 1e-3, 0.5e-3, timer=800.2e-3)
    assert longer["ready"] - late["ready"] == pytest.approx(400e-3)


def test_settle_timer_file_is_required(tmp_path):
    with pytest.raises(MeasurementError, match="no settle_timer.json"):
        modelrecords.settle_timer(tmp_path)
    (tmp_path / "settle_timer.json").write_text('{"timer_s": -1}')
    with pytest.raises(MeasurementError, match="holds a timer"):
        modelrecords.settle_timer(tmp_path)
    (tmp_path / "settle_timer.json").write_text('{"timer": 0.5}')
    with pytest.raises(MeasurementError, match="holds no timer_s"):
        modelrecords.settle_timer(tmp_path)
    (tmp_path / "settle_timer.json").write_text('{"timer_s": 0.5}')
    assert modelrecords.settle_timer(tmp_path) == 0.5


# a bench run's folder

CARDS = {"units1": 1, "units2": 1, "units3": 1, "units4": 1, "cunit": 0.0, "cwire": 0.0, "cwout": 0.0}


def bench_run(folder, cards=CARDS, text=None):
    (folder / "header.spice").write_text(".temp 37\n")
    (folder / "model_parameters.json").write_text(text if text is not None else json.dumps(cards))
    drawn = folder / "drawn.spice"
    drawn.write_text(ARRAY)
    return drawn


def test_record_adds_the_drawn_wiring(tmp_path):
    drawn = bench_run(tmp_path)
    _, merged = modeldecks.run_folder(tmp_path, drawn)
    assert merged["cwire"] == pytest.approx(5e-15 / 4)
    assert merged["cunit"] == pytest.approx(4e-15 / 4)
    assert merged["cwout"] == pytest.approx(1e-15 / 3)


@pytest.mark.parametrize("cards, text", [
    (CARDS | {"units1": 2, "units2": 0}, None),
    ({name: value for name, value in CARDS.items() if name != "units4"}, None),
    (CARDS, '{"units1": 1,'),
    (CARDS, '{"units1": "one"}'),
])
def test_record_refuses_another_array_or_a_garbled_run(tmp_path, cards, text):
    drawn = bench_run(tmp_path, cards, text)
    with pytest.raises(MeasurementError):
        modeldecks.run_folder(tmp_path, drawn)


def test_record_needs_the_extracted_array(tmp_path):
    bench_run(tmp_path)
    with pytest.raises(MeasurementError, match="make extracted"):
        modeldecks.run_folder(tmp_path, tmp_path / "none.spice")
