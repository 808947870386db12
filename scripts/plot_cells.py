#!/usr/bin/env python3
# =============================================================================
# plot_cells.py  cell output conductance against output voltage
# =============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402
import numpy as np                              # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.nodesolve import read_tables          # noqa: E402

SWING = 0.4          # V under the supply at full scale
CELLS = [("cell_msb", "MSB cell"), ("cell_lin", "lin cell"), ("cell_bin", "binary cell")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER of a cells bench run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(CELLS), figsize=(9, 3.2), sharey=False)
    for run in args.runs:
        label, folder = run.split("=", 1)
        tables = read_tables(folder)
        for axis, (cell, name) in zip(axes, CELLS):
            table = tables[cell, "on", "on"]
            vdd = table.header["vdd"]
            volts = np.linspace(vdd - SWING, vdd, 41)
            other = table.others[len(table.others) // 2]
            siemens = [table.conductance(v, other) for v in volts]
            axis.plot(volts - vdd, np.array(siemens) * 1e6, label=label, linewidth=1)
            axis.set_title(name, fontsize=9)

    for axis in axes:
        axis.set_xlabel("output under the supply (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("conductance (uS)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)


if __name__ == "__main__":
    main()
