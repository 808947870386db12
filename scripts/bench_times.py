#!/usr/bin/env python3
# =============================================================================
# bench_times.py  run time of each bench run of a signoff run
# =============================================================================
"""Print the time of every bench run under one or more signoff output folders.

A run starts when signoff writes its command file and ends with its last log.
A run counts as finished only if one of its logs holds a figure line; any
other run is reported as unfinished with the time up to its last log write.
Each ngspice process uses one thread. A bench that runs several side by side
(inl, model) prints its processes' core time as cpu_minutes, which counts in
place of its wall time; every other run counts its wall time, which is its
core time only while the machine runs no more processes than it has cores.
The core time of a whole CI run is printed by .ci/run.
"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$", re.M)
CPU    = re.compile(r"^\s*cpu_minutes\s*=\s*([0-9.]+)\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")


def run_time(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.log.cmd")]
    logs = [folder / name for name in LOGS if (folder / name).exists()]
    if not starts or not logs:
        return None, False, None
    end = max(path.stat().st_mtime for path in logs)
    texts = [path.read_text(errors="replace") for path in logs]
    finished = any(FIGURE.search(text) for text in texts)
    cpu = [float(match.group(1)) for text in texts for match in CPU.finditer(text)]
    return (end - min(starts)) / 60, finished, (cpu[-1] if cpu else None)


def main():
    roots = [Path(arg) for arg in sys.argv[1:]] or [Path("build/signoff/maelin")]
    total, unfinished, count = 0.0, 0, 0
    for root in roots:
        runs = sorted({path.parent for path in (root / "spec").glob("*/*/*.log.cmd")})
        if not runs:
            print(f"no bench runs under {root / 'spec'}")
            return 1
        print(f"{root}")
        for folder in runs:
            minutes, finished, cpu = run_time(folder)
            count += 1
            name = f"  {folder.parent.name:10s} {folder.name:20s}"
            if minutes is None:
                unfinished += 1
                print(f"{name} unfinished, no log")
            elif not finished:
                unfinished += 1
                print(f"{name} unfinished after {minutes:6.1f} min")
            elif cpu is not None:
                total += cpu
                print(f"{name} {minutes:6.1f} min, {cpu:.1f} core-minutes")
            else:
                total += minutes
                print(f"{name} {minutes:6.1f} min")
    print(f"{count} runs, {total:.1f} minutes in finished runs (core time where printed, "
          f"else wall time), {unfinished} unfinished")
    return 0


if __name__ == "__main__":
    sys.exit(main())
