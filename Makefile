# GIGSO build and checks

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test pytest signoff calibrate clean

all: rtl

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/checks.mk
include mk/sweeps.mk
include mk/mismatch.mk
include mk/reference.mk

# unit tests of the measurement and bench code
pytest:
	$(PYTHON) -m pytest -q tests

# the whole sign-off run, drawn core first
signoff: rtl extract
	$(SIGNOFF) run signoff/gigso_core.toml
	$(SIGNOFF) run signoff/gigso.toml

test: pytest rtl-test signoff

# offsets at the typical corner from bisection and from the cycle counts, then the trim table
# A row that misses its limit still gives a table, so signoff's exit status is
# left aside and a missing figure fails the table instead.
CALIBRATE_RUN := build/signoff/gigso.sim.offsets/spec/offsets/tt

calibrate: rtl extract
	@mkdir -p $(CHECKS)
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner tt > $(CHECKS)/calibrate.txt 2>&1 || true
	@$(PYTHON) python/gigso_table.py $(CALIBRATE_RUN)/command.log || { tail -3 $(CHECKS)/calibrate.txt; exit 1; }
	@echo
	@cat $(CALIBRATE_RUN)/trim_table.txt

clean:
	rm -rf build
