# =============================================================================
# Makefile  maelin build, benches and checks
# =============================================================================

CONFIG   := signoff/maelin.toml
RANGE    ?= A
LIN      ?= on
SEEDS    ?= 20
CORNER   ?= tt
PYTHON   ?= python3

LOGIC_BUILD := build/logic
STDCELL_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all netlists logic typ inl mc model crossings test check logic-sim logic-gl-sim logic-flow-sim flow latch-window mode-tone clean

all: netlists logic

# -----------------------------------------------------------------------------
# Generated netlists
# -----------------------------------------------------------------------------

netlists: cells/array.spice cells/maelin.spice benches/dc_drive.inc

cells/array.spice cells/maelin.spice &: scripts/gen_netlists.py meas/codes.py
	$(PYTHON) scripts/gen_netlists.py

benches/dc_drive.inc: scripts/gen_benches.py meas/codes.py
	$(PYTHON) scripts/gen_benches.py

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

logic: $(LOGIC_BUILD)/maelin_logic.vvp $(LOGIC_BUILD)/maelin_logic.spice

# Icarus object for d_cosim
$(LOGIC_BUILD)/maelin_logic.vvp: rtl/maelin_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s maelin_logic -o $@ $<

# gate netlist, SPICE and Verilog
$(LOGIC_BUILD)/maelin_logic.spice $(LOGIC_BUILD)/maelin_logic_gates.v &: rtl/maelin_logic.sv scripts/synth_logic.tcl
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_logic.tcl

logic-sim: rtl/maelin_logic.sv tb/maelin_logic_tb.sv model/maelin_model.sv
	SIGNOFF_DIR=$(LOGIC_BUILD) bash benches/logic_bench.sh
	grep -qx 'failures = 0' $(LOGIC_BUILD)/maelin_logic_tb.log

logic-gl-sim: $(LOGIC_BUILD)/maelin_logic_gates.v tb/maelin_logic_tb.sv model/maelin_model.sv
	SIGNOFF_DIR=$(LOGIC_BUILD)/gates bash benches/logic_bench.sh \
	  $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v $<
	grep -qx 'failures = 0' $(LOGIC_BUILD)/gates/maelin_logic_tb.log

# stock OpenROAD flow, slow and fast corners
FLOW_NETLIST := build/flow/orfs/results/ihp-sg13g2/maelin_logic/base/6_final.v

flow: rtl/maelin_logic.sv flow/config.mk flow/maelin_logic.sdc
	bash flow/run.sh

$(FLOW_NETLIST): rtl/maelin_logic.sv flow/config.mk flow/maelin_logic.sdc
	bash flow/run.sh

# routed netlist in the logic bench, cells without delays
logic-flow-sim: $(FLOW_NETLIST) tb/maelin_logic_tb.sv model/maelin_model.sv
	SIGNOFF_DIR=$(LOGIC_BUILD)/routed bash benches/logic_bench.sh \
	  $(STDCELL_V)/sg13g2_udp.v $(STDCELL_V)/sg13g2_stdcell.v $<
	grep -qx 'failures = 0' $(LOGIC_BUILD)/routed/maelin_logic_tb.log

# latch clock delay and hold window behind the flow's output constraints
LATCH_CORNER ?= ff_hot
LATCH_BUILD  := build/clk_latch

latch-window: all pex
	@mkdir -p $(LATCH_BUILD)
	printf 'include = "$(CONFIG)"\nname = "maelin-latch"\n\n[[bench]]\nname = "clk_latch"\ndeck = "benches/clk_latch.sp"\n' \
	  > $(LATCH_BUILD)/latch.toml
	signoff sim $(LATCH_BUILD)/latch.toml clk_latch --corner $(LATCH_CORNER) --out $(LATCH_BUILD)/$(LATCH_CORNER)

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

typ: all pex
	signoff sim $(CONFIG) typ --corner tt
	signoff sim $(CONFIG) sine --corner tt

RANGE_SEL := $(if $(filter B,$(RANGE)),0,1)

# one run sweeps with linearization on and then off; LIN picks the plotted curve
inl: all pex
	@mkdir -p build
	signoff sim $(CONFIG) inl --corner $(CORNER) --at range_sel=$(RANGE_SEL) | tee build/inl_$(RANGE)_$(CORNER).log
	$(PYTHON) scripts/plot_inl.py $$(ls -d build/signoff/maelin.sim.inl/spec/inl/$(CORNER)* | head -n 1) \
	  --lin $(LIN) --title "range $(RANGE), $(CORNER), linearization $(LIN)" --out build/inl_$(RANGE)_$(LIN)_$(CORNER).png

mc: all pex
	signoff sim $(CONFIG) mc --corner tt --samples $(SEEDS)

# short benches at the crossed corners, outside CI; writes the note's table
crossings: all pex
	$(PYTHON) scripts/crossings.py

# cell tables and model SFDR of both ranges, then the model's INL against a
# whole-DAC DC sweep, at CORNER
model: all pex
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)
	signoff sim $(CONFIG) model_inl --corner $(CORNER) --out build/model_inl/$(CORNER)

# whole DAC with its decoder playing a tone while RANGE_A rises, at tt
# The tone recovers toward range A's level, which the fullscale bench gives,
# since the d_cosim logic allows no operating point after the transient.
MODE_TONE_BUILD  := build/mode_tone
MODE_TONE_LEVELS := $(MODE_TONE_BUILD)/fullscale/spec/fullscale/tt/run.log

benches/mode_tone.sp: scripts/gen_mode_tone.py scripts/gen_benches.py meas/codes.py
	$(PYTHON) scripts/gen_mode_tone.py

mode-tone: all pex benches/mode_tone.sp
	@mkdir -p $(MODE_TONE_BUILD)
	printf 'include = "$(CONFIG)"\nname = "maelin-mode-tone"\n\n[[bench]]\nname = "mode_tone"\ndeck = "benches/mode_tone.sp"\npost = "python3 benches/mode_tone_post.py $(MODE_TONE_LEVELS)"\nminutes = 90\n' \
	  > $(MODE_TONE_BUILD)/mode_tone.toml
	signoff sim $(CONFIG) fullscale --corner tt --out $(MODE_TONE_BUILD)/fullscale
	signoff sim $(MODE_TONE_BUILD)/mode_tone.toml mode_tone --corner tt --out $(MODE_TONE_BUILD)/tt

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# The drawn array's run goes alongside the whole DAC's; each verdict and the
# bench times print whatever the outcome.
check: all test logic-sim pex
	@mkdir -p build
	status=0; \
	signoff run signoff/array.toml > build/check_array.log 2>&1 & array=$$!; \
	signoff run signoff/maelin.toml || status=$$?; \
	wait $$array || status=$$?; \
	cat build/check_array.log; \
	$(PYTHON) scripts/bench_times.py build/signoff/array build/signoff/maelin; exit $$status

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Array layout
# -----------------------------------------------------------------------------

.PHONY: layout pex

LAYOUT_BUILD := build/layout
KLAYOUT_PY   ?= $(PYTHON_EXE)
ARRAY_CELLS  := cells/array.spice cells/cell_msb.spice cells/cell_bin.spice

layout: $(LAYOUT_BUILD)/array.gds $(LAYOUT_BUILD)/array.spice

$(LAYOUT_BUILD)/array.gds: layout/array.py $(ARRAY_CELLS)
	@mkdir -p $(@D)
	$(KLAYOUT_PY) layout/array.py --gds $@ | tee $(LAYOUT_BUILD)/array.log

# The datasheet's picture is committed, so it is rendered only when asked for
# by name and never by make layout.
layout/array.png: $(LAYOUT_BUILD)/array.gds
	$(KLAYOUT_PY) layout/array.py --gds $< --png $@

# LVS schematic: the array and its cells without the cells' estimated wire loads
$(LAYOUT_BUILD)/array.spice: $(ARRAY_CELLS)
	@mkdir -p $(@D)
	grep -hvi '^c' $^ > $@

# Magic's own netlist (capacitance only, the merged one switched off), then
# the same with its parallel unit devices merged, which the array's benches
# and those of the whole DAC simulate
pex: layout
	signoff extract signoff/array.toml array -D merged= --to build/magic
	@mkdir -p build/extracted
	$(PYTHON) scripts/merge_parallel.py build/magic/array.spice build/extracted/array_merged.spice
