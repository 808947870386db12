# ------------------------------------------------------------------------------
# model_record.py  Output records of the model testbench
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from meas import spectrum

LATENCY   = 2       # periods from a code at D to its output period
FLUSH     = 3       # periods the testbench adds after the last code
WARMUP    = 16      # periods before a tone record starts
HOLD      = 4       # periods each code is held in the INL record
MIN_CORR  = 0.99
SETTLED   = 1e-3    # LSB between the last two periods of a held code


def read_record(path, codes):
    """(outp, outn) period averages of a testbench run of the given codes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: non-numeric field in {line.strip()!r}") from None
    expected = len(codes) + FLUSH
    if len(rows) != expected:
        raise ValueError(f"{path}: {len(rows)} periods, expected {expected} (truncated record?)")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the record")
    return data[:, 0], data[:, 1]


def differential(outp, outn, codes):
    """V(OUTN) - V(OUTP) of each code, checked to rise with the code."""
    codes = np.asarray(codes, dtype=float)
    diff = (np.asarray(outn) - np.asarray(outp))[LATENCY:LATENCY + codes.size]
    if diff.size != codes.size or np.ptp(codes) == 0:
        raise ValueError(f"record holds {diff.size} periods for {codes.size} codes, or the codes are flat")
    corr = float(np.corrcoef(diff, codes)[0, 1])
    if corr < -MIN_CORR:
        raise ValueError(f"outputs swapped: V(OUTN) - V(OUTP) falls with the code (correlation {corr:.4f})")
    if not corr >= MIN_CORR:
        raise ValueError(f"V(OUTN) - V(OUTP) does not follow the codes (correlation {corr:.4f})")
    return diff


def tone_sfdr(outp, outn, codes, n, cycles):
    """SFDR of the n periods after the warm-up of a tone record."""
    diff = differential(outp, outn, codes)
    return spectrum.sfdr_coherent(diff[WARMUP:WARMUP + n], cycles)


def inl_codes(count=1024):
    return np.repeat(np.arange(count), HOLD)


def held_sweep(outp, outn, count=1024):
    """(outp, outn) of each code in the last period that it was held, checked settled."""
    held = []
    for v in (np.asarray(outp), np.asarray(outn)):
        v = v[LATENCY:LATENCY + HOLD * count].reshape(count, HOLD)
        lsb = abs(v[-1, -1] - v[0, -1]) / (count - 1)
        if lsb == 0:
            raise ValueError("INL record is flat")
        moved = np.max(np.abs(v[:, -1] - v[:, -2])) / lsb
        if moved > SETTLED:
            raise ValueError(f"INL record not settled: {moved:.3g} LSB between the last two periods of a code")
        held.append(v[:, -1])
    return held[0], held[1]
