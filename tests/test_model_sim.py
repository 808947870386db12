# ------------------------------------------------------------------------------
# test_model_sim.py  Real-number model in Icarus with ideal cells
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model_record, model_tables

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "maelin_model.sv", ROOT / "rtl" / "maelin_logic.sv"]
UNIT    = 8e-3 / 1023
LOAD    = 50.0
VDD     = 1.2


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    vvp = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(vvp)] + [str(s) for s in SOURCES],
                   check=True, capture_output=True, text=True)
    tables = folder / "ideal.txt"
    model_tables.ideal(tables)
    return folder, vvp, tables


def run(bench, codes, tables=None):
    folder, vvp, ideal = bench
    code_file, out_file = folder / "codes.txt", folder / "out.txt"
    code_file.write_text("\n".join(str(code) for code in codes) + "\n")
    out_file.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+tables={tables or ideal}", f"+codes={code_file}",
                             f"+out={out_file}"], capture_output=True, text=True, timeout=300)
    return result, out_file


def test_ideal_cells_held_codes(bench):
    codes = [0, 1023, 512, 511, 31, 32, 700, 1]
    held = np.repeat(codes, model_record.HOLD)
    result, out_file = run(bench, held)
    assert result.returncode == 0, result.stdout + result.stderr
    outp, outn = model_record.read_record(out_file, held)
    outp, outn = model_record.held_sweep(outp, outn, count=len(codes))

    # Every code sinks its own units plus the 31 lin currents at each output,
    # one from each MSB cell whichever way it steers
    _, tables = model_tables.read(bench[2])
    lin = tables["msb_off"][0][0, 0]
    codes = np.array(codes)
    assert np.allclose(outp, VDD - LOAD * (codes * UNIT + 31 * lin), atol=1e-9)
    assert np.allclose(outn, VDD - LOAD * ((1023 - codes) * UNIT + 31 * lin), atol=1e-9)


def test_step_settles_with_load_pole(bench):
    codes = [0, 0, 1023, 1023, 1023]
    result, out_file = run(bench, codes)
    assert result.returncode == 0, result.stdout + result.stderr
    outp, _ = model_record.read_record(out_file, codes)

    # The first period after the step averages the exponential edge, whose
    # area with backward Euler at 64 sub-steps is the pole's 50 ps plus one
    # sub-step of 39 ps
    swing = outp[model_record.LATENCY] - outp[-1]
    lag = (outp[model_record.LATENCY + 2] - outp[-1]) / swing * 2500
    assert lag == pytest.approx(50 + 2500 / 64, rel=0.05)
    assert outp[model_record.LATENCY + 3] == pytest.approx(outp[-1], abs=1e-12)


def test_missing_table_file_fails(bench):
    result, out_file = run(bench, [0, 1], tables=bench[0] / "absent.txt")
    assert result.returncode != 0
    assert "can't open table file" in result.stdout + result.stderr
    assert not out_file.exists() or not out_file.read_text()


def test_garbled_table_file_fails(bench, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(bench[2].read_text().replace("table msb_off", "table msb_of"))
    result, _ = run(bench, [0, 1], tables=garbled)
    assert result.returncode != 0
    assert "msb_off" in result.stdout + result.stderr


def test_table_file_with_lin_tables_fails(bench, tmp_path):
    # a file in the former order, lin_on after msb_off
    text = bench[2].read_text()
    block = text[text.index("table msb_off"):text.index("table bin0_on")]
    old = tmp_path / "old.txt"
    old.write_text(text.replace("table bin0_on", block.replace("msb_off", "lin_on") + "table bin0_on", 1))
    result, _ = run(bench, [0, 1], tables=old)
    assert result.returncode != 0
    assert "bin0_on" in result.stdout + result.stderr
