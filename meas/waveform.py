# ------------------------------------------------------------------------------
# waveform.py  Crossings, sampling and settling of transient records
# ------------------------------------------------------------------------------

import numpy as np

MIN_HOLD   = 10e-9    # s, shortest hold window after the edge
FINAL_SPAN = 1e-9     # s, averaged at the end of the hold window
TIME_SLACK = 1e-15    # s, rounding allowance on window lengths


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"record needs matching 1-D time and value arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("record time is not increasing")
    return t, v


def _window(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Times where v crosses level in direction "rise" or "fall", linearly interpolated."""
    t, v = _record(t, v)
    before, after = v[:-1], v[1:]
    if direction == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    elif direction == "fall":
        hits = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f'crossing direction must be "rise" or "fall", got {direction!r}')

    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def sample_at(t, v, times):
    """Values of v at the given times, linearly interpolated, all inside the record."""
    t, v = _record(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"sample times {times.min():.4e} to {times.max():.4e} s lie outside "
                         f"the record {t[0]:.4e} to {t[-1]:.4e} s")
    return np.interp(times, t, v)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(t, v, t_edge, t_end, band):
    """Time (s) from t_edge to the last exit of v from final value +/- band; final is the mean of
    the last 1 ns before t_end."""
    t, v = _record(t, v)
    if t_edge < t[0] or t_end > t[-1]:
        raise ValueError(f"settling window {t_edge:.4e} to {t_end:.4e} s lies outside "
                         f"the record {t[0]:.4e} to {t[-1]:.4e} s")
    if t_end - t_edge < MIN_HOLD - TIME_SLACK:
        raise ValueError(f"hold window {(t_end - t_edge) * 1e9:.3f} ns is shorter than "
                         f"{MIN_HOLD * 1e9:.0f} ns")
    if not band > 0:
        raise ValueError(f"settling band must be positive, got {band}")

    # Time-weighted mean, because the simulator's time step is uneven
    tail_t, tail_v = _window(t, v, t_end - FINAL_SPAN, t_end)
    final = np.trapezoid(tail_v, tail_t) / FINAL_SPAN

    time = last_exit(t, v, t_edge, t_end, final, band)
    if time is None:
        raise ValueError(f"output not settled within {band:.4e} of {final:.6f} by the end "
                         "of the hold window")
    return time


def last_exit(t, v, start, stop, final, band):
    """Time (s) from start to the last exit of v from final +/- band before stop, or None
    while v is still outside the band at stop."""
    times, values = _window(t, v, start, stop)
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == times.size - 1:
        return None

    edge = final + np.sign(error[last]) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def worst(values_by_name):
    """(name, value) of the largest value, such as the worse of the two step directions."""
    if not values_by_name:
        raise ValueError("no values to compare")
    for name, value in values_by_name.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    name = max(values_by_name, key=values_by_name.get)
    return name, values_by_name[name]
