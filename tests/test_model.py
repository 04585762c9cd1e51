import pathlib
import re

import pytest

from blenaro import MeasurementError
from blenaro import model, modeldecks, netlists

ROOT = pathlib.Path(__file__).resolve().parent.parent
VERILOG_A = (ROOT / "model/blenaro_tia.va").read_text()


def figures():
    array = netlists.read_array((ROOT / "cells/feedback_array.spice").read_text())
    blocks = {"cj0": 25e-15, "phi": 0.7, "mj": 0.4, "isat": 6e-15, "gleak": 4.4e-15,
              "mim": {tap: 1e-12 for tap in array["mim"]}, "a0": 880.0, "fp": 50.0, "vos": 1e-3,
              "vout_min": 0.05, "vout_max": 1.15, "ron": 6e3}
    x10 = {"a10": 9.84, "voff10": -3.4e-3, "vx10_min": 0.002, "vx10_max": 1.146, "r1": 2.44e6, "r2": 0.27e6}
    return array, (7.9e-10, 0.0287), blocks, x10


def wide_figures():
    array = netlists.read_array((ROOT / "cells/feedback_array_wide.spice").read_text(), "feedback_array_wide",
                                netlists.TAPS_WIDE)
    string = {"cj0": 80e-15, "phi": 0.6, "mj": 0.35, "isat": 20e-15, "gleak": 13e-15,
              "mim": {tap: (k + 1) * 1e-12 for k, tap in enumerate(sorted(array["mim"]))}}
    return array, (7.1e-9, 0.0281), string


def all_cards():
    return model.parameters(*figures(), 1.2, wide_figures())


# parameters

def test_parameters_of_the_string_and_the_ten_times_output():
    cards = all_cards()
    assert [cards[f"units{k}"] for k in range(1, 5)] == [81, 56, 95, 48]
    assert cards["a10"] == 9.84
    assert cards["voff10"] == -3.4e-3
    assert cards["rdivider"] == pytest.approx(2.71e6)
    assert cards["vlogic"] == pytest.approx(0.6)
    assert not {"r1", "r2", "ron_thru", "ron_div"} & set(cards)


def test_parameters_of_the_wide_string():
    array, _, _ = wide_figures()
    cards = all_cards()
    stretches = [cards[f"units{k}_wide"] for k in range(1, netlists.TAPS_WIDE + 2)]
    assert stretches == [array["taps"][0], array["taps"][1] - array["taps"][0], array["units"] - array["taps"][1]]
    assert cards["cf_wide"] == pytest.approx(1e-12)
    assert cards["ct1_wide"] == pytest.approx(2e-12)
    assert cards["ct2_wide"] == pytest.approx(3e-12)
    assert cards["i0_wide"] == 7.1e-9
    assert cards["isat_wide"] == 20e-15
    assert cards["cwire_wide"] == 0.0
    assert cards["ron_wide"] == cards["ron_hold"]
    # the narrow string keeps its own law and wells
    assert cards["i0"] == 7.9e-10
    assert cards["cj0"] == 25e-15


def test_string_cards_follow_the_taps_in_order():
    array = {"units": 10, "taps": [3, 7], "mim": {0: None, 3: None, 7: None},
             "wire_across_unit": 0.0, "wire_to_substrate": 0.0, "wire_to_output": 0.0}
    string = {"cj0": 1.0, "phi": 1.0, "mj": 0.5, "isat": 1.0, "gleak": 1.0, "mim": {0: 1e-13, 3: 5e-12, 7: 2e-12}}
    cards = model.string_cards(array, (1e-9, 0.03), string, "_wide")
    assert [cards[f"units{k}_wide"] for k in (1, 2, 3)] == [3, 4, 3]
    assert (cards["cf_wide"], cards["ct1_wide"], cards["ct2_wide"]) == (1e-13, 5e-12, 2e-12)
    with pytest.raises(KeyError):
        model.string_cards(array | {"taps": [3, 8]}, (1e-9, 0.03), string, "_wide")


def test_every_parameter_is_declared_in_the_model():
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", VERILOG_A))
    assert set(all_cards()) == declared


# Verilog-A source

def test_model_decks_place_the_model_on_its_ports(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 37\n.param vdd=1.2\n")
    text = modeldecks.model_head("title", header, "model.osdi", {"a10": 10.0}, "")
    instance = re.search(r"(?m)^ntia (.*) converter$", text)[1].split()
    ports = re.search(r"module\s+blenaro_tia\s*\(([^)]*)\)", VERILOG_A)[1]
    assert instance == [port.strip().lower() for port in ports.split(",")]
    assert not {"thru", "div", "x"} & set(instance)


def test_range_control_drives_wide():
    assert modeldecks.range_control(True) == "vwide wide vss {vdd}\n"
    assert modeldecks.range_control(False) == "vwide wide vss 0\n"


def test_model_stays_continuous_time():
    code = re.sub(r"//[^\n]*", "", VERILOG_A)
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "above", "last_crossing"):
        assert not re.search(rf"\b{word}\s*\(", code), word


def test_corner_lines_need_a_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.2\n")
    with pytest.raises(MeasurementError):
        modeldecks.corner_lines(header)
    header.write_text(".lib models.lib mos_tt\n.temp 30\n.param vdd=1.08\n")
    assert modeldecks.corner_lines(header) == ".temp 30\n.param vdd=1.08\n"


# agreement

def test_agreement_against_the_transistors():
    assert model.agreement_pct(0.061, 0.060, 0.0) == pytest.approx(100 / 60, rel=1e-9)
    assert model.agreement_pct(0.059, 0.060, 0.0) == pytest.approx(100 / 60, rel=1e-9)
    assert model.agreement_pct(0.060, 0.061, 0.0) == pytest.approx(100 / 61, rel=1e-9)
    assert model.agreement_pct(0.361, 0.360, 0.3) == pytest.approx(100 / 60, rel=1e-6)


def test_agreement_refuses_an_output_at_vg():
    with pytest.raises(MeasurementError):
        model.agreement_pct(0.01, 0.3, 0.3)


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
    assert model.main(["--osdi", str(osdi), "wakeup", str(tmp_path)]) == 1
    assert "header.spice" in capsys.readouterr().err
    assert model.main(["--osdi", str(osdi), "wide", str(tmp_path)]) == 1
    assert "header.spice" in capsys.readouterr().err
