# ------------------------------------------------------------------------------
# nodesolve.py  Cell I(V) tables and output node solve
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas import linearity
from meas.codes import BINARY_BITS, MSB_CELLS

CODES      = 1024
LOAD_OHM   = 50.0
MID_DROP   = 0.2       # V under the supply, the middle of the 0.4 V swing
LOW_DROP   = 0.414     # V under the supply, the lowest output in range A
FIT_POINTS = 9         # table points in each conductance fit
GRID_TOL   = 1e-9      # V, rounding allowed between repeated sweep values

CELLS      = ("cell_msb", "cell_bin")
SIDES      = ("on", "off")
LIN_STATES = ("on", "off")
REQUIRED   = ("cell", "side", "linearization", "vdd", "points")
TITLE      = "# maelin cell table"
COLUMNS    = "# v_out_v  v_other_v  i_out_a"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Table:
    """Current sunk by one cell output against its own voltage and the other output's.

    amps[j, i] is the current at volts[i] with the cell's other output at others[j].
    """
    volts: np.ndarray
    others: np.ndarray
    amps: np.ndarray
    header: dict = field(default_factory=dict)
    name: str = "table"

    def _check(self, axis, values, what):
        values = np.asarray(values, dtype=float)
        inside = np.isfinite(values) & (values >= axis[0]) & (values <= axis[-1])
        if not np.all(inside):
            bad = float(values[~inside].flat[0])
            raise ValueError(f"{self.name}: {what} {bad:.6f} V outside the table's "
                             f"{axis[0]:.6f} to {axis[-1]:.6f} V")
        return values

    def current(self, v, other):
        """Bilinear current at own voltage v and other-output voltage other, in A."""
        v = self._check(self.volts, v, "output at")
        other = self._check(self.others, other, "other output at")
        v, other = np.broadcast_arrays(v, other)
        i = np.clip(np.searchsorted(self.volts, v, side="right") - 1, 0, self.volts.size - 2)
        j = np.clip(np.searchsorted(self.others, other, side="right") - 1, 0, max(self.others.size - 2, 0))
        t = (v - self.volts[i]) / (self.volts[i + 1] - self.volts[i])
        if self.others.size == 1:
            return (1 - t) * self.amps[0, i] + t * self.amps[0, i + 1]
        u = (other - self.others[j]) / (self.others[j + 1] - self.others[j])
        return ((1 - t) * (1 - u) * self.amps[j, i] + t * (1 - u) * self.amps[j, i + 1]
                + (1 - t) * u * self.amps[j + 1, i] + t * u * self.amps[j + 1, i + 1])

    def conductance(self, v, other):
        """Slope of a quadratic through the FIT_POINTS points nearest v, at other, in S."""
        self._check(self.volts, v, "output at")
        nearest = np.argsort(np.abs(self.volts - v), kind="stable")[:FIT_POINTS]
        amps = self.current(self.volts[nearest], np.full(nearest.size, float(other)))
        coeffs = np.polyfit(self.volts[nearest] - v, amps, 2)
        return float(coeffs[1])


def table_name(cell, side, lin):
    return f"{cell}_{side}_lin_{lin}.txt"


def write_table(path, volts, others, amps, **header):
    volts = np.asarray(volts, dtype=float)
    others = np.asarray(others, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if amps.shape != (others.size, volts.size):
        raise ValueError(f"{path}: current grid {amps.shape} for {others.size} x {volts.size} voltages")
    lines = [TITLE] + [f"# {key} = {value}" for key, value in header.items()]
    lines += [f"# points = {amps.size}", COLUMNS]
    for j, other in enumerate(others):
        lines += [f"{v: .10e} {other: .10e} {i: .10e}" for v, i in zip(volts, amps[j])]
    Path(path).write_text("\n".join(lines) + "\n")


def _axis(values, path, what):
    steps = np.diff(values)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ValueError(f"{path}: {what} does not rise at step {row} "
                         f"({values[row - 1]:.6f} then {values[row]:.6f} V)")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such cell table")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TITLE:
        raise ValueError(f"{path}: first line is not {TITLE!r}")

    # Header
    header, number = {}, 1
    while number < len(lines) and lines[number].startswith("#"):
        text = lines[number][1:].strip()
        if "=" in text:
            key, value = (part.strip() for part in text.split("=", 1))
            if not key or not value or key in header:
                raise ValueError(f"{path}, line {number + 1}: bad or repeated header entry {text!r}")
            header[key] = value
        number += 1
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise ValueError(f"{path}: header lacks {', '.join(missing)}")
    if lines[number - 1].strip() != COLUMNS:
        raise ValueError(f"{path}: the last header line must name the columns, {COLUMNS!r}")
    try:
        header["vdd"] = float(header["vdd"])
        points = int(header["points"])
    except ValueError:
        raise ValueError(f"{path}: vdd {header['vdd']!r} or points {header['points']!r} "
                         "is not a number") from None

    # Rows
    rows = []
    for index, line in enumerate(lines[number:], start=number + 1):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}, line {index}: {len(fields)} fields, expected 3")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            raise ValueError(f"{path}, line {index}: non-numeric field in {line.strip()!r}") from None
    if len(rows) != points:
        raise ValueError(f"{path}: {len(rows)} rows, the header says {points} (truncated table?)")
    data = np.array(rows).reshape(-1, 3)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the table")

    # Grid: own voltage fastest, every block at one other-output voltage
    starts = np.flatnonzero(np.abs(np.diff(data[:, 1])) > GRID_TOL) + 1
    blocks = np.split(data, starts)
    volts = blocks[0][:, 0]
    if volts.size < 3:
        raise ValueError(f"{path}: {volts.size} output voltages, a table needs at least 3")
    _axis(volts, path, "output voltage")
    for block in blocks:
        if block.shape[0] != volts.size or np.max(np.abs(block[:, 0] - volts)) > GRID_TOL:
            raise ValueError(f"{path}: the block at other output {block[0, 1]:.6f} V does not "
                             "repeat the first block's output voltages")
    others = np.array([block[0, 1] for block in blocks])
    _axis(others, path, "other output voltage")
    amps = np.array([block[:, 2] for block in blocks])
    return Table(volts, others, amps, header, path.name)


def read_tables(folder):
    """Every table of the cells bench in a folder, keyed by (cell, side, linearization)."""
    folder = Path(folder)
    tables = {}
    for cell in CELLS:
        for side in SIDES:
            for lin in LIN_STATES:
                table = read_table(folder / table_name(cell, side, lin))
                found = (table.header["cell"], table.header["side"], table.header["linearization"])
                if found != (cell, side, lin):
                    raise ValueError(f"{table.name}: header names {found}, expected {(cell, side, lin)}")
                tables[cell, side, lin] = table
    supplies = {table.header["vdd"] for table in tables.values()}
    if len(supplies) != 1:
        raise ValueError(f"{folder}: tables disagree on vdd: {sorted(supplies)}")
    return tables


# ------------------------------------------------------------------------------
# Node solve
# ------------------------------------------------------------------------------

def vdd_of(tables):
    return next(iter(tables.values())).header["vdd"]


def steering(codes):
    """Cells that each code steers to OUTP, as (MSB cells, binary units)."""
    codes = np.asarray(codes)
    return codes >> BINARY_BITS, codes & (2**BINARY_BITS - 1)


class Array:
    """The 31 MSB cells, each with its two lin units, and 31 binary units at one output."""

    def __init__(self, tables, lin):
        self.vdd = vdd_of(tables)
        self.msb = {side: tables["cell_msb", side, lin] for side in SIDES}
        self.units = {side: tables["cell_bin", side, lin] for side in SIDES}
        every = [*self.msb.values(), *self.units.values()]
        self.low = max(table.volts[0] for table in every)
        self.high = min(min(table.volts[-1] for table in every), self.vdd)

    def sunk(self, v, other, msb_on, units_on):
        units_total = 2**BINARY_BITS - 1
        return (msb_on * self.msb["on"].current(v, other)
                + (MSB_CELLS - msb_on) * self.msb["off"].current(v, other)
                + units_on * self.units["on"].current(v, other)
                + (units_total - units_on) * self.units["off"].current(v, other))

    def solve(self, other, msb_on, units_on, tolerance=1e-12):
        """Output voltage for each code with the other output given, by bisection."""
        below = np.full(np.shape(msb_on), self.low)
        above = np.full(np.shape(msb_on), self.high)
        if np.any((self.vdd - below) / LOAD_OHM < self.sunk(below, other, msb_on, units_on)):
            raise ValueError(f"an output would sit below the tables' lowest voltage, {self.low:.4f} V")
        if np.any((self.vdd - above) / LOAD_OHM > self.sunk(above, other, msb_on, units_on)):
            raise ValueError(f"an output would sit above {self.high:.4f} V, the tables' top or the supply")
        while np.max(above - below) > tolerance:
            middle = 0.5 * (below + above)
            rising = (self.vdd - middle) / LOAD_OHM > self.sunk(middle, other, msb_on, units_on)
            below = np.where(rising, middle, below)
            above = np.where(rising, above, middle)
        return 0.5 * (below + above)


def solve_codes(tables, lin, tolerance=1e-11, passes=50):
    """V(OUTP) and V(OUTN) for codes 0..1023.

    Each cell's currents depend a little on the other output's voltage, through
    the common-source node and the off switch's leakage, so the two outputs are
    solved in turn until neither moves. An MSB cell's off-side table holds the
    lin unit that its lin switch joins to that output; with linearization off
    the tables were taken with LIN_EN low and the lin sources carry nothing.
    """
    array = Array(tables, lin)
    msb, units = steering(np.arange(CODES))
    outn = np.full(CODES, array.vdd - MID_DROP)
    outp = outn.copy()
    for _ in range(passes):
        new_outp = array.solve(outn, msb, units)
        new_outn = array.solve(new_outp, MSB_CELLS - msb, 2**BINARY_BITS - 1 - units)
        moved = max(np.max(np.abs(new_outp - outp)), np.max(np.abs(new_outn - outn)))
        outp, outn = new_outp, new_outn
        if moved < tolerance:
            return outp, outn
    raise ValueError(f"outputs still moved {moved:.3g} V after {passes} passes of the node solve")


def single_ended(tables, lin):
    """Predicted single-ended INL in LSB, linearization on or off."""
    outp, outn = solve_codes(tables, lin)
    linearity.check_sweep(np.arange(CODES), outp, outn)
    return linearity.single_ended_inl(outp, outn)


def predict(tables):
    """Predicted single-ended INL in LSB, linearization on and off, and their ratio."""
    inl_on = single_ended(tables, "on")
    inl_off = single_ended(tables, "off")
    ratio = inl_off / inl_on if inl_on > 0 else math.inf
    return {"inl_on": inl_on, "inl_off": inl_off, "ratio": ratio}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.nodesolve",
                                     description="Predicted single-ended INL from the cells bench's tables.")
    parser.add_argument("folder", help="run folder of the cells bench")
    args = parser.parse_args(argv)

    try:
        tables = read_tables(args.folder)
        prediction = predict(tables)
    except ValueError as error:
        print(f"nodesolve: {error}", file=sys.stderr)
        return 1

    corner = tables["cell_msb", "on", "on"].header.get("corner", "?")
    print(f"corner {corner}, vdd {vdd_of(tables):.3f} V")
    print(f"inl_on_lsb  = {prediction['inl_on']:.4f}")
    print(f"inl_off_lsb = {prediction['inl_off']:.4f}")
    print(f"ratio       = {prediction['ratio']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
