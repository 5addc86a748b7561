# KEET build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl logic model-tb layout flow flow-png test pytest signoff crossings datasheet-runs datasheet pending clean

all: rtl layout

# Build the controller for d_cosim
rtl: $(BUILD)/rtl/keet_conv_cosim.vvp

$(BUILD)/rtl/keet_conv_cosim.vvp: rtl/keet_conv.sv rtl/keet_conv_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# Run the controller's testbench, in the run folder under signoff
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)
LOGIC_SOURCES := rtl/keet_conv.sv rtl/keet_model.sv bench/keet_conv_tb.sv

# A bench with failures still exits 0 so that its figures are judged. Only a run
# that does not reach both figure lines exits non-zero.
logic:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -o $(LOGIC_DIR)/keet_conv_tb.vvp -s keet_conv_tb $(LOGIC_SOURCES)
	@$(VVP) -n $(LOGIC_DIR)/keet_conv_tb.vvp > $(LOGIC_DIR)/keet_conv_tb.log; status=$$?; \
	  cat $(LOGIC_DIR)/keet_conv_tb.log; \
	  test $$status -eq 0 && \
	  grep -q '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC_DIR)/keet_conv_tb.log && \
	  grep -q '^failures = [0-9][0-9]*$$' $(LOGIC_DIR)/keet_conv_tb.log

# Run the loop model's own testbench on a parameter file
MODEL_PARAMS ?= bench/keet_model_tt.params
MODEL_DIR ?= $(BUILD)/model
model-tb:
	@mkdir -p $(MODEL_DIR)
	$(IVERILOG) -g2012 -Wall -o $(MODEL_DIR)/keet_model_tb.vvp -s keet_model_tb rtl/keet_conv.sv rtl/keet_model.sv bench/keet_model_tb.sv
	$(VVP) -n $(MODEL_DIR)/keet_model_tb.vvp +params=$(MODEL_PARAMS)

# Draw the bridge and the current buffer from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/keet_bridge.gds $(BUILD)/layout/keet_cb.gds

# Magic leaves the rhigh implants out, so a KLayout step adds them
$(BUILD)/layout/keet_bridge.gds: layout/keet_bridge.tcl layout/keet_bridge_implants.py
	mkdir -p $(dir $@)
	rm -f $(BUILD)/layout/keet_bridge_magic.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/keet_bridge.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/keet_bridge_implants.py $(BUILD)/layout/keet_bridge_magic.gds $@

# Magic in batch mode exits 0 after a script error, so check that the GDS was written
$(BUILD)/layout/keet_cb.gds: layout/keet_cb.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/keet_cb.tcl < /dev/null
	test -s $@

# Take the controller through the kit's OpenROAD flow into build/flow
flow:
	$(PYTHON) flow/run.py $(BUILD)/flow

# Draw doc/keet_conv.png from the routed controller
flow-png:
	$(KLAYOUT_PYTHON) flow/keet_conv_png.py $(BUILD)/flow

# Run the measurement tests, then sign-off on every configuration
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(RUN_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run each block bench once at every crossing, outside CI
CROSSINGS_CONFIG := doc/crossings/keet_crossings.toml
CROSSINGS_BENCHES := bias cb ota vco loopgain
CROSSINGS_CORNERS := ss_typ_1v08_m35C ff_bcs_1v08_125C \
  ss_bcs_1v08_m35C ss_bcs_1v08_125C ff_wcs_1v32_m35C ff_wcs_1v32_125C
CROSSINGS_LOGS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(BUILD)/crossings/$(bench)/$(corner).log))
CROSSINGS_AT_bias := --at ramp=1u,1m

# Tabulate every logged run, including logs made by make build/crossings/BENCH/CORNER.log
# at the configuration's other corners
crossings: $(CROSSINGS_LOGS)
	$(PYTHON) tools/crossings_table.py $(CROSSINGS_CONFIG) $(sort $(CROSSINGS_LOGS) $(wildcard $(BUILD)/crossings/*/*.log)) --out doc/crossings.rst

# Log the commit that each run simulated, whose own doc/crossings.rst may differ
CROSSINGS_COMMIT = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no -- . ':!doc/crossings.rst'), with uncommitted changes)

# Log a failed run too, so that the table lists it
$(BUILD)/crossings/%.log: $(CROSSINGS_CONFIG) $(BUILD)/layout/keet_bridge.gds $(BUILD)/layout/keet_cb.gds
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "crossings: $$bench at $$corner"; \
	started=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $(CROSSINGS_AT_$(word 1,$(subst /, ,$*))) -j 1 \
	  --out $(BUILD)/crossings/$$bench/$$corner > $@.part 2>&1; \
	echo "exit = $$?" >> $@.part; \
	echo "elapsed_s = $$(( $$(date +%s) - started ))" >> $@.part; \
	echo "commit = $(CROSSINGS_COMMIT)" >> $@.part; \
	grep -E "^$$bench " $@.part || true; \
	mv $@.part $@

# Lock the whole IP with the drawn blocks extracted at each corner and datasheet
# temperature, outside CI (25 to 30 minutes a run)
DATASHEET_CONFIG := doc/datasheet/keet_extracted.toml
DATASHEET_CORNERS := tt_1v20_27C ss_1v08_m35C ff_1v32_125C
DATASHEET_TEMPS := -35 0 27 75 125
DATASHEET_LOGS := $(foreach corner,$(DATASHEET_CORNERS),$(foreach temp,$(DATASHEET_TEMPS),$(BUILD)/datasheet/$(corner)/$(temp).log)) \
  $(BUILD)/datasheet/lock/tt_1v20_27C.log

datasheet-runs: $(DATASHEET_LOGS)

# Log a failed run too, with the commit that it simulated
$(BUILD)/datasheet/%.log: $(DATASHEET_CONFIG) $(BUILD)/layout/keet_bridge.gds $(BUILD)/layout/keet_cb.gds
	@mkdir -p $(dir $@)
	@corner=$(word 1,$(subst /, ,$*)); temp=$(word 2,$(subst /, ,$*)); \
	echo "datasheet: near_lock at $$corner and $$temp C"; \
	started=$$(date +%s); \
	signoff sim $(DATASHEET_CONFIG) near_lock --corner $$corner --at temp=$$temp -j 1 \
	  --out $(BUILD)/datasheet/$* > $@.part 2>&1; \
	echo "exit = $$?" >> $@.part; \
	echo "elapsed_s = $$(( $$(date +%s) - started ))" >> $@.part; \
	echo "commit = $(shell git rev-parse --short HEAD)" >> $@.part; \
	mv $@.part $@

# Lock from the supply ramp at typical, for the lock transient
$(BUILD)/datasheet/lock/%.log: $(DATASHEET_CONFIG) $(BUILD)/layout/keet_bridge.gds $(BUILD)/layout/keet_cb.gds
	@mkdir -p $(dir $@)
	@echo "datasheet: lock at $*"; \
	started=$$(date +%s); \
	signoff sim $(DATASHEET_CONFIG) lock --corner $* -j 1 --out $(BUILD)/datasheet/lock/$* > $@.part 2>&1; \
	echo "exit = $$?" >> $@.part; \
	echo "elapsed_s = $$(( $$(date +%s) - started ))" >> $@.part; \
	echo "commit = $(shell git rev-parse --short HEAD)" >> $@.part; \
	mv $@.part $@

# Tabulate the runs into doc/datasheet/temperature.csv and draw the datasheet's plots
datasheet:
	$(PYTHON) tools/datasheet.py $(BUILD)/datasheet --out doc/datasheet

clean:
	rm -rf $(BUILD)
