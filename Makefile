# KEET build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout osdi test pytest signoff loop loop-clamped crossings pending clean

all: rtl layout

# Build the controller for d_cosim
rtl: $(BUILD)/rtl/keet_conv_cosim.vvp

$(BUILD)/rtl/keet_conv_cosim.vvp: rtl/keet_conv.sv rtl/keet_conv_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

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

# Run the loop bench at one corner through signoff sim, then show its measured figures
CORNER ?= tt_1v20_27C
loop: rtl layout
	signoff sim signoff/keet.toml loop --corner $(CORNER) --out $(BUILD)/loop/$(CORNER)
	cat $(BUILD)/loop/$(CORNER)/spec/loop/$(CORNER)/post.log

# Build the kit's PSP103 and R3-CMC behind the Newton clamp
KIT_OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
osdi: $(BUILD)/osdi/psp103_clamp.osdi $(BUILD)/osdi/r3_cmc_clamp.osdi

$(BUILD)/osdi/%_clamp.osdi: tools/osdi_clamp.c
	mkdir -p $(dir $@)
	$(CC) -O2 -Wall -shared -fPIC -DORIGINAL='"$(KIT_OSDI)/$*.osdi"' $< -o $@ -ldl -lm

# Run the loop deck outside signoff with clamped Newton iterates, a diagnostic of
# simulation stops (tools/loop_run.py)
loop-clamped: rtl layout osdi
	$(PYTHON) tools/loop_run.py --clamp $(CORNER)

# Run each block bench once at every crossing, outside CI
CROSSINGS_CONFIG := doc/crossings/keet_crossings.toml
CROSSINGS_BENCHES := bias cb ota vco loopgain
CROSSINGS_CORNERS := ss_typ_1v08_m35C ff_bcs_1v08_125C \
  ss_bcs_1v08_m35C ss_bcs_1v08_125C ff_wcs_1v32_m35C ff_wcs_1v32_125C
CROSSINGS_LOGS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(BUILD)/crossings/$(bench)/$(corner).log))
CROSSINGS_AT_bias := --at ramp=1u,1m

# Tabulate every logged run, including those made by hand at the other corners of the configuration
crossings: $(CROSSINGS_LOGS)
	$(PYTHON) tools/crossings_table.py $(CROSSINGS_CONFIG) $(sort $(CROSSINGS_LOGS) $(wildcard $(BUILD)/crossings/*/*.log)) --out doc/crossings.rst

# Log a failed run too, so that the table lists it
$(BUILD)/crossings/%.log: $(CROSSINGS_CONFIG) $(BUILD)/layout/keet_cb.gds
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "crossings: $$bench at $$corner"; \
	started=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner $(CROSSINGS_AT_$(word 1,$(subst /, ,$*))) -j 1 \
	  --out $(BUILD)/crossings/$$bench/$$corner > $@.part 2>&1; \
	echo "exit = $$?" >> $@.part; \
	echo "elapsed_s = $$(( $$(date +%s) - started ))" >> $@.part; \
	grep -E "^$$bench " $@.part || true; \
	mv $@.part $@

clean:
	rm -rf $(BUILD)
