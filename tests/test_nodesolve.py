# ------------------------------------------------------------------------------
# test_nodesolve.py  Cell tables and node solve of the array
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from meas import nodesolve

CASES  = Path(__file__).resolve().parent / "cases"
TABLES = CASES / "cell_tables"
CODES  = np.arange(1024)


def generator():
    spec = importlib.util.spec_from_file_location("make_cell_tables", CASES / "make_cell_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CELLS = generator()


def hand_solve(coefficients, lin_on=True):
    """V(OUTP) and V(OUTN) of straight-line cells from the 2 x 2 node equations of each code.

    Every MSB cell puts one lin current on each output: diverted behind its
    switch on the side it steers to, through its lin switch on the other.
    """
    r, vdd, mid = nodesolve.LOAD_OHM, CELLS.VDD, CELLS.MID
    unit, off = coefficients["unit"], coefficients["off"]
    lin_i0, lin_g = coefficients["lin"] if lin_on else (0.0, 0.0)
    extra = CELLS.LIN_A if lin_on else 0.0
    msb = CODES >> 5
    units = CODES & 31

    # Current at one output as a + b * (own - vdd) + c * (other - vdd)
    def terms(msb_on, units_on, lin_cells):
        units_off = 1023 - 32 * msb_on - units_on
        a = ((32 * msb_on + units_on) * unit[0] + units_off * off[0] + msb_on * extra
             + lin_cells * (lin_i0 + lin_g * (vdd - mid)))
        b = (32 * msb_on + units_on) * unit[1] + units_off * off[1] + lin_cells * lin_g
        c = (32 * msb_on + units_on) * unit[2] + units_off * off[2]
        return a, b, c

    ap, bp, cp = terms(msb, units, 31 - msb)
    an, bn, cn = terms(31 - msb, 31 - units, msb)
    matrix = np.stack([np.stack([bp + 1 / r, cp], -1), np.stack([cn, bn + 1 / r], -1)], -2)
    drops = np.linalg.solve(matrix, np.stack([-ap, -an], -1)[..., None])[..., 0]
    return vdd + drops[:, 0], vdd + drops[:, 1]


def endpoint_peak(v):
    lsb = (v[-1] - v[0]) / 1023
    inl = (v - (v[0] + lsb * CODES)) / lsb
    return inl[np.argmax(np.abs(inl))]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_cells_give_zero_inl():
    prediction = nodesolve.predict(nodesolve.read_tables(TABLES / "ideal"))
    assert prediction["inl_on"] < 1e-6
    assert prediction["inl_off"] < 1e-6


@pytest.mark.parametrize("name, sign", [("slope", 1), ("slope_negative", -1)])
def test_known_slope_gives_known_bow(name, sign):
    # d = (alpha + a c) / (1 + b c) below the supply, b = R g per unit; the chord's
    # slope is met at c = (q - 1) / b with q = sqrt(1 + 1023 b), and there the INL
    # is (q - 1)^2 / b in LSB
    b = nodesolve.LOAD_OHM * CELLS.SETS[name]["unit"][1]
    q = math.sqrt(1 + 1023 * b)
    expected = abs((q - 1) ** 2 / b)
    assert expected == pytest.approx(0.41, abs=0.01)

    tables = nodesolve.read_tables(TABLES / name)
    prediction = nodesolve.predict(tables)
    assert prediction["inl_on"] == pytest.approx(expected, rel=0.01)
    assert prediction["inl_off"] == pytest.approx(expected, rel=0.01)

    # In its own LSB the falling OUTP bows with the conductance's sign, the rising OUTN against it
    outp, outn = nodesolve.solve_codes(tables, "on")
    assert np.sign(endpoint_peak(outp)) == sign
    assert np.sign(endpoint_peak(outn)) == -sign


def test_solve_matches_hand_solve_with_coupling():
    tables = nodesolve.read_tables(TABLES / "coupled")
    for lin in ("on", "off"):
        outp, outn = nodesolve.solve_codes(tables, lin)
        hand_p, hand_n = hand_solve(CELLS.SETS["coupled"], lin_on=lin == "on")
        np.testing.assert_allclose(outp, hand_p, atol=1e-9)
        np.testing.assert_allclose(outn, hand_n, atol=1e-9)

    # Leaving out the other output's pull would move the outputs by far more than that
    plain = dict(CELLS.SETS["coupled"], off=(0.0, 0.0, 0.0))
    assert np.max(np.abs(hand_solve(plain)[0] - hand_p)) > 1e-6


@pytest.mark.parametrize("name", ["lin_half", "lin_matched", "lin_over"])
def test_lin_units_against_hand_solve(name):
    tables = nodesolve.read_tables(TABLES / name)
    for lin in ("on", "off"):
        outp, outn = nodesolve.solve_codes(tables, lin)
        hand_p, hand_n = hand_solve(CELLS.SETS[name], lin_on=lin == "on")
        np.testing.assert_allclose(outp, hand_p, atol=1e-9)
        np.testing.assert_allclose(outn, hand_n, atol=1e-9)


def test_lin_unit_that_matches_the_msb_stack_nulls_the_bow():
    # In lin_matched a lin unit has the MSB stack's 1 uS. What is left is the binary
    # units' bow and an MSB step 0.2 uA light, because the lin current is held at
    # the middle output and the MSB current at the supply: 0.024 LSB of sawtooth
    matched = nodesolve.predict(nodesolve.read_tables(TABLES / "lin_matched"))
    assert matched["inl_off"] == pytest.approx(0.41, abs=0.01)
    assert matched["inl_on"] < 0.03
    assert matched["ratio"] > 13
    for name in ("lin_half", "lin_over"):
        prediction = nodesolve.predict(nodesolve.read_tables(TABLES / name))
        assert prediction["inl_off"] == pytest.approx(0.41, abs=0.01)
        assert prediction["inl_on"] > 0.1


def test_off_side_carries_the_lin_unit():
    # The off side's change with LIN_EN is the lin unit, the on side's the diverted current
    tables = nodesolve.read_tables(TABLES / "lin_half")
    mid = CELLS.MID
    joined = {lin: tables["cell_msb", "off", lin] for lin in ("on", "off")}
    diverted = {lin: tables["cell_msb", "on", lin] for lin in ("on", "off")}
    g_lin = joined["on"].conductance(1.0, mid) - joined["off"].conductance(1.0, mid)
    assert g_lin == pytest.approx(0.5e-6, rel=1e-9)
    assert diverted["on"].conductance(1.0, mid) == pytest.approx(diverted["off"].conductance(1.0, mid))
    i_lin = joined["on"].current(mid, mid) - joined["off"].current(mid, mid)
    i_extra = diverted["on"].current(mid, mid) - diverted["off"].current(mid, mid)
    assert i_lin == pytest.approx(CELLS.LIN_A, rel=1e-9)
    assert i_extra == pytest.approx(CELLS.LIN_A, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "truncated"),
    ("non_monotonic.txt", "does not rise"),
    ("garbled.txt", "non-numeric"),
    ("ragged.txt", "does not repeat"),
])
def test_broken_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        nodesolve.read_table(TABLES / "broken" / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such cell table"):
        nodesolve.read_tables(tmp_path)


def test_query_outside_table_fails():
    table = nodesolve.read_tables(TABLES / "slope")["cell_msb", "on", "on"]
    with pytest.raises(ValueError, match="outside"):
        table.current(table.volts[0] - 1e-3, 1.0)
    with pytest.raises(ValueError, match="outside"):
        table.current(table.volts[-1] + 1e-3, 1.0)
    with pytest.raises(ValueError, match="outside"):
        table.current(1.0, table.others[-1] + 1e-3)
    with pytest.raises(ValueError, match="outside"):
        table.current(np.nan, 1.0)


def test_solve_below_table_range_fails():
    # Cut every table at 0.9 V, above the lowest output of 0.8 V
    tables = nodesolve.read_tables(TABLES / "slope")
    for key, table in tables.items():
        keep = table.volts >= 0.9
        tables[key] = nodesolve.Table(table.volts[keep], table.others, table.amps[:, keep],
                                      table.header, table.name)
    with pytest.raises(ValueError, match="below the tables' lowest voltage"):
        nodesolve.predict(tables)


def test_tables_of_two_supplies_fail(tmp_path):
    for path in (TABLES / "ideal").iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    moved = tmp_path / nodesolve.table_name("cell_bin", "off", "off")
    moved.write_text(moved.read_text().replace("# vdd = 1.2", "# vdd = 1.08"))
    with pytest.raises(ValueError, match="disagree on vdd"):
        nodesolve.read_tables(tmp_path)


def test_table_under_wrong_name_fails(tmp_path):
    for path in (TABLES / "ideal").iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    on = tmp_path / nodesolve.table_name("cell_msb", "on", "on")
    off = tmp_path / nodesolve.table_name("cell_msb", "off", "on")
    on.write_text(off.read_text())
    with pytest.raises(ValueError, match="header names"):
        nodesolve.read_tables(tmp_path)


def test_command_line(capsys):
    assert nodesolve.main([str(TABLES / "lin_matched")]) == 0
    rows = capsys.readouterr().out.splitlines()[1:]
    figures = {row.split("=")[0].strip(): float(row.split("=")[1]) for row in rows}
    assert set(figures) == {"inl_on_lsb", "inl_off_lsb", "ratio"}
    assert figures["inl_on_lsb"] < 0.03
    assert figures["inl_off_lsb"] == pytest.approx(0.41, abs=0.01)
    assert nodesolve.main([str(TABLES / "broken")]) == 1
