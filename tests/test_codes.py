# ------------------------------------------------------------------------------
# test_codes.py  Sweep order and ramp codes
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas.codes import driver_bits, in_code_order, ramp_codes, sweep_codes


def test_sweep_visits_every_code_once():
    assert sorted(sweep_codes()) == list(range(1024))


def test_sweep_flips_one_driver_a_step():
    flips = np.abs(np.diff(driver_bits(sweep_codes()), axis=0)).sum(axis=1)
    assert set(flips) == {1}


def test_sweep_known_steps():
    codes = sweep_codes()
    assert list(codes[:8]) == [0, 1, 3, 2, 6, 7, 5, 4]
    assert codes[31] == 16 and codes[32] == 48
    assert codes[1002] == 1023


def test_in_code_order_sorts_columns():
    steps = np.arange(64)
    values = sweep_codes(64) * 2.0
    codes, ordered = in_code_order(steps, values)
    assert list(codes) == list(range(64))
    assert np.allclose(ordered, 2.0 * np.arange(64))


def test_in_code_order_rejects_garbled_steps():
    with pytest.raises(ValueError):
        in_code_order(np.arange(63), np.zeros(63))
    with pytest.raises(ValueError):
        in_code_order(np.arange(64)[::-1], np.zeros(64))


def test_ramps_toggle_every_binary_bit():
    for kind, count in (("func", 32), ("typ", 128)):
        codes = ramp_codes(kind)
        assert codes.size == count and codes[0] == 0 and codes[-1] == 1023
        for bit in range(5):
            assert set((codes >> bit) & 1) == {0, 1}


def test_unknown_ramp():
    with pytest.raises(ValueError):
        ramp_codes("nokit")
