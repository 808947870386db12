# ------------------------------------------------------------------------------
# cellchar.py  Cell characterization decks, runs and tables
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from meas import nodesolve
from meas.codes import BINARY_BITS
from meas.ngspice import read_wrdata, run

SWEEP_LOW  = 0.55      # V
SWEEP_OVER = 0.02      # V past the supply, so the conductance at the supply is an inner fit
SWEEP_STEP = 0.005     # V
HELD_DROP  = 0.48      # V under the supply, lowest voltage of the other output
HELD_STEP  = 0.02      # V
IREF_A     = 100e-6
CAP_STEP   = 0.05      # V between capacitance points
CAP_FREQ   = 100e6     # Hz

BIN_UNITS  = tuple(2 ** bit for bit in range(BINARY_BITS))

# Gate rails as the drivers hold them in DC with the cell steered to OUTP; the
# off side swaps the outputs and keeps these rails
GATES = {
    "cell_msb": {"SWP": "vswh", "SWN": "vswl", "LP": "vll", "LN": "vlh"},
    "cell_bin": {"SWP": "vswh", "SWN": "vswl"},
}
RAIL_PORTS = {"VBN", "VBL", "VBC", "VSWH", "VSWL", "VLH", "VLL"}
MIRROR     = {"SWP": "SWN", "SWN": "SWP", "LP": "LN", "LN": "LP"}


# ------------------------------------------------------------------------------
# Ports and instances from the simulated netlist
# ------------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Port names of one .subckt in the netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.upper() for word in words[2:] if "=" not in word]
    raise ValueError(f"{netlist} holds no .subckt {name}")


def gate_rails(cell, steer="OUTP"):
    """Rail of each switch gate of a cell steered to OUTP or OUTN."""
    gates = GATES[cell]
    if steer == "OUTP":
        return dict(gates)
    if steer == "OUTN":
        return {port: gates[MIRROR[port]] for port in gates}
    raise ValueError(f"a cell steers to OUTP or OUTN, not {steer!r}")


def gate_label(cell):
    return " ".join(f"{port}:{rail}" for port, rail in GATES[cell].items())


def cell_nets(cell, ports, rails, outputs, steer="OUTP"):
    gates = gate_rails(cell, steer)
    nets = []
    for port in ports:
        if port == "OUTP":
            nets.append(outputs[0])
        elif port == "OUTN":
            nets.append(outputs[1])
        elif port in gates:
            rail = gates[port]
            if rail not in rails:
                raise ValueError(f"the bias block has no {rail.upper()} port for {port} of {cell}")
            nets.append(rails[rail])
        elif port in RAIL_PORTS:
            if port.lower() not in rails:
                raise ValueError(f"the bias block has no {port} port for {cell}")
            nets.append(rails[port.lower()])
        elif port == "VSS":
            nets.append("0")
        else:
            raise ValueError(f"the bench has no net for port {port} of {cell}")
    missing = sorted(set(gates) - set(ports))
    if missing:
        raise ValueError(f"{cell} lacks the switch ports {', '.join(missing)}")
    return nets


def cell_ports(netlist):
    ports = {cell: subckt_ports(netlist, cell) for cell in nodesolve.CELLS}
    for cell, names in ports.items():
        if not {"OUTP", "OUTN"} <= set(names):
            raise ValueError(f"{cell} has no OUTP and OUTN ports: {names}")
    return ports


def bias_block(netlist, lin, range_a, tag=None):
    """Bias instance lines and its rail nets, LIN_EN and RANGE_A tied as asked.

    The instance is XBIAS_<lin> and its nets l<lin>_<port>, or XBIAS_<tag> and
    <tag>_<port> where a deck holds more than one block of a LIN_EN state.
    """
    name, stem = (tag, tag) if tag else (lin, f"l{lin}")
    bias_ports = subckt_ports(netlist, "bias")
    rails = {port.lower(): f"{stem}_{port.lower()}" for port in bias_ports}
    rails["vdda"] = "vdda"
    fixed = {"IREF": f"{stem}_iref", "RANGE_A": "ra" if range_a else "0",
             "LIN_EN": "le_on" if lin == "on" else "0", "VDDA": "vdda", "VSS": "0"}
    nets = [fixed.get(port, rails[port.lower()]) for port in bias_ports]
    lines = [f"* bias, LIN_EN {'high' if lin == 'on' else 'low'}, range {'A' if range_a else 'B'}",
             f"IREF_{name} vdda {stem}_iref {IREF_A:g}",
             f"XBIAS_{name} {' '.join(nets)} bias", ""]
    return lines, rails


def variants(bin_units):
    """(cell, units, tag stem) of each simulated cell; the binary unit keeps the plain stem."""
    found = [("cell_msb", None, "msb")]
    for units in bin_units:
        found.append(("cell_bin", units, "bin" if units == 1 else f"bin{units}"))
    return found


# ------------------------------------------------------------------------------
# I(V) deck
# ------------------------------------------------------------------------------

def iv_deck(header, netlist, vdd, range_a=True, lin_states=nodesolve.LIN_STATES, bin_units=(1,)):
    ports = cell_ports(netlist)
    lines = ["maelin cells: cell I(V) tables for the node solve",
             f".include {header}", f".include {netlist}", "",
             "* supply and held output",
             "VA     vdda   0  {vdd}",
             "VRA    ra     0  {vddd}",
             "VLE1   le_on  0  {vddd}",
             "VMID   mid    0  {vdd-" + f"{nodesolve.MID_DROP}" + "}",
             "VSWEEP sweep  0  {vdd}", ""]

    currents = []
    for lin in lin_states:
        bias_lines, rails = bias_block(netlist, lin, range_a)
        lines += bias_lines

        # One cell a table; the swept output reads through its own ammeter
        for cell, units, stem in variants(bin_units):
            for side in nodesolve.SIDES:
                tag = f"{stem}_{side}_l{lin}"
                swept, held = f"{tag}_s", f"{tag}_h"
                outputs = (swept, held) if side == "on" else (held, swept)
                extra = f" units={units}" if units else ""
                nets = cell_nets(cell, ports[cell], rails, outputs)
                lines += [f"VI_{tag} sweep {swept} 0",
                          f"VH_{tag} mid   {held} 0",
                          f"X_{tag} {' '.join(nets)} {cell}{extra}"]
                currents.append((cell, units, side, lin, f"i(vi_{tag})"))
        lines.append("")

    # The other output is swept too, because at ff_hot the off switch's leakage
    # follows the common-source node, which the on side's voltage moves
    # Each sweep stops half a step past its last point, so rounding can't drop it
    top = vdd + SWEEP_OVER + SWEEP_STEP / 2
    held_low = vdd - HELD_DROP
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"dc VSWEEP {SWEEP_LOW} {top:.4f} {SWEEP_STEP} VMID {held_low:.4f} {vdd + HELD_STEP / 2:.4f} {HELD_STEP}",
              "wrdata cells_sweep.txt v(mid) " + " ".join(vector for *_, vector in currents),
              ".endc",
              ".end", ""]
    return "\n".join(lines), currents


# ------------------------------------------------------------------------------
# Capacitance deck
# ------------------------------------------------------------------------------

def cap_volts(vdd):
    count = int(np.ceil((vdd + SWEEP_OVER - SWEEP_LOW) / CAP_STEP - 1e-9)) + 1
    return np.linspace(SWEEP_LOW, vdd + SWEEP_OVER, count)


def cap_deck(header, netlist, vdd, range_a=True, bin_units=BIN_UNITS):
    """One copy of each cell and side at every capacitance point, read by one AC point.

    A small-signal AC point is used rather than a transient, because its
    imaginary part is the capacitance alone at each held drain voltage, while a
    transient mixes it with the conductance and the switch's own settling.
    100 MHz lies near the tones and far under the common-source node's pole.
    """
    ports = cell_ports(netlist)
    volts = cap_volts(vdd)
    lines = ["maelin cells: cell output capacitance against drain voltage",
             f".include {header}", f".include {netlist}", "",
             "VA     vdda   0  {vdd}",
             "VRA    ra     0  {vddd}",
             "VLE1   le_on  0  {vddd}",
             "VMID   mid    0  {vdd-" + f"{nodesolve.MID_DROP}" + "}", ""]
    bias_lines, rails = bias_block(netlist, "on", range_a)
    lines += bias_lines

    vectors = []
    for cell, units, stem in variants(bin_units):
        for side in nodesolve.SIDES:
            for index, v in enumerate(volts):
                tag = f"{stem}_{side}_{index}"
                drive, swept, held = f"{tag}_d", f"{tag}_s", f"{tag}_h"
                outputs = (swept, held) if side == "on" else (held, swept)
                extra = f" units={units}" if units else ""
                nets = cell_nets(cell, ports[cell], rails, outputs)
                lines += [f"VC_{tag} {drive} 0 dc {v:.4f} ac 1",
                          f"VI_{tag} {drive} {swept} 0",
                          f"VH_{tag} mid {held} 0",
                          f"X_{tag} {' '.join(nets)} {cell}{extra}"]
                vectors.append((cell, units, side, index, f"c_{tag}"))
    lines.append("")

    lets = [f"let c_{name[2:]} = imag(i(vi_{name[2:]}))/(2*pi*{CAP_FREQ:g})" for *_, name in vectors]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
              *lets,
              "wrdata cells_cap.txt " + " ".join(name for *_, name in vectors),
              ".endc",
              ".end", ""]
    return "\n".join(lines), vectors, volts


# ------------------------------------------------------------------------------
# Stack margins and bias levels at the lowest output
# ------------------------------------------------------------------------------

# Instances of the margin deck: cell, output it steers to, and the devices
# read, as (figure name, device). xmsb and xbin are on toward OUTP at the
# lowest output, as at full scale. xlin steers to OUTN, so its lin switch
# joins its lin source to OUTP at the lowest output.
STACKS = {
    "msb": ("cell_msb", "OUTP", (("msb_source", "XMS"), ("msb_cascode", "XMC"), ("msb_switch", "XMP"),
                                 ("msb_diversion", "XDP"), ("msb_lin_source", "XSP"))),
    "lin": ("cell_msb", "OUTN", (("lin_switch", "XLP"), ("lin_source", "XSP"))),
    "bin": ("cell_bin", "OUTP", (("bin_source", "XMS"), ("bin_cascode", "XMC"), ("bin_switch", "XMP"))),
}
MSB_MARGINS   = ("msb_source", "msb_cascode", "msb_switch")
BIN_MARGINS   = ("bin_source", "bin_cascode", "bin_switch")
STACK_MARGINS = MSB_MARGINS + BIN_MARGINS

# Bias blocks of the margin deck: tag, LIN_EN state, range A. The cells hang
# on the first.
BIAS_BLOCKS = (("a", "on", True), ("b", "on", False), ("aoff", "off", True))

# Level regulators: the replica node held, its reference, and the amplifier
# devices with their kind
REGULATORS = {
    "vswh": ("csr", "refn", (("XAT", "p"), ("XA1", "p"), ("XA2", "p"), ("XA3", "n"), ("XA4", "n"),
                             ("XA5", "n"), ("XA6", "n"), ("XA7", "p"), ("XA8", "p"))),
    "vlh":  ("pr", "refp", (("XBT", "p"), ("XB1", "p"), ("XB2", "p"), ("XB3", "n"), ("XB4", "n"),
                            ("XB5", "n"), ("XB6", "n"), ("XB7", "p"), ("XB8", "p"))),
}
LEVELS = ("vbc", "vswh", "vswl", "vlh", "vll", "vbl")
MODEL  = {"n": "nsg13_lv_nmos", "p": "nsg13_lv_pmos"}


def margin_names():
    """(figure name, instance path) of every device whose margin the deck reads."""
    return [(name, f"x{stem}.{device.lower()}")
            for stem, (_, _, devices) in STACKS.items() for name, device in devices]


def margin_lets(blocks=BIAS_BLOCKS):
    """(vector, expression) of every quantity that the margin deck writes.

    m_ are the stack devices' vds - vdss, r_ each regulator's replica node
    less its reference, a_ the amplifier devices' |vds| - |vdss|, and v_ the
    bias levels, for each bias block of blocks.
    """
    lets = [(f"m_{name}", f"@n.{path}.nsg13_lv_nmos[vds] - @n.{path}.nsg13_lv_nmos[vdss]")
            for name, path in margin_names()]
    for tag, _, _ in blocks:
        block = f"xbias_{tag}"
        for loop, (node, reference, devices) in REGULATORS.items():
            lets.append((f"r_{loop}_{tag}", f"v({block}.{node}) - v({block}.{reference})"))
            for device, kind in devices:
                path = f"@n.{block}.{device.lower()}.{MODEL[kind]}"
                lets.append((f"a_{loop}_{tag}_{device.lower()}", f"abs({path}[vds]) - abs({path}[vdss])"))
        lets += [(f"v_{level}_{tag}", f"v({tag}_{level})") for level in LEVELS]
    return lets


def margin_deck(header, netlist, vdd, blocks=BIAS_BLOCKS):
    """Bias blocks and the STACKS instances, OUTP at the lowest output and OUTN at the supply.

    The cells hang on the first of blocks.

    The margin of a device is vds - vdss of the PSP model at the operating
    point. The kit's MOS are subcircuits around an N instance, so the deck
    reads @n.<instance>.<device>.nsg13_lv_nmos.
    """
    ports = cell_ports(netlist)
    low = vdd - nodesolve.LOW_DROP
    lines = ["maelin cells: stack margins and bias levels at the lowest output",
             f".include {header}", f".include {netlist}", "",
             "VA     vdda   0  {vdd}",
             "VRA    ra     0  {vddd}",
             "VLE1   le_on  0  {vddd}",
             f"VLOW   low    0  {low:.4f}", ""]
    rails = None
    for tag, lin, range_a in blocks:
        bias_lines, block_rails = bias_block(netlist, lin, range_a, tag)
        lines += bias_lines
        rails = rails or block_rails
    for stem, (cell, steer, _) in STACKS.items():
        nets = cell_nets(cell, ports[cell], rails, ("low", "vdda"), steer)
        extra = " units=1" if cell == "cell_bin" else ""
        lines.append(f"X{stem} {' '.join(nets)} {cell}{extra}")

    lets = margin_lets(blocks)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "op",
              *(f"let {name} = {expression}" for name, expression in lets),
              "wrdata cells_margin.txt " + " ".join(name for name, _ in lets),
              ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(folder, header, netlist, vdd, blocks=BIAS_BLOCKS):
    """Every quantity of the margin deck in V, keyed by its vector name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = run(folder, "cells_margin", margin_deck(header, netlist, vdd, blocks), "cells_margin.txt")

    # An operating point's wrdata leads with the plot's scale, whatever ngspice names it
    if not output.is_file():
        raise ValueError(f"{output}: no such wrdata file")
    first = output.read_text().split(maxsplit=1)
    if not first:
        raise ValueError(f"{output}: empty wrdata file")
    names = [name for name, _ in margin_lets(blocks)]
    data = read_wrdata(output, [first[0]] + names)
    found = {}
    for name in names:
        values = data[name]
        if values.size != 1 or not np.isfinite(values[0]):
            raise ValueError(f"{output}: {name} is {values.tolist()}, expected one operating point")
        found[name] = float(values[0])
    return found


def stack_margins(point):
    """vds - vdss of each stack device of an operating point, keyed by figure name."""
    return {name: point[f"m_{name}"] for name, _ in margin_names()}


# ------------------------------------------------------------------------------
# Runs and tables
# ------------------------------------------------------------------------------

def grid(swept, held, vdd):
    """Axes of the nested sweep, checked against the sweep asked for."""
    volts = swept[:np.argmax(swept) + 1]
    count = volts.size
    others = held[::count]
    want_volts = int(round((vdd + SWEEP_OVER - SWEEP_LOW) / SWEEP_STEP)) + 1
    want_others = int(round(HELD_DROP / HELD_STEP)) + 1
    if (count != want_volts or others.size != want_others or swept.size != count * others.size
            or abs(volts[0] - SWEEP_LOW) > 1e-6 or abs(others[-1] - vdd) > 1e-6):
        raise ValueError(f"sweep holds {swept.size} points, {count} outputs from {volts[0]:.4f} V and "
                         f"{others.size} other outputs up to {others[-1]:.4f} V; expected {want_volts} "
                         f"from {SWEEP_LOW} V and {want_others} up to {vdd:.4f} V")
    if (np.max(np.abs(swept.reshape(others.size, count) - volts)) > 1e-9
            or np.max(np.abs(held.reshape(others.size, count) - others[:, None])) > 1e-9):
        raise ValueError("the nested sweep is not a regular grid")
    return volts, others


def table_file(cell, units, side, lin):
    if units in (None, 1):
        return nodesolve.table_name(cell, side, lin)
    return f"{cell}{units}_{side}_lin_{lin}.txt"


def characterize_iv(folder, header, netlist, vdd, corner, temp, range_a=True,
                    lin_states=nodesolve.LIN_STATES, bin_units=(1,)):
    """Write one nodesolve table per cell, side and linearization state into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, currents = iv_deck(header, netlist, vdd, range_a, lin_states, bin_units)
    sweep = run(folder, "cells", text, "cells_sweep.txt")
    names = ["v-sweep", "v(mid)"] + [vector for *_, vector in currents]
    data = read_wrdata(sweep, names)
    volts, others = grid(data["v-sweep"], data["v(mid)"], vdd)
    written = {}
    for cell, units, side, lin, vector in currents:
        path = folder / table_file(cell, units, side, lin)
        nodesolve.write_table(path, volts, others, data[vector].reshape(others.size, volts.size),
                              cell=cell, side=side, linearization=lin,
                              gates=gate_label(cell),
                              corner=corner, vdd=f"{vdd:g}", temp=temp, units=units or 1,
                              range="A" if range_a else "B")
        written[cell, units, side, lin] = path
    return written


def characterize_cap(folder, header, netlist, vdd, range_a=True, bin_units=BIN_UNITS):
    """Output capacitance of each cell and side against its drain voltage, linearization on.

    The MSB cell's tables hold its two lin units, as its I(V) tables do.

    Returns {(cell, units, side): farads at cap_volts(vdd)} and the voltages.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, vectors, volts = cap_deck(header, netlist, vdd, range_a, bin_units)
    output = run(folder, "cells_cap", text, "cells_cap.txt")
    data = read_wrdata(output, ["frequency"] + [name for *_, name in vectors])
    caps = {}
    for cell, units, side, index, name in vectors:
        values = data[name]
        if values.size != 1 or not np.isfinite(values[0]) or values[0] <= 0:
            raise ValueError(f"{output}: {name} is {values.tolist()}, expected one positive capacitance")
        caps.setdefault((cell, units, side), np.zeros(volts.size))[index] = values[0]
    return caps, volts
