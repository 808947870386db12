#!/usr/bin/env python3
# =============================================================================
# plot_inl.py  INL against code, linearization on and off
# =============================================================================
"""Plot single-ended INL of OUTP against code from an inl bench run folder."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.codes import in_code_order            # noqa: E402
from meas.linearity import endpoint_inl         # noqa: E402
from meas.ngspice import read_wrdata            # noqa: E402

COLUMNS = ["v-sweep", "v(outp)", "v(outn)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the inl bench")
    parser.add_argument("--title", default="")
    parser.add_argument("--lin", choices=["on", "off", "both"], default="both")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    curves = [("on", "inl_on.txt"), ("off", "inl_off.txt")]
    for lin, name in curves:
        if args.lin not in (lin, "both"):
            continue
        path = Path(args.folder) / name
        label = f"linearization {lin}"
        data = read_wrdata(path, COLUMNS)
        codes, outp, outn = in_code_order(data["v-sweep"], data["v(outp)"], data["v(outn)"])
        axis.plot(codes, endpoint_inl(outp)[0], label=f"OUTP, {label}", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
