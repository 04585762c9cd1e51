import json
import pathlib

import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro import model

ROOT = pathlib.Path(__file__).resolve().parent.parent


def unit_conductance(voltage, i0, vt, units):
    return i0 / (units * vt) * np.exp(np.asarray(voltage) / (units * vt))


# unit law

def test_unit_law_known_answer():
    biases = np.linspace(0, 0.6, 13)
    i0, vt = model.fit_unit_law(biases, unit_conductance(biases, 8e-10, 0.0287, 280), 280)
    assert i0 == pytest.approx(8e-10, rel=1e-9)
    assert vt == pytest.approx(0.0287, rel=1e-9)


def test_unit_law_tells_vt_apart():
    biases = np.linspace(0, 0.6, 13)
    _, vt = model.fit_unit_law(biases, unit_conductance(biases, 8e-10, 2 * 0.0287, 280), 280)
    assert vt == pytest.approx(2 * 0.0287, rel=1e-9)


def test_unit_law_single_unit():
    biases = np.linspace(0, 0.6, 13) / 280
    i0, vt = model.fit_unit_law(biases, unit_conductance(biases, 8e-10, 0.0287, 1), 1)
    assert 280 * vt / i0 == pytest.approx(280 * 0.0287 / 8e-10, rel=1e-9)


@pytest.mark.parametrize("conductance", [[1e-10, 0.0, 1.1e-10], [1.1e-10, 1.05e-10, 1e-10], [1e-10, 1e-10]])
def test_unit_law_refuses_bad_sweeps(conductance):
    with pytest.raises(MeasurementError):
        model.fit_unit_law(np.linspace(0, 0.6, len(conductance)), conductance, 280)


def test_unit_law_refuses_one_bias():
    with pytest.raises(MeasurementError):
        model.fit_unit_law([0.3, 0.3, 0.3], [1e-10, 1e-10, 1e-10], 280)


# well junction and leakage

def test_junction_known_answer():
    bias = np.array(model.WELL_BIASES_V)
    cj0, phi, grading = model.fit_junction(bias, 24e-15 / (1 + bias / 0.5) ** 0.3)
    assert cj0 == pytest.approx(24e-15, rel=0.01)
    assert phi == pytest.approx(0.5, rel=0.02)
    assert grading == pytest.approx(0.3, rel=0.02)


def test_junction_refuses_a_negative_capacitance():
    with pytest.raises(MeasurementError):
        model.fit_junction([0.2, 0.5, 0.8], [20e-15, -19e-15, 18e-15])


def test_leakage_known_answer_in_both_orders():
    for bias, current in (((0.3, 0.8), (7.36e-15, 9.56e-15)), ((0.8, 0.3), (9.56e-15, 7.36e-15))):
        saturation, conductance = model.fit_leakage(bias, current)
        assert conductance == pytest.approx(4.4e-15, rel=1e-9)
        assert saturation == pytest.approx(7.36e-15 - 0.3 * 4.4e-15, rel=1e-9)


@pytest.mark.parametrize("bias, current", [((0.3, 0.3), (7e-15, 8e-15)), ((0.3, 0.8), (9e-15, 7e-15))])
def test_leakage_refuses_bad_points(bias, current):
    with pytest.raises(MeasurementError):
        model.fit_leakage(bias, current)


# op-amp

def test_pole_known_answer():
    frequency = np.logspace(-2, 8, 101)
    gain, pole = model.pole_frequency(frequency, 880 / np.sqrt(1 + (frequency / 417) ** 2))
    assert gain == pytest.approx(880, rel=1e-6)
    assert pole == pytest.approx(417, rel=0.01)


def test_pole_refuses_a_flat_sweep():
    with pytest.raises(MeasurementError):
        model.pole_frequency([1, 10, 100], [880, 879, 878])


# range divider

def test_switch_resistance_known_answer():
    assert model.switch_resistance(1 / 2.43e6 + 1 / 3e3, 2.43e6) == pytest.approx(3e3, rel=1e-9)
    conductance = 1 / 2.43e6 + 1 / (270e3 + 100)
    assert model.switch_resistance(conductance, 2.43e6, 270e3) == pytest.approx(100, rel=1e-6)


def test_switch_resistance_tells_a_doubled_switch_apart():
    conductance = 1 / 2.43e6 + 1 / (270e3 + 200)
    assert model.switch_resistance(conductance, 2.43e6, 270e3) == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("conductance, series", [(1 / 2.43e6, 0.0), (0.0, 0.0), (1 / 2.43e6 + 1 / 270e3, 280e3)])
def test_switch_resistance_refuses_an_open_or_negative_switch(conductance, series):
    with pytest.raises(MeasurementError):
        model.switch_resistance(conductance, 2.43e6, series)


def test_divider_ratio():
    assert model.divider_ratio(9 * 270e3, 270e3, 0.0) == pytest.approx(10.0, rel=1e-12)
    assert model.divider_ratio(8 * 270e3, 270e3, 0.0) == pytest.approx(9.0, rel=1e-12)
    assert model.divider_ratio(9 * 270e3, 270e3, 100.0) == pytest.approx(1 + 9 * 270e3 / 270.1e3, rel=1e-12)


def test_sweep_span_known_answer():
    first, last = model.sweep_span(0.108, 0.098, 0.1e-12)
    assert first == pytest.approx(0.98e-12, rel=1e-9)
    assert last == pytest.approx(-1.32e-12, rel=1e-9)
    first, last = model.sweep_span(0.010, 0.060, -5e-12)
    assert first == pytest.approx(0.0, abs=1e-24)
    assert last == pytest.approx(-23e-12, rel=1e-9)


def test_sweep_span_refuses_a_rising_output():
    with pytest.raises(MeasurementError):
        model.sweep_span(0.108, 0.118, 0.1e-12)
    with pytest.raises(MeasurementError):
        model.sweep_span(0.108, 0.098, 0.0)


# agreement

def test_agreement_against_the_transistors():
    assert model.agreement_pct(0.061, 0.060, 0.0) == pytest.approx(100 / 60, rel=1e-9)
    assert model.agreement_pct(0.059, 0.060, 0.0) == pytest.approx(100 / 60, rel=1e-9)
    assert model.agreement_pct(0.060, 0.061, 0.0) == pytest.approx(100 / 61, rel=1e-9)
    assert model.agreement_pct(0.361, 0.360, 0.3) == pytest.approx(100 / 60, rel=1e-6)


def test_agreement_refuses_an_output_at_vg():
    with pytest.raises(MeasurementError):
        model.agreement_pct(0.01, 0.3, 0.3)


# netlists

ARRAY = """* extracted
.subckt feedback_array s0 s1 s2 s3 s4 vss
X1 s1 s0 s0 s0 sg13_lv_pmos w=69u l=0.2u ng=12
X2 s2 s1 s1 s1 sg13_lv_pmos w=69u l=0.2u ng=12
X3 s3 s2 s2 s2 sg13_lv_pmos w=69u l=0.2u ng=12
X4 s4 s3 s3 s3 sg13_lv_pmos w=69u l=0.2u ng=12
X5 s4 s0 cap_cmim l=7.5u w=7.5u
X6 s4 s1 cap_cmim l=20u w=20u
X7 s4 s2 cap_cmim l=30u w=30u
X8 s3 s4 cap_cmim
+ l=10u w=10u
C1 s0 vss 2f
C2 s1 vss 3f
C3 s4 vss 5f
C4 s1 s2 4f
C5 s2 s4 1f
C6 s0 s3 0.5f
.ends
"""


def test_array_reading():
    array = model.read_array(ARRAY)
    assert array["units"] == 4
    assert array["taps"] == [1, 2, 3]
    assert array["mim"][0] == ("7.5u", "7.5u")
    assert array["mim"][3] == ("10u", "10u")
    assert array["wire_to_substrate"] == pytest.approx(5e-15)
    assert array["wire_to_output"] == pytest.approx(1e-15)
    assert array["wire_across_unit"] == pytest.approx(4e-15)
    assert array["wire_other"] == pytest.approx(0.5e-15)


BROKEN_ARRAYS = [
    ARRAY.replace("X5 s4 s0 cap_cmim l=7.5u w=7.5u\n", ""),
    ARRAY.replace("X7 s4 s2 cap_cmim l=30u w=30u\n", ""),
    ARRAY.replace("s0 s1 s2 s3 s4 vss", "s0 s2 s1 s3 s4 vss"),
    ARRAY.replace("C4 s1 s2 4f", "C4 s1 s2 four"),
    ARRAY.replace("feedback_array", "other_array"),
    ARRAY.replace("X6 s4 s1 cap_cmim l=20u w=20u", "X6 s4 s1 cap_cmim"),
]


def test_array_reads_the_generated_schematic():
    array = model.read_array((ROOT / "cells/feedback_array.spice").read_text())
    assert array["units"] == 280
    assert array["taps"] == [81, 137, 232]


def test_well_reading():
    assert model.read_well((ROOT / "cells/feedback_network.spice").read_text()) == ("7.88u", "7.17u")
    with pytest.raises(MeasurementError):
        model.read_well("xwell0 we vss dnwell w=1u l=1u\n")


DIVIDER = (ROOT / "cells/range_divider.spice").read_text()


UNIT = ("1.5u", "290u")
R1_UNIT = ("1.5u", "293.77u")


def test_divider_reads_the_schematic():
    divider = model.read_divider(DIVIDER)
    assert divider["r1"] == [R1_UNIT] * 9
    assert divider["r2"] == [UNIT]


def test_divider_counts_a_unit_dropped_from_r1():
    short = DIVIDER.replace("xr1h r1_7 r1_8 vss rhigh w=1.5u l=293.77u\n", "").replace("xr1i r1_8 x", "xr1i r1_7 x")
    assert model.read_divider(short)["r1"] == [R1_UNIT] * 8


def test_divider_counts_two_units_in_r2():
    double = DIVIDER.replace("xr2 x r2_bottom vss rhigh w=1.5u l=290u",
                            "xr2a x r2_mid vss rhigh w=1.5u l=290u\nxr2b r2_mid r2_bottom vss rhigh w=1.5u l=290u")
    assert model.read_divider(double)["r2"] == [UNIT, UNIT]


def test_divider_keeps_each_size():
    wide = DIVIDER.replace("xr1c r1_2 r1_3 vss rhigh w=1.5u l=293.77u", "xr1c r1_2 r1_3 vss rhigh w=3u l=293.77u")
    assert model.read_divider(wide)["r1"].count(("3u", "293.77u")) == 1


BROKEN_DIVIDERS = [
    DIVIDER.replace("xr1e r1_4 r1_5", "xr1e r1_4 r1_9"),
    DIVIDER.replace("xr1c r1_2 r1_3 vss rhigh w=1.5u l=293.77u", "xr1c r1_2 r1_3 vss rhigh"),
    DIVIDER.replace("xr2 x r2_bottom", "xr2 x vg"),
    DIVIDER.replace("l=290u", "l=long"),
    DIVIDER.replace("xr2 x r2_bottom vss rhigh w=1.5u l=290u\n", ""),
    DIVIDER.replace("xdummy_left vss vss", "xdummy_left r1_3 vss"),
    DIVIDER.replace(".subckt range_divider x vout", ".subckt range_divider xo vout"),
]


@pytest.mark.parametrize("reader, broken",
                         [(model.read_array, text) for text in BROKEN_ARRAYS]
                         + [(model.read_divider, text) for text in BROKEN_DIVIDERS])
def test_reader_refuses_a_broken_netlist(reader, broken):
    with pytest.raises(MeasurementError):
        reader(broken)


def test_numbers():
    assert model._value("4.5e-15") == 4.5e-15
    assert model._value("2p") == pytest.approx(2e-12)
    assert model._value("1meg") == pytest.approx(1e6)
    assert model._value("3m") == pytest.approx(3e-3)
    with pytest.raises(MeasurementError):
        model._value("abc")


# sequencer timing

def test_cycles_of_the_sequencer():
    assert model.read_cycles((ROOT / "rtl/sequencer.sv").read_text()) == {"bias": 2, "follow": 2, "settle": 90}
    with pytest.raises(MeasurementError):
        model.read_cycles("module sequencer; endmodule")


def test_edges_after_enable():
    edges = model._edges({"bias": 2, "follow": 2, "settle": 90}, 1e-3, 1e-3, 0.5e-3)
    assert edges["follow"] == pytest.approx(5.5e-3)
    assert edges["settle"] == pytest.approx(7.5e-3)
    assert edges["ready"] == pytest.approx(97.5e-3)
    short = model._edges({"bias": 2, "follow": 2, "settle": 9}, 1e-3, 1e-3, 0.5e-3)
    assert short["ready"] == pytest.approx(16.5e-3)


# command line

def test_command_needs_the_compiled_model(tmp_path, capsys):
    assert model.main(["--osdi", str(tmp_path / "none.osdi"), "bench"]) == 1
    assert "make model" in capsys.readouterr().err


def test_command_needs_signoff(tmp_path, monkeypatch, capsys):
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"\0")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["--osdi", str(osdi), "bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_record_needs_a_bench_run(tmp_path, capsys):
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"\0")
    assert model.main(["--osdi", str(osdi), "transfer", str(tmp_path)]) == 1
    assert "header.spice" in capsys.readouterr().err


def test_record_adds_the_drawn_wiring(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 37\n")
    cards = {"units1": 1, "units2": 1, "units3": 1, "units4": 1, "cunit": 0.0, "cwire": 0.0, "cwout": 0.0}
    (tmp_path / "model_parameters.json").write_text(json.dumps(cards))
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(ARRAY)
    _, merged = model._run_folder(tmp_path, drawn)
    assert merged["cwire"] == pytest.approx(5e-15 / 4)
    assert merged["cunit"] == pytest.approx(4e-15 / 4)
    assert merged["cwout"] == pytest.approx(1e-15 / 3)
    cards["units1"], cards["units2"] = 2, 0
    (tmp_path / "model_parameters.json").write_text(json.dumps(cards))
    with pytest.raises(MeasurementError):
        model._run_folder(tmp_path, drawn)
