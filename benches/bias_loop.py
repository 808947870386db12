#!/usr/bin/env python3
# =============================================================================
# bias_loop.py  Loop gain of the bias block's master mirror
# =============================================================================
"""Loop gain of the master mirror, broken at the level shift's source.

The loop runs from IREF through XMD to vbm, through XM0 (and XM0B in range
B) and the cascodes back to IREF. Every path from vbm back to IREF passes
XMD, so the bench cuts XMD's source off vbm in a copy of the bias block and
measures the loop there by Middlebrook's two injections, a series voltage
and a shunt current, which keep the loading on both sides of the cut. The
array hangs on VBN at mid-scale, since its gates load vbm through XRF.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import ngspice

CELL      = "bias"
BROKEN    = "bias_broken"
PIN_RES   = 1e6                           # Ohm, IREF pin to ground
PIN_CAPS  = (0.1e-12, 0.2e-12, 0.5e-12, 1e-12, 1.5e-12, 2e-12)
RANGES    = ("A", "B")
COLUMNS   = ["frequency", "re_tv", "im_tv", "re_ti", "im_ti"]
SETTING   = "ac dec 20 1k 3g"


# ------------------------------------------------------------------------------
# Broken copy of the bias block
# ------------------------------------------------------------------------------

def broken_bias(netlist):
    """The bias subcircuit with XMD's source on its own port, beside vbm."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if line.split()[:2] and [w.lower() for w in line.split()[:2]] == [".subckt", CELL]]
    if len(starts) != 1:
        raise ValueError(f"{netlist}: {len(starts)} .subckt {CELL} definitions, expected one")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"{netlist}: .subckt {CELL} has no .ends")

    body = []
    cut = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == "xmd":
            if words[3].lower() != "vbm":
                raise ValueError(f"XMD's source is {words[3]}, not vbm: {line}")
            words[3] = "loop_a"
            line = " ".join(words)
            cut += 1
        body.append(line)
    if cut != 1:
        raise ValueError(f"{netlist}: found {cut} level-shift devices XMD in {CELL}, expected one")

    ports = lines[start].split()[2:]
    return "\n".join([f".subckt {BROKEN} {' '.join(ports)} loop_a vbm", *body, f".ends {BROKEN}"])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def array_line():
    """Array at mid-scale as the drivers hold it (array_cap.sp)."""
    swp = ["vdda"] * 16 + ["vswl"] * 15
    swn = ["vswl"] * 16 + ["vdda"] * 15
    lp = ["vll"] * 16 + ["vlh"] * 15
    ln = ["vlh"] * 16 + ["vll"] * 15
    bp = ["vswl"] * 4 + ["vdda"]
    bn = ["vdda"] * 4 + ["vswl"]
    return "XARR outp outn " + " ".join(swp + swn + lp + ln + bp + bn) + " vbn vbl vbc vlh 0 array"


def deck(header, netlist, broken, range_a, outputs):
    """One operating point, then both injections at each pin capacitance."""
    lines = [f"maelin bias loop, range {range_a}",
             f".include {header}",
             f".include {netlist}",
             broken,
             "",
             "* supply, reference and pin load",
             "VA    vdda  0     {vdd}",
             "IREF  vdda  iref  100u",
             f"CPIN  iref  0     {PIN_CAPS[0]:g}",
             f"RPIN  iref  0     {PIN_RES:g}",
             f"VRA   ra    0     {'{vdd}' if range_a == 'A' else 0}",
             "VLE   le    0     {vdd}",
             "",
             "* bias with the loop cut at XMD's source",
             f"XBIAS iref ra le vbn vbl vbc vswl vlh vll vdda 0 loop_a loop_b {BROKEN}",
             "VINJ  loop_b loop_a dc 0 ac 1",
             "IINJ  0     loop_a dc 0 ac 0",
             "",
             "* array at mid-scale, outputs held at mid-swing",
             array_line(),
             "VOP   outp  0     {vdd-0.2}",
             "VON   outn  0     {vdd-0.2}",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]

    # ac plots are numbered in order: voltage run 2k+1, current run 2k+2
    for k, (cpin, output) in enumerate(zip(PIN_CAPS, outputs)):
        lines += [f"alter CPIN {cpin:g}",
                  "alter VINJ ac = 1",
                  "alter IINJ ac = 0",
                  SETTING,
                  "let tv = -v(loop_a)/v(loop_b)",
                  "alter VINJ ac = 0",
                  "alter IINJ ac = 1",
                  SETTING,
                  "let ib = -i(VINJ)",
                  "let ti = (1 - ib)/ib",
                  f"let tv = ac{2 * k + 1}.tv",
                  "let re_tv = real(tv)",
                  "let im_tv = imag(tv)",
                  "let re_ti = real(ti)",
                  "let im_ti = imag(ti)",
                  f"wrdata {output} re_tv im_tv re_ti im_ti"]
    return "\n".join(lines + [".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def loop_gain(data):
    """Middlebrook's combination of the voltage and current loop gains."""
    tv = data["re_tv"] + 1j * data["im_tv"]
    ti = data["re_ti"] + 1j * data["im_ti"]
    return (tv * ti - 1) / (tv + ti + 2)


def figures(frequency, gain):
    """Phase margin, unity-gain frequency and closed-loop peaking of one loop."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, below one")
    if np.real(gain[0]) <= 0:
        raise ValueError(f"loop gain {gain[0]:.3g} at {frequency[0]:g} Hz is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"loop gain stays over one up to {frequency[-1]:g} Hz")
    k = below[0]

    # log-frequency interpolation of the first crossing
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(frequency[k - 1]) + fraction * np.log(frequency[k] / frequency[k - 1]))
    phase = np.unwrap(np.angle(gain))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    margin = 180 + np.degrees(phase_unity)

    closed = np.abs(gain / (1 + gain))
    peaking = 20 * np.log10(closed.max() / closed[0])
    return margin, unity, peaking


def main():
    folder, vdd, corner, temp, header, netlist = ngspice.signoff_environment()
    broken = broken_bias(netlist)

    results = []
    for range_a in RANGES:
        name = f"loop_{range_a}"
        outputs = [f"{name}_{cpin * 1e15:.0f}f.txt" for cpin in PIN_CAPS]
        ngspice.run(folder, name, deck(header, netlist, broken, range_a, outputs), outputs[-1])
        for cpin, output in zip(PIN_CAPS, outputs):
            data = ngspice.read_wrdata(folder / output, COLUMNS)
            gain = loop_gain(data)
            margin, unity, peaking = figures(data["frequency"], gain)
            print(f"range {range_a}, {cpin * 1e12:4.1f} pF: loop gain {20 * np.log10(abs(gain[0])):5.1f} dB, "
                  f"unity {unity / 1e6:7.2f} MHz, margin {margin:6.1f} deg, peaking {peaking:5.2f} dB")
            results.append((range_a, cpin, margin, unity, peaking))

    for range_a in RANGES:
        margin = min(result[2] for result in results if result[0] == range_a)
        print(f"margin_{range_a.lower()}_deg = {margin:.2f}")
    worst = min(results, key=lambda result: result[2])
    print(f"phase_margin_deg = {worst[2]:.2f}")
    print(f"unity_mhz = {worst[3] / 1e6:.3f}")
    print(f"peaking_db = {max(result[4] for result in results):.3f}")
    print(f"unity_max_mhz = {max(result[3] for result in results) / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        sys.exit(1)
