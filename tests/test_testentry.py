import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.testentry import crossing, entry_figures, main

VG = 0.3
FINAL = 0.35


def record(test_at=100e-3, fall_at=102.5e-3, again_at=192.5e-3, kick=0.02,
           tau=10e-3, end=200e-3, first_ready=98e-3):
    t = np.arange(0.0, end, 20e-6)
    ready = np.where((t >= first_ready) & (t < fall_at), 1.2, 0.0)
    ready = np.where(t >= again_at, 1.2, ready)
    test = np.where(t >= test_at, 1.2, 0.0)
    vout = np.full_like(t, FINAL)
    after = t >= fall_at
    vout[after] = FINAL + kick * np.exp(-(t[after] - fall_at) / tau)
    return t, vout, ready, test


def write_record(tmp_path):
    """The default record as the bench's wrdata file."""
    t, vout, ready, test = record()
    lines = [" time vout ready test"]
    lines += [f" {a:.8e} {b:.8e} {c:.8e} {d:.8e}" for a, b, c, d in zip(t, vout, ready, test)]
    data = tmp_path / "testentry.dat"
    data.write_text("\n".join(lines) + "\n")
    return data


def test_error_where_ready_rises_again():
    t, vout, ready, test = record()
    values = entry_figures(t, vout, ready, test, FINAL, VG)
    expected = 100 * 0.02 * np.exp(-90 / 10) / (FINAL - VG)
    assert values["entry_error_pct"] == pytest.approx(expected, rel=0.02)
    assert values["entry_ms"] == pytest.approx(92.5, abs=0.03)
    assert values["ready_low_ms"] == pytest.approx(2.5, abs=0.03)
    assert values["entry_peak_ratio"] == pytest.approx(1.4, rel=1e-3)


def test_error_is_not_taken_at_the_first_ready():
    # a slow tail leaves 40% error at the first READY and far less at the second
    t, vout, ready, test = record(kick=0.05, tau=30e-3)
    values = entry_figures(t, vout, ready, test, FINAL, VG)
    expected = 100 * 0.05 * np.exp(-90 / 30) / (FINAL - VG)
    assert values["entry_error_pct"] == pytest.approx(expected, rel=0.02)


def test_output_below_final_gives_the_same_error():
    t, vout, ready, test = record(kick=-0.02)
    values = entry_figures(t, vout, ready, test, FINAL, VG)
    assert values["entry_error_pct"] == pytest.approx(
        100 * 0.02 * np.exp(-9) / 0.05, rel=0.02)
    assert values["entry_peak_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_test_before_ready_is_refused():
    t, vout, ready, test = record(test_at=50e-3)
    with pytest.raises(MeasurementError, match="before READY"):
        entry_figures(t, vout, ready, test, FINAL, VG)


def test_ready_that_stays_high_is_refused():
    t, vout, ready, test = record(fall_at=1.0, again_at=1.0)
    with pytest.raises(MeasurementError, match="never falls"):
        entry_figures(t, vout, ready, test, FINAL, VG)


def test_ready_that_never_returns_is_refused():
    t, vout, ready, test = record(again_at=1.0)
    with pytest.raises(MeasurementError, match="never rises"):
        entry_figures(t, vout, ready, test, FINAL, VG)


def test_crossing_interpolates_both_edges():
    t = np.arange(0.0, 6.0, 1.0)
    signal = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert crossing(t, signal, 0.0) == pytest.approx(1.5)
    assert crossing(t, signal, 2.0, rising=False) == pytest.approx(3.5)
    with pytest.raises(MeasurementError, match="already high"):
        crossing(t, signal, 2.0)


def test_garbled_record_fails(tmp_path, capsys):
    data = tmp_path / "testentry.dat"
    data.write_text(" time vout ready\n 0 0.3 0\n 1e-3 0.3 0\n")
    levels = tmp_path / "levels.dat"
    levels.write_text("final vg\n0.35 0.3\n")
    assert main([str(data), "--levels", str(levels)]) == 1
    assert "no column 'test'" in capsys.readouterr().err


def test_missing_levels_fail(tmp_path, capsys):
    data = write_record(tmp_path)
    assert main([str(data), "--levels", str(tmp_path / "none.dat")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_whole_command(tmp_path, capsys):
    data = write_record(tmp_path)
    levels = tmp_path / "levels.dat"
    levels.write_text("final vg\n0.35 0.3\n")
    assert main([str(data), "--levels", str(levels)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["entry_error_pct"]) == pytest.approx(
        100 * 0.02 * np.exp(-9) / 0.05, rel=0.02)
