#!/usr/bin/env python3
# =============================================================================
# bench_times.py  run time and core time of each bench of a signoff run
# =============================================================================
"""Print the time of every bench run under one or more signoff output folders,
then a table of core-minutes by bench.

A run starts when signoff writes its command file and ends with its last log.
A run counts as finished only if one of its logs holds a figure line; any
other run is reported as unfinished with the time up to its last log write.
A command bench prints the core time of its processes as cpu_minutes. Any
other run counts its wall time, marked as such in the table, which is its
core time only while the machine runs no more processes than it has cores,
and more than that otherwise. The core time of the whole CI run, benches
and everything else, is printed by .ci/run.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE   = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$", re.M)
CPU      = re.compile(r"^\s*cpu_minutes\s*=\s*([0-9.]+)\s*$", re.M)
LOGS = ("run.log", "post.log", "command.log")


def run_time(folder):
    """(wall minutes, finished, core minutes or None) of one run folder."""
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
    benches = defaultdict(lambda: {"runs": 0, "wall": 0.0, "counted": 0.0, "walled": 0})
    unfinished = 0
    for root in roots:
        runs = sorted({path.parent for pattern in ("spec/*/*/*.log.cmd", "faults/*/run/spec/*/*/*.log.cmd")
                       for path in root.glob(pattern)})
        if not runs:
            print(f"no bench runs under {root / 'spec'}")
            return 1
        print(f"{root}")
        for folder in runs:
            minutes, finished, core = run_time(folder)
            fault = folder.parents[3].name if folder.parents[4].name == "faults" else None
            label = f"{folder.parent.name} ({fault})" if fault else folder.parent.name
            name = f"  {label:36s} {folder.name:20s}"
            if minutes is None or not finished:
                unfinished += 1
                print(f"{name} unfinished" + (f" after {minutes:6.1f} min" if minutes is not None else ", no log"))
                continue
            bench = benches[f"{root.name}/{label}"]
            bench["runs"] += 1
            bench["wall"] += minutes
            if core is None:
                bench["counted"] += minutes
                bench["walled"] += 1
                print(f"{name} {minutes:6.1f} min")
            else:
                bench["counted"] += core
                print(f"{name} {minutes:6.1f} min, {core:.1f} core-minutes")

    print("\nminutes by bench, faults included: core time where the bench prints it, else wall time (*)")
    print(f"  {'bench':44s} {'runs':>5s} {'wall':>8s} {'counted':>8s}")
    for name, bench in sorted(benches.items(), key=lambda item: -item[1]["counted"]):
        mark = f" *{bench['walled']}" if bench["walled"] else ""
        print(f"  {name:44s} {bench['runs']:5d} {bench['wall']:8.1f} {bench['counted']:8.1f}{mark}")
    total = sum(bench["counted"] for bench in benches.values())
    print(f"  {'all benches':44s} {sum(b['runs'] for b in benches.values()):5d} "
          f"{sum(b['wall'] for b in benches.values()):8.1f} {total:8.1f}")
    print(f"{unfinished} unfinished runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
