# ------------------------------------------------------------------------------
# model_run.py  Cell tables and runs of the real-number model
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from meas import cellchar, model_record, model_tables

ROOT        = Path(__file__).resolve().parents[1]
SOURCES     = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "maelin_model.sv",
               ROOT / "rtl" / "maelin_logic.sv"]
VVP_TIMEOUT = 1200     # s
SUFFIX      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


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
# Cell tables and model runs
# -----------------------------------------------------------------------------

def characterize(folder, header, netlist, vdd, corner, temp, ranges):
    """Model table of each range ("A", "B") at the corner, from I(V) and capacitance decks."""
    wire = wire_capacitance(netlist)
    tables = {}
    for name in ranges:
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
    """(outp, outn) period averages of one model run of the codes on the tables."""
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
