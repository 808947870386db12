#!/usr/bin/env python3
# =============================================================================
# inl_post.py  INL figures of the inl and mc benches
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import dcsweep, linearity             # noqa: E402


def figures(folder, on_only=False):
    """Print the INL figures of folder/inl_on.txt and, unless on_only, inl_off.txt."""
    outp, outn = dcsweep.read(folder / "inl_on.txt")
    inl_se = linearity.single_ended_inl(outp, outn)
    inl_diff = linearity.differential_inl(outp, outn)
    dnl = max(np.abs(linearity.endpoint_inl(v)[1]).max() for v in (outp, outn))
    print(f"inl_se_lsb = {inl_se:.4f}")
    print(f"inl_diff_lsb = {inl_diff:.4f}")
    print(f"dnl_se_lsb = {dnl:.4f}")
    print(f"full_scale_ma = {(outp[0] - outp[-1]) / 50 * 1e3:.4f}")

    if on_only:
        return
    outp, outn = dcsweep.read(folder / "inl_off.txt")
    inl_off = linearity.single_ended_inl(outp, outn)
    print(f"inl_se_off_lsb = {inl_off:.4f}")
    print(f"inl_diff_off_lsb = {linearity.differential_inl(outp, outn):.4f}")
    print(f"inl_se_ratio = {inl_off / inl_se:.3f}")


def main():
    figures(Path(os.environ.get("SIGNOFF_DIR", ".")), "--on-only" in sys.argv)


if __name__ == "__main__":
    main()
