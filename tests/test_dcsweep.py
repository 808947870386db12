# ------------------------------------------------------------------------------
# test_dcsweep.py  Whole-DAC DC sweep in pieces: decks, bounds and merge
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas import dcsweep
from meas.codes import sweep_codes
from meas.ngspice import read_wrdata


def write_piece(path, start, stop):
    steps = np.arange(start, stop + 1)
    lines = ["v-sweep v(outp) v(outn)"]
    lines += [f"{s:.6e} {1.2 - s * 1e-4:.6e} {0.8 + s * 1e-4:.6e}" for s in steps]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bounds_cover_the_sweep():
    assert dcsweep.bounds(4) == [(0, 255), (256, 511), (512, 767), (768, 1023)]


def test_bounds_reject_unequal_pieces():
    with pytest.raises(ValueError, match="equal pieces"):
        dcsweep.bounds(3)


def test_deck_off_alters_the_enable_before_the_sweep():
    text = dcsweep.deck("h.spice", "n.spice", 0, 255, "x.txt", lin_on=False)
    lines = text.splitlines()
    assert lines.index("alter VLE dc = 0") < lines.index("dc VCODE 0 255 1")
    assert "alter VLE dc = 0" not in dcsweep.deck("h.spice", "n.spice", 0, 255, "x.txt")


def test_deck_range_follows_the_setup_default():
    lines = dcsweep.deck("h.spice", "n.spice", 0, 255, "x.txt", range_sel="0").splitlines()
    assert lines.index(".param range_sel=0") > lines.index(".include benches/dc_setup.inc")


def test_merge_joins_pieces_in_order(tmp_path):
    pieces = [write_piece(tmp_path / f"p{k}.txt", a, b) for k, (a, b) in enumerate(dcsweep.bounds(4))]
    merged = dcsweep.merge(pieces, tmp_path / "all.txt")
    data = read_wrdata(merged, dcsweep.COLUMNS)
    np.testing.assert_array_equal(data["v-sweep"], np.arange(1024))
    np.testing.assert_allclose(data["v(outp)"][[0, -1]], [1.2, 1.2 - 1023e-4])


def test_merge_rejects_a_short_or_swapped_piece(tmp_path):
    first = write_piece(tmp_path / "a.txt", 0, 250)          # cut short before 255
    second = write_piece(tmp_path / "b.txt", 256, 511)
    with pytest.raises(ValueError, match="not 251"):
        dcsweep.merge([first, second], tmp_path / "all.txt")
    with pytest.raises(ValueError, match="not 0"):
        dcsweep.merge([second, first], tmp_path / "all.txt")


def test_read_puts_a_whole_sweep_in_code_order(tmp_path):
    codes = sweep_codes()
    lines = ["v-sweep v(outp) v(outn)"]
    lines += [f"{s:.6e} {1.2 - c * 4e-4:.9e} {0.8 + c * 4e-4:.9e}" for s, c in enumerate(codes)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    outp, outn = dcsweep.read(path)
    np.testing.assert_allclose(outp, 1.2 - np.arange(1024) * 4e-4)
    np.testing.assert_allclose(outn, 0.8 + np.arange(1024) * 4e-4)


def test_read_rejects_a_sweep_cut_short(tmp_path):
    path = write_piece(tmp_path / "short.txt", 0, 250)
    with pytest.raises(ValueError):
        dcsweep.read(path)
