# ------------------------------------------------------------------------------
# linearity.py  Endpoint INL, DNL and ramp error
# ------------------------------------------------------------------------------

import numpy as np

CODES     = 1024
MIN_SWING = 1e-3    # V, full scale below this means the codes did not step


# ------------------------------------------------------------------------------
# Endpoint fit
# ------------------------------------------------------------------------------

def endpoint_inl(v):
    """INL and DNL of a code sweep in its own signed LSB, as (inl, dnl, lsb)."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise ValueError(f"endpoint fit needs a 1-D sweep of at least 2 codes, got shape {v.shape}")

    # A falling output gets a negative LSB, so its INL reads like a rising one
    lsb = (v[-1] - v[0]) / (v.size - 1)
    if lsb == 0:
        raise ValueError("endpoint fit of a flat sweep: first and last code give the same voltage")

    line = v[0] + lsb * np.arange(v.size)
    inl = (v - line) / lsb
    dnl = np.diff(v) / lsb - 1.0
    return inl, dnl, lsb


def single_ended_inl(outp, outn):
    """Largest absolute INL of OUTP and OUTN, each in its own LSB."""
    return max(float(np.max(np.abs(endpoint_inl(v)[0]))) for v in (outp, outn))


def differential_inl(outp, outn):
    """Largest absolute INL of V(OUTN) - V(OUTP) in the differential LSB."""
    diff = np.asarray(outn, dtype=float) - np.asarray(outp, dtype=float)
    return float(np.max(np.abs(endpoint_inl(diff)[0])))


# ------------------------------------------------------------------------------
# Sweep sanity
# ------------------------------------------------------------------------------

def check_sweep(codes, outp, outn, count=CODES):
    """Raise ValueError unless the DC sweep is complete, ordered and monotonic enough to fit."""
    codes = np.asarray(codes)
    outp = np.asarray(outp, dtype=float)
    outn = np.asarray(outn, dtype=float)

    # Shape and code order
    for name, values in (("codes", codes), ("V(OUTP)", outp), ("V(OUTN)", outn)):
        if values.shape != (count,):
            raise ValueError(f"sweep has {values.size} values of {name}, expected {count}")
    if not np.array_equal(codes, np.arange(count)):
        raise ValueError(f"sweep codes are not exactly 0..{count - 1} in order")

    for name, v in (("V(OUTP)", outp), ("V(OUTN)", outn)):
        if not np.all(np.isfinite(v)):
            raise ValueError(f"{name} holds NaN or inf at code {int(np.argmin(np.isfinite(v)))}")

    # Flat output before direction, so a dead output is not reported as swapped
    for name, v in (("V(OUTP)", outp), ("V(OUTN)", outn)):
        swing = v[-1] - v[0]
        if abs(swing) < MIN_SWING:
            raise ValueError(f"{name} is flat: full scale {swing * 1e3:.3f} mV, the codes did not step")

    if outp[-1] > outp[0] or outn[-1] < outn[0]:
        raise ValueError("outputs swapped: V(OUTP) must fall and V(OUTN) rise from code 0 to "
                         f"{count - 1}, got V(OUTP) {outp[0]:.4f} -> {outp[-1]:.4f} V and "
                         f"V(OUTN) {outn[0]:.4f} -> {outn[-1]:.4f} V")

    # Missing codes
    for name, v in (("V(OUTP)", outp), ("V(OUTN)", outn)):
        dnl = endpoint_inl(v)[1]
        bad = np.flatnonzero(dnl <= -1.0)
        if bad.size:
            step = int(bad[0]) + 1
            raise ValueError(f"{name} missing code: DNL {dnl[bad[0]]:.3f} LSB at code {step}, "
                             f"{bad.size} step(s) at or below -1 LSB")


# ------------------------------------------------------------------------------
# Ramp against the endpoint line
# ------------------------------------------------------------------------------

def ramp_error_lsb(samples, codes):
    """Largest absolute deviation of the ramp samples from the line through the end samples, in LSB."""
    samples = np.asarray(samples, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or samples.shape != codes.shape:
        raise ValueError(f"ramp has {samples.size} samples for {codes.size} codes")
    if samples.size < 2:
        raise ValueError("ramp needs at least 2 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("ramp samples hold NaN or inf")
    if codes[-1] == codes[0]:
        raise ValueError("ramp starts and ends on the same code")

    lsb = (samples[-1] - samples[0]) / (codes[-1] - codes[0])
    if lsb == 0:
        raise ValueError("ramp is flat: first and last samples are equal")

    expected = samples[0] + (codes - codes[0]) * lsb
    return float(np.max(np.abs((samples - expected) / lsb)))
