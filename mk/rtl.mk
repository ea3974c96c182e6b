# Counting logic, its co-simulation wrapper and the measurement module

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3

RTL_COUNT := rtl/gigso_count.sv

.PHONY: rtl rtl-test cosim-demo meas-test

rtl: build/cosim/gigso_count8.vvp build/cosim/gigso_sweep8.vvp build/rtl/tb_gigso_count.vvp

# co-simulation wrappers, the second with the sample stream of the sweep bench
build/cosim/gigso_count8.vvp: $(RTL_COUNT) bench/cosim/gigso_count8.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gigso_count8 -o $@ $^

build/cosim/gigso_sweep8.vvp: $(RTL_COUNT) bench/cosim/gigso_sweep8.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s gigso_sweep8 -o $@ $^

# self-checking testbench
build/rtl/tb_gigso_count.vvp: $(RTL_COUNT) tests/rtl/tb_gigso_count.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_gigso_count -o $@ $^

rtl-test: build/rtl/tb_gigso_count.vvp
	$(VVP) -n $< | tee build/rtl/tb_gigso_count.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_gigso_count.log

# demo deck
# ngspice lowercases the whole .model line, quoted paths too, so the project
# path must be lowercase or the wrapper is silently left out.
build/cosim/cosim_demo.log: bench/cosim/cosim_demo.spice build/cosim/gigso_count8.vvp
	@case '$(CURDIR)' in *[A-Z]*) echo "ngspice lowercases the .vvp path: move $(CURDIR) to a lowercase path" >&2; exit 1;; esac
	sed 's|\$$ROOT|$(CURDIR)|' $< > build/cosim/cosim_demo.spice
	cd build/cosim && $(NGSPICE) -b cosim_demo.spice > cosim_demo.log 2>&1
	@grep -q '^w3_count7 = ' $@ || { echo "no counts in $@" >&2; exit 1; }

cosim-demo: build/cosim/cosim_demo.log
	@grep -E '^(w[0-9]+_count[0-9]|bisect[0-9]) = ' $<
	$(PYTHON) python/gigso_meas.py offsets $<

meas-test:
	$(PYTHON) -m pytest -q tests/test_meas.py
