import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.startup import final_value, main, startup_time

T_START = 1e-3
TAU = 0.2e-3
I_BIAS = -0.41e-6


def rising(tau=TAU, step=1e-6, t_end=8e-3):
    t = np.arange(0.0, t_end + step / 2, step)
    i = np.where(t < T_START, 0.0, I_BIAS * (1 - np.exp(-(t - T_START) / tau)))
    return t, i


def write(path, t, ramp, release):
    lines = [" time            ibias_ramp      ibias_release"]
    lines += [f" {a: .8e} {b: .8e} {c: .8e}" for a, b, c in zip(t, ramp, release)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_first_order_known_answer():
    t, i = rising()
    assert startup_time(t, i, T_START) == pytest.approx(TAU * np.log(50), rel=1e-3)


def test_band_is_two_percent_of_the_final_current():
    t, i = rising()
    assert startup_time(t, i, T_START, band=0.01) == pytest.approx(
        TAU * np.log(100), rel=1e-3)


def test_final_value_is_the_last_tenth():
    t, i = rising()
    assert final_value(t, i) == pytest.approx(I_BIAS, rel=1e-9)


def test_overshoot_counts_until_it_returns():
    t, i = rising()
    bump = (t > 3e-3) & (t < 3.5e-3)
    i = np.where(bump, 1.05 * I_BIAS, i)
    assert startup_time(t, i, T_START) == pytest.approx(2.5e-3, abs=2e-6)


def test_never_started_is_an_error():
    t = np.arange(0.0, 8e-3, 1e-6)
    with pytest.raises(MeasurementError, match="never started"):
        startup_time(t, np.zeros_like(t), T_START)


@pytest.mark.parametrize("slow_first", [True, False])
def test_command_takes_the_later_of_both(tmp_path, capsys, slow_first):
    t, fast = rising(tau=0.1e-3)
    _, slow = rising(tau=0.4e-3)
    ramp, release = (slow, fast) if slow_first else (fast, slow)
    path = write(tmp_path / "startup.dat", t, ramp, release)
    assert main([str(path), "--t-start", "1e-3", "--min-current", "1e-7"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["settle_ms"]) == pytest.approx(0.4 * np.log(50), rel=1e-3)


def test_command_rejects_a_bias_that_stays_off(tmp_path, capsys):
    t, i = rising()
    path = write(tmp_path / "startup.dat", t, i, i * 1e-3)
    assert main([str(path), "--t-start", "1e-3", "--min-current", "1e-7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "did not start" in captured.err


def test_command_rejects_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.dat"), "--t-start", "1e-3",
                 "--min-current", "1e-7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "not found" in captured.err


def test_command_rejects_a_garbled_line(tmp_path, capsys):
    t, i = rising()
    path = write(tmp_path / "startup.dat", t, i, i)
    text = path.read_text().splitlines()
    text[5] = " 1.0e-3 garbled 2.0"
    path.write_text("\n".join(text) + "\n")
    assert main([str(path), "--t-start", "1e-3", "--min-current", "1e-7"]) == 1
    assert capsys.readouterr().out == ""
