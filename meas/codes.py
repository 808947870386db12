# ------------------------------------------------------------------------------
# codes.py  Code order of the DC sweeps
# ------------------------------------------------------------------------------

import numpy as np

MSB_CELLS   = 31                  # thermometer cells
BINARY_BITS = 5
SEGMENT     = 2 ** BINARY_BITS    # codes of one thermometer step


def sweep_codes(steps=1024):
    """Code applied at each step of the DC sweep.

    Inside each MSB segment the binary part runs in Gray order, reflected in
    odd segments, so consecutive steps differ in exactly one driver input.
    """
    if steps % SEGMENT:
        raise ValueError(f"{steps} steps is not a whole number of {SEGMENT}-code segments")
    step = np.arange(steps)
    segment = step // SEGMENT
    position = step % SEGMENT
    position = np.where(segment % 2 == 1, SEGMENT - 1 - position, position)
    return segment * SEGMENT + (position ^ (position >> 1))


def driver_bits(codes, cells=MSB_CELLS, binary_bits=BINARY_BITS):
    """Thermometer and binary driver inputs of each code, one row a code."""
    codes = np.asarray(codes)
    thermometer = (codes[:, None] // SEGMENT) > np.arange(cells)[None, :]
    binary = (codes[:, None] >> np.arange(binary_bits)[None, :]) & 1
    return np.hstack([thermometer.astype(int), binary])


def in_code_order(steps, *columns):
    """Put columns recorded in sweep order into code order."""
    steps = np.asarray(steps)
    if steps.size % SEGMENT or not np.allclose(steps, np.arange(steps.size)):
        raise ValueError("sweep steps must run 0, 1, 2, ... in whole segments")
    codes = sweep_codes(steps.size)
    order = np.argsort(codes)
    return (codes[order],) + tuple(np.asarray(column)[order] for column in columns)


def ramp_codes(kind):
    """Codes of the coarse ramps: every binary bit toggles on the way up."""
    if kind == "func":
        return np.arange(32) * 33
    if kind == "typ":
        return np.round(1023 * np.arange(128) / 127).astype(int)
    raise ValueError(f"no ramp named {kind!r}")
