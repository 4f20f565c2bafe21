# ---------------------------------------------------------------------------
# Makefile    embvga build and check targets
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
BUILD    := build

.DELETE_ON_ERROR:
.PHONY: all logic logic_gates rtl layout netlists picture test check typical clean

all: logic rtl layout netlists

# ---------------------------------------------------------------------------
# Gain register
# ---------------------------------------------------------------------------

GAIN_REG_DIR   := $(BUILD)/gain_reg
GAIN_REG_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
GAIN_REG_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GAIN_REG_PORTS := clk rst_n strobe code0 code1 code2 code3 \
                  sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10

# Logic simulation, on the RTL and again on the gate netlist
# Each run must finish and print its own check count, and the failures of
# both runs add up to one figure. The testbench's messages go to stderr, so
# that stdout holds the figures alone.
logic:       GAIN_REG_RUNS := rtl gate
logic_gates: GAIN_REG_RUNS := gate
logic logic_gates: rtl/gain_reg.sv tb/gain_reg_tb.sv $(GAIN_REG_DIR)/gain_reg.v
	@mkdir -p $(GAIN_REG_DIR)
	@grep -q 'sky130_fd_sc_hd__df' $(GAIN_REG_DIR)/gain_reg.v || \
	  { echo "$@: no flip-flop cells in $(GAIN_REG_DIR)/gain_reg.v" >&2; exit 1; }
	@total=0; \
	for run in $(GAIN_REG_RUNS); do \
	  case $$run in \
	    rtl)  sources="rtl/gain_reg.sv" ;; \
	    gate) sources="-DFUNCTIONAL -DUNIT_DELAY=#1 $(GAIN_REG_CELLS)/primitives.v \
	                   $(GAIN_REG_CELLS)/sky130_fd_sc_hd.v $(GAIN_REG_DIR)/gain_reg.v" ;; \
	  esac; \
	  image=$(GAIN_REG_DIR)/gain_reg_$${run}_tb.vvp; log=$(GAIN_REG_DIR)/gain_reg_$${run}_tb.log; \
	  rm -f $$image $$log; \
	  iverilog -g2012 -o $$image $$sources tb/gain_reg_tb.sv || exit 1; \
	  (cd $(GAIN_REG_DIR) && vvp -n $$(basename $$image)) > $$log 2>&1; status=$$?; \
	  grep -v -E '^(checks|failures) = ' $$log | head -n 40 >&2; \
	  checks=$$(awk '$$1 == "checks" && $$2 == "=" { print $$3 }' $$log); \
	  failures=$$(awk '$$1 == "failures" && $$2 == "=" { print $$3 }' $$log); \
	  if [ $$status -ne 0 ] || ! grep -q '\$$finish called' $$log; then \
	    echo "$@: the $$run run did not finish (exit $$status), see $$log" >&2; exit 1; fi; \
	  if ! echo "$$checks" | grep -qx '[0-9][0-9]*' || ! echo "$$failures" | grep -qx '[0-9][0-9]*'; then \
	    echo "$@: the $$run run printed no single check and failure count, see $$log" >&2; exit 1; fi; \
	  echo "$${run}_checks = $$checks"; \
	  total=$$((total + failures)); \
	done; \
	echo "failures = $$total"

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
# Drawn blocks
# ---------------------------------------------------------------------------
# Magic's generators write the kit's devices at build time, and the klayout.db
# scripts place and route them. vga_core.py also writes the op-amp cell alone.

CORE_GDS     := $(BUILD)/gds/vga_core.gds
OPAMP_GDS    := $(BUILD)/gds/vga_opamp.gds
STRING_GDS   := $(BUILD)/gds/vga_tap_string.gds
BIAS_GDS     := $(BUILD)/gds/vga_bias.gds
CHANNEL_GDS  := $(BUILD)/gds/vga_channel.gds
CORE_SCRIPT  := layout/vga_core.py layout/vga_opamp.py layout/vga_triode_pair.py layout/kit.py layout/rows.py
BLOCK_GDS    := $(CORE_GDS) $(STRING_GDS) $(BIAS_GDS)

# differential channel
QUAD_GDS         := $(BUILD)/gds/vga_quad.gds
FDOPAMP_GDS      := $(BUILD)/gds/vga_fdopamp.gds
CMFB_GDS         := $(BUILD)/gds/vga_cmfb.gds
DIFF_CORE_GDS    := $(BUILD)/gds/vga_diff_core.gds
DIFF_CHANNEL_GDS := $(BUILD)/gds/vga_diff_channel.gds
QUAD_SCRIPT      := layout/vga_quad.py layout/vga_triode_pair.py layout/kit.py
DIFF_CORE_SCRIPT := layout/vga_diff_core.py layout/vga_quad.py layout/vga_fdopamp.py layout/vga_cmfb.py \
                    $(CORE_SCRIPT)
DIFF_GDS         := $(QUAD_GDS) $(FDOPAMP_GDS) $(CMFB_GDS) $(DIFF_CORE_GDS)

layout: $(BLOCK_GDS) $(CHANNEL_GDS) $(DIFF_GDS) $(DIFF_CHANNEL_GDS)

$(CORE_GDS) $(OPAMP_GDS) &: $(CORE_SCRIPT)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_core.py

$(STRING_GDS): layout/vga_tap_string.py layout/kit.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_tap_string.py

$(BIAS_GDS): layout/vga_bias.py layout/kit.py layout/rows.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_bias.py

$(CHANNEL_GDS): layout/vga_channel.py layout/vga_tap_string.py layout/vga_bias.py $(CORE_SCRIPT)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_channel.py

$(QUAD_GDS): $(QUAD_SCRIPT)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_quad.py

$(FDOPAMP_GDS): layout/vga_fdopamp.py layout/kit.py layout/rows.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_fdopamp.py

$(CMFB_GDS): layout/vga_cmfb.py layout/kit.py layout/rows.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_cmfb.py

$(DIFF_CORE_GDS): $(DIFF_CORE_SCRIPT)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_diff_core.py

$(DIFF_CHANNEL_GDS): layout/vga_diff_channel.py layout/vga_channel.py layout/vga_tap_string.py \
                     layout/vga_bias.py $(DIFF_CORE_SCRIPT)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/vga_diff_channel.py

# Netlists of the drawn blocks that the channel benches simulate: Magic's
# extraction through signoff, with each device's parallel fingers merged into
# one, which gives the same mismatch at a third of the transient time.
MERGED_DIR   := $(BUILD)/merged
DRAWN        := vga_core vga_opamp vga_tap_string vga_bias vga_diff_core vga_fdopamp vga_cmfb
SCHEMATICS   := $(wildcard spice/vga_*.spice)
EXTRACT_vga_core       := signoff/vga_core.toml
EXTRACT_vga_opamp      := signoff/vga_core.toml
EXTRACT_vga_tap_string := signoff/vga_tap_string.toml
EXTRACT_vga_bias       := signoff/vga_bias.toml
EXTRACT_vga_diff_core  := signoff/vga_diff_core.toml
EXTRACT_vga_fdopamp    := signoff/vga_diff_core.toml
EXTRACT_vga_cmfb       := signoff/vga_diff_core.toml

netlists: $(DRAWN:%=$(MERGED_DIR)/%.spice)

$(MERGED_DIR)/%.spice: $(BUILD)/gds/%.gds scripts/merge_fingers.py $(SCHEMATICS)
	signoff extract $(EXTRACT_$*) $*
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/$*.spice $@ $(SCHEMATICS)

# pictures of the drawn cores and channels for the README and datasheet
picture: doc/vga_core_layout.png doc/vga_channel_layout.png doc/vga_diff_channel_layout.png

doc/vga_%_layout.png: $(BUILD)/gds/vga_%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

CONFIG      := signoff/embvga.toml
DIFF_CONFIG := signoff/embvga_diff.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS        ?= 4
TYPICAL_DIR := $(BUILD)/typical

# every bench of $(CONFIG) and of $(DIFF_CONFIG), settle first because it
# runs longest
TYPICAL_BENCHES      := settle model flow channel startup gain thd stability noise iq \
                        ac offset bias logic
DIFF_TYPICAL_BENCHES := settle gain noise thd ac stability stage1 startup psrr offset iq

# measurement tests, then every check of every sign-off configuration
# The differential channel's configuration and the drawn blocks' run beside
# the single-ended channel's, DIFF_JOBS and two cores each, while its long
# benches hold the rest, and their logs are printed after its verdict.
# Every configuration runs whole even when another fails, so that CI prints
# every verdict, and one that fails or leaves no exit status fails the test.
DIFF_JOBS    ?= 3
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
TEST_DIR     := $(BUILD)/test

test: rtl layout netlists
	$(PYTHON) -m pytest -q tests
	@rm -rf $(TEST_DIR); mkdir -p $(TEST_DIR)
	@status=0; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=2; \
	  if [ $$config = $(DIFF_CONFIG) ]; then jobs=$(DIFF_JOBS); fi; \
	  ( signoff run $$config -j $$jobs > $(TEST_DIR)/$$name.log 2>&1; echo $$? > $(TEST_DIR)/$$name.rc ) & \
	done; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(TEST_DIR)/$$name.log; \
	  if [ "$$(cat $(TEST_DIR)/$$name.rc 2>/dev/null)" != 0 ]; then \
	    echo "test: signoff run $$config failed or left no exit status" >&2; status=1; fi; \
	done; \
	exit $$status

check: test

# each bench of both channels once at the typical corner, without mismatch
# samples, JOBS at a time from one pool, with a table for each channel
typical: rtl netlists
	@$(PYTHON) scripts/typical.py --jobs $(JOBS) --out $(TYPICAL_DIR) \
	  $(CONFIG) $(TYPICAL_BENCHES) $(DIFF_CONFIG) $(DIFF_TYPICAL_BENCHES)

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
DIFF_CROSSINGS := benches/blocks/diff.toml
SE_CROSSINGS_RUN := benches/crossings.toml:gain benches/crossings.toml:noise \
                 benches/crossings.toml:thd benches/crossings.toml:ac \
                 benches/crossings.toml:stability benches/crossings.toml:startup \
                 benches/crossings.toml:channel \
                 benches/blocks/opamp.toml:opamp_cmrr \
                 benches/blocks/tapstring.toml:tapstring_dc \
                 benches/blocks/core.toml:bias_ramp \
                 benches/blocks/core.toml:rprobe \
                 benches/blocks/register.toml:register_tran
DIFF_CROSSINGS_RUN := $(DIFF_CROSSINGS):gain $(DIFF_CROSSINGS):noise $(DIFF_CROSSINGS):thd \
                 $(DIFF_CROSSINGS):ac $(DIFF_CROSSINGS):stability $(DIFF_CROSSINGS):stage1 \
                 $(DIFF_CROSSINGS):startup \
                 $(DIFF_CROSSINGS):diff_op $(DIFF_CROSSINGS):diff_openloop $(DIFF_CROSSINGS):diff_cm
# both channels; make crossings CROSSINGS_RUN='$$(DIFF_CROSSINGS_RUN)' runs one
CROSSINGS_RUN ?= $(SE_CROSSINGS_RUN) $(DIFF_CROSSINGS_RUN)
CROSSINGS_SAMPLED := gain

# each bench once at each crossing, three at a time, not part of CI
# A run's folder and log are named by its configuration, bench and crossing,
# since both channels have benches of the same name.
crossings: rtl netlists
	@mkdir -p $(CROSSINGS_DIR)
	@for run in $(CROSSINGS_RUN); do for corner in $(CROSSINGS); do \
	  config=$${run%%:*}; bench=$${run##*:}; samples=; \
	  case " $(CROSSINGS_SAMPLED) " in *" $$bench "*) samples=" --samples 0";; esac; \
	  echo "$$config $$bench $$corner $$(basename $$config .toml)-$$bench-$$corner$$samples"; \
	done; done > $(CROSSINGS_DIR)/runs
	@rm -f $(CROSSINGS_DIR)/failed; status=0; xargs -P 3 -L 1 sh -c 'rm -rf $(CROSSINGS_DIR)/$$3; \
	  signoff sim $$0 $$1 -j 1 --corner $$2 $$4 $$5 --out $(CROSSINGS_DIR)/$$3 \
	  > $(CROSSINGS_DIR)/$$3.log 2>&1 || echo "$$3: a row missed or the run failed" >> $(CROSSINGS_DIR)/failed' \
	  < $(CROSSINGS_DIR)/runs || status=1; \
	while read config bench corner name rest; do cat $(CROSSINGS_DIR)/$$name.log; done < $(CROSSINGS_DIR)/runs; \
	if [ -s $(CROSSINGS_DIR)/failed ]; then cat $(CROSSINGS_DIR)/failed; status=1; fi; \
	exit $$status

# ---------------------------------------------------------------------------
# Datasheet characterisation
# ---------------------------------------------------------------------------

.PHONY: zin iip3 psrr power

DATASHEET_CONFIG   := benches/datasheet.toml
DATASHEET_DIR      := $(BUILD)/datasheet
DATASHEET_CORNERS  := tt ss_cold ss_hot ff_hot
DATASHEET_TABLE    := $(PYTHON) scripts/datasheet_table.py
DATASHEET_ZIN      := zin_ohm_c{code}_100k,zin_deg_c{code}_1meg,gain_pin_db_c{code}_100k,gain_source_db_c{code}_100k
DATASHEET_IIP3     := iip3_dbv_c10_50mv,iip3_dbm_c10_50mv,im3_dbc_c10_50mv,iip3_dbv_c10_25mv,im3_low_slope_c10,im3_high_slope_c10,iip3_dbv_c0_50mv,iip3_dbv_c0_25mv,im3_low_slope_c0,im3_high_slope_c0
DATASHEET_PSRR     := psrr_db_c10,psrr_db_c0,supply_gain_db_c10,supply_gain_db_c0,gain_pin_db_c10
DATASHEET_POWER    := $(foreach corner,$(DATASHEET_CORNERS),signoff/embvga.toml:$(corner)) \
                      $(foreach corner,$(CROSSINGS),benches/crossings.toml:$(corner))

# differential channel, whose folders and tables start with diff_
DIFF_DATASHEET_CONFIG := benches/diff_datasheet.toml
DIFF_DATASHEET_ZCM    := zcm_ohm_c10_100k,zcm_deg_c10_100k,zcm_ohm_c10_1meg,zcm_deg_c10_1meg,cm_gain_db_c10_100k,cm_gain_db_c10_1meg
DIFF_DATASHEET_IIP3   := iip3_dbv_c{code}_50mv,iip3_dbm_c{code}_50mv,im3_dbc_c{code}_50mv,iip3_dbv_c{code}_25mv,iip3_dbm_c{code}_25mv,im3_dbc_c{code}_25mv,im3_low_slope_c{code},im3_high_slope_c{code}
DIFF_DATASHEET_PSRR   := psrr_db_c10:min,psrr_db_c0:min,supply_gain_db_c10:max,supply_gain_db_c0:max,supply_cm_db_c10:max,supply_cm_db_c0:max
DIFF_DATASHEET_POWER  := $(foreach corner,$(DATASHEET_CORNERS) $(CROSSINGS),$(DIFF_DATASHEET_CONFIG):$(corner))

# both channels; make zin DATASHEET_CHANNELS=diff runs one
DATASHEET_CHANNELS ?= single diff
datasheet_single   := $(filter single,$(DATASHEET_CHANNELS))
datasheet_diff     := $(filter diff,$(DATASHEET_CHANNELS))

# Runs bench $(1) from each config:corner of $(2), two at a time, keeping each
# run's log and exit status beside its folder, named $(3)BENCH-CORNER, with
# options $(4) to signoff sim. The table script reads both and fails on a run
# that failed.
define datasheet_runs
	@mkdir -p $(DATASHEET_DIR)
	@for run in $(2); do echo "$${run%:*} $(1) $${run##*:}"; done > $(DATASHEET_DIR)/$(3)$(1).runs
	@xargs -P 2 -L 1 sh -c 'rm -rf $(DATASHEET_DIR)/$(3)$$1-$$2 $(DATASHEET_DIR)/$(3)$$1-$$2.rc; \
	  signoff sim $$0 $$1 -j 1 --corner $$2 $(4) --out $(DATASHEET_DIR)/$(3)$$1-$$2 \
	  > $(DATASHEET_DIR)/$(3)$$1-$$2.log 2>&1; echo $$? > $(DATASHEET_DIR)/$(3)$$1-$$2.rc' \
	  < $(DATASHEET_DIR)/$(3)$(1).runs
	@while read config bench corner; do cat $(DATASHEET_DIR)/$(3)$$bench-$$corner.log; done \
	  < $(DATASHEET_DIR)/$(3)$(1).runs
endef

datasheet_folders = $(foreach run,$(2),$(DATASHEET_DIR)/$(3)$(1)-$(lastword $(subst :, ,$(run))))

# input impedance and gain from the pin and from 50 ohm, codes 0 to 10, with
# the differential channel's common-mode impedance at code 10
zin: rtl netlists
ifneq ($(datasheet_single),)
	$(call datasheet_runs,zin,$(addprefix $(DATASHEET_CONFIG):,$(DATASHEET_CORNERS)))
endif
ifneq ($(datasheet_diff),)
	$(call datasheet_runs,zin,$(addprefix $(DIFF_DATASHEET_CONFIG):,$(DATASHEET_CORNERS)),diff_)
endif
	@status=0; \
	if [ -n "$(datasheet_single)" ]; then \
	  $(DATASHEET_TABLE) zin $(call datasheet_folders,zin,$(DATASHEET_CORNERS)) \
	    --figures "$(DATASHEET_ZIN)" --codes 0-10 > $(DATASHEET_DIR)/zin.md || status=1; \
	  cat $(DATASHEET_DIR)/zin.md; fi; \
	if [ -n "$(datasheet_diff)" ]; then \
	  { $(DATASHEET_TABLE) zin $(call datasheet_folders,zin,$(DATASHEET_CORNERS),diff_) \
	      --figures "$(DATASHEET_ZIN)" --codes 0-10 || status=1; \
	    $(DATASHEET_TABLE) zin $(call datasheet_folders,zin,$(DATASHEET_CORNERS),diff_) \
	      --figures "$(DIFF_DATASHEET_ZCM)" || status=1; \
	  } > $(DATASHEET_DIR)/diff_zin.md; cat $(DATASHEET_DIR)/diff_zin.md; fi; \
	exit $$status

# two-tone intercept at codes 10 and 0, two tone levels each
iip3: rtl netlists
ifneq ($(datasheet_single),)
	$(call datasheet_runs,iip3,$(addprefix $(DATASHEET_CONFIG):,$(DATASHEET_CORNERS)))
endif
ifneq ($(datasheet_diff),)
	$(call datasheet_runs,iip3,$(addprefix $(DIFF_DATASHEET_CONFIG):,$(DATASHEET_CORNERS)),diff_)
endif
	@status=0; \
	if [ -n "$(datasheet_single)" ]; then \
	  $(DATASHEET_TABLE) iip3 $(call datasheet_folders,iip3,$(DATASHEET_CORNERS)) \
	    --figures "$(DATASHEET_IIP3)" > $(DATASHEET_DIR)/iip3.md || status=1; \
	  cat $(DATASHEET_DIR)/iip3.md; fi; \
	if [ -n "$(datasheet_diff)" ]; then \
	  { for code in 10 0; do \
	      echo; echo "Code $$code, tones at 0.9 and 1.1 MHz, read differentially at the pins."; \
	      $(DATASHEET_TABLE) iip3 $(call datasheet_folders,iip3,$(DATASHEET_CORNERS),diff_) \
	        --figures "$$(echo '$(DIFF_DATASHEET_IIP3)' | sed "s/{code}/$$code/g")" || status=1; \
	    done; } > $(DATASHEET_DIR)/diff_iip3.md; cat $(DATASHEET_DIR)/diff_iip3.md; fi; \
	exit $$status

# supply rejection at 1 MHz, codes 10 and 0
# The differential channel rejects the supply perfectly at nominal, so its
# table comes from 30 mismatch samples at each corner. Its rows are judged at
# every corner named, so a run that misses one still counts here when every
# row was measured.
psrr: rtl netlists
ifneq ($(datasheet_single),)
	$(call datasheet_runs,psrr,$(addprefix $(DATASHEET_CONFIG):,$(DATASHEET_CORNERS)))
endif
ifneq ($(datasheet_diff),)
	$(call datasheet_runs,psrr,$(addprefix $(DIFF_DATASHEET_CONFIG):,$(DATASHEET_CORNERS)),diff_,--samples 30)
endif
	@status=0; \
	if [ -n "$(datasheet_single)" ]; then \
	  $(DATASHEET_TABLE) psrr $(call datasheet_folders,psrr,$(DATASHEET_CORNERS)) \
	    --figures "$(DATASHEET_PSRR)" > $(DATASHEET_DIR)/psrr.md || status=1; \
	  cat $(DATASHEET_DIR)/psrr.md; fi; \
	if [ -n "$(datasheet_diff)" ]; then \
	  $(DATASHEET_TABLE) psrr $(call datasheet_folders,psrr,$(DATASHEET_CORNERS),diff_) \
	    --samples 30 --figures "$(DIFF_DATASHEET_PSRR)" --rows psrr,psrr_cm \
	    > $(DATASHEET_DIR)/diff_psrr.md || status=1; \
	  cat $(DATASHEET_DIR)/diff_psrr.md; fi; \
	exit $$status

# channel power at every corner and crossing
# The channel bench's rows are judged at every corner named, so a run that
# misses one still counts here when every row was measured. The differential
# channel's power at code 10 is the thd bench's, judged the same way, and its
# power bench repeats that drive at code 0.
power: rtl netlists
ifneq ($(datasheet_single),)
	$(call datasheet_runs,channel,$(DATASHEET_POWER))
endif
ifneq ($(datasheet_diff),)
	$(call datasheet_runs,thd,$(DIFF_DATASHEET_POWER),diff_)
	$(call datasheet_runs,power,$(DIFF_DATASHEET_POWER),diff_)
endif
	@status=0; \
	if [ -n "$(datasheet_single)" ]; then \
	  $(DATASHEET_TABLE) channel $(call datasheet_folders,channel,$(DATASHEET_POWER)) \
	    --figures power_mw --rows channel_gain,channel_span,power > $(DATASHEET_DIR)/power.md || status=1; \
	  cat $(DATASHEET_DIR)/power.md; fi; \
	if [ -n "$(datasheet_diff)" ]; then \
	  { echo; echo "Code 10, from the thd bench, 100 mV peak differential at 1 MHz."; \
	    $(DATASHEET_TABLE) thd $(call datasheet_folders,thd,$(DIFF_DATASHEET_POWER),diff_) \
	      --figures power_mw --rows thd,gain_phase,power || status=1; \
	    echo; echo "Code 0, from the power bench, with the same drive."; \
	    $(DATASHEET_TABLE) power $(call datasheet_folders,power,$(DIFF_DATASHEET_POWER),diff_) \
	      --figures power_mw_c0,pin_pk_mv_c0 || status=1; \
	  } > $(DATASHEET_DIR)/diff_power.md; cat $(DATASHEET_DIR)/diff_power.md; fi; \
	exit $$status

# ---------------------------------------------------------------------------
# Input range
# ---------------------------------------------------------------------------

.PHONY: range

RANGE_DIR     := $(BUILD)/range
RANGE_CONFIGS := benches/thd_level.toml benches/diff_thd_level.toml
RANGE_CORNERS := tt ss_cold ss_hot ff_hot
RANGE_FIGURES := level_1pct_mv_c0,level_1pct_mv_c5,level_1pct_mv_c10
RANGE_TABLE   := $(PYTHON) scripts/datasheet_table.py thd_level --figures "$(RANGE_FIGURES)"

# THD against input level at codes 0, 5 and 10, both channels at every
# corner, two runs at a time, with a table of the level at 1 % THD and a
# plot of the typical sweeps; not part of CI
range: rtl netlists
	@mkdir -p $(RANGE_DIR)
	@for config in $(RANGE_CONFIGS); do for corner in $(RANGE_CORNERS); do \
	  echo "$$config $$corner $$(basename $$config .toml)-$$corner"; \
	done; done > $(RANGE_DIR)/runs
	@xargs -P 2 -L 1 sh -c 'rm -rf $(RANGE_DIR)/$$2 $(RANGE_DIR)/$$2.rc; \
	  signoff sim $$0 thd_level -j 1 --corner $$1 --out $(RANGE_DIR)/$$2 \
	  > $(RANGE_DIR)/$$2.log 2>&1; echo $$? > $(RANGE_DIR)/$$2.rc' \
	  < $(RANGE_DIR)/runs
	@while read config corner name; do cat $(RANGE_DIR)/$$name.log; done < $(RANGE_DIR)/runs
	@status=0; \
	{ echo "Input level at 1 % THD, 1 MHz, in mV peak at pin in, single-ended channel."; \
	  $(RANGE_TABLE) $(RANGE_CORNERS:%=$(RANGE_DIR)/thd_level-%) || status=1; echo; \
	  echo "Input level at 1 % THD, 1 MHz, in mV peak differential at the pins, differential channel."; \
	  $(RANGE_TABLE) $(RANGE_CORNERS:%=$(RANGE_DIR)/diff_thd_level-%) || status=1; \
	} > $(RANGE_DIR)/range.md; \
	cat $(RANGE_DIR)/range.md; \
	$(PYTHON) scripts/range_plot.py $(RANGE_DIR)/thd_level-tt $(RANGE_DIR)/diff_thd_level-tt \
	  doc/thd_vs_level.png || status=1; \
	exit $$status

# ---------------------------------------------------------------------------
# Model sweeps
# ---------------------------------------------------------------------------

.PHONY: sweep nf delta

MODEL_CONFIG      := benches/model.toml
DIFF_MODEL_CONFIG := benches/diff_model.toml
SWEEP_TEMPS       := -40,-15,10,35,60,85

# gain at every code from -40 to 85 C, block simulations at each temperature,
# for both channels; the plots need matplotlib in PYTHON
sweep: rtl netlists
	rm -rf $(BUILD)/sweep $(BUILD)/sweep_diff
	signoff sim $(MODEL_CONFIG) model_sweep --corner tt --at temp=$(SWEEP_TEMPS) -j 2 --out $(BUILD)/sweep
	signoff sim $(DIFF_MODEL_CONFIG) model_sweep --corner tt --at temp=$(SWEEP_TEMPS) -j 2 --out $(BUILD)/sweep_diff
	$(PYTHON) scripts/model_plots.py sweep $(BUILD)/sweep $(BUILD)/sweep_diff doc/gain_vs_code.png

# noise figure from 50 ohm against gain, with each channel's at codes 0, 5, 10
nf: rtl netlists
	rm -rf $(BUILD)/nf $(BUILD)/nf_diff
	signoff sim $(MODEL_CONFIG) model_nf --corner tt -j 1 --out $(BUILD)/nf
	signoff sim $(DIFF_MODEL_CONFIG) model_nf --corner tt -j 1 --out $(BUILD)/nf_diff
	$(PYTHON) scripts/model_plots.py nf $(BUILD)/nf $(BUILD)/nf_diff doc/nf_vs_gain.png

# the mismatch terms of the first step, 30 fixed-seed samples at each corner
DELTA_CORNERS := tt ss_cold ss_hot ff_hot

delta: rtl netlists
	rm -rf $(addprefix $(BUILD)/delta/,$(DELTA_CORNERS)) $(addprefix $(BUILD)/delta_diff/,$(DELTA_CORNERS))
	mkdir -p $(BUILD)/delta $(BUILD)/delta_diff
	for corner in $(DELTA_CORNERS); do \
	  signoff sim $(MODEL_CONFIG) model_delta --corner $$corner --samples 30 -j 4 \
	    --out $(BUILD)/delta/$$corner > $(BUILD)/delta/$$corner.log 2>&1 || exit 1; \
	  signoff sim $(DIFF_MODEL_CONFIG) model_delta --corner $$corner --samples 30 -j 4 \
	    --out $(BUILD)/delta_diff/$$corner > $(BUILD)/delta_diff/$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/model_plots.py delta $(addprefix $(BUILD)/delta/,$(DELTA_CORNERS))
	$(PYTHON) scripts/model_plots.py diff_delta $(addprefix $(BUILD)/delta_diff/,$(DELTA_CORNERS))

# ---------------------------------------------------------------------------
# Merged netlists against Magic's own
# ---------------------------------------------------------------------------

.PHONY: compare

COMPARE_DIR := $(BUILD)/compare

# every bench at tt, and the 30 gain samples at ff_hot, once on Magic's own
# extraction of the drawn blocks (build/extracted, each finger its own device)
# and once on the merged netlists; not part of CI
# The startup bench probes the bias's xmn1 by its schematic name, which the
# merged netlist keeps and Magic's own does not, so it fails on magic.toml.
compare: rtl netlists
	@mkdir -p $(COMPARE_DIR)
	sed 's|^extracted = "$(MERGED_DIR)/|extracted = "$(BUILD)/extracted/|' $(CONFIG) > $(COMPARE_DIR)/magic.toml
	grep -q '^extracted = "$(BUILD)/extracted/' $(COMPARE_DIR)/magic.toml
	! grep -q '$(MERGED_DIR)' $(COMPARE_DIR)/magic.toml
	cp $(CONFIG) $(COMPARE_DIR)/merged.toml
	status=0; \
	for netlist in magic merged; do \
	  $(PYTHON) scripts/typical.py $(COMPARE_DIR)/$$netlist.toml --jobs $(JOBS) \
	    --out $(COMPARE_DIR)/$$netlist $(TYPICAL_BENCHES) || status=1; \
	  rm -rf $(COMPARE_DIR)/$$netlist-gain; \
	  signoff sim $(COMPARE_DIR)/$$netlist.toml gain --corner ff_hot --samples 30 -j $(JOBS) \
	    --out $(COMPARE_DIR)/$$netlist-gain > $(COMPARE_DIR)/$$netlist-gain.log 2>&1 || status=1; \
	  tail -n 5 $(COMPARE_DIR)/$$netlist-gain.log; \
	done; \
	exit $$status
