#!/usr/bin/env python3
# =============================================================================
# margins.py  Bias level offsets and stack margins of one mismatch sample
# =============================================================================
"""Level offsets from nominal and the MSB stack's least margin, one sample.

The margin deck of the cells bench runs twice: with the sample's mismatch
(signoff's header) and without it, from the same header with the kit's
mismatch libraries swapped for their plain sections. A run without mismatch
reads every offset as zero. VSWH follows VBC and VLH follows VBL by design,
so each is also printed less the level that it follows.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import cellchar, ngspice   # noqa: E402

# level, vector of the operating point
OFFSETS = (("vbc", "v_vbc_a"), ("vswh", "v_vswh_a"), ("csr_refn", "r_vswh_a"),
           ("vlh", "v_vlh_a"), ("pr_refp", "r_vlh_a"), ("vbl", "v_vbl_a"))
# a regulated level less the level that it follows by design
OWN_OFFSETS = (("vswh_own", "v_vswh_a", "v_vbc_a"), ("vlh_own", "v_vlh_a", "v_vbl_a"))

MISMATCH_LIB = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.IGNORECASE | re.MULTILINE)


def nominal_header(text):
    """The header with each mismatch library section swapped for its plain one."""
    return MISMATCH_LIB.sub(r"\1", text)


def figures(sample, nominal):
    """Offsets in mV, then the least MSB and binary stack margins of the sample."""
    found = [(f"{level}_offset_mv", (sample[name] - nominal[name]) * 1e3) for level, name in OFFSETS]
    found += [(f"{level}_offset_mv", (sample[name] - sample[follows] - nominal[name] + nominal[follows]) * 1e3)
              for level, name, follows in OWN_OFFSETS]
    margins = cellchar.stack_margins(sample)
    found.append(("margin_msb_min_mv", min(margins[name] for name in cellchar.MSB_MARGINS) * 1e3))
    found.append(("margin_bin_min_mv", min(margins[name] for name in cellchar.BIN_MARGINS) * 1e3))
    return found


def main():
    folder, vdd, _, _, header, netlist = ngspice.signoff_environment()
    plain = folder / "nominal"
    plain.mkdir(parents=True, exist_ok=True)
    plain_header = plain / "header.spice"
    plain_header.write_text(nominal_header(Path(header).read_text()))

    # range A with linearization on, the block that the cells hang on
    blocks = cellchar.BIAS_BLOCKS[:1]
    sample = cellchar.operating_point(folder, header, netlist, vdd, blocks)
    nominal = cellchar.operating_point(plain, plain_header, netlist, vdd, blocks)
    for name, value in figures(sample, nominal):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
