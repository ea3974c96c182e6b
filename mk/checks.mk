# Checks outside CI, each a pair of runs of one bench and their differences

CHECKS := build/checks
OFFSETS_LOG = spec/offsets/$(1)/command.log

.PHONY: step-check release-check strobe-check

# Each pair of runs goes in parallel. A run that misses a row of the
# specification still counts here, so signoff's exit status is left aside and
# a missing figure fails the comparison instead.
COMPARE = $(PYTHON) mk/compare_runs.py $(1) $(2) $(3) > $(4); status=$$?; cat $(4); exit $$status

# Both checks of the bisection halve two steps further than the sign-off run,
# down to 0.094 ps, so that a change below their bounds can be seen.
FINE := GIGSO_HALVINGS=7

# offsets at tt and power-down at ff_hot, at the benches' step and at half of it
step-check: rtl extract
	@mkdir -p $(CHECKS)
	$(FINE) $(SIGNOFF) sim signoff/gigso.toml offsets --corner tt --out build/signoff/step_full > $(CHECKS)/step_full.txt & \
	$(FINE) GIGSO_STEP_PS=20 $(SIGNOFF) sim signoff/gigso.toml offsets --corner tt --out build/signoff/step_half > $(CHECKS)/step_half.txt & \
	$(SIGNOFF) sim signoff/gigso.toml powerdown --corner ff_hot --out build/signoff/step_pd > $(CHECKS)/step_pd_run.txt & \
	wait
	cd build/signoff/step_pd/spec/powerdown/ff_hot && sed 's/^\.csparam tstep=40p/.csparam tstep=20p/' run.sp > half.sp \
		&& SPICE_USERINIT_DIR=$(CURDIR)/build/signoff/step_pd/spice ngspice -b half.sp > half.log 2>&1
	($(call COMPARE,build/signoff/step_full/$(call OFFSETS_LOG,tt),build/signoff/step_half/$(call OFFSETS_LOG,tt),--bound 0.2,$(CHECKS)/step_offsets.txt)); \
		offsets=$$?; \
	($(call COMPARE,build/signoff/step_pd/spec/powerdown/ff_hot/run.log,build/signoff/step_pd/spec/powerdown/ff_hot/half.log,--names supply_na --bound 1,$(CHECKS)/step_pd.txt)); \
		test $$? = 0 -a $$offsets = 0

# calibration at ss_cold with the oscillators high for 450 ps and for 400 ps
release-check: rtl extract
	@mkdir -p $(CHECKS)
	$(SIGNOFF) sim signoff/gigso.toml offsets --corner ss_cold --out build/signoff/release_450 > $(CHECKS)/release_450.txt & \
	GIGSO_HIGH_PS=400 $(SIGNOFF) sim signoff/gigso.toml offsets --corner ss_cold --out build/signoff/release_400 > $(CHECKS)/release_400.txt & \
	wait
	$(call COMPARE,build/signoff/release_450/$(call OFFSETS_LOG,ss_cold),build/signoff/release_400/$(call OFFSETS_LOG,ss_cold),--names 'count\d_ps' --bound 0.5,$(CHECKS)/release.txt)

# bisection at tt and ss_cold with the normal-mode strobe moved about 50 ps each way
# The edits are sized per corner. On the whole circuit (offsets decks, extracted
# core) the strobe comes 621 ps after the later spine at tt and 1085 ps at ss_cold,
# and the edits below move it 51 ps later and 49 ps earlier at tt, 53 ps later and
# 49 ps earlier at ss_cold. The tt edits, sized on the earlier strobe, moved it
# 117 ps later and 124 ps earlier at ss_cold (strobe block bench), so ss_cold
# takes a 1.8 fF load and two 0.42 um pfets in series. A single pfet of 0.4 to
# 0.6 um length is avoided, because at ss_cold the kit's model either fails its
# parameter check there or steps in drive.
STROBE_CORNERS := tt ss_cold
STROBE_FAST := sky130_fd_pr__pfet_01v8_hvt w=0.42
STROBE_EDIT_late-tt := cshift both_d2 vssa 4.1f
STROBE_EDIT_early-tt := xfast2 both_d2 both_d1 vdda vdda $(STROBE_FAST) l=0.25
STROBE_EDIT_late-ss_cold := cshift both_d2 vssa 1.8f
STROBE_EDIT_early-ss_cold := xfast2 both_d2 both_d1 fast2 vdda $(STROBE_FAST) l=0.25;xfast2s fast2 both_d1 vdda vdda $(STROBE_FAST) l=0.25
STROBE_RUNS := $(foreach corner,$(STROBE_CORNERS),$(foreach strobe,nominal late early,strobe-$(strobe)-$(corner)))

.PHONY: $(STROBE_RUNS)
$(STROBE_RUNS): strobe-%:
	$(FINE) GIGSO_STROBE_EDIT='$(STROBE_EDIT_$*)' $(SIGNOFF) sim signoff/gigso.toml offsets --corner $(lastword $(subst -, ,$*)) \
		--out build/signoff/strobe_$(subst -,_,$*) > $(CHECKS)/strobe_$(subst -,_,$*).txt || true

# six runs, four at a time, then every comparison even when an earlier one fails
strobe-check: rtl extract
	@mkdir -p $(CHECKS)
	$(MAKE) --no-print-directory -j 4 $(STROBE_RUNS)
	@status=0; for corner in $(STROBE_CORNERS); do for strobe in late early; do \
		($(call COMPARE,build/signoff/strobe_nominal_$$corner/$(call OFFSETS_LOG,$$corner),build/signoff/strobe_$${strobe}_$$corner/$(call OFFSETS_LOG,$$corner),--names 'bisect\d_ps' --bound 0.5,$(CHECKS)/strobe_$${strobe}_$${corner}_offsets.txt)) \
			|| status=1; \
	done; done; exit $$status

# energy per conversion of each block at tt, which adds up to the power bench
.PHONY: energy
energy: rtl extract
	@mkdir -p $(CHECKS)
	$(SIGNOFF) sim signoff/gigso.toml power --corner tt --out build/signoff/energy > $(CHECKS)/energy_run.txt || true
	$(PYTHON) mk/energy.py build/signoff/energy/spec/power/tt | tee $(CHECKS)/energy.txt
