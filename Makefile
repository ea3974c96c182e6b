# GIGSO build and checks

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test pytest signoff calibrate clean

all: rtl

include mk/rtl.mk
include mk/layout.mk

# unit tests of the measurement and bench code
pytest:
	$(PYTHON) -m pytest -q tests

# the whole sign-off run
signoff: rtl
	$(SIGNOFF) run signoff/gigso.toml

test: pytest rtl-test signoff

# offsets at the typical corner, from bisection and from the cycle counts
calibrate: rtl
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner tt | tr ',' '\n' | grep -E '(bisect|count|diff)[0-9]_ps|cal_error|step_'

clean:
	rm -rf build
