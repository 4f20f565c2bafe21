# ---------------------------------------------------------------------------
# Makefile    embvga build and check targets
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
BUILD    := build

.DELETE_ON_ERROR:
.PHONY: all logic logic_gates rtl layout picture test check typical clean

all: logic rtl layout

# ---------------------------------------------------------------------------
# Gain register
# ---------------------------------------------------------------------------

GAIN_REG_DIR   := $(BUILD)/gain_reg
GAIN_REG_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
GAIN_REG_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GAIN_REG_PORTS := clk rst_n strobe code0 code1 code2 code3 \
                  sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10

# Logic simulation
logic: rtl/gain_reg.sv tb/gain_reg_tb.sv
	@mkdir -p $(GAIN_REG_DIR)
	iverilog -g2012 -o $(GAIN_REG_DIR)/gain_reg_tb.vvp rtl/gain_reg.sv tb/gain_reg_tb.sv
	cd $(GAIN_REG_DIR) && vvp -n gain_reg_tb.vvp

# Same testbench on the gate netlist, with unit cell delays
logic_gates: $(GAIN_REG_DIR)/gain_reg.v tb/gain_reg_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(GAIN_REG_DIR)/gain_reg_gates_tb.vvp \
	  $(GAIN_REG_CELLS)/primitives.v $(GAIN_REG_CELLS)/sky130_fd_sc_hd.v \
	  $(GAIN_REG_DIR)/gain_reg.v tb/gain_reg_tb.sv
	cd $(GAIN_REG_DIR) && vvp -n gain_reg_gates_tb.vvp

# Synthesis and transistor netlist
rtl: $(GAIN_REG_DIR)/gain_reg.spice

$(GAIN_REG_DIR)/gain_reg.v: rtl/gain_reg.sv scripts/synth_gain_reg.tcl
	@mkdir -p $(GAIN_REG_DIR)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) OUT_DIR=$(GAIN_REG_DIR) \
	  yosys -q -l $(GAIN_REG_DIR)/yosys.log -c scripts/synth_gain_reg.tcl

$(GAIN_REG_DIR)/gain_reg.spice: $(GAIN_REG_DIR)/gain_reg.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@ --kit $(GAIN_REG_KIT) \
	  --top gain_reg --ports "$(GAIN_REG_PORTS)"

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

CORE_GDS    := $(BUILD)/gds/vga_core.gds
CORE_SCRIPT := layout/vga_core.py layout/vga_opamp.py layout/vga_triode_pair.py layout/kit.py

# the kit's devices are written by Magic at build time, then placed and
# routed; the same run writes the op-amp cell alone to build/gds/vga_opamp.gds
layout: $(CORE_GDS)

$(CORE_GDS): $(CORE_SCRIPT)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_core.py

# picture of the drawn core for the README and datasheet
picture: doc/vga_core_layout.png

doc/vga_core_layout.png: $(CORE_GDS) layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

CONFIG      := signoff/embvga.toml
CORE_CONFIG := signoff/vga_core.toml
BENCHES     := gain noise thd ac stability offset settle startup channel

# measurement tests, then every check of both sign-off configurations
# Both configurations run even when the first fails, so that CI prints both
# verdicts.
test: rtl layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

check: test

# each bench of the channel once at the typical corner
typical: rtl layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt | head -1; done

# ---------------------------------------------------------------------------
# Housekeeping
# ---------------------------------------------------------------------------

clean:
	rm -rf $(BUILD)/gain_reg $(BUILD)/gds

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------

.PHONY: flow

# gain register through ORFS, with routed slacks and DRC count
flow:
	PDK_ROOT=$(PDK_ROOT) bash flow/run.sh

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

.PHONY: crossings

CROSSINGS     := ff_cold_reshigh ff_hot_lowvdd ss_hot_reslow
CROSSINGS_DIR := $(BUILD)/crossings
CROSSINGS_RUN := benches/crossings.toml:gain benches/crossings.toml:noise \
                 benches/crossings.toml:thd benches/crossings.toml:ac \
                 benches/crossings.toml:stability benches/crossings.toml:startup \
                 benches/crossings.toml:channel \
                 benches/blocks/opamp.toml:opamp_cmrr \
                 benches/blocks/tapstring.toml:tapstring_dc \
                 benches/blocks/core.toml:bias_ramp \
                 benches/blocks/core.toml:rprobe \
                 benches/blocks/register.toml:register_tran
CROSSINGS_SAMPLED := gain

# each bench once at each crossing, three at a time, not part of CI
crossings: rtl layout
	@mkdir -p $(CROSSINGS_DIR)
	@for run in $(CROSSINGS_RUN); do for corner in $(CROSSINGS); do \
	  bench=$${run##*:}; samples=; \
	  case " $(CROSSINGS_SAMPLED) " in *" $$bench "*) samples=" --samples 0";; esac; \
	  echo "$${run%%:*} $$bench $$corner$$samples"; \
	done; done > $(CROSSINGS_DIR)/runs
	@rm -f $(CROSSINGS_DIR)/failed; status=0; xargs -P 3 -L 1 sh -c 'rm -rf $(CROSSINGS_DIR)/$$1-$$2; \
	  signoff sim $$0 $$1 -j 1 --corner $$2 $$3 $$4 --out $(CROSSINGS_DIR)/$$1-$$2 \
	  > $(CROSSINGS_DIR)/$$1-$$2.log 2>&1 || echo "$$1 $$2: a row missed or the run failed" >> $(CROSSINGS_DIR)/failed' \
	  < $(CROSSINGS_DIR)/runs || status=1; \
	while read config bench corner rest; do cat $(CROSSINGS_DIR)/$$bench-$$corner.log; done < $(CROSSINGS_DIR)/runs; \
	if [ -s $(CROSSINGS_DIR)/failed ]; then cat $(CROSSINGS_DIR)/failed; status=1; fi; \
	exit $$status
