from pathlib import Path

import numpy as np
import pytest

from miyodac_measure.files import read_marks, read_table

RC_CASE = Path(__file__).parent / "cases" / "measure_settling_rc"

TABLE = """ time            ip              in
 0.00000000e+00  1.00000000e-03  0.00000000e+00
 1.00000000e-09  9.96078431e-04  3.92156863e-06
 2.00000000e-09  9.92156863e-04  7.84313725e-06
"""

SETTLING_MARKS = dict.fromkeys(("t_edge", "t_initial0", "t_initial1", "t_final0", "t_final1", "lsb"), 1)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_table_as_ngspice_writes_it():
    table = read_table(RC_CASE / "settling.dat", ("time", "ip", "in"))
    assert list(table) == ["time", "ip", "in"]
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(10e-9)
    assert table["ip"] + table["in"] == pytest.approx(np.full(table["time"].size, 1e-3))


def test_table_keeps_every_column_and_skips_blank_lines(tmp_path):
    table = read_table(write(tmp_path, "t.dat", TABLE + "\n"), ("ip",))
    assert list(table) == ["time", "ip", "in"]
    assert table["ip"][1] == pytest.approx(9.96078431e-04)
    assert table["time"].size == 3


@pytest.mark.parametrize("garbled", [
    TABLE + " 3.0e-09  1.0e-03\n",
    TABLE + " 3.0e-09  1.0e-03  0.0  4.0\n",
    TABLE + " 3.0e-09  1.0e-03  zero\n",
    TABLE + " 3.0e-09  nan  0.0\n",
    TABLE + " 3.0e-09  inf  0.0\n",
    TABLE + " 3.0e-09  1_0  0.0\n",
    TABLE + " 3.0e-09  1.0e-03,  0.0\n",
    " time ip ip\n 0 1 2\n",
    " time ip in\n",
    "",
])
def test_garbled_table_is_refused(tmp_path, garbled):
    with pytest.raises(ValueError):
        read_table(write(tmp_path, "t.dat", garbled), ("time", "ip", "in"))


def test_table_refuses_missing_column_and_file(tmp_path):
    with pytest.raises(ValueError, match="no column 'iddd'"):
        read_table(write(tmp_path, "t.dat", TABLE), ("time", "iddd"))
    with pytest.raises(ValueError, match="missing"):
        read_table(tmp_path / "absent.dat", ("time",))


def test_marks_with_comments_and_repeated_windows(tmp_path):
    text = "# codes\n\nwindow = 0 1e-9 2e-9\nlsb = 7.8e-6\nwindow = 255 3e-9 4e-9\n"
    marks = read_marks(write(tmp_path, "m", text), {"lsb": 1}, {"window": 3})
    assert marks["lsb"] == 7.8e-6
    assert marks["window"] == [(0.0, 1e-9, 2e-9), (255.0, 3e-9, 4e-9)]


def test_settling_marks_of_rc_case():
    marks = read_marks(RC_CASE / "settling.marks", SETTLING_MARKS)
    assert marks["t_edge"] == 2e-9
    assert marks["lsb"] == pytest.approx(1e-3 / 255, rel=1e-6)


@pytest.mark.parametrize("garbled", [
    "lsb = 1e-6\nlsb = 2e-6\n",
    "lsb = nan\n",
    "lsb = 1e-6 2e-6\n",
    "lsb =\n",
    "lsb 1e-6\n",
    "lsb: 1e-6\n",
    "lsb = 1e-6 # one LSB\n",
    "2lsb = 1e-6\n",
    "lsb = 1e-6\nwidth = 3\n",
    "lsb = 1e-6\nwindow = 0 1e-9\n",
])
def test_garbled_marks_are_refused(tmp_path, garbled):
    with pytest.raises(ValueError):
        read_marks(write(tmp_path, "m", garbled), {"lsb": 1}, {"window": 3})


def test_marks_refuse_missing_mark_and_file(tmp_path):
    with pytest.raises(ValueError, match="no mark 't_edge'"):
        read_marks(write(tmp_path, "m", "lsb = 1e-6\n"), {"lsb": 1, "t_edge": 1})
    with pytest.raises(ValueError, match="missing"):
        read_marks(tmp_path / "absent.marks", {"lsb": 1})


@pytest.mark.parametrize("line", [
    "./decoder_5a6888e8.vvp: Unable to open input file.",
    "Instance: a.xdecoder.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/0.",
])
def test_table_of_a_run_without_its_decoder_is_refused(tmp_path, line):
    (tmp_path / "wake.dat").write_text(TABLE)
    (tmp_path / "run.log").write_text("Circuit: wake\n" + line + "\n")
    with pytest.raises(ValueError, match="co-simulation did not run"):
        read_table(tmp_path / "wake.dat", ("time", "ip"))


def test_table_beside_a_clean_run_log_is_read(tmp_path):
    (tmp_path / "wake.dat").write_text(TABLE)
    (tmp_path / "run.log").write_text("Circuit: wake\nNo. of Data Rows : 3\n")
    assert read_table(tmp_path / "wake.dat", ("time", "ip"))["ip"].size == 3
