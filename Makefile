# =============================================================================
# Makefile   Reference build and tests of handoffaudit
# =============================================================================

PYTHON  ?= python3
JOBS    ?=
NETLIST := build/netlist/sky130_fd_io__top_gpiov2.spice
EXTRACTED := build/netlist/sky130_fd_io__top_gpiov2_extracted.spice
IBIS    := build/ibis/handoffaudit_gpiov2.ibs
JOBS_ARG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: all netlist netcheck reference check test unit signoff clean

all: check

netlist:
	$(PYTHON) -m handoffaudit netlist --output $(NETLIST)
	$(PYTHON) -m handoffaudit netlist --extracted --plain $(NETLIST) --output $(EXTRACTED)

netcheck: netlist
	$(PYTHON) -m handoffaudit netcheck --netlist $(EXTRACTED) $(JOBS_ARG)

reference: netcheck
	$(PYTHON) -m handoffaudit build --netlist $(EXTRACTED) $(JOBS_ARG)

check: reference
	$(PYTHON) -m handoffaudit check $(IBIS)
	$(PYTHON) tests/cases/handed_gpiov2.py $(IBIS) build/audit/handed_gpiov2.ibs && $(PYTHON) -m handoffaudit audit build/audit/handed_gpiov2.ibs --reference $(IBIS) --expect tests/cases/handed_gpiov2.expect

test: check unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gpio.toml

clean:
	rm -rf build
