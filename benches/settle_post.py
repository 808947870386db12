#!/usr/bin/env python3
# =============================================================================
# settle_post.py  settling time of the full-scale steps
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import waveform                       # noqa: E402
from meas.ngspice import read_wrdata            # noqa: E402

COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.clk_latch)", "v(xdut.vswl)",
           "v(xdut.xarray.xu0_cs)", "v(xdut.xarray.xu30_cs)"]
STEP_UP_NS = 5.3
STEP_DOWN_NS = 20.3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "settle.txt", COLUMNS)
    t = data["time"]
    diff = data["v(outn)"] - data["v(outp)"]
    clock = data["v(xdut.clk_latch)"]
    vdd = float(os.environ.get("SIGNOFF_VDD", clock.max()))
    edges = waveform.crossings(t, clock, vdd / 2, "fall")

    def edge_after(ns):
        later = edges[edges > ns * 1e-9]
        if not later.size:
            raise ValueError(f"no latch clock edge after {ns} ns")
        return later[0]

    up, down = edge_after(STEP_UP_NS), edge_after(STEP_DOWN_NS)
    high = waveform.sample_at(t, diff, [down - 1e-9])[0]
    low = waveform.sample_at(t, diff, [t[-1] - 0.5e-9])[0]
    lsb = (high - low) / 1023
    if lsb <= 0:
        raise ValueError("differential output did not rise with the code")
    times = {"rise": waveform.settle_time(t, diff, up, down, lsb),
             "fall": waveform.settle_time(t, diff, down, t[-1], lsb)}
    name, worst = waveform.worst(times)
    print(f"settle_rise_ns = {times['rise'] * 1e9:.4f}")
    print(f"settle_fall_ns = {times['fall'] * 1e9:.4f}")
    print(f"settle_ns = {worst * 1e9:.4f}")

    # rail and common-source node during the steps
    window = t > up - 1e-9
    vswl = data["v(xdut.vswl)"]
    droop = np.abs(vswl[window] - vswl[t < up].mean()).max()
    cs_min = min(data[c][window].min() for c in ("v(xdut.xarray.xu0_cs)", "v(xdut.xarray.xu30_cs)"))
    print(f"vswl_droop_mv = {droop * 1e3:.3f}")
    print(f"cs_min_v = {cs_min:.4f}")


if __name__ == "__main__":
    main()
