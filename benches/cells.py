#!/usr/bin/env python3
# =============================================================================
# cells.py  Cell tables, node solve and stack margins, range A
# =============================================================================
import math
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
    """Figures of the MSB stack, its lin unit and the node solve, in print order.

    With LIN_EN low the lin sources carry nothing, so the on side with
    linearization off is the MSB stack alone, and the off side's change with
    LIN_EN is the lin unit that its lin switch joins to the output. The on
    side's change is the same lin source diverted into the common-source node.
    """
    stack = tables["cell_msb", "on", "off"]
    joined = {lin: tables["cell_msb", "off", lin] for lin in nodesolve.LIN_STATES}
    diverted = {lin: tables["cell_msb", "on", lin] for lin in nodesolve.LIN_STATES}
    mid = vdd - nodesolve.MID_DROP

    # Conductance over the swing, the other output in the middle
    figures = []
    points = (("low", vdd - nodesolve.LOW_DROP), ("mid", mid), ("high", vdd))
    for label, v in points:
        g_msb = stack.conductance(v, mid)
        g_lin = joined["on"].conductance(v, mid) - joined["off"].conductance(v, mid)
        if g_msb == 0:
            raise ValueError(f"MSB stack conductance is zero at {v:.4f} V")
        figures += [(f"g_msb_{label}_us", abs(g_msb) * 1e6), (f"g_lin_{label}_us", abs(g_lin) * 1e6),
                    (f"g_ratio_{label}", abs(g_lin / g_msb))]

    prediction = nodesolve.predict(tables)
    figures += [("inl_on_pred_lsb", prediction["inl_on"]),
                ("inl_off_pred_lsb", prediction["inl_off"]),
                ("ratio_pred", prediction["ratio"])]

    # Lin current joined to the output against the same source diverted
    i_lin = float(joined["on"].current(mid, mid) - joined["off"].current(mid, mid))
    i_extra = float(diverted["on"].current(mid, mid) - diverted["off"].current(mid, mid))
    if i_lin == 0:
        raise ValueError("lin current is zero with LIN_EN high")
    figures += [("i_lin_ua", abs(i_lin) * 1e6), ("i_extra_ua", abs(i_extra) * 1e6),
                ("lin_extra_err_pct", abs(i_extra - i_lin) / abs(i_lin) * 100)]
    return figures


def margin_figures(margins):
    """Margins in mV and the least of the MSB and binary stacks."""
    missing = [name for name, _ in cellchar.margin_names() if name not in margins]
    if missing:
        raise ValueError(f"no margin for {', '.join(missing)}")
    figures = [(f"margin_{name}_mv", margins[name] * 1e3) for name, _ in cellchar.margin_names()]
    least = min(margins[name] for name in cellchar.STACK_MARGINS)
    return figures + [("margin_stack_min_mv", least * 1e3)]


def regulator_figures(point, vdd):
    """Regulation errors and amplifier margins of both loops, in mV.

    Each loop's error is its replica node less its reference, signed for each
    bias block and as the largest magnitude over both ranges, which the rows
    hold. The headroom is how far VSWH sits under the supply in range A, and
    tells a loop saturated at the supply from one in regulation.
    """
    ranges = [tag for tag, lin, _ in cellchar.BIAS_BLOCKS if lin == "on"]
    figures = []
    for loop, (_, _, devices) in cellchar.REGULATORS.items():
        figures += [(f"reg_{loop}_{tag}_mv", point[f"r_{loop}_{tag}"] * 1e3) for tag, _, _ in cellchar.BIAS_BLOCKS]
        figures.append((f"reg_{loop}_mv", max(abs(point[f"r_{loop}_{tag}"]) for tag in ranges) * 1e3))
        margins = {device: min(point[f"a_{loop}_{tag}_{device.lower()}"] for tag in ranges)
                   for device, _ in devices}
        weakest = min(margins, key=margins.get)
        print(f"{loop} amplifier: least margin {margins[weakest] * 1e3:.1f} mV at {weakest}, both ranges")
        figures.append((f"amp_margin_{loop}_mv", margins[weakest] * 1e3))
    figures.append(("amp_margin_min_mv", min(value for name, value in figures if name.startswith("amp_margin"))))
    figures.append(("vswh_headroom_mv", (vdd - point["v_vswh_a"]) * 1e3))
    figures.append(("vlh_lin_off_shift_mv", (point["v_vlh_aoff"] - point["v_vlh_a"]) * 1e3))
    figures.append(("vll_lin_off_mv", point["v_vll_aoff"] * 1e3))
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
        point = cellchar.operating_point(folder, header, netlist, vdd)
        figures += margin_figures(cellchar.stack_margins(point))
        figures += regulator_figures(point, vdd)
    except ValueError as error:
        fail(str(error))

    unread = [name for name, value in figures if not math.isfinite(value)]
    if unread:
        fail(f"no finite value for {', '.join(unread)}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
