# ------------------------------------------------------------------------------
# test_margins.py  nominal header and offsets of the margins bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import margins                                       # noqa: E402
from meas import cellchar                            # noqa: E402

HEADER = """* ss_cold sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=3
.temp 85
"""


def test_nominal_header_drops_only_the_mismatch_sections():
    text = margins.nominal_header(HEADER)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert "_mismatch" not in text
    assert ".option seed=3\n.temp 85\n" in text


def test_header_without_mismatch_is_unchanged():
    plain = margins.nominal_header(HEADER)
    assert margins.nominal_header(plain) == plain


def point(shift=0.0, least=0.03):
    values = {name: 0.1 for name, _ in cellchar.margin_lets(cellchar.BIAS_BLOCKS[:1])}
    for name in ("v_vbc_a", "v_vswh_a", "v_vlh_a", "v_vbl_a", "r_vswh_a", "r_vlh_a"):
        values[name] += shift
    values["m_msb_cascode"] = least
    values["m_bin_switch"] = 0.012
    return values


def test_offsets_against_nominal_and_least_margins():
    found = dict(margins.figures(point(0.002, 0.0151), point()))
    for level, _ in margins.OFFSETS:
        assert found[f"{level}_offset_mv"] == pytest.approx(2.0)
    for level, _, _ in margins.OWN_OFFSETS:
        assert found[f"{level}_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["margin_msb_min_mv"] == pytest.approx(15.1)
    assert found["margin_bin_min_mv"] == pytest.approx(12.0)


def test_binary_margin_is_not_the_msb_figure():
    found = dict(margins.figures(point(least=0.05), point()))
    assert found["margin_msb_min_mv"] == pytest.approx(50.0)
    assert found["margin_bin_min_mv"] == pytest.approx(12.0)
