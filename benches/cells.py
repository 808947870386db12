#!/usr/bin/env python3
# =============================================================================
# cells.py  Cell I(V) tables and node solve, range A
# =============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import cellchar, ngspice, nodesolve   # noqa: E402


def fail(message):
    print(f"cells: {message}", file=sys.stderr)
    sys.exit(1)


# -----------------------------------------------------------------------------
# Tables and figures
# -----------------------------------------------------------------------------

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
    try:
        folder, vdd, corner, temp, header, netlist = ngspice.signoff_environment()
    except ValueError as error:
        fail(str(error))

    # Tables, then figures read back through the strict reader
    try:
        cellchar.characterize_iv(folder, header, netlist, vdd, corner, temp)
        tables = nodesolve.read_tables(folder)
        figures = measure(tables, vdd)
    except ValueError as error:
        fail(str(error))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
