# ------------------------------------------------------------------------------
# test_model_record.py  Output records of the model testbench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from meas import model_record
from meas.model_record import FLUSH, LATENCY, WARMUP
from meas.spectrum import tone_codes

N     = 4096
VDD   = 1.2
SWING = 0.4      # V, range A at each output


def outputs(codes, spur_dbc=None, spur_bin=1000):
    """Period averages that an ideal DAC gives for the codes, with LATENCY and FLUSH."""
    codes = np.asarray(codes, dtype=float)
    held = np.concatenate([np.full(LATENCY, codes[0]), codes, np.full(FLUSH - LATENCY, codes[-1])])
    current = held / 1023
    if spur_dbc is not None:
        index = np.arange(held.size) - LATENCY - WARMUP
        amplitude = 0.5 * 10 ** (-0.5 / 20) * 10 ** (spur_dbc / 20)
        current = current + amplitude * np.sin(2 * np.pi * spur_bin * index / N)
    return VDD - SWING * current - 0.01, VDD - SWING * (1 - current) - 0.01


def write(path, outp, outn):
    path.write_text("".join(f"{p:.12e} {n:.12e}\n" for p, n in zip(outp, outn)))


def test_tone_with_known_spur(tmp_path):
    codes = tone_codes(N, 241, count=N + WARMUP)
    path = tmp_path / "record.txt"
    write(path, *outputs(codes, spur_dbc=-68.0))
    outp, outn = model_record.read_record(path, codes)
    assert model_record.tone_sfdr(outp, outn, codes, N, 241) == pytest.approx(68.0, abs=0.5)


def test_swapped_outputs():
    codes = tone_codes(N, 241, count=N + WARMUP)
    outp, outn = outputs(codes)
    with pytest.raises(ValueError, match="swapped"):
        model_record.tone_sfdr(outn, outp, codes, N, 241)


def test_record_one_period_late():
    codes = tone_codes(N, 1365, count=N + WARMUP)
    outp, outn = outputs(codes)
    with pytest.raises(ValueError, match="follow"):
        model_record.differential(np.roll(outp, 1), np.roll(outn, 1), codes)


def test_missing_record(tmp_path):
    with pytest.raises(ValueError, match="no such record"):
        model_record.read_record(tmp_path / "absent.txt", [0, 1, 2])


def test_truncated_record(tmp_path):
    codes = tone_codes(N, 241, count=N + WARMUP)
    outp, outn = outputs(codes)
    path = tmp_path / "record.txt"
    write(path, outp[:-5], outn[:-5])
    with pytest.raises(ValueError, match="truncated"):
        model_record.read_record(path, codes)


@pytest.mark.parametrize("line", ["1.19 x\n", "1.19\n", "1.19 0.8 0.1\n", "nan 0.8\n"])
def test_garbled_record(tmp_path, line):
    codes = [0, 1023, 0]
    outp, outn = outputs(codes)
    path = tmp_path / "record.txt"
    write(path, outp, outn)
    lines = path.read_text().splitlines(keepends=True)
    lines[2] = line
    path.write_text("".join(lines))
    with pytest.raises(ValueError):
        model_record.read_record(path, codes)


def test_held_sweep():
    codes = model_record.inl_codes()
    outp, outn = outputs(codes)
    held_p, held_n = model_record.held_sweep(outp, outn)
    assert held_p.size == 1024
    assert held_p[0] == pytest.approx(VDD - 0.01)
    assert held_n[0] == pytest.approx(VDD - SWING - 0.01)
    assert np.allclose(np.diff(held_p), -SWING / 1023)


def test_held_sweep_not_settled():
    codes = model_record.inl_codes()
    outp, outn = outputs(codes)
    outp[LATENCY + 4 * 500 + 3] += 1e-3
    with pytest.raises(ValueError, match="not settled"):
        model_record.held_sweep(outp, outn)
