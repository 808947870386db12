# ------------------------------------------------------------------------------
# test_bias_loop.py  loop cut and loop figures of the bias_loop bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bias_loop                                     # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


# ------------------------------------------------------------------------------
# Cut
# ------------------------------------------------------------------------------

def test_cut_moves_only_the_level_shift_source():
    text = bias_loop.broken_bias(CASES / "bias_small.spice")
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_broken_master IREF VBN VDDA VSS loop_a vbm"
    assert lines[-1] == ".ends bias_broken_master"
    assert "XMD IREF IREF loop_a VSS sg13_lv_nmos w=5u l=0.3u" in lines
    assert "XM0  nm vbm VSS VSS sg13_lv_nmos w=10u l=4u" in lines
    assert not any(line.startswith("XMD  A") for line in lines)


def test_cut_without_level_shift_fails(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias IREF VSS\nXM0 IREF IREF VSS VSS nmos\n.ends bias\n")
    with pytest.raises(ValueError, match="XMD"):
        bias_loop.broken_bias(netlist)


def test_regulator_cut_moves_only_the_amplifier_input(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias VSWH VDDA VSS\n"
                       "XRK csr vbc nsr VSS sg13_lv_nmos w=5u l=0.3u m=4\n"
                       "XRQ1 VDDA VSWH csr VSS sg13_lv_nmos w=1u l=0.13u\n"
                       "XA1 da csr tsw tsw sg13_lv_pmos w=20u l=0.5u\n"
                       ".ends bias\n")
    lines = bias_loop.broken_bias(netlist, "vswh").splitlines()
    assert lines[0] == ".subckt bias_broken_vswh VSWH VDDA VSS csr loop_a"
    assert "XA1 da loop_a tsw tsw sg13_lv_pmos w=20u l=0.5u" in lines
    assert "XRQ1 VDDA VSWH csr VSS sg13_lv_nmos w=1u l=0.13u" in lines
    assert "XRK csr vbc nsr VSS sg13_lv_nmos w=5u l=0.3u m=4" in lines


def test_cut_of_a_port_fails(tmp_path):
    netlist = tmp_path / "bias.spice"
    netlist.write_text(".subckt bias csr VDDA VSS\nXA1 da csr tsw tsw pmos\n.ends bias\n")
    with pytest.raises(ValueError, match="port"):
        bias_loop.broken_bias(netlist, "vswh")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_saturated_regulator_reads_as_no_loop():
    frequency = np.logspace(3, 9, 121)
    gain = two_pole(frequency, 0.5, 1e5, 1e7)
    assert bias_loop.regulator_figures(frequency, gain) is None


def test_regulator_in_regulation_gets_its_margin():
    frequency = np.logspace(3, 9, 121)
    gain = two_pole(frequency, 1000.0, 1e4, 1e8)
    assert bias_loop.regulator_figures(frequency, gain) == bias_loop.figures(frequency, gain)


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 1401)
    gain = two_pole(frequency, 100.0, 1e5, 1e7)
    margin, unity, peaking = bias_loop.figures(frequency, gain)

    # unity gain and margin from the closed form
    exact_unity = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    exact_margin = 180 + np.degrees(np.angle(two_pole(unity, 100.0, 1e5, 1e7)))
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert 50 < margin < 60
    assert peaking > 0


def test_middlebrook_combination_of_an_ideal_cut():
    # Unilateral loop, infinite impedance on one side: Tv = T and Ti tends to
    # infinity, so the combination returns T.
    frequency = np.logspace(3, 9, 7)
    gain = two_pole(frequency, 20.0, 1e6, 1e8)
    data = {"re_tv": gain.real, "im_tv": gain.imag,
            "re_ti": np.full(7, 1e9), "im_ti": np.zeros(7)}
    np.testing.assert_allclose(bias_loop.loop_gain(data), gain, rtol=1e-6)


def test_loop_without_gain_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ValueError, match="below one"):
        bias_loop.figures(frequency, two_pole(frequency, 0.5, 1e6, 1e8))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 5, 21)
    with pytest.raises(ValueError, match="stays over one"):
        bias_loop.figures(frequency, two_pole(frequency, 100.0, 1e7, 1e8))
