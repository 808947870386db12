# ------------------------------------------------------------------------------
# spectrum.py  Coherent tone choice and SFDR
# ------------------------------------------------------------------------------

import numpy as np

MIN_POINTS = 4096


def _check_length(n):
    if n < MIN_POINTS or n & (n - 1):
        raise ValueError(f"record length {n} must be a power of 2 and at least {MIN_POINTS}")


def coherent_cycles(n, fs, f_target):
    """Odd number of tone cycles in n samples nearest to f_target at sample rate fs."""
    _check_length(n)
    exact = n * f_target / fs
    cycles = 2 * int(np.floor(exact / 2)) + 1
    if not 0 < cycles < n // 2:
        raise ValueError(f"{cycles} cycles in {n} samples is not below fs/2")
    return cycles


def sfdr_dbc(x):
    """Tone power over the largest other component, DC to fs/2, rectangular window (dBc)."""
    x = np.asarray(x, dtype=float)
    _check_length(x.size)
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or inf")

    power = np.abs(np.fft.rfft(x)) ** 2

    # Bin 0 is the DC offset, not a spur
    power[0] = 0.0
    tone = int(np.argmax(power))
    if power[tone] == 0:
        raise ValueError("record has no tone")
    tone_power = power[tone]
    power[tone] = 0.0

    spur_power = np.max(power)
    if spur_power == 0:
        return float("inf")
    return float(10 * np.log10(tone_power / spur_power))
