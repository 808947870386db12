#!/usr/bin/env python3
# =============================================================================
# ramp_post.py  settled-sample error of the coarse ramps
# =============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import linearity, waveform            # noqa: E402
from meas.codes import ramp_codes               # noqa: E402
from meas.ngspice import read_wrdata            # noqa: E402

COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.clk_latch)"]
RESET_CYCLES = 2
LATENCY = 3          # register, retiming register, then one period after the latch edge
SAMPLE_BEFORE = 50e-12


def main():
    kind = sys.argv[1]
    codes = ramp_codes(kind)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "ramp.txt", COLUMNS)
    t = data["time"]
    diff = data["v(outn)"] - data["v(outp)"]
    clock = data["v(xdut.clk_latch)"]
    vdd = float(os.environ.get("SIGNOFF_VDD", clock.max()))
    edges = waveform.crossings(t, clock, vdd / 2, "fall")
    first = RESET_CYCLES + LATENCY
    if edges.size < first + codes.size:
        raise ValueError(f"{edges.size} latch clock edges, need {first + codes.size}")
    samples = waveform.sample_at(t, diff, edges[first:first + codes.size] - SAMPLE_BEFORE)
    error = linearity.ramp_error_lsb(samples, codes)
    lsb = (samples[-1] - samples[0]) / (codes[-1] - codes[0])
    print(f"ramp_err_lsb = {error:.4f}")
    print(f"ramp_lsb_mv = {lsb * 1e3:.5f}")


if __name__ == "__main__":
    main()
