#!/usr/bin/env python3
# =============================================================================
# crossings.py  short benches at the crossed corners
# =============================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/crossings.toml"

CORNERS = {
    "ss_hot_low":   "ss, 1.08 V, 85 C",
    "ff_hot_low":   "ff, 1.08 V, 85 C",
    "ff_res_slow":  "ff, 1.32 V, 85 C, passives wcs",
    "ss_res_fast":  "ss, 1.08 V, -20 C, passives bcs",
    "tt_vddd_low":  "tt, 27 C, VDDA 1.32 V, VDDD 1.08 V",
    "tt_vddd_high": "tt, 27 C, VDDA 1.08 V, VDDD 1.32 V",
    "ss_cold_high": "ss, 1.32 V, -20 C",
}

BENCHES = ["fullscale", "cells", "settle", "func", "bias_loop"]

# the cells bench also runs at the locked corners, for its figures against tt
LOCKED = {
    "tt":      "tt, 1.2 V, 27 C",
    "ss_cold": "ss, 1.08 V, -20 C, passives wcs",
    "ff_hot":  "ff, 1.32 V, 85 C, passives bcs",
}

# figure, label, limit kind, limit, where; g ratios are read against tt's
CELL_FIGURES = [
    ("g_ratio_low",         "lin/MSB conductance, lowest output, of tt's", "band", 0.15, ""),
    ("g_ratio_mid",         "lin/MSB conductance, mid-swing, of tt's",     "band", 0.15, ""),
    ("g_ratio_high",        "lin/MSB conductance, supply, of tt's",        "band", 0.15, ""),
    ("ratio_pred",          "INL ratio, node solve",                        "min",  4.0,  ""),
    ("inl_on_pred_lsb",     "INL on, node solve (LSB)",                     "max",  0.1,  " (design aim)"),
    ("lin_extra_err_pct",   "lin source, its two states (%)",               "max",  2.0,  " (design aim)"),
    ("margin_stack_min_mv", "least stack margin (mV)",                      "min",  20.0, ""),
    ("reg_vswh_mv",         "VSWH regulation, csr - refn (mV)",             "max",  10.0, " in regulation"),
    ("reg_vlh_mv",          "VLH regulation, pr - refp (mV)",               "max",  10.0, ""),
    ("amp_margin_min_mv",   "least amplifier margin (mV)",                  "min",  20.0, " in regulation"),
    ("vswh_headroom_mv",    "VSWH under the supply, range A (mV)",          None,   None, ""),
]

# figure, bench, limit kind, limit, label, where the limit holds
FIGURES = [
    ("range_a_outp_ma",   "fullscale", None,  None, "range A full scale (mA)",    ""),
    ("range_b_err_pct",   "fullscale", "max", 3.0,  "range_b (%)",                ""),
    ("inl_on_pred_lsb",   "cells",     "max", 0.5,  "INL on, node solve (LSB)",   " (inl_se)"),
    ("inl_off_pred_lsb",  "cells",     None,  None, "INL off, node solve (LSB)",  ""),
    ("ratio_pred",        "cells",     "min", 4.0,  "INL ratio, node solve",      " (row at ss_cold)"),
    ("settle_ns",         "settle",    "max", 2.5,  "settle_fs (ns)",             ""),
    ("ramp_err_lsb",      "func",      "max", 1.0,  "func (LSB)",                 ""),
    ("phase_margin_deg",  "bias_loop", "min", 45.0, "bias loop margin (deg)",     ""),
]

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def figures_of(folder, names):
    """Figures printed as NAME = VALUE or NAME=VALUE in a bench's logs."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        for name in names:
            for match in re.finditer(rf"\b{name}\s*=\s*{NUMBER}", text):
                found[name] = float(match.group(1))
    return found


def run(corner, out, jobs, benches=BENCHES):
    """True when every bench ran and gave its figures.

    signoff sim judges every row of the configuration at the corner it runs,
    also a row held at tt only, and exits 1 when one is missed. A missed row
    is the table's business; a bench that gave no value is a failed run.
    """
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner,
               "--out", str(out / corner), "-j", str(jobs)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="", flush=True)
    print(result.stderr, end="", file=sys.stderr, flush=True)
    if result.returncode == 0:
        return True
    broken = [line for line in result.stdout.splitlines()
              if line.startswith("row ") and ", missed " not in line and ", met " not in line]
    return not broken and "row " in result.stdout


def cell_text(value, kind, limit):
    if value is None:
        return "no figure"
    text = f"{value:.4g}"
    if kind == "max" and value > limit or kind == "min" and value < limit:
        text += " (under)" if kind == "min" else " (over)"
    return text


def table(out):
    header = ["Figure", "Limit", *CORNERS]
    rows = []
    missing = False
    for name, bench, kind, limit, label, where in FIGURES:
        bound = "" if kind is None else f"{'at most' if kind == 'max' else 'at least'} {limit:g}{where}"
        cells = []
        for corner in CORNERS:
            found = figures_of(out / corner / "spec" / bench / corner, [name])
            value = found.get(name)
            missing |= value is None
            cells.append(cell_text(value, kind, limit))
        rows.append([label, bound, *cells])
    return header, rows, missing


def cell_table(out):
    """The cells bench at the locked corners and the crossings, g ratios against tt."""
    corners = [*LOCKED, *CORNERS]
    found = {corner: figures_of(out / corner / "spec" / "cells" / corner, [name for name, *_ in CELL_FIGURES])
             for corner in corners}
    rows, missing = [], False
    for name, label, kind, limit, where in CELL_FIGURES:
        if kind == "band":
            bound = f"within {limit:.0%} of tt"
        elif kind is None:
            bound = ""
        else:
            bound = f"{'at most' if kind == 'max' else 'at least'} {limit:g}{where}"
        cells = []
        for corner in corners:
            value = found[corner].get(name)
            typical = found["tt"].get(name)
            if value is None or (kind == "band" and not typical):
                missing = True
                cells.append("no figure")
            elif kind == "band":
                share = value / typical
                cells.append(f"{share:.3f}" + (" (outside)" if abs(share - 1) > limit else ""))
            else:
                cells.append(cell_text(value, kind, limit))
        rows.append([label, bound, *cells])
    return ["Figure", "Limit", *corners], rows, missing


def rst_grid(header, rows):
    widths = [max(len(str(line[i])) for line in [header, *rows]) for i in range(len(header))]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    head = rule.replace("-", "=")

    def line(items):
        return "| " + " | ".join(str(item).ljust(w) for item, w in zip(items, widths)) + " |"

    text = [rule, line(header), head]
    for row in rows:
        text += [line(row), rule]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--table", type=Path, default=Path("doc/notes/crossings_table.rst"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only-table", action="store_true")
    args = parser.parse_args()

    failed = []
    if not args.only_table:
        for corner in LOCKED:
            if not run(corner, args.out, args.jobs, ["cells"]):
                failed.append(corner)
        for corner in CORNERS:
            if not run(corner, args.out, args.jobs):
                failed.append(corner)

    header, rows, missing = table(args.out)
    cell_header, cell_rows, cell_missing = cell_table(args.out)
    missing |= cell_missing
    legend = "\n".join(f"- ``{name}``: {about}" for name, about in {**LOCKED, **CORNERS}.items())
    args.table.write_text(
        ".. Generated by scripts/crossings.py (make crossings); do not edit.\n\n"
        f"{legend}\n\nThe short benches at the seven crossings:\n\n{rst_grid(header, rows)}\n"
        f"The cells bench at the locked corners and the crossings:\n\n{rst_grid(cell_header, cell_rows)}")
    print(f"wrote {args.table}")

    if failed or missing:
        print(f"crossings: runs failed at {failed or 'none'}, "
              f"{'some figures missing' if missing else 'every figure found'}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
