# maelin

maelin is a 10-bit, 400 MS/s current-steering transmit DAC for the line driver
of a wireline transceiver, on IHP SG13G2 with the 1.2 V sg13_lv devices. It is
segmented 5 + 5: 31 unary MSB cells and 5 binary cells, each a cascoded NMOS
source with a differential switch, sinking 8 mA (range A) or 4 mA (range B)
from two outputs loaded by 50 ohm to the supply and 1 pF. Two small lin units
in each MSB cell, switched opposite to it, hold the conductance at each output
nearly independent of code (Zeng and Chen, "Output Impedance Linearization
Technique for Current-Steering DACs", section III).

```
 D[9:0] --> logic (SystemVerilog) --T[30:0], B[4:0]--> 36 latched drivers --> array --> OUTP, OUTN
 CLK -----> register edge (rise)       CLK --> clkbuf --> latch edge (fall)     |     50 ohm to VDDA, 1 pF
 IREF, RANGE_A, LIN_EN --> bias --VBN, VBL, VBC, VSWH, VSWL, VLH, VLL-------------'
```

## 1. Results

The table below gives each row of the specification with its figure from a
clean-clone run of `.ci/run` on this design (the tree of commit 90cdde5),
that is `signoff run signoff/maelin.toml`. The Source column says where each figure
comes from: the transistor-level circuit with the array extracted from its
drawn layout (extracted), the real-number model fed by cell tables of the
same corner (model), the node solve of the cells bench's schematic cell
tables (cells), the cells bench's schematic operating point (cells op), or
the logic's own Icarus bench and OpenROAD flow (logic). Rows are for range
A with linearization on and no mismatch unless they say otherwise.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| func: ramp error, whole DAC with decoder | at most 1.0 LSB | 0.082 | 0.086 | 0.078 | `func` | extracted | met |
| func_typ: 128-code ramp | at most 1.0 LSB | 0.064 | | | `typ` | extracted | met |
| inl_se: single-ended INL, linearization on | at most 0.5 LSB | 0.013 | 0.019 | 0.029 | `inl` | extracted | met |
| inl_se_off_lsb: the same, linearization off | printed | 0.155 | 0.147 | 0.154 | `inl` | extracted | printed |
| inl_lin_gain: off over on | at least 4 (ss_cold) | 12.0 | 7.58 | 5.33 | `inl` | extracted | met at ss_cold |
| inl_diff_lsb: differential INL, no mismatch | printed | 0.004 | 0.006 | 0.009 | `inl` | extracted | printed |
| inl_diff_mc: worst of 20 seeds | at most 1.0 LSB | 0.377 | | | `mc` | extracted | met; the stretch row's 0.5 LSB met too |
| settle_fs: full-scale step of the differential output to 1 LSB | at most 2.5 ns | 1.00 | 1.30 | 0.77 | `settle` | extracted | met |
| range_b: range B against half of A | at most 3 % | 0.04 | 0.10 | 0.34 | `fullscale` | extracted | met |
| power at 400 MS/s | at most 25 mW | 14.64 | | | `sine` | extracted, logic at transistors | met (logic 0.54 mW) |
| sfdr_fs17: SFDR near fs/17, worse range | at least 66 dBc | 79.0 | 78.2 | 79.0 | `model` | model | met by the model, which bounds the circuit from above; the circuit on transistors fails 66 dBc at tt in both ranges (pending `sfdr_circuit`) |
| sfdr_fs3 (stretch): SFDR near fs/3 | at least 60 dBc | 72.9 | 72.5 | 72.8 | `model` | model | met |
| model_inl_agree: model against transistors | at most 0.1 LSB | 0.0004 | 0.0003 | 0.0002 | `model_inl` | model and extracted | met |
| logic_bench: failures, reset test included | 0 | 0 | | | `logic` | logic | met |
| logic_setup: worst setup slack | at least 0 ns | 0.346 | | | `flow` | logic | met |
| logic_hold: worst hold slack | at least 0 ns | 0.100 | | | `flow` | logic | met |
| logic_violations | 0 | 0 | | | `flow` | logic | met |
| bias_stability: master mirror's phase margin | at least 45 deg | 53.8 | 50.3 | 59.2 | `bias_loop` | extracted | met |
| vswh_stability (own): VSWH regulator's phase margin | at least 45 deg | 51.6 | 68.6 | 49.3 | `bias_loop` | extracted | met |
| vlh_stability (own): VLH regulator's phase margin | at least 45 deg | 51.2 | 53.1 | 50.0 | `bias_loop` | extracted | met |
| vswh_regulation (own): csr - refn, both ranges | at most 10 mV | 0.96 | 1.21 | 1.73 | `cells` | cells op | met |
| vlh_regulation (own): pr - refp, both ranges | at most 10 mV | 0.91 | 0.26 | 1.66 | `cells` | cells op | met |
| regulator_margin (own): least amplifier device margin, both ranges | at least 20 mV | 122 | 92 | 77 | `cells` | cells op | met |
| stack_margin (own): least vds - vdss of the stacks at the lowest output | at least 20 mV (50 at tt) | 56 | 55 | 54 | `cells` | cells op | met |
| margin_mc_hot_slow (own): least MSB stack margin, 20 samples, ss, 1.08 V, 85 C | at least 10 mV | | 18.7 | | `margins` | cells op | met |
| margin_mc_hot_fast (own): the same, ff, 1.08 V, 85 C | at least 10 mV | | | 33.9 | `margins` | cells op | met |
| inl_lin_gain_hot_slow (own): ratio at ss, 1.08 V, 85 C | at least 4 | | 5.00 | | `cells` | cells | met |
| inl_lin_gain_hot_fast (own): ratio at ff, 1.08 V, 85 C | at least 4 | | | 5.34 | `cells` | cells | met |
| powerup_vbn to powerup_vll (own): each bias rail to 1 %, the slowest shown | at most 20 us | 6.9 | 7.8 | 7.2 | `powerup` | extracted | met |
| powerup_fullscale (own): full scale to 1 LSB | at most 20 us | 13.8 | 14.7 | 13.4 | `powerup` | extracted | met |
| mode_range (own): RANGE_A change, to 1 LSB | at most 20 us | 12.2 | 12.8 | 11.8 | `powerup` | extracted | met |
| mode_lin (own): LIN_EN change, to 1 LSB | at most 20 us | 3.4 | 4.3 | 2.3 | `powerup` | extracted | met |

The datasheet (`doc/datasheet.rst`) gives the rest: the circuit, the
current budget, the cell characterization, the level regulators and their
matching, the bias loops, power-up and mode changes, the crossed corners
and the planted faults. In the CI run above `signoff/maelin.toml` ended
SIGNOFF PASS, with every row met and all six of its planted faults caught,
and `signoff/array.toml` ended SIGNOFF PASS. `make check` took 34.1
minutes on 8 cores, and the whole of `.ci/run` used 227.6 core-minutes
(226.0 user, 1.6 system), over the 200 that a 2-core machine can take: the
whole-DAC DC sweeps fall back to gmin stepping at every MSB step and, at
ss_cold and ff_hot, at many other codes (DC sweep note, pending
`ci_core_time`). One mismatch sample's sweep restarted at a code that
failed to converge and completed. The project's own open items (the lin
conductance's tracking at the lowest output, the levels' spread, the CI
core time, the DC sweep's time and shunt, the logic block's density
markers, and the circuit's own SFDR near fs/17) stand in `signoff/pending`
with their reasons and, where a run gives them, their figures.

## 2. Use

On a fresh machine with the tools below, two commands do the main work:

```
make typ      # whole DAC with its decoder at tt: 128-code ramp, then the sine with the logic at transistors
make check    # measurement tests, logic bench, array layout and extraction, then signoff run on both configurations
```

Other targets:

| Target | What it does |
|---|---|
| `make inl RANGE=A LIN=on` | DC code sweep at `CORNER` (default tt): the sweeps with linearization on and off run side by side, each in four pieces, and print INL and DNL in LSB for both; `LIN` picks the curve plotted against code in `build/`, `RANGE=B` selects 4 mA |
| `make mc SEEDS=20` | fixed-seed mismatch runs of the DC sweep at tt |
| `make model CORNER=tt` | cell tables of both ranges and the real-number model's SFDR near fs/17 and fs/3 (`model`), then range A tables and the model's INL against a whole-DAC DC sweep (`model_inl`) |
| `make mode-tone` | the whole DAC with its decoder at tt playing a tone while RANGE_A rises, about an hour of one core (mode change note) |
| `make crossings` | the short benches at seven crossed corners, outside CI; writes the table of the crossed corners note |
| `make flow` | the logic through the kit's stock OpenROAD flow: slack at the slow and fast corners, violations |
| `make latch-window LATCH_CORNER=ff_hot` | clock buffer delay and latch hold window that the flow's constraints take |
| `make layout` | array GDS from `layout/array.py` into `build/layout/` |
| `make layout/array.png` | the datasheet's picture of the array, rendered from its GDS |
| `make pex` | Magic's extraction of the array, and the same netlist with its parallel unit devices merged, which every bench of the whole DAC simulates |
| `make test` | short tests of the measurement code, the node solve, the model's tables and records, and the flow's report reader |
| `make logic-sim` | Icarus bench of the logic around the model, with the reset test |
| `make logic` | Icarus object for d_cosim and the synthesized gate netlist in SPICE |

`.ci/run` installs what the checks use and runs `make check`.

## 3. Tools

The project needs `signoff`, the sign-off command of this machine, and
ngspice 45 with its XSPICE code models, Icarus Verilog 13, Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic and
Netgen, Python 3 with numpy, scipy, matplotlib and pytest, and the IHP
SG13G2 kit under `$PDK_ROOT`, with KLayout's Python module in `$PYTHON_EXE`
for the layout. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## 4. Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `bias`, `clkbuf`, `drv`, `drv_msb`, `cell_msb`, `cell_bin`, and the generated `array` and `maelin` |
| `rtl/` | `maelin_logic.sv`: input register, thermometer decoder, retiming register |
| `model/` | `maelin_model.sv`, the real-number model of the array and its loads, and its plot script |
| `tb/` | Icarus bench of the logic around the model, with the reset test |
| `flow/` | configuration, constraints and script of the logic's OpenROAD flow |
| `benches/` | ngspice decks of the rows and their Python post scripts |
| `meas/` | INL, DNL, ramp, settling and SFDR measurement code, the cell characterization, the node solve of the array from cell tables, the whole-DAC DC sweep in pieces, and the model's tables, runs and records |
| `layout/` | `array.py`, the klayout.db script that draws the array, and a picture of it |
| `scripts/` | netlist and bench generators, logic synthesis, merge of the extracted netlist's parallel units |
| `signoff/` | locked limits, the configuration of the whole DAC (`maelin.toml`), of the drawn array (`array.toml`) and of the crossed corners (`crossings.toml`, for `make crossings` only), and the pending list |
| `doc/` | datasheet, design review table and design notes |
| `tests/` | tests of the measurement code and node solve, their cases, and the planted faults |
