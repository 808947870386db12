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

The table below gives each row of the specification with its figure from
`signoff run signoff/maelin.toml` on this tree, the run that CI makes. Every
figure is from the schematic at transistor level. No block is drawn yet and
the model is not built, so no figure is extracted or from the model.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| func: ramp error, whole DAC with decoder | at most 1.0 LSB | 0.64 | 0.69 | 0.84 | `func` | met |
| func_typ: 128-code ramp | at most 1.0 LSB | 0.23 | | | `typ` | met |
| inl_se: single-ended INL, linearization on | at most 0.5 LSB | 0.108 | 0.203 | 0.166 | `inl` | met |
| inl_se_off_lsb: the same, linearization off | printed | not recorded | not recorded | not recorded | `inl_lin` (`make inl`) | outside CI |
| inl_lin_gain: off over on | at least 4 (ss_cold) | not recorded | not recorded | not recorded | `inl_lin` (`make inl`) | outside CI, pending |
| inl_diff_lsb: differential INL, no mismatch | printed | 0.015 | 0.029 | 0.067 | `inl` | printed |
| inl_diff_mc: worst of 20 seeds | at most 1.0 LSB | not run | | | `mc` (`make mc`) | not run in CI |
| settle_fs: full-scale step to 1 LSB | at most 2.5 ns | 0.75 | 1.18 | 0.90 | `settle` | met on the schematic |
| range_b: range B against half of A | at most 3 % | 3.88 | 2.93 | 5.07 | `fullscale` | not met at tt and ff_hot |
| power at 400 MS/s | at most 25 mW | 13.33 | | | `sine` | met |
| logic_bench: failures | 0 | 0 | | | `logic` | met |
| sfdr_fs17, model_inl_agree | | | | | model | not built |
| logic_setup, logic_hold, logic_violations | | | | | flow | not built |

The settle bench also prints the VSWL droop during a full-scale step (9.6,
9.2 and 8.9 mV at tt, ss_cold and ff_hot) and the lowest common-source node
voltage (0.47, 0.29 and 0.66 V). The sine bench reads 0.51 mW of the 13.33 mW
in the logic. Full scale in range A is 7.59 mA at tt, 7.36 mA at ss_cold and
7.75 mA at ff_hot.

Rows that are not met stand in `signoff/pending` with their figures and
reasons. Two DC sweeps run outside CI, because one 1,024-code sweep of the
whole DAC takes about 35 minutes of one core: the sweep with linearization on
and then off (`make inl`), which gives `inl_se_off_lsb` and the ratio, and
the 20-seed mismatch sweep (`make mc`). Neither has a recorded figure yet.
Array-level trials of the linearization, with ideal switch levels, are in
`doc/notes/linearization.rst`: in the first cut its gain is below the row's
factor of 4.

## 2. Use

On a fresh machine with the tools below, two commands do the main work:

```
make typ      # whole DAC with its decoder at tt: 128-code ramp, then the sine with the logic at transistors
make check    # measurement tests, logic bench, then signoff run on signoff/maelin.toml
```

Other targets:

| Target | What it does |
|---|---|
| `make inl RANGE=A LIN=on` | DC code sweep at `CORNER` (default tt): one run sweeps with linearization on and then off and prints INL and DNL in LSB for both; `LIN` picks the curve plotted against code in `build/`, `RANGE=B` selects 4 mA |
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
