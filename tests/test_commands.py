import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^[a-z_]+ = \S+$")


def write(path, names, columns):
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(module, *args):
    result = subprocess.run([sys.executable, "-m", module, *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    lines = stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), stdout
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines)}


def linearity_file(tmp_path):
    current = -np.arange(0.0, 25e-12, 1e-12)
    vout = 0.3 + current * -1e10
    vout[10] += 0.002
    we = np.full_like(current, 0.3001)
    return write(tmp_path / "linearity.dat", ["i-sweep", "i_in", "vout", "we", "vg"],
                 [current, current, vout, we, np.full_like(current, 0.3)])


def range_file(tmp_path):
    # VOUT_X10 with 0.1 V at zero input, VOUT, and VOUT_X10 in test mode 0.5% low
    current = np.linspace(1e-12, -1.4e-12, 25)
    vg = np.full_like(current, 0.3)
    we = vg + 1e-4
    vout = 0.31 - current * 1e10
    return write(tmp_path / "range.dat",
                 ["i-sweep", "i_in", "vout", "vout_x10", "we", "test", "test_x10", "we_test", "vg"],
                 [current, current, vout, 0.4 - current * 1e11, we, vout,
                  0.4 - current * 0.995e11, we, vg])


def settling_file(tmp_path):
    t = np.arange(0.0, 150e-3, 10e-6)
    vout = np.where(t < 5e-3, 0.3, 0.35 - 0.05 * np.exp(-(t - 5e-3) / 10e-3))
    return write(tmp_path / "settling.dat", ["time", "vout"], [t, vout])


def noise_file(tmp_path):
    f = np.geomspace(0.01, 1e4, 61)
    return write(tmp_path / "noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [f, np.full_like(f, 4e-15), np.full_like(f, 1e-6)])


def loop_file(tmp_path):
    f = np.geomspace(0.01, 1e8, 1001)
    loop_gain = 1e4 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e5))
    return write(tmp_path / "loop.dat", ["frequency", "loop_re", "loop_im"],
                 [f, loop_gain.real, loop_gain.imag])


def wakeup_file(tmp_path):
    t = np.arange(0.0, 106e-3, 20e-6)
    vout = np.where(t < 10e-3, 0.3, 0.352 - 0.052 * np.exp(-(t - 10e-3) / 10e-3))
    ready = np.where(t < 98e-3, 0.0, 1.2)
    return write(tmp_path / "wakeup.dat", ["time", "vout", "ready"], [t, vout, ready])


def loop_file_margin(tmp_path, name, second_pole):
    f = np.geomspace(0.01, 1e8, 1001)
    loop_gain = 1e4 / ((1 + 1j * f / 10.0) * (1 + 1j * f / second_pole))
    return write(tmp_path / name, ["frequency", "loop_re", "loop_im"],
                 [f, loop_gain.real, loop_gain.imag])


COMMANDS = {
    "blenaro.linearity": (linearity_file, ["--vg", "0.3", "--vdd", "1.2"]),
    "blenaro.settling": (settling_file, ["--vg", "0.3", "--final", "0.35",
                                         "--t-start", "5e-3", "--t-ready", "55e-3"]),
    "blenaro.noise": (noise_file, []),
    "blenaro.loop": (loop_file, ["--name", "follow"]),
    "blenaro.wakeup": (wakeup_file, ["--levels", "tests/cases/wakeup_levels.dat"]),
}


def test_linearity_command(tmp_path):
    code, stdout, stderr = run("blenaro.linearity", linearity_file(tmp_path), "--vg", "0.3",
                               "--vdd", "1.2")
    assert code == 0, stderr
    result = figures(stdout)
    assert list(result) == ["nonlinearity_pct"]
    assert 1.0 < result["nonlinearity_pct"] < 2.0


def test_settling_command(tmp_path):
    code, stdout, stderr = run("blenaro.settling", settling_file(tmp_path), "--vg", "0.3",
                               "--final", "0.35", "--t-start", "5e-3", "--t-ready", "55e-3")
    assert code == 0, stderr
    result = figures(stdout)
    assert list(result) == ["settle_ms", "ready_error_pct"]
    assert result["settle_ms"] == pytest.approx(10 * np.log(100), rel=1e-4)
    assert result["ready_error_pct"] == pytest.approx(100 * np.exp(-5), rel=1e-4)


def test_noise_command(tmp_path):
    code, stdout, stderr = run("blenaro.noise", noise_file(tmp_path))
    assert code == 0, stderr
    assert figures(stdout) == {"input_noise_pa": pytest.approx(4e-3 * np.sqrt(999.9), rel=1e-5)}


def test_noise_command_column_and_band(tmp_path):
    code, stdout, stderr = run("blenaro.noise", noise_file(tmp_path), "--column",
                               "onoise_spectrum", "--f-low", "1", "--f-high", "101")
    assert code == 0, stderr
    assert figures(stdout) == {"input_noise_pa": pytest.approx(1e7, rel=1e-5)}


def test_loop_command(tmp_path):
    code, stdout, stderr = run("blenaro.loop", loop_file(tmp_path), "--name", "follow")
    assert code == 0, stderr
    result = figures(stdout)
    assert list(result) == ["follow_phase_margin_deg", "follow_lowest_phase_margin_deg",
                            "follow_crossover_hz", "follow_low_frequency_gain"]
    assert 51 < result["follow_phase_margin_deg"] < 53
    assert result["follow_low_frequency_gain"] == pytest.approx(1e4, rel=1e-4)
    assert result["follow_crossover_hz"] == pytest.approx(7.86e4, rel=0.01)


def test_loop_command_without_prefix(tmp_path):
    code, stdout, stderr = run("blenaro.loop", loop_file(tmp_path))
    assert code == 0, stderr
    assert list(figures(stdout)) == ["phase_margin_deg", "lowest_phase_margin_deg",
                                     "crossover_hz", "low_frequency_gain"]


def assert_failed(code, stdout, stderr, text):
    assert code != 0
    assert stdout == ""
    assert len(stderr.splitlines()) == 1, stderr
    assert text in stderr


@pytest.mark.parametrize("module", COMMANDS)
def test_missing_input(tmp_path, module):
    _, options = COMMANDS[module]
    path = tmp_path / "absent.dat"
    assert_failed(*run(module, path, *options), "absent.dat: file not found")


@pytest.mark.parametrize("module", COMMANDS)
def test_truncated_input(tmp_path, module):
    make, options = COMMANDS[module]
    path = make(tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1][:30]
    path.write_text("\n".join(lines) + "\n")
    assert_failed(*run(module, path, *options), f"line {len(lines)}:")


@pytest.mark.parametrize("module", COMMANDS)
def test_garbled_input(tmp_path, module):
    make, options = COMMANDS[module]
    path = make(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_failed(*run(module, path, *options), "line 4: ")


@pytest.mark.parametrize("module", COMMANDS)
def test_wrong_columns(tmp_path, module):
    make, options = COMMANDS[module]
    path = make(tmp_path)
    text = path.read_text().splitlines()
    text[0] = " " + " ".join(f"col{index}" for index in range(len(text[0].split())))
    path.write_text("\n".join(text) + "\n")
    assert_failed(*run(module, path, *options), "no column")


def test_unusable_record_prints_nothing(tmp_path):
    code, stdout, stderr = run("blenaro.settling", settling_file(tmp_path), "--vg", "0.3",
                               "--final", "0.36", "--t-start", "5e-3", "--t-ready", "55e-3")
    assert_failed(code, stdout, stderr, "never settles")


def test_missing_option(tmp_path):
    code, stdout, stderr = run("blenaro.linearity", linearity_file(tmp_path))
    assert_failed(code, stdout, stderr, "--vg")


def test_range_command(tmp_path):
    code, stdout, stderr = run("blenaro.ranges", "range", range_file(tmp_path), "--vdd", "1.2",
                               "--range", "100")
    assert code == 0, stderr
    values = figures(stdout)
    assert values["ratio"] == pytest.approx(10, rel=1e-6)
    assert values["ratio_error_pct"] == pytest.approx(0, abs=1e-4)
    assert values["test_slope_error_pct"] == pytest.approx(0.5, rel=1e-4)
    assert values["window_low_pa"] == pytest.approx(0.8, rel=1e-6)
    assert values["window_high_pa"] == pytest.approx(-1.0, rel=1e-6)


def test_range_command_needs_its_range(tmp_path):
    code, stdout, stderr = run("blenaro.ranges", "range", range_file(tmp_path), "--vdd", "1.2")
    assert_failed(code, stdout, stderr, "--range")


def test_range_command_refuses_an_unknown_range(tmp_path):
    code, stdout, stderr = run("blenaro.ranges", "range", range_file(tmp_path), "--vdd", "1.2",
                               "--range", "1000")
    assert_failed(code, stdout, stderr, "no output carries a 1000 GOhm range")


def test_range_command_refuses_railed_point(tmp_path):
    path = range_file(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "1.18000000e+00"
    lines[5] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, stdout, stderr = run("blenaro.ranges", "range", path, "--vdd", "1.2", "--range", "100")
    assert_failed(code, stdout, stderr, "within 50 mV of a rail")


def test_wakeup_command(tmp_path):
    code, stdout, stderr = run("blenaro.wakeup", wakeup_file(tmp_path), "--levels",
                               "tests/cases/wakeup_levels.dat")
    assert code == 0, stderr
    values = figures(stdout)
    assert values["settle_ms"] == pytest.approx(9 + 10 * np.log(100), abs=0.05)
    assert values["ready_error_pct"] == pytest.approx(100 * np.exp(-8.8), rel=0.02)
    assert values["ready_ms"] == pytest.approx(97, abs=0.05)
    assert values["gain_gohm"] == pytest.approx(10, rel=1e-6)


def test_wakeup_levels_missing(tmp_path):
    code, stdout, stderr = run("blenaro.wakeup", wakeup_file(tmp_path), "--levels",
                               tmp_path / "none.dat")
    assert_failed(code, stdout, stderr, "none.dat: file not found")


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_loop_command_takes_worst_record(tmp_path, order):
    # 1e5 Hz and 2e4 Hz second poles give about 52 and 27 degrees
    poles = {"wide": 1e5, "narrow": 2e4}
    paths = [loop_file_margin(tmp_path, f"{name}.dat", poles[name]) for name in order]
    code, stdout, stderr = run("blenaro.loop", *paths, "--name", "follow")
    assert code == 0, stderr
    values = figures(stdout)
    narrow = run("blenaro.loop", paths[order.index("narrow")], "--name", "follow")
    assert values == figures(narrow[1])
    assert values["follow_phase_margin_deg"] < 35
