#!/usr/bin/env python3
# =============================================================================
# mode_tone_post.py  tone amplitude recovery after the range change
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from meas import waveform                       # noqa: E402
from meas.ngspice import read_wrdata            # noqa: E402
from gen_mode_tone import (BLOCK, BLOCKS_BEFORE, LATENCY, RESET_CYCLES, TONE_CYCLES,   # noqa: E402
                           switch_ns, tone_codes)

COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.clk_latch)", "v(xdut.vbn)", "v(xdut.xbias.vbm)"]
SAMPLE_BEFORE = 50e-12
LOAD          = 50.0
CODES         = 1023
FIT_FROM      = 0.5e-6     # s after the change, before which the bias loop still moves
PROGRESS_AT   = 1e-6
TAU_GRID      = np.logspace(-8, -4, 4001)


def full_scales(log):
    """Range A and B full scales (A), each the mean of both outputs, from a
    run log of the fullscale bench at the same corner."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().startswith("range_"):
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    names = [f"range_{mode}_{pin}_ma" for mode in "ab" for pin in ("outp", "outn")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return {mode: (figures[f"range_{mode}_outp_ma"] + figures[f"range_{mode}_outn_ma"]) / 2e3
            for mode in "ab"}


def block_amplitudes(values):
    """Amplitude and offset of the tone in each block, by a sine fit at its known frequency."""
    phase = 2 * np.pi * TONE_CYCLES * np.arange(BLOCK) / BLOCK
    basis = np.vstack([np.sin(phase), np.cos(phase), np.ones(BLOCK)]).T
    blocks = np.asarray(values).reshape(-1, BLOCK)
    coef = np.linalg.lstsq(basis, blocks.T, rcond=None)[0]
    return np.hypot(coef[0], coef[1]), coef[2]


def fit_tail(times, amplitude, final):
    """Time constant and start of A(t) = final + start*exp(-t/tau), final held."""
    best = None
    for tau in TAU_GRID:
        decay = np.exp(-times / tau)
        start = np.dot(decay, amplitude - final) / np.dot(decay, decay)
        residual = np.sum((final + start * decay - amplitude) ** 2)
        if best is None or residual < best[0]:
            best = (residual, tau, start)
    residual, tau, start = best
    if tau in (TAU_GRID[0], TAU_GRID[-1]):
        raise ValueError(f"tail fit ran to the edge of its grid (tau {tau:.3e} s)")
    return tau, start, np.sqrt(residual / times.size)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: mode_tone_post.py FULLSCALE_RUN_LOG")
    scale = full_scales(sys.argv[1])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "mode_tone.txt", COLUMNS)
    t = data["time"]
    clock = data["v(xdut.clk_latch)"]
    vdd = float(os.environ.get("SIGNOFF_VDD", clock.max()))
    codes = np.array(tone_codes())

    # one sample per conversion, just before the next latch edge
    edges = waveform.crossings(t, clock, vdd / 2, "fall")
    first = RESET_CYCLES + LATENCY
    if edges.size < first + codes.size:
        raise ValueError(f"{edges.size} latch clock edges, need {first + codes.size}")
    when = edges[first:first + codes.size] - SAMPLE_BEFORE
    diff = waveform.sample_at(t, data["v(outn)"] - data["v(outp)"], when)
    total = waveform.sample_at(t, (2 * vdd - data["v(outp)"] - data["v(outn)"]) / LOAD, when)

    change = switch_ns() * 1e-9
    block_time = when.reshape(-1, BLOCK).mean(axis=1) - change
    amplitude, _ = block_amplitudes(diff)
    code_amplitude = block_amplitudes(codes)[0][0]
    before = np.arange(amplitude.size) < BLOCKS_BEFORE
    if when.reshape(-1, BLOCK)[BLOCKS_BEFORE - 1, -1] >= change or \
            when.reshape(-1, BLOCK)[BLOCKS_BEFORE, 0] <= change:
        raise ValueError("range change does not fall between two blocks")

    # range B level from the settled blocks, range A level scaled by the full scales
    settled = amplitude[1:BLOCKS_BEFORE]
    start_level = settled.mean()
    ratio = scale["a"] / scale["b"]
    final = start_level * ratio
    lsb = final / code_amplitude
    expected = code_amplitude * 2 * LOAD * scale["b"] / CODES
    if not start_level > 0.5 * expected:
        raise ValueError(f"tone amplitude {start_level:.4e} V against {expected:.4e} V: "
                         "the tone did not play")
    print(f"tone_amp_b_mv = {start_level * 1e3:.4f}")
    print(f"tone_gain_b = {start_level / expected:.5f}")
    print(f"tone_amp_spread_lsb = {np.ptp(settled) / (lsb / ratio):.3f}")
    print(f"tone_fs_ratio = {ratio:.5f}")
    print(f"tone_amp_a_mv = {final * 1e3:.4f}")

    # recovery in units of the whole change
    after = ~before
    progress = (amplitude[after] - start_level) / (final - start_level)
    print(f"tone_step_pct = {progress[0] * 100:.2f}")
    at = np.interp(PROGRESS_AT, block_time[after], progress)
    print(f"tone_progress_1us_pct = {at * 100:.2f}")
    print(f"tone_end_pct = {progress[-1] * 100:.2f}")
    print(f"tone_end_us = {block_time[after][-1] * 1e6:.4f}")
    low, high = min(start_level, final), max(start_level, final)
    beyond = np.maximum(amplitude[after] - high, low - amplitude[after]).max()
    print(f"tone_overshoot_lsb = {max(beyond, 0.0) / lsb:.3f}")

    # tail fit toward the range A level
    # The local time constant keeps falling after the fitted span, so the
    # extrapolated time to 1 LSB is an upper bound.
    tail = after & (block_time >= FIT_FROM)
    tau, start, rms = fit_tail(block_time[tail], amplitude[tail], final)
    settle = tau * np.log(abs(start) / lsb) if abs(start) > lsb else 0.0
    print(f"tone_tau_us = {tau * 1e6:.4f}")
    print(f"tone_settle_us = {settle * 1e6:.3f}")
    print(f"tone_fit_rms_lsb = {rms / lsb:.3f}")

    # per-block record for comparison with the block-level bench
    columns = [block_time * 1e6, amplitude * 1e3, total.reshape(-1, BLOCK).mean(axis=1) * 1e3]
    for node in ("v(xdut.vbn)", "v(xdut.xbias.vbm)"):
        columns.append(waveform.sample_at(t, data[node], when).reshape(-1, BLOCK).mean(axis=1))
    np.savetxt(folder / "mode_tone_blocks.txt", np.column_stack(columns), fmt="%.6f",
               header="time_us amplitude_mv sum_ma vbn_v vbm_v")


if __name__ == "__main__":
    main()
