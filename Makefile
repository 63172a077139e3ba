# Corbit: build, test and sign off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff check run crossings gmid clean

all: build/corbit_ctrl.spice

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

# gm/ID tables quoted by the size comments
gmid:
	$(PYTHON) sizing/gmid.py sizing/tables

clean:
	rm -rf build
