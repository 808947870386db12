#!/usr/bin/env python3
# =============================================================================
# bias_loop.py  Loop gain of the bias block's master mirror
# =============================================================================
"""Loop gains of the bias block: the master mirror and the two level regulators.

The master mirror's loop runs from IREF through XMD to vbm, through XM0 (and
XM0B in range B) and the cascodes back to IREF, and is cut at XMD's source.
The VSWH regulator's loop runs from the replica's common-source node csr
through the amplifier and the pass device to VSWH and back through the
replica switches, and is cut at the amplifier's input gate XA1; the VLH
regulator's is cut at its amplifier's input gate XB1. Each loop is measured in a copy of
the bias block by Middlebrook's two injections, a series voltage and a shunt
current, which keep the loading on both sides of the cut. The array hangs on
the rails at mid-scale, since its gates load vbm through XRF and its switch
gates load VSWH and VLH.
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import cellchar, ngspice

CELL      = "bias"
PIN_RES   = 1e6                           # Ohm, IREF pin to ground
PIN_CAPS  = (0.1e-12, 0.2e-12, 0.5e-12, 1e-12, 1.5e-12, 2e-12)
RANGES    = ("A", "B")
COLUMNS   = ["frequency", "re_tv", "im_tv", "re_ti", "im_ti"]
SETTING   = "ac dec 20 1k 3g"

# The regulators' loops do not pass the pin, so they take only its two ends
REGULATOR_CAPS = (PIN_CAPS[0], PIN_CAPS[-1])

# loop: device cut, its terminal (1 drain, 2 gate, 3 source), the node it
# leaves, and whether that terminal drives the node or is driven by it
LOOPS = {
    "master": ("XMD", 3, "vbm", "drives"),
    "vswh":   ("XA1", 2, "csr", "driven"),
    "vlh":    ("XB1", 2, "pr", "driven"),
}


# ------------------------------------------------------------------------------
# Broken copy of the bias block
# ------------------------------------------------------------------------------

def subckt_lines(netlist, name):
    """Header words and body lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines)
              if line.split()[:2] and [w.lower() for w in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{netlist}: {len(starts)} .subckt {name} definitions, expected one")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f"{netlist}: .subckt {name} has no .ends")
    return lines[start].split(), lines[start + 1:end]


def broken_bias(netlist, loop="master"):
    """The bias subcircuit with the loop's cut terminal on its own port, beside the node.

    The deck injects from its net loop_b into loop_a, so loop_a must be the
    driving side: the cut terminal where it drives the node, else the node.
    """
    device, terminal, node, side = LOOPS[loop]
    header, body = subckt_lines(netlist, CELL)
    cut = 0
    for k, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == device.lower():
            if words[terminal].lower() != node:
                raise ValueError(f"{device}'s terminal {terminal} is {words[terminal]}, not {node}: {line}")
            words[terminal] = "loop_a"
            body[k] = " ".join(words)
            cut += 1
    if cut != 1:
        raise ValueError(f"{netlist}: found {cut} devices {device} in {CELL}, expected one")
    if node.upper() in (word.upper() for word in header[2:]):
        raise ValueError(f"{node} is a port of {CELL}, so the cut can't give it a port of its own")
    ends = f"loop_a {node}" if side == "drives" else f"{node} loop_a"
    return "\n".join([f".subckt {broken_name(loop)} {' '.join(header[2:])} {ends}", *body,
                      f".ends {broken_name(loop)}"])


def broken_name(loop):
    return f"bias_broken_{loop}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def port_nets(netlist, name, nets):
    """Nets of one instance in the order of the subcircuit's ports."""
    found = []
    for port in cellchar.subckt_ports(netlist, name):
        key = re.sub(r"\d+$", "", port)
        index = int(port[len(key):]) if port[len(key):] else None
        net = nets.get(port, nets.get(key))
        if callable(net):
            net = net(index)
        if net is None:
            raise ValueError(f"the bench has no net for port {port} of {name}")
        found.append(net)
    return found


def mid_scale(index, on, off, cells=16):
    return on if index < cells else off


def array_line(netlist):
    """Array at mid-scale as the drivers hold it: T0 to T15 and B4 toward OUTP."""
    nets = {
        "OUTP": "outp", "OUTN": "outn", "VBN": "vbn", "VBL": "vbl", "VBC": "vbc", "VSS": "0",
        "SWP": lambda i: mid_scale(i, "vswh", "vswl"), "SWN": lambda i: mid_scale(i, "vswl", "vswh"),
        "LP": lambda i: mid_scale(i, "vll", "vlh"), "LN": lambda i: mid_scale(i, "vlh", "vll"),
        "BP": lambda i: "vswh" if i == 4 else "vswl", "BN": lambda i: "vswl" if i == 4 else "vswh",
    }
    return "XARR " + " ".join(port_nets(netlist, "array", nets)) + " array"


def deck(header, netlist, broken, loop, range_a, caps, outputs):
    """One operating point, then both injections at each pin capacitance."""
    bias_nets = {"IREF": "iref", "RANGE_A": "ra", "LIN_EN": "le", "VDDA": "vdda", "VSS": "0"}
    nets = [bias_nets.get(port, port.lower()) for port in cellchar.subckt_ports(netlist, CELL)]
    lines = [f"maelin bias loop {loop}, range {range_a}",
             f".include {header}",
             f".include {netlist}",
             broken,
             "",
             "* supply, reference and pin load",
             "VA    vdda  0     {vdd}",
             "IREF  vdda  iref  100u",
             f"CPIN  iref  0     {caps[0]:g}",
             f"RPIN  iref  0     {PIN_RES:g}",
             f"VRA   ra    0     {'{vdd}' if range_a == 'A' else 0}",
             "VLE   le    0     {vdd}",
             "",
             f"* bias with the {loop} loop cut",
             f"XBIAS {' '.join(nets)} loop_a loop_b {broken_name(loop)}",
             "VINJ  loop_b loop_a dc 0 ac 1",
             "IINJ  0     loop_a dc 0 ac 0",
             "",
             "* array at mid-scale, outputs held at mid-swing",
             array_line(netlist),
             "VOP   outp  0     {vdd-0.2}",
             "VON   outn  0     {vdd-0.2}",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]

    # ac plots are numbered in order: voltage run 2k+1, current run 2k+2
    for k, (cpin, output) in enumerate(zip(caps, outputs)):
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

    # a margin past 180 deg is read as the same phase one turn down
    margin = (180 + np.degrees(phase_unity)) % 360
    if margin > 180:
        margin -= 360

    closed = np.abs(gain / (1 + gain))
    peaking = 20 * np.log10(closed.max() / closed[0])
    return margin, unity, peaking


def regulator_figures(frequency, gain):
    """As figures, but a regulator whose loop gain stays under one is saturated, not failing.

    Where the supply is too low for the level, the amplifier drives the pass
    device fully on and the rail sits under the supply with no loop left; a
    loop gain under one at every frequency can't ring.
    """
    if np.max(np.abs(gain)) < 1:
        return None
    return figures(frequency, gain)


def run_loop(folder, header, netlist, loop, range_a):
    """(pin capacitance, loop gain) of one loop in one range."""
    caps = PIN_CAPS if loop == "master" else REGULATOR_CAPS
    name = f"loop_{loop}_{range_a}"
    outputs = [f"{name}_{cpin * 1e15:.0f}f.txt" for cpin in caps]
    text = deck(header, netlist, broken_bias(netlist, loop), loop, range_a, caps, outputs)
    ngspice.run(folder, name, text, outputs[-1])
    found = []
    for cpin, output in zip(caps, outputs):
        data = ngspice.read_wrdata(folder / output, COLUMNS)
        found.append((cpin, data["frequency"], loop_gain(data)))
    return found


def main():
    folder, vdd, corner, temp, header, netlist = ngspice.signoff_environment()

    results = {loop: [] for loop in LOOPS}
    for loop in LOOPS:
        for range_a in RANGES:
            for cpin, frequency, gain in run_loop(folder, header, netlist, loop, range_a):
                label = f"{loop}, range {range_a}, {cpin * 1e12:4.1f} pF"
                found = figures(frequency, gain) if loop == "master" else regulator_figures(frequency, gain)
                if found is None:
                    print(f"{label}: loop gain {20 * np.log10(np.max(np.abs(gain))):5.1f} dB at most, "
                          "under one at every frequency (regulator saturated), margin read as 180 deg")
                    found = (180.0, 0.0, 0.0)
                margin, unity, peaking = found
                print(f"{label}: loop gain {20 * np.log10(abs(gain[0])):5.1f} dB, "
                      f"unity {unity / 1e6:7.2f} MHz, margin {margin:6.1f} deg, peaking {peaking:5.2f} dB")
                results[loop].append((range_a, cpin, margin, unity, peaking))

    master = results["master"]
    for range_a in RANGES:
        margin = min(result[2] for result in master if result[0] == range_a)
        print(f"margin_{range_a.lower()}_deg = {margin:.2f}")
    worst = min(master, key=lambda result: result[2])
    print(f"phase_margin_deg = {worst[2]:.2f}")
    print(f"unity_mhz = {worst[3] / 1e6:.3f}")
    print(f"peaking_db = {max(result[4] for result in master):.3f}")
    print(f"unity_max_mhz = {max(result[3] for result in master) / 1e6:.3f}")

    # the two regulators
    for loop in ("vswh", "vlh"):
        worst = min(results[loop], key=lambda result: result[2])
        print(f"margin_{loop}_deg = {worst[2]:.2f}")
        print(f"unity_{loop}_mhz = {max(result[3] for result in results[loop]) / 1e6:.3f}")
        print(f"peaking_{loop}_db = {max(result[4] for result in results[loop]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        sys.exit(1)
