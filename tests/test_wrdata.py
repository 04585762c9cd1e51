import shutil
import subprocess

import numpy as np
import pytest

from blenaro import MeasurementError
from blenaro.wrdata import WrdataError, read


def write(path, names, rows):
    # the layout that ngspice 45 writes: a leading space, 15-wide fields and a trailing space
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in rows:
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path / "tran.dat", ["time", "v(out)", "i(vsrc)"],
                 [[0.0, 0.3, -1e-12], [1e-3, 0.31, -2e-12], [2e-3, 0.32, -3e-12]])
    columns = read(path)
    assert list(columns) == ["time", "v(out)", "i(vsrc)"]
    np.testing.assert_array_equal(columns["time"], [0.0, 1e-3, 2e-3])
    np.testing.assert_array_equal(columns["v(out)"], [0.3, 0.31, 0.32])
    np.testing.assert_array_equal(columns["i(vsrc)"], [-1e-12, -2e-12, -3e-12])


def test_selected_names_in_given_order(tmp_path):
    path = write(tmp_path / "dc.dat", ["i-sweep", "i_in", "vout"],
                 [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])
    columns = read(path, ["vout", "i_in"])
    assert list(columns) == ["vout", "i_in"]
    np.testing.assert_array_equal(columns["vout"], [3.0, 6.0])


def test_complex_vector_takes_two_columns(tmp_path):
    path = write(tmp_path / "ac.dat", ["frequency", "v(out)", "v(out)", "gain"],
                 [[1e3, 0.5, -0.25, 2.0], [1e4, 0.1, -0.75, 3.0]])
    columns = read(path)
    np.testing.assert_array_equal(columns["v(out)"], [0.5 - 0.25j, 0.1 - 0.75j])
    np.testing.assert_array_equal(columns["gain"], [2.0, 3.0])


def test_blank_lines_are_skipped(tmp_path):
    path = tmp_path / "gap.dat"
    path.write_text(" time v\n 0 1\n\n 1 2\n\n")
    np.testing.assert_array_equal(read(path)["v"], [1.0, 2.0])


def test_error_is_a_value_error():
    assert issubclass(WrdataError, MeasurementError)
    assert issubclass(WrdataError, ValueError)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(WrdataError, match="absent.dat: file not found"):
        read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(WrdataError, match=r"empty.dat, line 1: empty"):
        read(path)


def test_header_without_rows(tmp_path):
    path = write(tmp_path / "header.dat", ["time", "vout"], [])
    with pytest.raises(WrdataError, match=r"header.dat, line 2: no data rows"):
        read(path)


def test_short_row(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" time vout\n 0 1\n 1e-3 2\n 2e-3\n")
    with pytest.raises(WrdataError, match=r"short.dat, line 4: 1 values where the header names 2"):
        read(path)


def test_long_row(tmp_path):
    path = tmp_path / "long.dat"
    path.write_text(" time vout\n 0 1 5\n")
    with pytest.raises(WrdataError, match=r"line 2: 3 values"):
        read(path)


def test_not_a_number(tmp_path):
    path = tmp_path / "text.dat"
    path.write_text(" time vout\n 0 1\n 1e-3 0.3x\n")
    with pytest.raises(WrdataError, match=r"text.dat, line 3: '0.3x' is not a number"):
        read(path)


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_not_finite(tmp_path, word):
    path = tmp_path / "nan.dat"
    path.write_text(f" time vout\n 0 1\n 1e-3 2\n 2e-3 {word}\n")
    with pytest.raises(WrdataError, match=r"nan.dat, line 4: .* not a finite number"):
        read(path)


def test_missing_column(tmp_path):
    path = write(tmp_path / "cols.dat", ["time", "v(out)"], [[0.0, 1.0]])
    with pytest.raises(WrdataError, match=r"cols.dat, line 1: no column 'vout'"):
        read(path, ["time", "vout"])


def test_header_of_numbers(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text(" 0 1\n 1 2\n")
    with pytest.raises(WrdataError, match=r"line 1: .*wr_vecnames"):
        read(path)


def test_repeated_scale(tmp_path):
    path = write(tmp_path / "multi.dat", ["time", "v(a)", "time", "v(b)"],
                 [[0.0, 1.0, 0.0, 2.0]])
    with pytest.raises(WrdataError, match=r"line 1: .*wr_singlescale"):
        read(path)


def test_reads_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "divider and rc for the wrdata reader\n"
        "vsrc in 0 dc 0 ac 1\n"
        "r1 in out 1k\n"
        "r2 out 0 1k\n"
        "c1 out 0 2n\n"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "dc vsrc 0 1 0.25\n"
        "wrdata dc.dat v(out) i(vsrc)\n"
        "ac lin 1 159.154943k 159.154943k\n"
        "wrdata ac.dat v(out)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True)

    dc = read(tmp_path / "dc.dat")
    assert list(dc) == ["v-sweep", "v(out)", "i(vsrc)"]
    np.testing.assert_allclose(dc["v-sweep"], [0.0, 0.25, 0.5, 0.75, 1.0])
    np.testing.assert_allclose(dc["v(out)"], dc["v-sweep"] / 2, atol=1e-9)
    np.testing.assert_allclose(dc["i(vsrc)"], -dc["v-sweep"] / 2e3, atol=1e-12)

    # r1 || r2 with c1 gives a pole at 159.15 kHz and a gain of 1/2
    ac = read(tmp_path / "ac.dat")
    assert list(ac) == ["frequency", "v(out)"]
    np.testing.assert_allclose(ac["v(out)"], [0.25 - 0.25j], atol=1e-7)
