# idealfold: SKY130 standard-cell layout synthesiser (library if12t).
#   make        venv + tools check + generate every cell (build/gds, build/mag)
#   make tools  check that every tool and folder `make test` needs is there
#   make test   tools, cells, then every stage below (two lanes side by side: see `test`),
#               each with a timing line, then the total:
#     pytest       unit tests, damaged copies, kit XOR, on the cells built by `make cells`
#                  (JOBS processes, pytest-xdist; under CI=true a skip is a failure)
#     check        the library sign-off into build/reports/signoff.md, compared with
#                  the committed reports/signoff.md (all but dates and run times)
#     views-check  LEF, Liberty (tt, ss, ff) and datasheets regenerated and compared
#                  with lib/ and docs/; LEF pin check; corner conditions; Liberty lint
#                  (OpenSTA, Yosys, units, pg_pins, tables, timing_sense against the
#                  function); accuracy gate: every arc re-simulated between table
#                  points on every state (10 % or 2 ps); timing_sense against the
#                  simulations; pin capacitance check. The logic cells' simulations
#                  are the sign-off's (kept in build/sim); the latches and flip-flops
#                  are characterised here, the largest part of the stage
#     block        the combinational proof block through ORFS: DRC, LVS, STA, gate-level sim
#     block-sync   the synchronous proof block (flip-flops, CTS, hold repair): the same
#   make views  regenerate lib/ and docs/datasheets/ from build/
#   make pictures  build/png/<cell>.png of every cell (KLayout), linked from its datasheet
#   make density  reports/density.md: width, bound, area x delay, energy against the kit
#   make reports  regenerate reports/signoff.md (the committed sign-off report)
# Tools are used where they lie: on PATH, the kit in $(PDK_ROOT)/sky130A (PDK_ROOT
# defaults to /opt/pdk), OpenROAD-flow-scripts in $(FLOW_HOME) (default /opt/orfs/flow).
SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
BUILD ?= build
REPORT ?= $(BUILD)/reports/signoff.md
COMMITTED_REPORT := reports/signoff.md
# every program `make test` runs (yosys-abc: the Liberty test maps with abc; vvp runs
# what iverilog compiles; git: .ci/run checks that the run left tracked files alone)
TOOLS := magic netgen klayout ngspice yosys yosys-abc sta openroad iverilog vvp git

NETLISTS := $(wildcard cells/*.spice)
# everything the generator is made of (the checks, views, sizing and soft-error bench do
# not change the layout)
GEN_SOURCES := $(wildcard idealfold/*.py) $(shell find $(addprefix idealfold/,cellgen compose \
	geometry netlist placement routing tech writers) -name '*.py')

# timing: `$(call t0)` ... `$(call tdone,stage)` inside one recipe line
t0 = t0=$$(date +%s.%N)
tdone = echo "timing: $(1) $$(awk "BEGIN{printf \"%.1f\", $$(date +%s.%N) - $$t0}") s"

.PHONY: all setup tools cells check reports pytest views views-check pictures density block \
	block-sync seu test \
	clean distclean

all: cells

setup: $(VENV)/.done tools

$(VENV)/.done: requirements.txt pyproject.toml
	@$(call t0); \
	$(PYTHON) -m venv $(VENV); \
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt; \
	$(PY) -m pip install -q --disable-pip-version-check --no-deps -e .; \
	touch $@; $(call tdone,setup)

# all missing things at once, each with how to set it
tools:
	@miss=(); \
	for t in $(PYTHON) $(TOOLS); do command -v $$t >/dev/null || \
	  miss+=("$$t: not on PATH (install it, or add the folder that holds it to PATH)"); done; \
	test -d "$(PDK_ROOT)/sky130A/libs.tech" || miss+=("the kit: no $(PDK_ROOT)/sky130A/libs.tech \
	(set PDK_ROOT to the folder that holds sky130A: make PDK_ROOT=/opt/pdk ...)"); \
	test -f "$(FLOW_HOME)/Makefile" || miss+=("OpenROAD-flow-scripts: no $(FLOW_HOME)/Makefile \
	(set FLOW_HOME to ORFS's flow/ folder: make FLOW_HOME=/opt/orfs/flow ...)"); \
	if [ $${#miss[@]} -gt 0 ]; then printf 'tools: missing %s\n' "$${miss[@]}" >&2; exit 1; fi; \
	echo "tools: $(TOOLS), kit $(PDK_ROOT)/sky130A, ORFS $(FLOW_HOME): all there"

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

SIGNOFF = $(PY) -m idealfold.checks.signoff --build $(BUILD) --cells cells -j $(JOBS) \
	  --build-log $(BUILD)/build.log

# the sign-off writes into build/; its verdicts, counts, sites, areas and delays
# must equal the committed report's (`make reports` rewrites that one)
check: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(SIGNOFF) --report $(REPORT) --compare $(COMMITTED_REPORT) || rc=$$?; \
	$(call tdone,check); exit $$rc

reports: $(BUILD)/build.log
	@$(call t0); $(SIGNOFF) --report $(COMMITTED_REPORT); \
	$(SEU) --report reports/seu.md; $(call tdone,reports)

# on the cells of `make cells` (IDEALFOLD_BUILD), one pytest-xdist worker per job; a
# module's tests on one worker (loadscope), so its module fixtures (a characterisation,
# a sign-off run) are computed once, not once per worker
pytest: setup $(BUILD)/build.log
	@$(call t0); rc=0; IDEALFOLD_BUILD=$(BUILD) $(PY) -m pytest -q -p no:cacheprovider \
	  -n $(JOBS) --dist loadscope tests || rc=$$?; \
	$(call tdone,pytest); exit $$rc

LIBS := lib/if12t__tt_025C_1v80.lib lib/if12t__ss_100C_1v60.lib lib/if12t__ff_n40C_1v95.lib

views: $(BUILD)/build.log
	@$(call t0); $(PY) -m idealfold.views all --build $(BUILD) -j $(JOBS); $(call tdone,views)

# build/png/<cell>.png (KLayout), linked from each datasheet; not committed
pictures: $(BUILD)/build.log
	@$(call t0); $(PY) -m idealfold.views.pictures --build $(BUILD); $(call tdone,pictures)

# views-check also recomputes reports/density.md from lib/ and holds its goals
views-check: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(PY) -m idealfold.views all --check --build $(BUILD) -j $(JOBS) || rc=1; \
	$(DENSITY) --check --gate || rc=1; \
	$(call tdone,views-check); exit $$rc

# Density against the kit (idealfold/views/density.py): sites, lower bound, width, area,
# balance, area x delay and energy per cell, from lib/ and cells/ -> reports/density.md
DENSITY = $(PY) -m idealfold.views.density --lef lib/if12t.lef --lib-dir lib --cells cells \
	  -o reports/density.md
density: setup
	@$(DENSITY)

block: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(PY) -m idealfold.checks.block --work $(BUILD)/block || rc=$$?; \
	$(call tdone,block); exit $$rc

block-sync: $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(PY) -m idealfold.checks.block --sync --work $(BUILD)/block_sync || rc=$$?; \
	$(call tdone,block-sync); exit $$rc

# Soft-error bench (idealfold/seu): every storage node and pair of nodes struck in hold
# mode, tt/ss at 10 ns, 27 C/100 C after a 100 us hold -> build/reports/seu.md, which
# must equal the committed reports/seu.md (`make reports` rewrites that one). dlxtp_1
# must be upset (the bench's damage test), hldutsq_1 must hold Q in every case.
# Netlists: `pex` = the cell's parasitic extraction from build/gds; hldutsq_1 from its
# schematic (tests/cases/schematics) until its layout exists (GAPS.md).
SEU_NETLISTS ?= if12t__dlxtp_1=pex if12t__hldut_1=pex \
	if12t__hldutsq_1=tests/cases/schematics/if12t__hldutsq_1.spice
SEU_SHORT ?= tt_025C_1v80,ss_100C_1v60
SEU_LONG ?= tt_027C_1v80,tt_100C_1v80
SEU = $(PY) -m idealfold.seu $(addprefix --netlist ,$(SEU_NETLISTS)) -j $(JOBS) \
	  --short '$(SEU_SHORT)' --long '$(SEU_LONG)' --build $(BUILD) \
	  --expect if12t__dlxtp_1=upset --expect if12t__hldutsq_1=survive --cost

seu: setup $(BUILD)/build.log
	@$(call t0); rc=0; \
	$(SEU) --report $(BUILD)/reports/seu.md --compare reports/seu.md \
	  --json $(BUILD)/seu/seu.json || rc=$$?; \
	$(call tdone,seu); exit $$rc

# every stage runs even if an earlier one fails; all must pass. Two lanes run side by
# side, as they share no output: the simulation lane (pytest, check, views-check: every
# core busy) and the flow lane (block, block-sync, seu: ORFS runs most of its steps on
# one core). The flow lane's output goes to build/logs/flow-lane.log, printed when
# both lanes are done; each stage prints its own timing line.
test: tools setup $(BUILD)/build.log
	@$(call t0); mkdir -p $(BUILD)/logs; \
	( rc=0; $(MAKE) --no-print-directory block || rc=1; \
	  $(MAKE) --no-print-directory block-sync || rc=1; \
	  $(MAKE) --no-print-directory seu || rc=1; exit $$rc ) \
	  > $(BUILD)/logs/flow-lane.log 2>&1 & lane=$$!; \
	rc=0; \
	$(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory check || rc=1; \
	$(MAKE) --no-print-directory views-check || rc=1; \
	wait $$lane || rc=1; \
	echo "---- flow lane (block, block-sync, seu), run beside the stages above:"; \
	cat $(BUILD)/logs/flow-lane.log; \
	$(call tdone,test); exit $$rc

clean:
	rm -rf $(BUILD)/gds $(BUILD)/mag $(BUILD)/signoff $(BUILD)/block $(BUILD)/block_sync \
	  $(BUILD)/build.log \
	  $(BUILD)/pex $(BUILD)/sim

distclean: clean
	rm -rf $(VENV) *.egg-info
