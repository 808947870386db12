#!/usr/bin/env python3
# =============================================================================
# mc.py  DC code sweep of the whole DAC, one mismatch sample
# =============================================================================
"""One sweep with linearization on, as one piece of meas/dcsweep.py.

The sweep is written as inl_on.txt and read by inl_post.py as the inl
bench's is. A step that fails to converge restarts the rest of the sweep
(dcsweep.run_piece), which the run's log prints.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import dcsweep, ngspice      # noqa: E402
import inl_post                        # noqa: E402


def main():
    try:
        folder, _, _, _, header, netlist = ngspice.signoff_environment()
        dcsweep.merge([dcsweep.run_piece(folder, header, netlist, "inl_on_0", 0, dcsweep.STEPS - 1)],
                      folder / "inl_on.txt")
        inl_post.figures(folder, on_only=True)
    except ValueError as error:
        print(f"mc: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
