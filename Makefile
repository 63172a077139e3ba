# Corbit: build, test and sign off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff check run crossings yield gmid plots clean

GDS := build/gds/corbit_core.gds
PEX := build/pex/corbit_core.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: build/corbit_ctrl.spice $(GDS) $(PEX)

# drawn core; the GDS is built, never committed
$(GDS): layout/corbit_core.py
	$(PYTHON) layout/corbit_core.py $@

# extracted core for simulation, fingers merged
$(PEX): $(GDS) flow/extract_core.tcl flow/reduce_extracted.py spice/corbit_core.spice spice/corbit_amp.spice
	mkdir -p build/pex
	cd build/pex && magic -dnull -noconsole -rcfile $(MAGICRC) ../../flow/extract_core.tcl > extract.log 2>&1 \
		|| { tail -20 extract.log; exit 1; }
	$(PYTHON) flow/reduce_extracted.py build/pex/corbit_core.magic.spice spice/corbit_core.spice corbit_core $@

# layout plot for the docs
doc/corbit_core_layout.png: $(GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

include flow/ctrl.mk

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff: all
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory all && \
	$(MAKE) --no-print-directory test && \
	$(MAKE) --no-print-directory signoff; \
	status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# The IP's main job, once at tt: trimmed through the tester port, then run from the fuse code.
# It prints the code, VREF and the supply current of that run. CI does not run it, because
# the system bench already runs the same circuit at every corner.
run: all
	$(SIGNOFF) sim signoff/corbit.toml system --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	bash crossings/run

# datasheet plots and tables from the folders of a whole run (make signoff first), outside CI
RUN ?= build/signoff/corbit
plots: doc/corbit_core_layout.png
	$(PYTHON) doc/plot_datasheet.py $(RUN) doc/plots

# Trim headroom and TC tail from the model over 10,000 dice, with the model's TC beside
# the trim bench's for each sample, outside CI. It runs the model bench on the nominal die
# and over 30 samples at tt, and the trim bench over the same samples (about 8 minutes on
# 2 cores). YIELD_RUNS can name runs made already, for example
# YIELD_RUNS="--model build/signoff/corbit --trim build/signoff/corbit" for a whole run,
# or ask for the schematic core with YIELD_RUNS=--schematic.
YIELD_RUNS ?=
yield: all
	$(PYTHON) model/yield_prediction.py $(YIELD_RUNS)

# gm/ID tables quoted by the size comments
gmid:
	$(PYTHON) sizing/gmid.py sizing/tables

clean:
	rm -rf build

# tester port in Icarus, as RTL and as synthesised gates
.PHONY: logic
logic: build/corbit_ctrl.v
	$(PYTHON) benches/logic.py

# Logic through the stock OpenROAD flow. The routed netlist is build/flow/corbit_ctrl_routed.v
# and the script prints its slack and route figures.
CTRL_FLOW_SOURCES := rtl/corbit_ctrl.sv flow/ctrl_flow.py flow/ctrl_config.mk flow/corbit_ctrl.sdc \
	flow/ctrl_post_cts.tcl flow/ctrl_sta.tcl corbit/flow_reports.py

.PHONY: flow

build/flow/corbit_ctrl_routed.v: $(CTRL_FLOW_SOURCES)
	$(PYTHON) flow/ctrl_flow.py

flow:
	$(PYTHON) flow/ctrl_flow.py
