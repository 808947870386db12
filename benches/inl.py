#!/usr/bin/env python3
# =============================================================================
# inl.py  DC code sweep of the whole DAC, linearization on and off
# =============================================================================
"""INL of the whole DAC from two DC code sweeps, run side by side in pieces.

The sweep with linearization on and the one with it off each run in four
pieces of 256 steps (meas/dcsweep.py), all eight at once, and are written
as inl_on.txt and inl_off.txt, which inl_post.py reads for the figures, as
it does for the mc bench's one sweep. The run's core time, read from the
ngspice processes, is printed as cpu_minutes.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import dcsweep, ngspice      # noqa: E402
import inl_post                        # noqa: E402

PIECES = 4


def main():
    try:
        folder, _, _, _, header, netlist = ngspice.signoff_environment()
        range_sel = os.environ.get("SIGNOFF_RANGE_SEL")
        with ThreadPoolExecutor(2 * PIECES) as pool:
            runs = {name: dcsweep.submit(pool, folder, header, netlist, name, PIECES, lin_on, range_sel)
                    for name, lin_on in (("inl_on", True), ("inl_off", False))}
            for name, pieces in runs.items():
                dcsweep.merge([piece.result() for piece in pieces], folder / f"{name}.txt")
        inl_post.figures(folder)
    except ValueError as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_minutes = {ngspice.child_cpu_minutes():.4f}")


if __name__ == "__main__":
    main()
