# ------------------------------------------------------------------------------
# test_ngspice.py  ngspice error lines and wrdata reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from meas.ngspice import ERROR_LINE, SWEEP_ERROR_LINE, read_wrdata

CASES   = Path(__file__).resolve().parent / "cases"
COLUMNS = ["time", "v(outp)", "v(outn)"]


def test_good_file():
    data = read_wrdata(CASES / "good.txt", COLUMNS)
    assert list(data) == COLUMNS
    np.testing.assert_allclose(data["time"], [0.0, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9])
    np.testing.assert_allclose(data["v(outp)"], [1.2, 1.15, 1.0, 0.85, 0.8])
    np.testing.assert_allclose(data["v(outn)"], [0.8, 0.85, 1.0, 1.15, 1.2])


def test_names_ignore_case():
    data = read_wrdata(CASES / "good.txt", ["time", "V(OUTP)", "V(OUTN)"])
    np.testing.assert_allclose(data["V(OUTP)"][[0, -1]], [1.2, 0.8])


@pytest.mark.parametrize("name, message", [
    ("garbled.txt",      "line 4: non-numeric"),
    ("short_row.txt",    "line 6: 2 fields, expected 3"),
    ("wrong_header.txt", "does not match"),
])
def test_bad_files(name, message):
    with pytest.raises(ValueError, match=message) as error:
        read_wrdata(CASES / name, COLUMNS)
    assert name in str(error.value)


def test_missing_column():
    with pytest.raises(ValueError, match="does not match"):
        read_wrdata(CASES / "good.txt", ["time", "v(outp)"])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt", COLUMNS)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path, COLUMNS)


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text((CASES / "good.txt").read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(path, COLUMNS)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(outx)",
    "doAnalyses: TRAN:  Timestep too small",
    "Warning: Dynamic gmin stepping failed",
    "run simulation(s) aborted",
])
def test_failure_lines(line):
    assert ERROR_LINE.search(line) and SWEEP_ERROR_LINE.search(line)


def test_sweep_lets_singular_matrices_pass():
    line = "Warning: singular matrix:  check node xdut.xarray.net1"
    assert ERROR_LINE.search(line)
    assert not SWEEP_ERROR_LINE.search(line)


@pytest.mark.parametrize("line", [
    "Reference value :  5.00000e-01",
    "No. of Data Rows : 1024",
    "Note: Starting dynamic gmin stepping",
])
def test_plain_lines_pass(line):
    assert not ERROR_LINE.search(line)
