# ------------------------------------------------------------------------------
# test_cellchar.py  Cell decks and the stack margin reader
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from meas import cellchar, nodesolve

ROOT  = Path(__file__).resolve().parent.parent
VDD   = 1.2
NAMES = ("msb_source", "msb_cascode", "msb_switch", "msb_diversion", "msb_lin_source",
         "lin_switch", "lin_source", "bin_source", "bin_cascode", "bin_switch")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text()
                            for name in ("bias", "cell_msb", "cell_bin")))
    return path


def instance(deck, name):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    return line.split()[1:]


def devices(netlist, cell):
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return {line.split()[0].upper() for line in body.group(0).splitlines()[1:] if line[:1] in ("x", "X")}


# ------------------------------------------------------------------------------
# Gates and steering
# ------------------------------------------------------------------------------

def test_gate_rails_of_each_side(netlist):
    deck, currents = cellchar.iv_deck("header.spice", netlist, VDD)
    ports = cellchar.cell_ports(netlist)

    # On side: the swept output is OUTP; off side: the outputs swap, the gates stay
    for side, outputs in (("on", ("msb_on_lon_s", "msb_on_lon_h")), ("off", ("msb_off_lon_h", "msb_off_lon_s"))):
        nets = dict(zip(ports["cell_msb"], instance(deck, f"X_msb_{side}_lon")))
        assert (nets["OUTP"], nets["OUTN"]) == outputs
        assert (nets["SWP"], nets["SWN"], nets["LP"], nets["LN"]) == ("lon_vswh", "lon_vswl", "lon_vll", "lon_vlh")
    nets = dict(zip(ports["cell_bin"], instance(deck, "X_bin_on_loff")[:-1]))
    assert (nets["SWP"], nets["SWN"]) == ("loff_vswh", "loff_vswl")

    # Both linearization states, no other cell
    assert {(cell, side, lin) for cell, _, side, lin, _ in currents} == {
        (cell, side, lin) for cell in nodesolve.CELLS for side in nodesolve.SIDES for lin in nodesolve.LIN_STATES}


def test_bias_rails_from_its_ports(netlist):
    ports = cellchar.subckt_ports(netlist, "bias")
    for lin, range_a, fixed in (("on", True, ("lon_iref", "ra", "le_on")), ("off", False, ("loff_iref", "0", "0"))):
        lines, rails = cellchar.bias_block(netlist, lin, range_a)
        nets = dict(zip(ports, instance("\n".join(lines), f"XBIAS_{lin}")[:-1]))
        assert (nets["IREF"], nets["RANGE_A"], nets["LIN_EN"]) == fixed
        assert (nets["VDDA"], nets["VSS"]) == ("vdda", "0")
        assert nets["VSWH"] == rails["vswh"] == f"l{lin}_vswh"


def test_missing_bias_rail_fails(tmp_path, netlist):
    cut = tmp_path / "cut.spice"
    cut.write_text(re.sub(r"(\.subckt bias .*?) VSWH", r"\1", netlist.read_text(), count=1))
    with pytest.raises(ValueError, match="VSWH"):
        cellchar.iv_deck("header.spice", cut, VDD)


# ------------------------------------------------------------------------------
# Margin deck
# ------------------------------------------------------------------------------

def test_margin_deck_names_every_device(netlist):
    deck = cellchar.margin_deck("header.spice", netlist, VDD)
    ports = cellchar.cell_ports(netlist)

    # xmsb and xbin steer to OUTP, xlin to OUTN, OUTP at the lowest output
    assert f"VLOW   low    0  {VDD - nodesolve.LOW_DROP:.4f}" in deck
    msb = dict(zip(ports["cell_msb"], instance(deck, "Xmsb")))
    lin = dict(zip(ports["cell_msb"], instance(deck, "Xlin")))
    binary = dict(zip(ports["cell_bin"], instance(deck, "Xbin")))
    for nets in (msb, lin, binary):
        assert (nets["OUTP"], nets["OUTN"]) == ("low", "vdda")
    assert (msb["SWP"], msb["SWN"], msb["LP"], msb["LN"]) == ("a_vswh", "a_vswl", "a_vll", "a_vlh")
    assert (lin["SWP"], lin["SWN"], lin["LP"], lin["LN"]) == ("a_vswl", "a_vswh", "a_vlh", "a_vll")
    assert (binary["SWP"], binary["SWN"]) == ("a_vswh", "a_vswl")
    assert instance(deck, "Xbin")[-1] == "units=1"

    # Every device read, and each one is in its cell
    assert [name for name, _ in cellchar.margin_names()] == list(NAMES)
    for stem, (cell, _, parts) in cellchar.STACKS.items():
        for name, device in parts:
            path = f"x{stem}.{device.lower()}"
            assert (f"let m_{name} = @n.{path}.nsg13_lv_nmos[vds] - @n.{path}.nsg13_lv_nmos[vdss]"
                    in deck)
            assert device in devices(netlist, cell)
    written = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert written.split()[2:2 + len(NAMES)] == [f"m_{name}" for name in NAMES]
    assert set(cellchar.STACK_MARGINS) <= set(NAMES)

    # Three bias blocks, each read for both regulators and every level
    ports = cellchar.subckt_ports(netlist, "bias")
    for tag, lin, range_a in cellchar.BIAS_BLOCKS:
        nets = dict(zip(ports, instance(deck, f"XBIAS_{tag}")[:-1]))
        assert (nets["RANGE_A"], nets["LIN_EN"]) == ("ra" if range_a else "0", "le_on" if lin == "on" else "0")
        assert f"let r_vswh_{tag} = v(xbias_{tag}.csr) - v(xbias_{tag}.refn)" in deck
        assert f"let r_vlh_{tag} = v(xbias_{tag}.pr) - v(xbias_{tag}.refp)" in deck
        assert f"let v_vbc_{tag} = v({tag}_vbc)" in deck
    for loop, (_, _, parts) in cellchar.REGULATORS.items():
        for device, kind in parts:
            path = f"@n.xbias_a.{device.lower()}.nsg13_lv_{'pmos' if kind == 'p' else 'nmos'}"
            assert f"let a_{loop}_a_{device.lower()} = abs({path}[vds]) - abs({path}[vdss])" in deck
            assert device in devices(netlist, "bias")


# ------------------------------------------------------------------------------
# Margin reader
# ------------------------------------------------------------------------------

def fake_run(text):
    """Stand-in for ngspice.run that leaves text, or no file, as the deck's output."""
    def run(folder, name, deck, output, **_):
        (Path(folder) / f"{name}.sp").write_text(deck)
        path = Path(folder) / output
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
        return path
    return run


def wrdata(values, names=None):
    names = names or [name for name, _ in cellchar.margin_lets()]
    return " vdda " + " ".join(names) + "\n " + " ".join(values) + "\n"


def point_values(count):
    return [f"{0.05 + 0.001 * index:.6e}" for index in range(count)]


def test_margins_read_back(tmp_path, netlist, monkeypatch):
    names = [name for name, _ in cellchar.margin_lets()]
    monkeypatch.setattr(cellchar, "run", fake_run(wrdata(["1.2"] + point_values(len(names)))))
    point = cellchar.operating_point(tmp_path, "header.spice", netlist, VDD)
    assert list(point) == names
    margins = cellchar.stack_margins(point)
    assert list(margins) == list(NAMES)
    assert margins["msb_source"] == pytest.approx(0.05)
    assert margins["bin_switch"] == pytest.approx(0.059)
    assert point["r_vswh_a"] == pytest.approx(0.05 + 0.001 * names.index("r_vswh_a"))


COUNT = len(cellchar.margin_lets())


@pytest.mark.parametrize("text, message", [
    (None, "no such wrdata"),
    ("", "empty"),
    (wrdata(["1.2"] + ["5e-02"] * (COUNT - 1) + ["5x-02"]), "non-numeric"),
    (wrdata(["1.2"] + ["5e-02"] * (COUNT - 1)), "fields"),
    (wrdata(["1.2"] + ["5e-02"] * (COUNT - 1) + ["nan"]), "one operating point"),
    (wrdata(["1.2"] + ["5e-02"] * COUNT).replace("m_lin_switch", "m_lin_swtch"), "header"),
    (wrdata(["1.2"] + ["5e-02"] * COUNT).splitlines()[0] + "\n", "no data"),
])
def test_bad_margin_file_fails(tmp_path, netlist, monkeypatch, text, message):
    monkeypatch.setattr(cellchar, "run", fake_run(text))
    with pytest.raises(ValueError, match=message):
        cellchar.operating_point(tmp_path, "header.spice", netlist, VDD)
