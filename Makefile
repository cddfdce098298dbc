# Slotune build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/slotune.toml
BUILD := build

.PHONY: all build test signoff loop osc plots clean

all: build

build: $(BUILD)/rtl/integrator.vvp $(BUILD)/va/ring_phase.osdi

$(BUILD)/rtl/integrator.vvp: rtl/slotune_integrator.sv rtl/integrator_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

$(BUILD)/va/ring_phase.osdi: model/ring_phase.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

test:
	bash tests/logic/run.sh $(BUILD)/logic
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

loop: build
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

clean:
	rm -rf $(BUILD)
