#!/usr/bin/env python3
# =============================================================================
# model.py  Model SFDR and INL against the transistors
# =============================================================================
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import cellchar, dcsweep, linearity, model_record, model_tables, spectrum  # noqa: E402

FS          = 400e6
RECORD      = 4096
TONES       = (("fs17", FS / 17), ("fs3", FS / 3))
RANGES      = ("A", "B")
SOURCES     = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "maelin_model.sv",
               ROOT / "rtl" / "maelin_logic.sv"]
VVP_TIMEOUT = 1200     # s
DC_PIECES   = 4
SUFFIX      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# -----------------------------------------------------------------------------
# Wire load of the output buses
# -----------------------------------------------------------------------------

def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wire_capacitance(path):
    """Mean wiring capacitance at OUTP and OUTN in the array netlist, to any other net.

    The extracted array couples each output bus to VSS and to the switch
    lines; the model lumps it all to ground. The buses are drawn equal, so
    outputs more than 10 % apart stop the bench.
    """
    found = {"OUTP": 0.0, "OUTN": 0.0}
    inside = seen = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "array"
            seen |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            nodes = {words[1].upper(), words[2].upper()}
            for output in found:
                if output in nodes and len(nodes) == 2:
                    found[output] += farads(words[3])
    if not seen:
        raise ValueError(f"{path}: no .subckt array")
    larger, smaller = max(found.values()), min(found.values())
    if larger > 0 and (larger - smaller) / larger > 0.1:
        raise ValueError(f"{path}: output bus loads differ by more than 10 %, {found}")
    return (found["OUTP"] + found["OUTN"]) / 2


# -----------------------------------------------------------------------------
# Characterization and model runs
# -----------------------------------------------------------------------------

def characterize(folder, header, netlist, vdd, corner, temp):
    wire = wire_capacitance(netlist)
    tables = {}
    for name in RANGES:
        range_a = name == "A"
        cells = folder / f"range_{name.lower()}"
        cellchar.characterize_iv(cells, header, netlist, vdd, corner, temp, range_a,
                                 lin_states=("on",), bin_units=cellchar.BIN_UNITS)
        caps, cap_volts = cellchar.characterize_cap(cells, header, netlist, vdd, range_a)
        tables[name] = folder / f"model_tables_{name.lower()}.txt"
        model_tables.from_characterization(tables[name], cells, caps, cap_volts, corner, name, vdd, wire)
        model_tables.read(tables[name])
    return tables


def compile_bench(folder):
    vvp = folder / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(vvp)] + [str(s) for s in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed: {result.stderr.strip()[:500]}")
    return vvp


def run_model(folder, vvp, tables, codes, name):
    code_file = folder / f"{name}_codes.txt"
    out_file = folder / f"{name}_out.txt"
    code_file.write_text("\n".join(str(int(code)) for code in codes) + "\n")
    out_file.unlink(missing_ok=True)
    try:
        result = subprocess.run(["vvp", "-n", str(vvp), f"+tables={tables}", f"+codes={code_file}",
                                 f"+out={out_file}"], capture_output=True, text=True, timeout=VVP_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ValueError(f"model run {name} took more than {VVP_TIMEOUT} s") from None
    (folder / f"{name}_vvp.log").write_text(result.stdout + result.stderr)
    problems = [line for line in (result.stdout + result.stderr).splitlines()
                if re.search(r"error|fatal|warning", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        raise ValueError(f"model run {name} failed (exit {result.returncode}): "
                         + ("; ".join(problems[:3]) or "see its log"))
    return model_record.read_record(out_file, codes)


# -----------------------------------------------------------------------------
# Transistor DC sweep
# -----------------------------------------------------------------------------

def transistor_sweep(folder, header, netlist):
    """Peak single-ended INL of a whole-DAC DC sweep, run in pieces (meas/dcsweep.py).

    Each piece starts from its own operating point instead of the previous
    code's. At tt, ss_cold and ff_hot four pieces gave the same peak INL as
    one sweep to the digits printed, and the pieces cut the wall time of the
    sweep, which the planted model fault reruns at every corner.
    """
    outp, outn = dcsweep.read(dcsweep.sweep(folder, header, netlist, "model_dc", DC_PIECES))
    return linearity.single_ended_inl(outp, outn)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    try:
        folder, vdd, corner, temp, header, netlist = cellchar.signoff_environment()
    except ValueError as error:
        fail(str(error))

    figures = []
    try:
        tables = characterize(folder, header, netlist, vdd, corner, temp)
        vvp = compile_bench(folder)
        started = time.monotonic()

        # Tones, both ranges
        for tone, frequency in TONES:
            cycles = spectrum.coherent_cycles(RECORD, FS, frequency)
            codes = spectrum.tone_codes(RECORD, cycles, count=RECORD + model_record.WARMUP)
            per_range = {}
            for name in RANGES:
                outp, outn = run_model(folder, vvp, tables[name], codes, f"{tone}_{name.lower()}")
                per_range[name] = model_record.tone_sfdr(outp, outn, codes, RECORD, cycles)
                figures.append((f"sfdr_{tone}_{name.lower()}_dbc", per_range[name]))
            worst, _ = spectrum.worse_range(per_range)
            figures.append((f"sfdr_{tone}_dbc", worst))

        # Model INL, range A
        codes = model_record.inl_codes()
        outp, outn = run_model(folder, vvp, tables["A"], codes, "inl_a")
        outp, outn = model_record.held_sweep(outp, outn)
        linearity.check_sweep(np.arange(outp.size), outp, outn)
        inl_model = linearity.single_ended_inl(outp, outn)
        figures.append(("model_seconds", time.monotonic() - started))

        inl_transistor = transistor_sweep(folder, header, netlist)
    except ValueError as error:
        fail(str(error))

    figures += [("inl_model_lsb", inl_model), ("inl_transistor_lsb", inl_transistor),
                ("inl_agree_lsb", abs(inl_model - inl_transistor))]
    figures.append(("cpu_minutes", cellchar.child_cpu_minutes()))
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
