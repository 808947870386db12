# ------------------------------------------------------------------------------
# model_tables.py  Table files of the real-number model
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import cellchar, nodesolve
from meas.codes import BINARY_BITS

TITLE      = "maelin_model_tables"
GRID_TOL   = 1e-7      # V, rounding allowed in a uniform axis
IDEAL_FS   = 8e-3      # A, range A
IDEAL_VDD  = 1.2       # V
MSB_UNITS  = 32
LIN_SHARE  = 0.035     # one lin current, as a share of 33.2 units

# Tables in file order: name, cell, units. The MSB tables hold the cell's two
# lin units, so msb_off carries the lin current that is joined to the output.
TABLES = (("msb_on", "cell_msb", None), ("msb_off", "cell_msb", None),
          *((f"bin{bit}_{side}", "cell_bin", 2**bit) for bit in range(BINARY_BITS) for side in ("on", "off")))
HEADER = ("corner", "range", "vdd", "wire_capacitance", "volts", "others")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def uniform(axis, what):
    """(count, first, step) of an evenly spaced axis, or ValueError."""
    axis = np.asarray(axis, dtype=float)
    if axis.size < 3:
        raise ValueError(f"{what} axis has {axis.size} points, at least 3 are needed")
    step = (axis[-1] - axis[0]) / (axis.size - 1)
    if step <= 0 or np.max(np.abs(axis - (axis[0] + step * np.arange(axis.size)))) > GRID_TOL:
        raise ValueError(f"{what} axis is not evenly spaced and rising")
    return axis.size, float(axis[0]), float(step)


def write(path, corner, range_name, vdd, wire_capacitance, volts, others, entries):
    """entries: {name: (current[others, volts], conductance[others, volts], capacitance[volts])}."""
    volt_axis = uniform(volts, "output voltage")
    other_axis = uniform(others, "other output voltage")
    lines = [TITLE,
             f"corner {corner}",
             f"range {range_name}",
             f"vdd {vdd:.6g}",
             f"wire_capacitance {wire_capacitance:.6e}",
             f"volts {volt_axis[0]} {volt_axis[1]:.9g} {volt_axis[2]:.9g}",
             f"others {other_axis[0]} {other_axis[1]:.9g} {other_axis[2]:.9g}"]
    for name, *_ in TABLES:
        current, conductance, capacitance = (np.asarray(array, dtype=float) for array in entries[name])
        if current.shape != (len(others), len(volts)) or conductance.shape != current.shape:
            raise ValueError(f"table {name}: grid {current.shape}, expected {(len(others), len(volts))}")
        if capacitance.shape != (len(volts),):
            raise ValueError(f"table {name}: {capacitance.size} capacitances for {len(volts)} voltages")
        lines.append(f"table {name}")
        for block in (current.ravel(), conductance.ravel(), capacitance):
            for start in range(0, block.size, 8):
                lines.append(" ".join(f"{value:.10e}" for value in block[start:start + 8]))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def conductance_of(current, volts):
    """dI/dV along the own output voltage, second order at the ends."""
    return np.gradient(current, volts, axis=1, edge_order=2)


def from_characterization(path, iv_folder, caps, cap_volts, corner, range_name, vdd, wire_capacitance):
    """Model table of one range from the characterization's tables, linearization on."""
    entries, volts, others = {}, None, None
    for name, cell, units in TABLES:
        side = name.rsplit("_", 1)[1]
        table = nodesolve.read_table(Path(iv_folder) / cellchar.table_file(cell, units, side, "on"))
        if volts is None:
            volts, others = table.volts, table.others
        elif table.volts.shape != volts.shape or table.others.shape != others.shape \
                or np.max(np.abs(table.volts - volts)) > GRID_TOL \
                or np.max(np.abs(table.others - others)) > GRID_TOL:
            raise ValueError(f"{table.name}: grid differs from the first table's")
        farads = np.interp(volts, cap_volts, caps[cell, units, side])
        entries[name] = (table.amps, conductance_of(table.amps, volts), farads)
    write(path, corner, range_name, vdd, wire_capacitance, volts, others, entries)


def ideal(path):
    """Ideal cells: exact 8 mA range A units, no output conductance, no cell capacitance.

    Each MSB cell puts one lin current on each output whichever way it
    steers, so msb_on holds 32 units plus one lin current and msb_off one
    lin current.
    """
    vdd = IDEAL_VDD
    count = int(round((vdd + cellchar.SWEEP_OVER - cellchar.SWEEP_LOW) / cellchar.SWEEP_STEP)) + 1
    volts = cellchar.SWEEP_LOW + cellchar.SWEEP_STEP * np.arange(count)
    others = vdd - cellchar.HELD_DROP + cellchar.HELD_STEP * np.arange(
        int(round(cellchar.HELD_DROP / cellchar.HELD_STEP)) + 1)
    unit = IDEAL_FS / 1023
    lin = LIN_SHARE * (MSB_UNITS + 1.2) * unit
    amps = {"msb_on": MSB_UNITS * unit + lin, "msb_off": lin}
    for bit in range(5):
        amps[f"bin{bit}_on"], amps[f"bin{bit}_off"] = 2**bit * unit, 0.0
    shape = (others.size, volts.size)
    entries = {name: (np.full(shape, value), np.zeros(shape), np.zeros(volts.size))
               for name, value in amps.items()}
    write(path, "ideal", "A", vdd, 0.0, volts, others, entries)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    """Header and tables of a model table file, checked as strictly as the model reads it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such model table file")
    words = path.read_text().split()
    if not words or words[0] != TITLE:
        raise ValueError(f"{path}: first word is not {TITLE!r}")
    position = 1

    def take(what):
        nonlocal position
        if position >= len(words):
            raise ValueError(f"{path}: file ends where {what} was expected (truncated?)")
        position += 1
        return words[position - 1]

    def number(what):
        text = take(what)
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {what} is {text!r}, not a number") from None
        if not np.isfinite(value):
            raise ValueError(f"{path}: {what} is {text}")
        return value

    header = {}
    for key in HEADER:
        if take(key) != key:
            raise ValueError(f"{path}: expected {key!r} at word {position}")
        if key in ("corner", "range"):
            header[key] = take(key)
        elif key in ("volts", "others"):
            header[key] = (int(number(f"{key} count")), number(f"{key} first"), number(f"{key} step"))
        else:
            header[key] = number(key)
    volt_count, other_count = header["volts"][0], header["others"][0]
    if volt_count < 3 or other_count < 2:
        raise ValueError(f"{path}: grid of {volt_count} x {other_count} points is too small")

    tables = {}
    grid_size = volt_count * other_count
    for name, *_ in TABLES:
        if take(f"table {name}") != "table" or take(f"table {name}") != name:
            raise ValueError(f"{path}: expected 'table {name}' at word {position - 1}")
        values = np.array([number(f"a value of table {name}") for _ in range(2 * grid_size + volt_count)])
        tables[name] = (values[:grid_size].reshape(other_count, volt_count),
                        values[grid_size:2 * grid_size].reshape(other_count, volt_count),
                        values[2 * grid_size:])
    if take("end") != "end" or position != len(words):
        raise ValueError(f"{path}: expected 'end' as the last word")
    return header, tables


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model_tables",
                                     description="Table files of the real-number model.")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("ideal", help="write the table of ideal cells (8 mA, range A)")
    writer.add_argument("output")
    checker = commands.add_parser("check", help="read a table file and print its header")
    checker.add_argument("table")
    args = parser.parse_args(argv)

    try:
        if args.command == "ideal":
            ideal(args.output)
        else:
            header, _ = read(args.table)
            print(" ".join(f"{key}={value}" for key, value in header.items()))
    except (OSError, ValueError) as error:
        print(f"model_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
