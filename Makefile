# GIGSO build and checks

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl test pytest rtltest signoff calibrate clean

all: rtl

include mk/rtl.mk

# unit tests of the measurement code and the counting logic
pytest:
	$(PYTHON) -m pytest -q tests

rtltest: build/rtl/tb_gigso_count.vvp
	vvp -n build/rtl/tb_gigso_count.vvp

# the whole sign-off run
signoff: rtl
	$(SIGNOFF) run signoff/gigso.toml

test: pytest rtltest signoff

# offsets at the typical corner, from bisection and from the cycle counts
calibrate: rtl
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner tt | grep -E 'bisect|count[0-9]_ps|diff[0-9]_ps|cal_error|step_'

clean:
	rm -rf build
