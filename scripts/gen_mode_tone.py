#!/usr/bin/env python3
# =============================================================================
# gen_mode_tone.py  whole-DAC tone deck with a range change
# =============================================================================
"""Write benches/mode_tone.sp: the whole DAC with its decoder plays a coherent
tone in range B and RANGE_A rises between two blocks of the tone."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_benches import PERIOD_NS, RESET_CYCLES, code_deck, cosim_logic     # noqa: E402

LATENCY        = 3       # register, retiming register, then one period after the latch edge

# tone of 3 cycles in each block of 16 conversions (75 MHz)
BLOCK          = 16
TONE_CYCLES    = 3
AMPLITUDE_DBFS = -0.5
BLOCKS_BEFORE  = 5
BLOCKS_AFTER   = 40
TAIL_CYCLES    = 1.6

DECK = Path("benches/mode_tone.sp")


def tone_codes():
    amplitude = 511.5 * 10 ** (AMPLITUDE_DBFS / 20)
    conversions = BLOCK * (BLOCKS_BEFORE + BLOCKS_AFTER)
    return [int(round(511.5 + amplitude * math.sin(2 * math.pi * TONE_CYCLES * k / BLOCK)))
            for k in range(conversions)]


def switch_ns():
    """Range change 0.3 ns after the rising clock edge that follows the last
    sample of the blocks before it."""
    return (RESET_CYCLES + LATENCY + BLOCK * BLOCKS_BEFORE) * PERIOD_NS + 0.3


def deck():
    codes = tone_codes()
    stop = (RESET_CYCLES + LATENCY + len(codes) + TAIL_CYCLES) * PERIOD_NS
    switch = switch_ns()
    modes = ["* range B, then A from the first conversion of the sixth block",
             f"VRS   ras   0     PWL(0 0 {switch:.3f}n 0 {switch + 0.05:.3f}n {{vddd}})",
             "XBRA  ra    ras   vbench 0 sg13g2_buf_1",
             "XBLE  le    vbench vbench 0 sg13g2_buf_1"]
    logic = cosim_logic(["v(outp)", "v(outn)", "v(xdut.clk_latch)", "v(xdut.vbn)", "v(xdut.xbias.vbm)"],
                        "mode_tone.txt")
    return code_deck("mode_tone",
                     "maelin mode_tone: whole DAC, coherent tone across a range change",
                     codes, logic, stop, modes=modes, generator="scripts/gen_mode_tone.py")


def main():
    DECK.write_text(deck())


if __name__ == "__main__":
    main()
