# Counting logic, its co-simulation wrapper and the measurement module

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3

RTL_COUNT := rtl/gigso_count.sv
RTL_CAL := rtl/gigso_count.sv rtl/gigso_cal.sv

.PHONY: rtl rtl-test logic-reset cosim-demo meas-test

rtl: build/cosim/gigso_count8.vvp build/cosim/gigso_sweep8.vvp build/rtl/tb_gigso_count.vvp build/rtl/tb_gigso_cal_reset.vvp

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

rtl-test: build/rtl/tb_gigso_count.vvp logic-reset
	$(VVP) -n $< | tee build/rtl/tb_gigso_count.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/rtl/tb_gigso_count.log
	@grep -q '^logic.reset_unknowns = 0$$' build/rtl/tb_gigso_cal_reset.log

# reset test of the sequencer in Icarus
# The logic bench of the sign-off run calls this target, and its figure is
# reset_unknowns. A run that prints no figure fails there as here.
build/rtl/tb_gigso_cal_reset.vvp: $(RTL_CAL) tests/rtl/tb_gigso_cal_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_gigso_cal_reset -o $@ $^

logic-reset: build/rtl/tb_gigso_cal_reset.vvp
	@$(VVP) -n $< > build/rtl/tb_gigso_cal_reset.log
	@grep '^unknown output' build/rtl/tb_gigso_cal_reset.log || true
	@sed -n 's/^logic\.reset_unknowns = \([0-9][0-9]*\)$$/reset_unknowns = \1/p' build/rtl/tb_gigso_cal_reset.log | grep . || { echo "logic-reset: no figure in build/rtl/tb_gigso_cal_reset.log" >&2; exit 1; }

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
