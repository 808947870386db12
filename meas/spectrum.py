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


def _power(x):
    """Power spectrum of a checked record, DC to fs/2, with bin 0 (the offset) cleared."""
    x = np.asarray(x, dtype=float)
    _check_length(x.size)
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or inf")
    power = np.abs(np.fft.rfft(x)) ** 2
    power[0] = 0.0
    return power


def sfdr_dbc(x):
    """Tone power over the largest other component, DC to fs/2, rectangular window (dBc)."""
    return _sfdr_of(_power(x))


def _sfdr_of(power):
    tone = int(np.argmax(power))
    if power[tone] == 0:
        raise ValueError("record has no tone")
    tone_power = power[tone]
    power[tone] = 0.0

    spur_power = np.max(power)
    if spur_power == 0:
        return float("inf")
    return float(10 * np.log10(tone_power / spur_power))


# ------------------------------------------------------------------------------
# Coherent records
# ------------------------------------------------------------------------------

MAX_OFFSET  = 0.01     # bins
OFFSET_BINS = 40



def tone_codes(n, cycles, dbfs=-0.5, bits=10, start=0, count=None):
    """Codes of a coherent tone at dbfs, samples start .. start + count - 1 of its period n."""
    half = (2**bits - 1) / 2
    index = np.arange(start, start + (n if count is None else count))
    phase = 2 * np.pi * cycles * (index % n) / n
    return np.round(half + half * 10 ** (dbfs / 20) * np.sin(phase)).astype(int)


def tone_offset(x, cycles):
    """Estimated distance in bins of the tone from bin cycles, from its leakage.

    A tone off its bin by delta leaks into bin cycles + d so that X[cycles + d]
    times (d - delta) is one constant C, with X[cycles] = -C / delta. The mean
    of X times d over the bins around the tone estimates C, while harmonics
    that fold next to the tone (near fs/3) add with unrelated phases and
    mostly cancel.
    """
    spectrum = np.fft.rfft(np.asarray(x, dtype=float))
    distances = np.array([d for d in range(-OFFSET_BINS, OFFSET_BINS + 1)
                          if d and 0 < cycles + d < spectrum.size])
    if abs(spectrum[cycles]) == 0 or distances.size == 0:
        raise ValueError(f"record holds no tone at bin {cycles}")
    constant = np.mean(spectrum[cycles + distances] * distances)
    return float(abs(constant) / abs(spectrum[cycles]))


def sfdr_coherent(x, cycles):
    """SFDR of a record that must hold its tone exactly in bin cycles (dBc)."""
    power = _power(x)
    tone = int(np.argmax(power))
    if tone != cycles:
        raise ValueError(f"tone found in bin {tone}, expected {cycles}")
    offset = tone_offset(x, cycles)
    if abs(offset) > MAX_OFFSET:
        raise ValueError(f"tone is {offset:.3f} bins off its bin {cycles}: the record is not coherent")
    return _sfdr_of(power)


def worse_range(figures):
    """(figure, range) of the lowest SFDR among {range: dBc}."""
    if not figures:
        raise ValueError("no range to compare")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"range {name}: SFDR {value}")
    name = min(figures, key=lambda key: figures[key])
    return figures[name], name
