# idealfold: SKY130 standard-cell layout synthesiser (library if12t).
#   make        venv + tools check + generate every cell (build/gds, build/mag)
#   make test   every stage below, each with a timing line, then the total:
#     pytest       unit tests, damaged copies, kit XOR (pytest -m "not slow")
#     check        the library sign-off (reports/signoff.md)
#     views-check  LEF, Liberty (tt, ss) and datasheets regenerated and compared
#                  with lib/ and docs/; LEF pin check; OpenSTA read; one arc per
#                  cell re-simulated between table points (10 %)
#     block        the proof block through ORFS: DRC, LVS, STA, gate-level sim
#   make views  regenerate lib/ and docs/datasheets/ from build/
# Tools are used where they lie: magic, netgen, klayout, ngspice on PATH, the kit in
# $(PDK_ROOT)/sky130A (PDK_ROOT defaults to /opt/pdk).
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
BUILD ?= build
REPORT ?= reports/signoff.md

NETLISTS := $(wildcard cells/*.spice)
# everything the generator is made of (the checks do not change the layout)
GEN_SOURCES := $(shell find idealfold -name '*.py' -not -path 'idealfold/checks/*')

# timing: `$(call t0)` ... `$(call tdone,stage)` inside one recipe line
t0 = t0=$$(date +%s.%N)
tdone = echo "timing: $(1) $$(awk "BEGIN{printf \"%.1f\", $$(date +%s.%N) - $$t0}") s"

.PHONY: all setup tools cells check pytest views views-check block seu test clean distclean

all: cells

setup: $(VENV)/.done tools

$(VENV)/.done: requirements.txt pyproject.toml
	@$(call t0); \
	$(PYTHON) -m venv $(VENV); \
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt; \
	$(PY) -m pip install -q --disable-pip-version-check --no-deps -e .; \
	touch $@; $(call tdone,setup)

tools:
	@for t in magic netgen klayout ngspice; do \
	  command -v $$t >/dev/null || { echo "error: $$t not on PATH" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A/libs.tech" || \
	  { echo "error: no kit at $(PDK_ROOT)/sky130A (set PDK_ROOT)" >&2; exit 1; }

# Generate every cell. The log records cells that failed to generate; this rule
# itself succeeds so that the sign-off can report them as FAIL. `make cells`
# then exits non-zero if any cell failed.
$(BUILD)/build.log: $(NETLISTS) $(GEN_SOURCES) $(VENV)/.done | tools
	@mkdir -p $(BUILD); rm -rf $(BUILD)/gds $(BUILD)/mag; $(call t0); \
	rc=0; $(PY) -m idealfold build --cells cells -o $(BUILD) -j $(JOBS) > $@.tmp 2>&1 || rc=$$?; \
	echo "exit $$rc" >> $@.tmp; mv $@.tmp $@; \
	grep -E 'error|timing' $@ || true; $(call tdone,cells)

cells: $(BUILD)/build.log
	@ls $(BUILD)/gds/*.gds | wc -l | xargs printf '%s GDS files in $(BUILD)/gds\n'
	@grep -q '^exit 0$$' $< || { echo "cells: some cells failed to generate (see $<)" >&2; exit 1; }

check: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(PY) -m idealfold.checks.signoff --build $(BUILD) --cells cells -j $(JOBS) \
	  --build-log $(BUILD)/build.log --report $(REPORT) || rc=$$?; \
	$(call tdone,check); exit $$rc

pytest: setup
	@$(call t0); rc=0; $(PY) -m pytest -q -p no:cacheprovider -m "not slow" tests || rc=$$?; \
	$(call tdone,pytest); exit $$rc

LIBS := lib/if12t__tt_025C_1v80.lib lib/if12t__ss_100C_1v60.lib

views: $(BUILD)/build.log
	@$(call t0); $(PY) -m idealfold.views all --build $(BUILD) -j $(JOBS); $(call tdone,views)

views-check: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(PY) -m idealfold.views all --check --build $(BUILD) -j $(JOBS) || rc=1; \
	$(PY) -m idealfold.views interp --build $(BUILD) -j $(JOBS) --corner tt \
	  --lib lib/if12t__tt_025C_1v80.lib || rc=1; \
	$(PY) -m idealfold.views interp --build $(BUILD) -j $(JOBS) --corner ss \
	  --lib lib/if12t__ss_100C_1v60.lib || rc=1; \
	$(call tdone,views-check); exit $$rc

block: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(PY) -m idealfold.checks.block --work $(BUILD)/block || rc=$$?; \
	$(call tdone,block); exit $$rc

# Soft-error bench (idealfold/seu): every storage node and pair of nodes struck in hold
# mode, tt/ss at 10 ns, 27 C/100 C after a 100 us hold -> reports/seu.md. dlxtp_1 must
# be upset (the bench's damage test), hldutsq_1 must hold Q in every case. Netlists:
# the hand-written schematics until the extracted layouts replace them (CELL=PATH).
SEU_NETLISTS ?= $(foreach c,dlxtp_1 hldut_1 hldutsq_1,if12t__$(c)=tests/cases/schematics/if12t__$(c).spice)
SEU_JOBS ?= 2
SEU_SHORT ?= tt_025C_1v80,ss_100C_1v60
SEU_LONG ?= tt_027C_1v80,tt_100C_1v80
SEU_REPORT ?= reports/seu.md

seu: setup
	@$(call t0); rc=0; \
	$(PY) -m idealfold.seu $(addprefix --netlist ,$(SEU_NETLISTS)) -j $(SEU_JOBS) \
	  --short '$(SEU_SHORT)' --long '$(SEU_LONG)' \
	  --expect if12t__dlxtp_1=upset --expect if12t__hldutsq_1=survive --cost \
	  --report $(SEU_REPORT) --json $(BUILD)/seu/seu.json || rc=$$?; \
	$(call tdone,seu); exit $$rc

# every stage runs even if an earlier one fails; all must pass
test: setup
	@$(call t0); rc=0; \
	$(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory check || rc=1; \
	$(MAKE) --no-print-directory views-check || rc=1; \
	$(MAKE) --no-print-directory block || rc=1; \
	$(call tdone,test); exit $$rc

clean:
	rm -rf $(BUILD)/gds $(BUILD)/mag $(BUILD)/signoff $(BUILD)/block $(BUILD)/build.log

distclean: clean
	rm -rf $(VENV) *.egg-info
