#!/usr/bin/env python3
# =============================================================================
# bench_times.py  run time of each bench run of a signoff run
# =============================================================================
"""Print the wall time of every bench run from its deck and log times."""
import sys
from pathlib import Path


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/maelin") / "spec"
    runs = sorted(folder.glob("*/*/run.sp"))
    if not runs:
        print(f"no bench runs under {folder}")
        return 1
    total = 0.0
    for deck in runs:
        log = deck.with_name("run.log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime if log.exists() else float("nan")
        total += seconds if seconds == seconds else 0.0
        print(f"{deck.parent.parent.name:10s} {deck.parent.name:16s} {seconds / 60:6.1f} min")
    print(f"{'all runs':27s} {total / 60:6.1f} min of one core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
