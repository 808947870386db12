#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cell_tables.py  Writes the node solve's test tables
# ------------------------------------------------------------------------------
# Writes cell_tables/ next to this script: sets of eight tables in the cells
# bench's format, made of straight lines with the coefficients below, and
# broken single tables. Rerun after changing a value. tests/test_nodesolve.py
# imports this script for the coefficients of its hand solves.

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from meas import nodesolve                      # noqa: E402

VDD      = 1.2
UNIT_A   = 0.4 / 50 / 1023    # one LSB of current, 0.4 V full scale
LIN_A    = 9.1e-6
VOLTS    = np.round(np.arange(0.5, 1.3001, 0.05), 6)
OTHERS   = np.round(np.arange(0.7, 1.2001, 0.1), 6)
MID      = VDD - 0.2
MSB_G    = 1e-6               # S, 32 units of the sloped sets

# Straight-line parts, current = i0 + g * (v - VDD) + x * (other - VDD) for the
# units and i0 + g * (v - MID) for the lin unit. The MSB cell is 32 units on
# its on side and 32 off units on its off side; with linearization on, its
# on side adds the diverted lin current LIN_A and its off side the lin unit.
SETS = {
    # zero conductance everywhere
    "ideal": {"unit": (UNIT_A, 0.0, 0.0), "lin": (LIN_A, 0.0), "off": (0.0, 0.0, 0.0)},
    # 1 uS an MSB cell and no lin conductance, a bow of about 0.41 LSB
    "slope": {"unit": (UNIT_A, MSB_G / 32, 0.0), "lin": (LIN_A, 0.0), "off": (0.0, 0.0, 0.0)},
    "slope_negative": {"unit": (UNIT_A, -MSB_G / 32, 0.0), "lin": (LIN_A, 0.0), "off": (0.0, 0.0, 0.0)},
    # lin units at half, once and one and a half times the MSB stack's conductance
    "lin_half": {"unit": (UNIT_A, MSB_G / 32, 0.0), "lin": (LIN_A, 0.5 * MSB_G), "off": (0.0, 0.0, 0.0)},
    "lin_matched": {"unit": (UNIT_A, MSB_G / 32, 0.0), "lin": (LIN_A, MSB_G), "off": (0.0, 0.0, 0.0)},
    "lin_over": {"unit": (UNIT_A, MSB_G / 32, 0.0), "lin": (LIN_A, 1.5 * MSB_G), "off": (0.0, 0.0, 0.0)},
    # on and off currents that follow the other output, as leakage does
    "coupled": {"unit": (UNIT_A, MSB_G / 32, 0.2e-6 / 32), "lin": (LIN_A, 0.0),
                "off": (0.05e-6 / 32, 0.1e-6 / 32, -0.3e-6 / 32)},
}


def straight(i0, g, x, anchor):
    return i0 + g * (VOLTS[None, :] - anchor) + x * (OTHERS[:, None] - VDD)


def write_set(name, coefficients):
    folder = HERE / "cell_tables" / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    unit, (lin_i0, lin_g), off = coefficients["unit"], coefficients["lin"], coefficients["off"]
    for lin in nodesolve.LIN_STATES:
        on = lin == "on"
        diverted = LIN_A if on else 0.0
        joined = straight(lin_i0 if on else 0.0, lin_g if on else 0.0, 0.0, MID)
        currents = {
            ("cell_msb", "on"): 32 * straight(*unit, VDD) + diverted,
            ("cell_msb", "off"): 32 * straight(*off, VDD) + joined,
            ("cell_bin", "on"): straight(*unit, VDD),
            ("cell_bin", "off"): straight(*off, VDD),
        }
        for (cell, side), amps in currents.items():
            nodesolve.write_table(folder / nodesolve.table_name(cell, side, lin), VOLTS, OTHERS, amps,
                                  cell=cell, side=side, linearization=lin, corner="test", vdd=VDD,
                                  units=1, generated_by="tests/cases/make_cell_tables.py")


def write_broken():
    folder = HERE / "cell_tables" / "broken"
    folder.mkdir(parents=True, exist_ok=True)
    good = (HERE / "cell_tables" / "ideal" / nodesolve.table_name("cell_msb", "on", "on")).read_text()
    lines = good.splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))

    # Killed run: rows cut short of the header's count
    truncated = lines[:first + 40]

    # Two output voltages swapped inside the first block
    swapped = lines.copy()
    swapped[first + 3], swapped[first + 4] = swapped[first + 4], swapped[first + 3]

    # Letter in one exponent
    garbled = lines.copy()
    garbled[first + 5] = garbled[first + 5].replace("e-", "x-", 1)

    # One row missing from the second block, with the count to match
    ragged = lines.copy()
    del ragged[first + VOLTS.size + 2]
    ragged = [line.replace(f"points = {len(lines) - first}", f"points = {len(lines) - first - 1}")
              for line in ragged]

    for name, text in (("truncated.txt", truncated), ("non_monotonic.txt", swapped),
                       ("garbled.txt", garbled), ("ragged.txt", ragged)):
        (folder / name).write_text("".join(text))


def main():
    for name, coefficients in SETS.items():
        write_set(name, coefficients)
    write_broken()


if __name__ == "__main__":
    main()
