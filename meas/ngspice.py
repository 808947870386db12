# ------------------------------------------------------------------------------
# ngspice.py  Reader of ngspice wrdata files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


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
