# ------------------------------------------------------------------------------
# dcsweep.py  Whole-DAC DC code sweep in pieces side by side
# ------------------------------------------------------------------------------
"""The DC code sweep of the whole DAC that the inl and model benches run.

A sweep of the 1,024 steps of the sweep order (benches/dc_drive.inc) is cut
into pieces of equal length, each one ngspice run of one thread that starts
from its own operating point. The runs go side by side, which cuts the wall
time of a sweep and leaves its core time as it was. The solver setting is
the one of the mc bench's deck, so all the sweeps agree.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meas import linearity, ngspice
from meas.codes import in_code_order
from meas.ngspice import read_wrdata

STEPS   = 1024
COLUMNS = ["v-sweep", "v(outp)", "v(outn)"]
TIMEOUT = 3600     # s, one piece
SETTING = ".option gmin=1e-12 klu rshunt=1e9"

# A step where Newton and all of ngspice's fallbacks fail stops the sweep.
# The rest of the piece then restarts at that step, with four times the
# Newton iterations a step, at most this many times a piece.
RESTART_SETTING = SETTING + " itl2=200"
RESTARTS = 2


def deck(header, netlist, start, stop, output, lin_on=True, range_sel=None, setting=SETTING):
    """One piece: sweep steps start to stop, linearization on or off.

    dc_setup.inc sets range_sel=1 for decks run by hand, so a range given
    here follows it and wins, as the last .param does in ngspice.
    """
    lines = [f"maelin DC code sweep, steps {start} to {stop}, linearization {'on' if lin_on else 'off'}",
             f".include {header}",
             f".include {netlist}",
             ".include benches/dc_setup.inc"]
    if range_sel is not None:
        lines.append(f".param range_sel={range_sel}")
    lines += ["",
              "* KLU with 1 nS on every node (DC sweep note)",
              setting,
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    if not lin_on:
        lines.append("alter VLE dc = 0")
    lines += [f"dc VCODE {start} {stop} 1",
              f"wrdata {output} v(outp) v(outn)",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def bounds(pieces, steps=STEPS):
    """First and last step of each piece."""
    if pieces < 1 or steps % pieces:
        raise ValueError(f"{steps} steps do not split into {pieces} equal pieces")
    size = steps // pieces
    return [(piece * size, (piece + 1) * size - 1) for piece in range(pieces)]


def read(path):
    """OUTP and OUTN of a whole sweep's wrdata file in code order, checked whole."""
    data = read_wrdata(path, COLUMNS)
    codes, outp, outn = in_code_order(data["v-sweep"], data["v(outp)"], data["v(outn)"])
    linearity.check_sweep(codes, outp, outn)
    return outp, outn


def merge(outputs, path):
    """Write the pieces' wrdata files as one, in sweep order, and check each piece."""
    header, rows, expected = None, [], 0
    for output in outputs:
        data = read_wrdata(output, COLUMNS)
        steps = data["v-sweep"]
        if steps.size == 0 or abs(steps[0] - expected) > 1e-6:
            raise ValueError(f"{output}: piece starts at step {steps[0] if steps.size else 'none'}, "
                             f"not {expected}")
        expected = steps[-1] + 1
        lines = Path(output).read_text().splitlines()
        header = header or lines[0]
        rows += [line for line in lines[1:] if line.strip()]
    Path(path).write_text("\n".join([header] + rows) + "\n")
    return Path(path)


def last_step(path):
    """The last step written to a piece's wrdata file, or None where it holds none."""
    if not Path(path).is_file():
        return None
    lines = [line for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if not lines:
        return None
    return int(round(float(lines[-1].split()[0])))


def run_piece(folder, header, netlist, name, start, stop, lin_on=True, range_sel=None):
    """One piece of a sweep, restarted where a step fails; returns its wrdata file.

    The piece is written to folder/name.txt. A run that stops short keeps the
    steps it wrote, and the rest of the piece runs again from the failed step
    with RESTART_SETTING; the runs are then joined into folder/name_joined.txt.
    Each restart is printed. A piece that still fails after RESTARTS restarts
    raises.
    """
    folder = Path(folder)
    outputs, first, setting = [], start, SETTING
    for attempt in range(RESTARTS + 1):
        tag = name if attempt == 0 else f"{name}_restart{attempt}"
        output = f"{tag}.txt"
        text = deck(header, netlist, first, stop, output, lin_on, range_sel, setting)
        try:
            outputs.append(ngspice.run(folder, tag, text, output, ngspice.SWEEP_ERROR_LINE, TIMEOUT))
        except ValueError as error:
            if attempt == RESTARTS:
                raise
            done = last_step(folder / output)
            if done is not None:
                outputs.append(folder / output)
                first = done + 1
            setting = RESTART_SETTING
            print(f"{name}: step {first} failed ({error}); steps {first} to {stop} run again "
                  f"with {RESTART_SETTING.split()[-1]}", flush=True)
            continue
        if len(outputs) == 1:
            return outputs[0]
        return merge(outputs, folder / f"{name}_joined.txt")
    raise ValueError(f"{name}: no run of steps {first} to {stop}")


def submit(pool, folder, header, netlist, name, pieces, lin_on=True, range_sel=None):
    """Start the pieces of one sweep in pool; each result is the path of its piece.

    Each piece is checked for ngspice errors by ngspice.run and restarted
    where a step fails (run_piece), and merge checks where each starts; a
    piece cut short leaves the merged sweep short, which
    linearity.check_sweep rejects when the figures are read.
    """
    return [pool.submit(run_piece, Path(folder), header, netlist, f"{name}_{piece}", start, stop,
                        lin_on, range_sel)
            for piece, (start, stop) in enumerate(bounds(pieces))]


def sweep(folder, header, netlist, name, pieces, lin_on=True, range_sel=None):
    """Run one sweep in pieces and write it to folder/name.txt; return that path."""
    with ThreadPoolExecutor(pieces) as pool:
        runs = submit(pool, Path(folder), header, netlist, name, pieces, lin_on, range_sel)
        outputs = [run.result() for run in runs]
    return merge(outputs, Path(folder) / f"{name}.txt")
