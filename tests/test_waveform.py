# ------------------------------------------------------------------------------
# test_waveform.py  Crossings, sampling and settling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas.waveform import crossings, sample_at, settle_time, worst

VDD   = 1.2       # V
STEP  = 0.8       # V, differential full scale
BAND  = STEP / 1023
EDGE  = 5e-9      # s, latch clock edge
DELAY = 0.1e-9    # s, edge to start of the output step
END   = 25e-9     # s, end of the hold window


def clock():
    # Uneven samples around a 100 ps rising edge at 1.0 ns and falling edge at 3.0 ns
    t = np.array([0.0, 0.9, 1.0, 1.03, 1.1, 2.0, 3.0, 3.02, 3.1, 4.0]) * 1e-9
    v = np.array([0.0, 0.0, 0.0, 0.36, VDD, VDD, VDD, 0.96, 0.0, 0.0])
    return t, v


def step(tau, rising):
    # Output at rest until EDGE + DELAY, then an exponential approach to the new value
    t = np.arange(0.0, 30e-9 + 0.5e-12, 1e-12)
    start, final = (-STEP / 2, STEP / 2) if rising else (STEP / 2, -STEP / 2)
    age = np.clip(t - EDGE - DELAY, 0.0, None)
    return t, final + (start - final) * np.exp(-age / tau)


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

def test_crossings_both_edges():
    t, v = clock()
    rise = crossings(t, v, VDD / 2, "rise")
    fall = crossings(t, v, VDD / 2, "fall")
    np.testing.assert_allclose(rise, [1.05e-9], rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, [3.05e-9], rtol=0, atol=1e-15)


def test_crossing_direction_is_kept():
    t, v = clock()
    assert crossings(t[5:], v[5:], VDD / 2, "rise").size == 0
    assert crossings(t[:5], v[:5], VDD / 2, "fall").size == 0
    with pytest.raises(ValueError):
        crossings(t, v, VDD / 2, "up")


def test_sample_at():
    t, v = clock()
    np.testing.assert_allclose(sample_at(t, v, [1.05e-9, 3.05e-9]), [VDD / 2, VDD / 2])
    with pytest.raises(ValueError, match="outside"):
        sample_at(t, v, [4.5e-9])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tau, rising", [(0.2e-9, True), (0.25e-9, False)])
def test_settle_exponential(tau, rising):
    t, v = step(tau, rising)
    expected = DELAY + tau * np.log(STEP / BAND)
    assert settle_time(t, v, EDGE, END, BAND) == pytest.approx(expected, abs=1e-12)


def test_settle_short_hold():
    t, v = step(0.2e-9, True)
    with pytest.raises(ValueError, match="shorter than 10 ns"):
        settle_time(t, v, EDGE, EDGE + 9e-9, BAND)


def test_settle_ringing_to_the_end():
    # Undamped 1 GHz ringing of 2 LSB leaves the band last 1/12 ns before the window ends
    t, v = step(0.2e-9, True)
    v = v + 2 * BAND * np.sin(2 * np.pi * 1e9 * t)
    expected = END - EDGE - 1e-9 / 12
    assert settle_time(t, v, EDGE, END, BAND) == pytest.approx(expected, abs=2e-12)


def test_settle_never_settles():
    t, v = step(0.2e-9, True)
    v = v + 2 * BAND * np.cos(2 * np.pi * 1e9 * (t - END))
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, v, EDGE, END, BAND)


def test_worst_both_orders():
    assert worst({"rise": 1.2e-9, "fall": 1.5e-9}) == ("fall", 1.5e-9)
    assert worst({"rise": 1.5e-9, "fall": 1.2e-9}) == ("rise", 1.5e-9)
    with pytest.raises(ValueError):
        worst({"rise": float("nan"), "fall": 1.2e-9})
