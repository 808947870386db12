#!/usr/bin/env python3
# =============================================================================
# powerup_post.py  settling times after power-up and mode switches
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import waveform                       # noqa: E402
from meas.ngspice import read_wrdata            # noqa: E402

RAILS = ["vbn", "vbl", "vbc", "vswh", "vswl", "vlh", "vll"]
COLUMNS = ["time", "i(VMP)", "i(VMN)"] + [f"v(xdut.{rail})" for rail in RAILS] + \
          ["v(iref)", "v(xdut.xbias.vbm)"]
RAIL_BAND = 0.01
CODES = 1023


def read_levels(path):
    """Name and value pairs that the deck echoed from its operating points."""
    levels = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if value.strip():
            levels[name.strip()] = float(value)
    return levels


def settle(t, v, start, stop, final, band):
    """Time (s) from start to the last exit of v from final +/- band before stop.

    A trace still outside the band at stop returns the whole window, so that a
    node which never settles reads over any limit shorter than the window."""
    time = waveform.last_exit(t, v, start, stop, final, band)
    return stop - start if time is None else time


def beyond(t, v, start, stop, level, direction, band):
    """Largest distance (A) of v past level in direction (+1 above, -1 below)
    after start, and the time (s) until it last lies more than band past it."""
    past = np.maximum(direction * (v - level), 0.0)
    window = (t > start) & (t < stop)
    return float(past[window].max()), settle(t, past, start, stop, 0.0, band)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels = read_levels(folder / "powerup_op.txt")
    data = read_wrdata(folder / "powerup.txt", COLUMNS)
    t = data["time"]
    total = data["i(VMP)"] + data["i(VMN)"]
    if not t[-1] >= levels["tstop"] * (1 - 1e-6):
        raise ValueError(f"transient stopped at {t[-1]:.4e} s, short of {levels['tstop']:.4e} s")

    # full scale of a range is the pin sum with the lin currents off, 1023 units
    lsb = {"a": levels["fs_a_off"] / CODES, "b": levels["fs_b_off"] / CODES}
    if not (lsb["a"] > 0 and lsb["b"] > 0):
        raise ValueError("no full-scale current at the operating points")
    print(f"fullscale_a_ma = {levels['fs_a_off'] * 1e3:.5f}")
    print(f"fullscale_b_ma = {levels['fs_b_off'] * 1e3:.5f}")
    print(f"lin_share_pct = {(levels['fs_a_on'] / levels['fs_a_off'] - 1) * 100:.3f}")

    # power-up, from the start of the ramp
    powerup = levels["to_b"]
    rails = {}
    for rail in RAILS:
        final = levels[rail]
        rails[rail] = settle(t, data[f"v(xdut.{rail})"], 0.0, powerup, final, RAIL_BAND * abs(final))
        print(f"{rail}_us = {rails[rail] * 1e6:.3f}")
    print(f"rails_us = {max(rails.values()) * 1e6:.3f}")
    print(f"fullscale_us = {settle(t, total, 0.0, powerup, levels['fs_a_on'], lsb['a']) * 1e6:.3f}")
    peak = total[t < powerup].max()
    print(f"fullscale_overshoot_pct = {(peak / levels['fs_a_on'] - 1) * 100:.2f}")

    # mode switches: name, time, end of its window, old and new level, range after
    switches = [("range_ab", levels["to_b"], levels["to_a"], "fs_a_on", "fs_b_on", "b"),
                ("range_ba", levels["to_a"], levels["lin_off"], "fs_b_on", "fs_a_on", "a"),
                ("lin_off", levels["lin_off"], levels["lin_on"], "fs_a_on", "fs_a_off", "a"),
                ("lin_on", levels["lin_on"], levels["tstop"], "fs_a_off", "fs_a_on", "a")]
    times = {}
    for name, start, stop, old, new, mode in switches:
        times[name] = settle(t, total, start, stop, levels[new], lsb[mode])
        print(f"{name}_us = {times[name] * 1e6:.3f}")

        # kick the wrong way past the old level, overshoot past the new one
        toward = np.sign(levels[new] - levels[old])
        kick = beyond(t, total, start, stop, levels[old], -toward, lsb[mode])
        overshoot = beyond(t, total, start, stop, levels[new], toward, lsb[mode])
        for label, (size, length) in (("kick", kick), ("overshoot", overshoot)):
            print(f"{name}_{label}_lsb = {size / lsb[mode]:.2f}")
            print(f"{name}_{label}_us = {length * 1e6:.3f}")
    print(f"range_us = {max(times['range_ab'], times['range_ba']) * 1e6:.3f}")
    print(f"lin_us = {max(times['lin_off'], times['lin_on']) * 1e6:.3f}")

    # end of each window against its operating point
    drift = 0.0
    for name, start, stop, old, new, mode in switches:
        end = np.interp(stop - 1e-9, t, total)
        drift = max(drift, abs(end - levels[new]) / lsb[mode])
    print(f"end_drift_lsb = {drift:.3f}")


if __name__ == "__main__":
    main()
