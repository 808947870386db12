# maelin

maelin is a 10-bit, 400 MS/s current-steering transmit DAC for the line driver
of a wireline transceiver, on IHP SG13G2 with the 1.2 V sg13_lv devices. It is
segmented 5 + 5: 31 unary MSB cells and 5 binary cells, each a cascoded NMOS
source with a differential switch, sinking 8 mA (range A) or 4 mA (range B)
from two outputs loaded by 50 ohm to the supply and 1 pF. A linearization DAC
of 31 small cells, each switched opposite to its MSB cell, holds the
conductance at each output nearly independent of code (Zeng and Chen, "Output
Impedance Linearization Technique for Current-Steering DACs", section III).

```
 D[9:0] --> logic (SystemVerilog) --T[30:0], B[4:0]--> 36 latched drivers --> array --> OUTP, OUTN
 CLK -----> register edge (rise)       CLK --> clkbuf --> latch edge (fall)     |     50 ohm to VDDA, 1 pF
 IREF, RANGE_A, LIN_EN --> bias --VBN, VBL, VBC, VSWL, VLH, VLL-------------------'
```

## 1. Results

The table below gives each row of the specification with the figure of the
last recorded run. Every figure is from the schematic at transistor level; no
block is drawn yet and the model is not built, so no figure is extracted or
from the model. The runs are `signoff sim signoff/maelin.toml BENCH --corner
CORNER`, and CI runs all of them through `signoff run`.

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their figures and
reasons. The linearization DAC works in the first cut, but its gain is below
the row's factor of 4 (see `doc/notes/linearization.rst`).

## 2. Use

On a fresh machine with the tools below, two commands do the main work:

```
make typ      # whole DAC with its decoder at tt: 128-code ramp, then the sine with the logic at transistors
make check    # measurement tests, logic bench, then signoff run on signoff/maelin.toml
```

Other targets:

| Target | What it does |
|---|---|
| `make inl RANGE=A LIN=on` | DC code sweep at `CORNER` (default tt), INL and DNL in LSB; `RANGE=B` selects 4 mA, `LIN=off` prints the figures with linearization disabled |
| `make mc SEEDS=20` | fixed-seed mismatch runs of the DC sweep at tt |
| `make test` | short tests of the measurement code |
| `make logic-sim` | Icarus bench of the logic RTL |
| `make logic` | Icarus object for d_cosim and the synthesized gate netlist in SPICE |

`.ci/run` installs what the checks use and runs `make check`.

## 3. Tools

The project needs `signoff`, the sign-off command of this machine, and
ngspice 45 with its XSPICE code models, Icarus Verilog 13, Yosys with
read_slang, Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## 4. Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `bias`, `clkbuf`, `drv`, `drv_msb`, `cell_msb`, `cell_lin`, `cell_bin`, and the generated `array` and `maelin` |
| `rtl/` | `maelin_logic.sv`: input register, thermometer decoder, retiming register |
| `tb/` | Icarus bench of the logic |
| `benches/` | ngspice decks of the rows and their Python post scripts |
| `meas/` | INL, DNL, ramp, settling and SFDR measurement code |
| `scripts/` | netlist and bench generators, logic synthesis |
| `signoff/` | locked limits, configuration and the pending list |
| `doc/` | design review table and design notes |
