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

# unit tests of the measurement and bench code
pytest:
	$(PYTHON) -m pytest -q tests

# the whole sign-off run, drawn core first
signoff: rtl extract
	$(SIGNOFF) run signoff/gigso_core.toml
	$(SIGNOFF) run signoff/gigso.toml

test: pytest rtl-test signoff

# offsets at the typical corner from bisection and from the cycle counts, then the trim table
calibrate: rtl extract
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner tt | tr ',' '\n' | grep -E '(bisect|count|diff)[0-9]_ps|cal_error|step_'
	@cat build/signoff/gigso.sim.offsets/spec/offsets/tt/trim_table.txt

clean:
	rm -rf build
