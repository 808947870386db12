#!/usr/bin/env python3
# =============================================================================
# plot_model.py  Model spectra and cell conductance plots
# =============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402
import numpy as np                              # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import model_record, nodesolve, spectrum   # noqa: E402

FS     = 400e6
RECORD = 4096
TONES  = (("fs17", FS / 17, "fs/17"), ("fs3", FS / 3, "fs/3"))
STAMP  = {"Software": "model/plot_model.py"}


def spectra(folder, out, corner):
    """One PNG a tone, both ranges, from the records of one model bench run."""
    written = []
    for tone, frequency, label in TONES:
        cycles = spectrum.coherent_cycles(RECORD, FS, frequency)
        codes = spectrum.tone_codes(RECORD, cycles, count=RECORD + model_record.WARMUP)
        figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
        for axis, name in zip(axes, ("a", "b")):
            outp, outn = model_record.read_record(folder / f"{tone}_{name}_out.txt", codes)
            diff = model_record.differential(outp, outn, codes)
            record = diff[model_record.WARMUP:model_record.WARMUP + RECORD]
            sfdr = spectrum.sfdr_coherent(record, cycles)
            power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
            dbc = 10 * np.log10(np.maximum(power / power[cycles], 1e-20))
            megahertz = np.arange(power.size) * FS / RECORD / 1e6
            axis.plot(megahertz[1:], dbc[1:], linewidth=0.6)
            axis.set_ylim(-130, 5)
            axis.set_ylabel("dBc")
            axis.set_title(f"range {name.upper()}, SFDR {sfdr:.1f} dBc", fontsize=9)
            axis.grid(alpha=0.3)
        axes[-1].set_xlabel("MHz")
        figure.suptitle(f"model, {corner}: differential output, {RECORD} conversions, tone near {label}",
                        fontsize=10)
        figure.tight_layout()
        path = out / f"model_spectrum_{tone}_{corner}.png"
        figure.savefig(path, dpi=90, metadata=STAMP)
        plt.close(figure)
        written.append(path)
    return written


def conductance(folders, out):
    """MSB cell conductance on both sides against output voltage, range A, at each corner.

    The off side is the lin unit that the cell's lin switch joins to the output.
    """
    figure, axis = plt.subplots(figsize=(7, 4))
    for index, folder in enumerate(folders):
        tables = folder / "range_a"
        on = nodesolve.read_table(tables / nodesolve.table_name("cell_msb", "on", "on"))
        off = nodesolve.read_table(tables / nodesolve.table_name("cell_msb", "off", "on"))
        vdd, corner = on.header["vdd"], on.header.get("corner", folder.name)
        volts = np.linspace(vdd - nodesolve.LOW_DROP, vdd, 40)
        mid = vdd - nodesolve.MID_DROP
        for table, style, name in ((on, "-", "on side"), (off, "--", "off side")):
            siemens = [table.conductance(v, mid) * 1e6 for v in volts]
            axis.plot(vdd - volts, siemens, style, color=f"C{index % 10}", label=f"{name}, {corner}")
    axis.set_xlabel("drop under the supply (V)")
    axis.set_ylabel("output conductance (uS)")
    axis.set_title("MSB cell tables of the model bench, range A, linearization on", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = out / "model_cell_conductance.png"
    figure.savefig(path, dpi=90, metadata=STAMP)
    plt.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser(description="Plots of model bench runs.")
    parser.add_argument("--spectra", type=Path, help="run folder whose records are plotted")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--conductance", type=Path, nargs="+", default=[], help="run folders, one a corner")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args()

    try:
        if args.spectra:
            for path in spectra(args.spectra, args.out, args.corner):
                print(path)
        if args.conductance:
            print(conductance(args.conductance, args.out))
    except ValueError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
