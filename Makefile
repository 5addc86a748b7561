# KEET build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test pytest signoff loop pending clean

all: rtl

# Build the controller for d_cosim
rtl: $(BUILD)/rtl/keet_conv_cosim.vvp

$(BUILD)/rtl/keet_conv_cosim.vvp: rtl/keet_conv.sv rtl/keet_conv_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# Run the measurement tests, then sign-off on every configuration
test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(RUN_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Lock the loop at typical and print its frequency and count
loop: rtl
	signoff sim signoff/keet.toml loop --corner tt_1v20_27C

clean:
	rm -rf $(BUILD)
