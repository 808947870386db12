# ------------------------------------------------------------------------------
# test_spectrum.py  Coherent tone choice and SFDR
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas.spectrum import coherent_cycles, sfdr_coherent, sfdr_dbc, tone_codes, tone_offset, worse_range

N     = 4096
FS    = 400e6
INDEX = np.arange(N)


def tone(cycles, dbc=0.0, full_scale=1.0):
    amplitude = full_scale * 10 ** (-0.5 / 20) * 10 ** (dbc / 20)
    return amplitude * np.sin(2 * np.pi * cycles * INDEX / N + 0.3)


# ------------------------------------------------------------------------------
# Tone choice
# ------------------------------------------------------------------------------

def test_coherent_cycles_targets():
    assert coherent_cycles(N, FS, FS / 17) == 241
    assert coherent_cycles(N, FS, FS / 3) == 1365
    assert coherent_cycles(8192, FS, FS / 17) == 481


def test_coherent_cycles_nearest_odd():
    assert coherent_cycles(N, FS, 242.2 * FS / N) == 243
    assert coherent_cycles(N, FS, 241.9 * FS / N) == 241
    assert coherent_cycles(N, FS, 240.6 * FS / N) == 241
    assert coherent_cycles(N, FS, 240.4 * FS / N) == 241


def test_coherent_cycles_length():
    with pytest.raises(ValueError):
        coherent_cycles(2048, FS, FS / 17)
    with pytest.raises(ValueError):
        coherent_cycles(5000, FS, FS / 17)


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

def test_third_harmonic():
    x = tone(241) + tone(3 * 241, -70.0)
    assert sfdr_dbc(x) == pytest.approx(70.0, abs=0.01)


def test_dc_offset_is_not_a_spur():
    x = 0.5 + tone(241) + tone(3 * 241, -70.0)
    assert sfdr_dbc(x) == pytest.approx(70.0, abs=0.01)


def test_larger_spur_away_from_harmonics():
    x = tone(241) + tone(3 * 241, -70.0) + tone(1000, -64.0)
    assert sfdr_dbc(x) == pytest.approx(64.0, abs=0.01)


def test_two_spurs_both_orders():
    first = tone(1365) + tone(500, -68.0) + tone(1500, -72.0)
    second = tone(1365) + tone(500, -72.0) + tone(1500, -68.0)
    assert sfdr_dbc(first) == pytest.approx(68.0, abs=0.01)
    assert sfdr_dbc(second) == pytest.approx(68.0, abs=0.01)


def test_record_length():
    with pytest.raises(ValueError):
        sfdr_dbc(tone(241)[:4000])


# ------------------------------------------------------------------------------
# Coherent records
# ------------------------------------------------------------------------------

def test_known_spur_within_half_db():
    x = tone(241) + tone(1000, -70.0)
    assert sfdr_coherent(x, 241) == pytest.approx(70.0, abs=0.5)
    x = tone(241) + tone(1000, -64.0)
    assert sfdr_coherent(x, 241) == pytest.approx(64.0, abs=0.5)


def test_spur_folded_next_to_fs3_tone():
    x = tone(1365) + tone(1366, -62.0) + tone(1364, -66.0)
    assert tone_offset(x, 1365) < 0.01
    assert sfdr_coherent(x, 1365) == pytest.approx(62.0, abs=0.5)


@pytest.mark.parametrize("cycles", [241.5, 241.1, 240.97])
def test_tone_off_its_bin(cycles):
    with pytest.raises(ValueError, match="off its bin"):
        sfdr_coherent(tone(cycles), 241)


def test_tone_in_another_bin():
    with pytest.raises(ValueError, match="expected 241"):
        sfdr_coherent(tone(243), 241)


def test_coherent_record_garbled():
    x = tone(241)
    x[100] = np.nan
    with pytest.raises(ValueError):
        sfdr_coherent(x, 241)
    with pytest.raises(ValueError):
        sfdr_coherent(x[:4000], 241)


def test_tone_codes():
    codes = tone_codes(N, 241)
    assert codes.min() >= 0 and codes.max() <= 1023
    amplitude = (codes.max() - codes.min()) / 2
    assert amplitude == pytest.approx(511.5 * 10 ** (-0.5 / 20), abs=1.0)
    assert np.array_equal(tone_codes(N, 241, start=16, count=N), np.roll(codes, -16))
    assert sfdr_coherent(codes.astype(float), 241) > 75


# ------------------------------------------------------------------------------
# Worse range
# ------------------------------------------------------------------------------

def test_worse_range_both_orders():
    assert worse_range({"A": 64.0, "B": 70.0}) == (64.0, "A")
    assert worse_range({"A": 70.0, "B": 64.0}) == (64.0, "B")


def test_worse_range_bad_input():
    with pytest.raises(ValueError):
        worse_range({})
    with pytest.raises(ValueError):
        worse_range({"A": 70.0, "B": float("nan")})
