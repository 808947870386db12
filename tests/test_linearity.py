# ------------------------------------------------------------------------------
# test_linearity.py  Endpoint INL, sweep checks and ramp error
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas.linearity import (check_sweep, differential_inl, endpoint_inl,
                            ramp_error_lsb, single_ended_inl)

CODES  = np.arange(1024)
VDD    = 1.2       # V
SWING  = 0.4       # V, single-ended full scale


def bow(peak):
    # Parabola in LSB, zero at both ends and peak at mid-code
    return 4 * peak * CODES * (1023 - CODES) / 1023**2


def outp_falling(peak):
    return VDD - SWING / 1023 * (CODES + bow(peak))


def outn_rising(peak):
    return VDD - SWING + SWING / 1023 * (CODES + bow(peak))


# ------------------------------------------------------------------------------
# Endpoint fit
# ------------------------------------------------------------------------------

def test_bow_rising_output():
    inl, dnl, lsb = endpoint_inl(outn_rising(0.75))
    assert lsb == pytest.approx(SWING / 1023)
    assert np.max(np.abs(inl)) == pytest.approx(0.75, abs=1e-3)
    assert inl[511] == pytest.approx(0.75, abs=1e-3)
    assert inl[0] == pytest.approx(0.0, abs=1e-9)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert dnl.size == 1023


def test_falling_output_reads_like_rising():
    rising = endpoint_inl(outn_rising(0.75))[0]
    falling, _, lsb = endpoint_inl(outp_falling(0.75))
    assert lsb < 0
    assert falling[511] == pytest.approx(0.75, abs=1e-3)
    np.testing.assert_allclose(falling, rising, atol=1e-9)


def test_dnl_of_one_wide_step():
    v = CODES.astype(float) * 1e-3
    v[600:] += 1e-3
    dnl = endpoint_inl(v)[1]
    lsb = (v[-1] - v[0]) / 1023
    assert dnl[599] == pytest.approx(2e-3 / lsb - 1)
    assert dnl[0] == pytest.approx(1e-3 / lsb - 1)


def test_single_ended_picks_worse_output():
    assert single_ended_inl(outp_falling(0.75), outn_rising(0.3)) == pytest.approx(0.75, abs=1e-3)
    assert single_ended_inl(outp_falling(0.3), outn_rising(0.75)) == pytest.approx(0.75, abs=1e-3)


def test_differential_inl():
    # Equal current bow on both sides stays in the difference
    assert differential_inl(outp_falling(0.75), outn_rising(0.75)) == pytest.approx(0.75, abs=1e-3)

    # Opposite bows cancel
    assert differential_inl(outp_falling(0.5), outn_rising(-0.5)) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Sweep checks
# ------------------------------------------------------------------------------

def test_good_sweep_passes():
    check_sweep(CODES, outp_falling(0.75), outn_rising(0.75))


def test_swapped_outputs():
    with pytest.raises(ValueError, match="swapped"):
        check_sweep(CODES, outn_rising(0.0), outp_falling(0.0))


def test_wrong_code_count():
    with pytest.raises(ValueError, match="expected 1024"):
        check_sweep(CODES[:1000], outp_falling(0.0)[:1000], outn_rising(0.0)[:1000])


def test_code_count_by_argument():
    check_sweep(CODES[:512], outp_falling(0.0)[:512], outn_rising(0.0)[:512], count=512)


def test_codes_out_of_order():
    codes = CODES.copy()
    codes[[10, 11]] = codes[[11, 10]]
    with pytest.raises(ValueError, match="in order"):
        check_sweep(codes, outp_falling(0.0), outn_rising(0.0))


def test_not_finite():
    outp = outp_falling(0.0)
    outp[300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        check_sweep(CODES, outp, outn_rising(0.0))


def test_flat_sweep():
    with pytest.raises(ValueError, match="flat"):
        check_sweep(CODES, np.full(1024, VDD), outn_rising(0.0))


def test_missing_code():
    outn = outn_rising(0.0)
    outn[700:] -= SWING / 1023
    with pytest.raises(ValueError, match="missing code"):
        check_sweep(CODES, outp_falling(0.0), outn)


# ------------------------------------------------------------------------------
# Ramp error
# ------------------------------------------------------------------------------

def test_ramp_error_with_uneven_codes():
    codes = np.round(1023 * np.arange(128) / 127).astype(int)
    lsb = -2 * SWING / 1023
    samples = 0.4 + lsb * codes
    samples[40] += 0.6 * lsb
    assert ramp_error_lsb(samples, codes) == pytest.approx(0.6, abs=1e-9)


def test_ramp_error_with_steps_of_33():
    codes = np.arange(0, 1024, 33)
    lsb = 2 * SWING / 1023
    samples = -0.4 + lsb * codes
    samples[7] -= 0.6 * lsb
    assert ramp_error_lsb(samples, codes) == pytest.approx(0.6, abs=1e-9)


def test_ramp_length_mismatch():
    with pytest.raises(ValueError):
        ramp_error_lsb(np.zeros(10), np.arange(11))
