#!/usr/bin/env python3
# =============================================================================
# sine_post.py  checks that the sine bench played its tone
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.ngspice import read_wrdata            # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "sine.txt", ["time", "v(outp)", "v(outn)"])
    diff = data["v(outn)"] - data["v(outp)"]
    swing = np.ptp(diff[data["time"] > 12.5e-9])
    # the tone spans nearly the whole range; a stuck logic gives a flat output
    print(f"sine_swing_v = {swing:.4f}")


if __name__ == "__main__":
    main()
