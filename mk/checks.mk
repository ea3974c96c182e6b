# Checks outside CI, each a pair of runs of one bench and their differences

CHECKS := build/checks
OFFSETS_LOG = spec/offsets/$(1)/command.log

.PHONY: step-check release-check

# offsets at tt and power-down at ff_hot, at the benches' step and at half of it
step-check: rtl extract
	@mkdir -p $(CHECKS)
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner tt --out build/signoff/step_full > $(CHECKS)/step_full.txt
	GIGSO_STEP_PS=20 $(SIGNOFF) sim signoff/gigso.toml offsets --corner tt --out build/signoff/step_half > $(CHECKS)/step_half.txt
	$(PYTHON) mk/compare_runs.py build/signoff/step_full/$(call OFFSETS_LOG,tt) build/signoff/step_half/$(call OFFSETS_LOG,tt) --bound 0.2 > $(CHECKS)/step_offsets.txt; \
		status=$$?; cat $(CHECKS)/step_offsets.txt; exit $$status
	$(SIGNOFF) sim signoff/gigso.toml powerdown --corner ff_hot --out build/signoff/step_pd > $(CHECKS)/step_pd.txt
	cd build/signoff/step_pd/spec/powerdown/ff_hot && sed 's/^\.csparam tstep=40p/.csparam tstep=20p/' run.sp > half.sp \
		&& SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/step_pd/spice ngspice -b half.sp > half.log 2>&1
	$(PYTHON) mk/compare_runs.py build/signoff/step_pd/spec/powerdown/ff_hot/run.log build/signoff/step_pd/spec/powerdown/ff_hot/half.log --names supply_na --bound 1 > $(CHECKS)/step_pd.txt; \
		status=$$?; cat $(CHECKS)/step_pd.txt; exit $$status

# calibration at ss_cold with the oscillators high for 450 ps and for 350 ps
release-check: rtl extract
	@mkdir -p $(CHECKS)
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner ss_cold --out build/signoff/release_450 > $(CHECKS)/release_450.txt
	GIGSO_HIGH_PS=350 $(SIGNOFF) sim signoff/gigso.toml offsets --corner ss_cold --out build/signoff/release_350 > $(CHECKS)/release_350.txt
	$(PYTHON) mk/compare_runs.py build/signoff/release_450/$(call OFFSETS_LOG,ss_cold) build/signoff/release_350/$(call OFFSETS_LOG,ss_cold) --names 'count\d_ps' --bound 0.5 > $(CHECKS)/release.txt; \
		status=$$?; cat $(CHECKS)/release.txt; exit $$status
