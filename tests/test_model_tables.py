# ------------------------------------------------------------------------------
# test_model_tables.py  Table files of the real-number model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas import model_tables

UNIT = 8e-3 / 1023


@pytest.fixture
def ideal(tmp_path):
    path = tmp_path / "ideal.txt"
    assert model_tables.main(["ideal", str(path)]) == 0
    return path


def test_ideal_tables(ideal):
    header, tables = model_tables.read(ideal)
    assert header["range"] == "A" and header["vdd"] == 1.2
    assert header["volts"] == (135, 0.55, 0.005) and header["others"] == (25, 0.72, 0.02)
    assert list(tables) == [name for name, *_ in model_tables.TABLES]
    assert not any(name.startswith("lin") for name in tables)
    lin = tables["msb_off"][0][0, 0]
    assert tables["msb_on"][0][0, 0] == pytest.approx(32 * UNIT + lin)
    assert lin == pytest.approx(9.08e-6, rel=0.01)
    for bit in range(5):
        assert tables[f"bin{bit}_on"][0][3, 7] == pytest.approx(2**bit * UNIT)
        assert tables[f"bin{bit}_off"][0][3, 7] == 0.0
    for current, conductance, capacitance in tables.values():
        assert not conductance.any() and not capacitance.any()


def test_full_scale_of_ideal_tables(ideal):
    _, tables = model_tables.read(ideal)
    msb = 31 * (tables["msb_on"][0][0, 0] - tables["msb_off"][0][0, 0])
    binary = sum(tables[f"bin{bit}_on"][0][0, 0] for bit in range(5))
    assert msb + binary == pytest.approx(8e-3)


def test_conductance_of_known_slope():
    volts = np.linspace(0.55, 1.22, 135)
    current = 1e-4 + 2e-6 * volts[None, :] + 3e-7 * (volts[None, :] - 0.9) ** 2 + np.zeros((3, 1))
    slope = model_tables.conductance_of(current, volts)
    assert np.allclose(slope, 2e-6 + 6e-7 * (volts - 0.9))


def test_missing_table_file(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        model_tables.read(tmp_path / "absent.txt")
    assert model_tables.main(["check", str(tmp_path / "absent.txt")]) == 1


def test_truncated_table_file(ideal):
    text = ideal.read_text()
    ideal.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError, match="truncated|expected"):
        model_tables.read(ideal)


def test_garbled_value(ideal):
    lines = ideal.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    ideal.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        model_tables.read(ideal)


def test_tables_out_of_order(ideal):
    text = ideal.read_text().replace("table msb_off", "table msb_of")
    ideal.write_text(text)
    with pytest.raises(ValueError, match="msb_off"):
        model_tables.read(ideal)


def test_lin_tables_refused(ideal):
    text = ideal.read_text()
    block = text[text.index("table msb_off"):text.index("table bin0_on")]
    ideal.write_text(text.replace("table bin0_on", block.replace("msb_off", "lin_on") + "table bin0_on", 1))
    with pytest.raises(ValueError, match="bin0_on"):
        model_tables.read(ideal)


def test_uneven_axis_refused(tmp_path):
    volts = np.array([0.55, 0.56, 0.58, 0.59])
    with pytest.raises(ValueError, match="evenly"):
        model_tables.uniform(volts, "output voltage")
