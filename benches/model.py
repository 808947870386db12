#!/usr/bin/env python3
# =============================================================================
# model.py  Model SFDR of both ranges
# =============================================================================
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import model_record, model_run, ngspice, spectrum  # noqa: E402

FS     = 400e6
RECORD = 4096
TONES  = (("fs17", FS / 17), ("fs3", FS / 3))
RANGES = ("A", "B")


def main():
    figures = []
    try:
        folder, vdd, corner, temp, header, netlist = ngspice.signoff_environment()
        tables = model_run.characterize(folder, header, netlist, vdd, corner, temp, RANGES)
        vvp = model_run.compile_bench(folder)
        started = time.monotonic()

        for tone, frequency in TONES:
            cycles = spectrum.coherent_cycles(RECORD, FS, frequency)
            codes = spectrum.tone_codes(RECORD, cycles, count=RECORD + model_record.WARMUP)
            per_range = {}
            for name in RANGES:
                outp, outn = model_run.run_model(folder, vvp, tables[name], codes, f"{tone}_{name.lower()}")
                per_range[name] = model_record.tone_sfdr(outp, outn, codes, RECORD, cycles)
                figures.append((f"sfdr_{tone}_{name.lower()}_dbc", per_range[name]))
            worst, _ = spectrum.worse_range(per_range)
            figures.append((f"sfdr_{tone}_dbc", worst))
        figures.append(("model_seconds", time.monotonic() - started))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    figures.append(("cpu_minutes", ngspice.child_cpu_minutes()))
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
