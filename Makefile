# Slotune build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/slotune.toml
BUILD := build

.PHONY: all build test signoff loop osc plots clean

all: build

test:
	bash tests/logic/run.sh $(BUILD)/logic
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

loop: build
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

# Fine bench at the 3.0, 4.0 and 4.5 GHz bands of one corner
# Every band runs even when one before it fails, and the target fails at the end if any did.
FINE_CORNER ?= tt
FINE_SWEEP := $(BUILD)/fine_sweep/$(FINE_CORNER)

.PHONY: fine fine-sweep
fine:
	SLOTUNE_FINE_WORKERS=8 signoff sim $(CONFIG) fine --corner tt

fine-sweep:
	mkdir -p $(FINE_SWEEP)
	failed=""; \
	for ghz in 3.0 4.0 4.5; do \
	  echo "fine-sweep: $$ghz GHz band at $(FINE_CORNER)"; \
	  SLOTUNE_FINE_GHZ=$$ghz SLOTUNE_FINE_WORKERS=8 signoff sim $(CONFIG) fine --corner $(FINE_CORNER) > $(FINE_SWEEP)/$$ghz.log 2>&1 \
	    || failed="$$failed $$ghz"; \
	  grep -v "ngspice started\|ngspice finished" $(FINE_SWEEP)/$$ghz.log; \
	  cp $(BUILD)/signoff/slotune.sim.fine/spec/fine/$(FINE_CORNER)/fine_table.json $(FINE_SWEEP)/$$ghz.json \
	    || failed="$$failed $$ghz"; \
	done; \
	if [ -n "$$failed" ]; then echo "fine-sweep: failed at$$failed GHz"; exit 1; fi

.PHONY: model
model:
	signoff sim $(CONFIG) model --corner tt

ctrl_synth:
	mkdir -p $(BUILD)/synth
	yosys -l $(BUILD)/synth/ctrl.log -p "read_slang rtl/slotune_*.sv --top slotune_ctrl; synth -top slotune_ctrl; stat"

# d_cosim model of the controller with the C driver
# vlnggen names its outputs after a .v source, so with .sv sources it writes .so and _obj_dir. Its
# library leaves out the objects that Verilator did not compile, so it is linked again with the driver
# and loaded once to prove that no symbol is missing.
COSIM := $(BUILD)/cosim
COSIM_SOURCES := driver/slotune_driver_pkg.sv $(wildcard rtl/slotune_*.sv) driver/slotune_master.sv driver/slotune_cosim.sv
DRIVER_OBJECTS := $(COSIM)/slotune_driver.o $(COSIM)/slotune_dpi.o
VLNGGEN_OBJECTS := verilator_shim.o verilated.o verilated_dpi.o verilated_threads.o Vlng__ALL.a

.PHONY: cosim ring-tables logic

build: $(COSIM)/slotune_cosim.so

cosim: $(COSIM)/slotune_cosim.so

$(COSIM)/%.o: driver/%.c driver/slotune_driver.h
	mkdir -p $(dir $@)
	gcc -std=c11 -O2 -Wall -Wextra -Werror -fPIC -c $< -o $@

$(COSIM)/slotune_cosim.so: $(COSIM_SOURCES) $(DRIVER_OBJECTS)
	rm -rf $(COSIM)/vlnggen && mkdir -p $(COSIM)/vlnggen
	cd $(COSIM)/vlnggen && ngspice vlnggen -- -j 2 --top-module slotune_cosim $(abspath $(COSIM_SOURCES) $(DRIVER_OBJECTS))
	rm -f $(COSIM)/vlnggen/.so
	g++ -shared $(addprefix $(COSIM)/vlnggen/_obj_dir/,$(VLNGGEN_OBJECTS)) $(DRIVER_OBJECTS) -pthread -o $@
	$(PYTHON) -c "import ctypes, os, sys; ctypes.CDLL(os.path.abspath(sys.argv[1]), os.RTLD_NOW)" $@

ring-tables:
	$(PYTHON) tests/cases/make_ring_tables.py $(foreach corner,tt ss ff,tests/cases/model_tables_$(corner).json) \
	  tests/cases/ring_tables.svh

# Logic bench's tables from a model-bench run at one corner, which RUN names in the file
# (signoff sim signoff/slotune.toml model --corner ss, then
# make logic-tables TABLE_CORNER=ss RUN="model bench at ss, signoff sim of COMMIT")
TABLE_CORNER ?= tt
MODEL_RUN ?= $(BUILD)/signoff/slotune.sim.model/spec/model/$(TABLE_CORNER)
RUN ?=
.PHONY: logic-tables
logic-tables:
	$(PYTHON) -m slotune.table_source adopt $(MODEL_RUN) --run "$(RUN)"

logic:
	signoff sim $(CONFIG) logic --corner tt

# Controller through OpenROAD-flow-scripts into build/flow, outside signoff
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# Model loop on the tables of tests/cases, outside signoff
.PHONY: model-loop
model-loop: cosim
	$(PYTHON) -m slotune.table_source check tests/cases/model_tables_tt.json
	$(PYTHON) -m slotune.model_loop tests/cases/model_tables_tt.json $(BUILD)/model_loop

clean:
	rm -rf $(BUILD)

# Settling run with the model ring and dividers at one corner, outside signoff run
SETTLE_CORNER ?= ss
.PHONY: settle
settle: cosim
	signoff sim $(CONFIG) settle --corner $(SETTLE_CORNER)

# Every bench at every corner with every wire load doubled, and each block's shortest bench at the crossings,
# outside signoff run; each writes its committed table. The margin run takes every core for about an hour.
.PHONY: margins crossings datasheet
margins: build
	$(PYTHON) slotune/margin_runs.py run margins $(BUILD)/margins --out doc/margins.md

# CASES names the crossings to run again, the others' runs kept (all four by default)
CASES ?=
crossings: build
	$(PYTHON) slotune/margin_runs.py run crossings $(BUILD)/crossings $(addprefix --case ,$(CASES)) --out doc/crossings.md

# Datasheet's rows and crossings from a whole sign-off run and the two runs above; with KEEP_MARGINS=1 only
# the corners' figures are renewed from the sign-off run, and the other two columns are kept
SIGNOFF_RUN ?= $(BUILD)/signoff/slotune
KEEP_MARGINS ?=
datasheet:
	$(PYTHON) slotune/margin_runs.py datasheet --signoff $(SIGNOFF_RUN) --margins $(BUILD)/margins \
	  --crossings $(BUILD)/crossings $(if $(KEEP_MARGINS),--keep-margins)
