# ------------------------------------------------------------------------------
# ngspice.py  ngspice deck runs and wrdata reader
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

TIMEOUT_S = 900

# Log lines that fail a run
FAILURES = (r"\berror\b", "aborted", "singular", "too small", "no convergence", "stepping failed",
            "transient op")


def failure_pattern(words):
    return re.compile("|".join(words), re.IGNORECASE)


ERROR_LINE = failure_pattern(FAILURES)

# Newton meets singular matrices on some code steps of the whole-DAC sweep and
# recovers by gmin stepping, so those warnings are not failures there. A code
# that fails to converge stops the sweep short, which its row count catches.
SWEEP_ERROR_LINE = failure_pattern(word for word in FAILURES if word != "singular")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff_environment():
    """Run folder, supply, corner, temperature, header and netlist that signoff sets."""
    names = ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set; run the bench through signoff sim")
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_TEMP"],
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def run(folder, name, text, output, errors=ERROR_LINE, timeout=TIMEOUT_S):
    """Run one deck in folder; raise ValueError on any failure, return the output file."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result_file = folder / output
    result_file.unlink(missing_ok=True)
    log_file = folder / f"{name}_ngspice.log"
    try:
        with open(log_file, "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ValueError(f"ngspice did not finish {name}.sp: {error}") from None
    found = [line for line in log_file.read_text().splitlines() if errors.search(line)]
    if result.returncode != 0 or found:
        raise ValueError(f"ngspice failed (exit {result.returncode}) in {log_file}: "
                         + ("; ".join(found[:3]) or "no error line"))
    return result_file


def child_cpu_minutes():
    """User and system time of the child processes that have ended, in minutes.

    A bench that runs several ngspice processes side by side prints this, so
    that its core time is read from the processes and not from its wall time.
    """
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set.

    names lists every column as in the header, the scale first (for example
    ["time", "v(outp)", "v(outn)"]). Names match without regard to case, as in
    ngspice, and the arrays are returned keyed by the names given.
    """
    path = Path(path)
    names = list(names)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")

    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    # Header from wr_vecnames
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise ValueError(f"{path}: header {header} does not match the columns asked for {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: non-numeric field in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}
