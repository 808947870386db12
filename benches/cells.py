#!/usr/bin/env python3
# =============================================================================
# cells.py  Cell I(V) tables and node solve, range A
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import nodesolve                      # noqa: E402
from meas.ngspice import read_wrdata            # noqa: E402

SWEEP_LOW  = 0.55      # V
SWEEP_OVER = 0.02      # V past the supply, so the conductance at the supply is an inner fit
SWEEP_STEP = 0.005     # V
HELD_DROP  = 0.48      # V under the supply, lowest voltage of the other output
HELD_STEP  = 0.02      # V
IREF_A     = 100e-6

# Gate levels as the drivers hold them in DC, (on, off) by cell
GATES = {
    "cell_msb": ("vdda", "vswl"),
    "cell_lin": ("vlh", "vll"),
    "cell_bin": ("vdda", "vswl"),
}
SWITCH_PORTS = {"SWP", "LP"}
OFF_PORTS    = {"SWN", "LN"}
RAIL_PORTS   = {"VBN", "VBL", "VBC", "VLH", "VSWL", "VLL"}


def fail(message):
    print(f"cells: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run the bench through signoff sim")
    return value


# -----------------------------------------------------------------------------
# Ports from the simulated netlist
# -----------------------------------------------------------------------------

def subckt_ports(netlist, name):
    """Port names of one .subckt in the netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.upper() for word in words[2:] if "=" not in word]
    fail(f"{netlist} holds no .subckt {name}")


def cell_nets(cell, ports, rails, outputs):
    nets = []
    for port in ports:
        if port == "OUTP":
            nets.append(outputs[0])
        elif port == "OUTN":
            nets.append(outputs[1])
        elif port in SWITCH_PORTS:
            nets.append(rails[GATES[cell][0]])
        elif port in OFF_PORTS:
            nets.append(rails[GATES[cell][1]])
        elif port in RAIL_PORTS:
            nets.append(rails[port.lower()])
        elif port == "VSS":
            nets.append("0")
        else:
            fail(f"the bench has no net for port {port} of {cell}")
    return nets


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(header, netlist, vdd):
    bias_ports = subckt_ports(netlist, "bias")
    ports = {cell: subckt_ports(netlist, cell) for cell in nodesolve.CELLS}
    for cell, names in ports.items():
        if not {"OUTP", "OUTN"} <= set(names):
            fail(f"{cell} has no OUTP and OUTN ports: {names}")

    lines = ["maelin cells: cell I(V) tables for the node solve",
             f".include {header}", f".include {netlist}", "",
             "* supply and held output",
             "VA     vdda   0  {vdd}",
             "VRA    ra     0  {vddd}",
             "VLE1   le_on  0  {vddd}",
             "VMID   mid    0  {vdd-" + f"{nodesolve.MID_DROP}" + "}",
             "VSWEEP sweep  0  {vdd}", ""]

    # Two bias blocks, LIN_EN high and low
    currents = []
    for lin in nodesolve.LIN_STATES:
        rails = {name.lower(): f"l{lin}_{name.lower()}" for name in bias_ports}
        rails["vdda"] = "vdda"
        nets = []
        for port in bias_ports:
            nets.append({"IREF": f"l{lin}_iref", "RANGE_A": "ra", "LIN_EN": "le_on" if lin == "on" else "0",
                         "VDDA": "vdda", "VSS": "0"}.get(port, rails[port.lower()]))
        lines += [f"* bias, LIN_EN {'high' if lin == 'on' else 'low'}",
                  f"IREF_{lin} vdda l{lin}_iref {IREF_A:g}",
                  f"XBIAS_{lin} {' '.join(nets)} bias", ""]

        # One cell a table; the swept output reads through its own ammeter
        for cell in nodesolve.CELLS:
            for side in nodesolve.SIDES:
                tag = f"{cell[5:]}_{side}_l{lin}"
                swept, held = f"{tag}_s", f"{tag}_h"
                outputs = (swept, held) if side == "on" else (held, swept)
                extra = " units=1" if cell == "cell_bin" else ""
                nets = cell_nets(cell, ports[cell], rails, outputs)
                lines += [f"VI_{tag} sweep {swept} 0",
                          f"VH_{tag} mid   {held} 0",
                          f"X_{tag} {' '.join(nets)} {cell}{extra}"]
                currents.append((cell, side, lin, f"i(vi_{tag})"))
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


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(folder, text):
    (folder / "cells.sp").write_text(text)
    sweep = folder / "cells_sweep.txt"
    sweep.unlink(missing_ok=True)
    try:
        with open(folder / "cells_ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"ngspice did not finish: {error}")
    output = (folder / "cells_ngspice.log").read_text()
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|aborted|singular|too small|no convergence|stepping failed|transient op",
                        line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed (exit {result.returncode}) in {folder}/cells_ngspice.log: "
             + ("; ".join(errors[:3]) or "no error line"))
    return sweep


# -----------------------------------------------------------------------------
# Tables and figures
# -----------------------------------------------------------------------------

def grid(swept, held, vdd):
    """Axes of the nested sweep, checked against the sweep asked for."""
    volts = swept[:np.argmax(swept) + 1]
    count = volts.size
    others = held[::count]
    want_volts = int(round((vdd + SWEEP_OVER - SWEEP_LOW) / SWEEP_STEP)) + 1
    want_others = int(round(HELD_DROP / HELD_STEP)) + 1
    if (count != want_volts or others.size != want_others or swept.size != count * others.size
            or abs(volts[0] - SWEEP_LOW) > 1e-6 or abs(others[-1] - vdd) > 1e-6):
        fail(f"sweep holds {swept.size} points, {count} outputs from {volts[0]:.4f} V and "
             f"{others.size} other outputs up to {others[-1]:.4f} V; expected {want_volts} "
             f"from {SWEEP_LOW} V and {want_others} up to {vdd:.4f} V")
    if (np.max(np.abs(swept.reshape(others.size, count) - volts)) > 1e-9
            or np.max(np.abs(held.reshape(others.size, count) - others[:, None])) > 1e-9):
        fail("the nested sweep is not a regular grid")
    return volts, others


def measure(tables, vdd):
    msb = tables["cell_msb", "on", "on"]
    lin = tables["cell_lin", "on", "on"]
    mid = vdd - nodesolve.MID_DROP
    figures = []
    points = (("low", vdd - nodesolve.LOW_DROP), ("mid", vdd - nodesolve.MID_DROP), ("high", vdd))
    for label, v in points:
        g_msb, g_lin = msb.conductance(v, mid), lin.conductance(v, mid)
        figures += [(f"g_msb_{label}_us", abs(g_msb) * 1e6), (f"g_lin_{label}_us", abs(g_lin) * 1e6),
                    (f"g_ratio_{label}", abs(g_lin / g_msb))]

    prediction = nodesolve.predict(tables)
    figures += [("inl_on_pred_lsb", prediction["inl_on"]),
                ("inl_off_pred_lsb", prediction["inl_off"]),
                ("ratio_pred", prediction["ratio"])]

    # Lin current against the MSB cell's extra unit, both outputs in the middle
    i_lin = float(lin.current(mid, mid))
    i_extra = float(msb.current(mid, mid) - tables["cell_msb", "on", "off"].current(mid, mid))
    figures += [("i_lin_ua", abs(i_lin) * 1e6), ("i_extra_ua", abs(i_extra) * 1e6),
                ("lin_extra_err_pct", abs(i_extra - i_lin) / abs(i_lin) * 100)]
    return figures


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    temp = environment("SIGNOFF_TEMP")
    text, currents = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)
    sweep = run(folder, text)

    # Tables
    names = ["v-sweep", "v(mid)"] + [vector for *_, vector in currents]
    try:
        data = read_wrdata(sweep, names)
    except ValueError as error:
        fail(str(error))
    volts, others = grid(data["v-sweep"], data["v(mid)"], vdd)
    for cell, side, lin, vector in currents:
        nodesolve.write_table(folder / nodesolve.table_name(cell, side, lin), volts, others,
                              data[vector].reshape(others.size, volts.size),
                              cell=cell, side=side, linearization=lin,
                              gate=GATES[cell][0 if side == "on" else 1],
                              corner=corner, vdd=f"{vdd:g}", temp=temp, units=1)

    # Figures, read back through the strict reader
    try:
        tables = nodesolve.read_tables(folder)
        figures = measure(tables, vdd)
    except ValueError as error:
        fail(str(error))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
