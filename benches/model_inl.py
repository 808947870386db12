#!/usr/bin/env python3
# =============================================================================
# model_inl.py  Model INL against a whole-DAC DC sweep
# =============================================================================
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import dcsweep, linearity, model_record, model_run, ngspice  # noqa: E402

DC_PIECES = 4


def main():
    figures = []
    try:
        folder, vdd, corner, temp, header, netlist = ngspice.signoff_environment()

        # Model, range A, from its own cell tables
        tables = model_run.characterize(folder, header, netlist, vdd, corner, temp, ("A",))
        vvp = model_run.compile_bench(folder)
        started = time.monotonic()
        codes = model_record.inl_codes()
        outp, outn = model_run.run_model(folder, vvp, tables["A"], codes, "inl_a")
        outp, outn = model_record.held_sweep(outp, outn)
        linearity.check_sweep(np.arange(outp.size), outp, outn)
        inl_model = linearity.single_ended_inl(outp, outn)
        figures.append(("model_seconds", time.monotonic() - started))

        # Transistors, the same corner
        outp, outn = dcsweep.read(dcsweep.sweep(folder, header, netlist, "model_dc", DC_PIECES))
        inl_transistor = linearity.single_ended_inl(outp, outn)
    except ValueError as error:
        print(f"model_inl: {error}", file=sys.stderr)
        sys.exit(1)

    figures += [("inl_model_lsb", inl_model), ("inl_transistor_lsb", inl_transistor),
                ("inl_agree_lsb", abs(inl_model - inl_transistor))]
    figures.append(("cpu_minutes", ngspice.child_cpu_minutes()))
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
