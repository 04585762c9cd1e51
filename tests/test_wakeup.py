import numpy as np
import pytest

from blenaro import MeasurementError, NotSettledError
from blenaro.wakeup import after_ready_error, main, peak_ratio, ready_time, wakeup_figures


def record(tau=10e-3, release=10e-3, ready_at=98e-3, end=106e-3):
    t = np.arange(0.0, end, 20e-6)
    vout = np.where(t < release, 0.3, 0.352 - 0.052 * np.exp(-(t - release) / tau))
    ready = np.where(t < ready_at, 0.0, 1.2)
    return t, vout, ready


def test_known_settle_and_error():
    t, vout, ready = record()
    values = wakeup_figures(t, vout, ready, final=0.352, zero=0.302, vg=0.3,
                            enable=1e-3, current=-5e-12)
    assert values["settle_ms"] == pytest.approx(9 + 10 * np.log(100), abs=0.05)
    assert values["ready_error_pct"] == pytest.approx(100 * np.exp(-8.8), rel=0.02)
    assert values["gain_gohm"] == pytest.approx(10.0, rel=1e-9)


def test_slower_loop_gives_larger_error_at_ready():
    t, vout, ready = record(tau=30e-3, end=250e-3)
    values = wakeup_figures(t, vout, ready, 0.352, 0.302, 0.3, 1e-3, -5e-12)
    assert values["ready_error_pct"] == pytest.approx(100 * np.exp(-88 / 30), rel=0.02)
    assert values["ready_error_pct"] > 1


def test_ready_is_the_rising_edge():
    t = np.arange(0.0, 10.0, 1.0)
    ready = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2])
    assert ready_time(t, ready) == pytest.approx(1.5)


def test_ready_high_from_the_start_is_refused():
    t = np.arange(0.0, 5.0, 1.0)
    with pytest.raises(MeasurementError):
        ready_time(t, np.full(5, 1.2))


def test_ready_never_rising_is_refused():
    t, vout, _ = record()
    with pytest.raises(MeasurementError, match="READY never rises"):
        wakeup_figures(t, vout, np.zeros_like(t), 0.352, 0.302, 0.3, 1e-3, -5e-12)


def test_gain_sign_follows_the_current():
    t, vout, ready = record()
    values = wakeup_figures(t, vout, ready, 0.352, 0.302, 0.3, 1e-3, 5e-12)
    assert values["gain_gohm"] == pytest.approx(-10.0, rel=1e-9)


def test_unsettled_record_raises_not_settled():
    t, vout, ready = record(tau=300e-3)
    with pytest.raises(NotSettledError, match="never settles"):
        wakeup_figures(t, vout, ready, 0.352, 0.302, 0.3, 1e-3, -5e-12)


def write_record(tmp_path, t, vout, ready):
    lines = [" time            vout            ready"]
    lines += [f" {a: .8e} {b: .8e} {c: .8e}" for a, b, c in zip(t, vout, ready)]
    data = tmp_path / "wakeup.dat"
    data.write_text("\n".join(lines) + "\n")
    return data


def test_unsettled_record_still_gives_error_at_ready(tmp_path, capsys):
    t, vout, ready = record(tau=300e-3)
    data = write_record(tmp_path, t, vout, ready)
    levels = tmp_path / "levels.dat"
    levels.write_text("final zero vg enable current ready\n0.352 0.302 0.3 1e-3 -5e-12 1\n")
    assert main([str(data), "--levels", str(levels)]) == 0
    captured = capsys.readouterr()
    out = dict(line.split(" = ") for line in captured.out.splitlines())
    assert "settle_ms" not in out
    assert float(out["ready_error_pct"]) == pytest.approx(
        100 * np.exp(-88 / 300), rel=0.02)
    assert float(out["end_error_pct"]) == pytest.approx(
        100 * np.exp(-96 / 300), rel=0.02)
    assert "settle_ms not measured: never settles" in captured.err


def test_peak_of_an_overshoot():
    t = np.arange(0.0, 0.1, 1e-4)
    vout = 0.3 + 0.05 * (1 - np.exp(-t / 5e-3) * np.cos(t / 2e-3))
    # peak where tan(w t) = -1/(w tau), w tau = 2.5
    phase = np.pi - np.arctan(0.4)
    expected = 1 + np.exp(-phase / 2.5) * np.cos(np.arctan(0.4))
    assert peak_ratio(t, vout, 0.35, 0.3, 0.0) == pytest.approx(expected, rel=2e-3)


def test_peak_of_a_plain_rise_is_one():
    t, vout, _ = record()
    assert peak_ratio(t, vout, 0.352, 0.3, 1e-3) == pytest.approx(1.0, abs=1e-3)


def test_peak_follows_the_output_sign():
    t = np.arange(0.0, 0.1, 1e-4)
    vout = 0.3 - 0.05 * (1 - np.exp(-t / 5e-3) * np.cos(t / 2e-3))
    assert peak_ratio(t, vout, 0.25, 0.3, 0.0) == pytest.approx(1.3077, abs=1e-3)
    assert peak_ratio(t, vout, 0.35, 0.3, 0.001) < 0


def test_peak_ignores_the_record_before_its_start():
    t = np.arange(0.0, 0.1, 1e-4)
    vout = np.where(t < 0.05, 0.5, 0.35)
    assert peak_ratio(t, vout, 0.35, 0.3, 0.06) == pytest.approx(1.0)
    assert peak_ratio(t, vout, 0.35, 0.3, 0.0) == pytest.approx(4.0)


def test_peak_after_the_record_is_refused():
    t, vout, _ = record()
    with pytest.raises(MeasurementError):
        peak_ratio(t, vout, 0.352, 0.3, 1.0)


def test_levels_give_the_current(tmp_path, capsys):
    t, vout, ready = record()
    data = write_record(tmp_path, t, vout, ready)
    levels = tmp_path / "levels.dat"
    levels.write_text("final zero vg enable current ready\n0.352 0.302 0.3 1e-3 -50e-12 1\n")
    assert main([str(data), "--levels", str(levels)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["gain_gohm"]) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("text", ["final zero vg enable ready\n0.352 0.302 0.3 1e-3 1\n",
                                  "final zero vg enable current ready\n0.352 0.302 0.3 1e-3 0 1\n",
                                  "final zero vg enable current\n0.352 0.302 0.3 1e-3 -5e-12\n",
                                  "final zero vg enable current ready\n0.352 0.302 0.3 1e-3 -5e-12 2\n"])
def test_levels_without_a_current_or_a_clear_ready_flag_fail(tmp_path, text):
    t, vout, ready = record()
    data = write_record(tmp_path, t, vout, ready)
    levels = tmp_path / "levels.dat"
    levels.write_text(text)
    assert main([str(data), "--levels", str(levels)]) != 0


def test_after_ready_error_takes_a_later_overshoot():
    # the output crosses its final level at READY and overshoots by 2% later
    t = np.arange(0.0, 0.3, 1e-4)
    vout = 0.3 + 0.05 * (1 + 0.02 * np.sin(np.pi * t / 0.2))
    at_ready = after_ready_error(t, vout, final=0.35, vg=0.3, t_ready=0.0)
    assert at_ready == pytest.approx(2.0, rel=1e-3)


def test_after_ready_error_is_the_error_at_ready_when_settling_on():
    t, vout, ready = record(tau=30e-3, end=250e-3)
    values = wakeup_figures(t, vout, ready, 0.352, 0.302, 0.3, 1e-3, -5e-12)
    assert values["after_ready_error_pct"] == pytest.approx(values["ready_error_pct"], rel=1e-6)
    doubled = after_ready_error(t, 0.352 - 2 * (0.352 - vout), 0.352, 0.3, 98e-3)
    assert doubled == pytest.approx(2 * values["ready_error_pct"], rel=1e-3)


def test_after_ready_error_refuses_a_record_ending_at_ready():
    t, vout, _ = record()
    with pytest.raises(MeasurementError, match="ends at READY"):
        after_ready_error(t, vout, 0.352, 0.3, t[-1])


def test_record_not_held_to_ready_gives_settling_alone(tmp_path, capsys):
    t, vout, _ = record()
    data = write_record(tmp_path, t, vout, np.zeros_like(t))
    levels = tmp_path / "levels.dat"
    levels.write_text("final zero vg enable current ready\n0.352 0.302 0.3 1e-3 -5e-12 0\n")
    assert main([str(data), "--levels", str(levels)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["settle_ms"]) == pytest.approx(9 + 10 * np.log(100), abs=0.05)
    assert float(out["gain_gohm"]) == pytest.approx(10.0, rel=1e-9)
    assert "ready_error_pct" not in out
