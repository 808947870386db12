# ------------------------------------------------------------------------------
# test_model_bench.py  Netlist reading of the model benches
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from meas import model_run

CASES = Path(__file__).resolve().parent / "cases"


def test_farads():
    assert model_run.farads("100f") == pytest.approx(1e-13)
    assert model_run.farads("0.05p") == pytest.approx(5e-14)
    assert model_run.farads("2e-15") == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        model_run.farads("10x")


def test_output_bus_loads(tmp_path):
    # OUTN raised to the 150 fF of OUTP, its nodes in the other order
    text = (CASES / "array_loads.spice").read_text().replace("CWN  OUTN VSS 120f", "CWN  VSS OUTN 150f")
    netlist = tmp_path / "array.spice"
    netlist.write_text(text)
    assert model_run.wire_capacitance(netlist) == pytest.approx(150e-15)


def test_output_coupling_counts(tmp_path):
    # a coupling capacitor to a switch line adds to OUTP's load
    text = (CASES / "array_loads.spice").read_text().replace("CWN  OUTN VSS 120f", "CWN  OUTN VSS 170f")
    text = text.replace("CWS  SWP0 VSS 10f", "CWS  SWP0 VSS 10f\nCWC  OUTP SWP0 20f")
    netlist = tmp_path / "array.spice"
    netlist.write_text(text)
    assert model_run.wire_capacitance(netlist) == pytest.approx(170e-15)


def test_netlist_without_array(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt bias A B\nC1 A B 1p\n.ends bias\n")
    with pytest.raises(ValueError, match="no .subckt array"):
        model_run.wire_capacitance(netlist)


def test_unequal_output_bus_loads():
    with pytest.raises(ValueError, match="differ"):
        model_run.wire_capacitance(CASES / "array_loads.spice")
