#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  Writes the wrdata reader test cases
# ------------------------------------------------------------------------------
# Generates good.txt, garbled.txt, short_row.txt and wrong_header.txt next to
# this script. The layout copies what ngspice-45 writes with numdgt=10 and
# both wr_singlescale and wr_vecnames set. Rerun after changing the values.

from pathlib import Path

HERE    = Path(__file__).resolve().parent
COLUMNS = ["time", "v(outp)", "v(outn)"]
ROWS    = [
    [0.0,    1.2,   0.8],
    [0.5e-9, 1.15,  0.85],
    [1.0e-9, 1.0,   1.0],
    [1.5e-9, 0.85,  1.15],
    [2.0e-9, 0.8,   1.2],
]


def header(names):
    return "".join(f" {name:<17}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def main():
    good = header(COLUMNS) + "".join(row(values) for values in ROWS)
    lines = good.splitlines(keepends=True)

    # Letter in the exponent of one field
    garbled = lines.copy()
    garbled[3] = garbled[3].replace("e+00", "f+00", 1)

    # Last row cut off after two fields, as by a killed run
    short_row = lines.copy()
    short_row[-1] = row(ROWS[-1][:2])

    # OUTP and OUTN columns in the other order
    wrong_header = [header(["time", "v(outn)", "v(outp)"])] + lines[1:]

    for name, text in (("good.txt", good),
                       ("garbled.txt", "".join(garbled)),
                       ("short_row.txt", "".join(short_row)),
                       ("wrong_header.txt", "".join(wrong_header))):
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
