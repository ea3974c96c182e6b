# Full calibration sweeps on transistors, outside CI

SWEEPS := build/sweeps
SWEEPS_CONFIG := mk/gigso_sweeps.toml
SWEEP_RUNS := tt tt_swapped ss_cold ss_cold_swapped

.PHONY: sweeps

# count files and sample streams of the whole macro at tt and ss_cold, oscillators
# as specified and swapped
# The four runs go in parallel, each with two ngspice processes. A run that lost
# samples fails but still writes its files, and they are copied all the same, so
# that tests/test_sweeps.py shows the loss.
sweeps: rtl extract
	@mkdir -p $(SWEEPS)
	@status=0; pids=""; \
	for run in $(SWEEP_RUNS); do \
		corner=$${run%_swapped}; bench=sweep; test $$run = $$corner || bench=sweep_swapped; \
		echo "$(SIGNOFF) sim $(SWEEPS_CONFIG) $$bench --corner $$corner --out build/signoff/sweeps_$$run"; \
		$(SIGNOFF) sim $(SWEEPS_CONFIG) $$bench --corner $$corner --out build/signoff/sweeps_$$run > $(SWEEPS)/$$run.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for run in $(SWEEP_RUNS); do \
		corner=$${run%_swapped}; bench=sweep; test $$run = $$corner || bench=sweep_swapped; \
		folder=build/signoff/sweeps_$$run/spec/$$bench/$$corner; \
		wait $$1 || { echo "sweeps: the $$run run failed, see $(SWEEPS)/$$run.log:" >&2; tail -3 $(SWEEPS)/$$run.log >&2; status=1; }; \
		shift; \
		for file in counts stream; do \
			case $$file in counts) case=sweep_$$run.txt;; *) case=sweep_$${run}_stream.txt;; esac; \
			if test -f $$folder/$$file.txt; then cp $$folder/$$file.txt tests/cases/$$case; \
			else echo "sweeps: the $$run run wrote no $$file.txt, tests/cases/$$case is left as it was" >&2; status=1; fi; \
		done; \
	done; \
	$(PYTHON) mk/sweeps.py --out $(SWEEPS) $(addprefix tests/cases/sweep_,$(addsuffix .txt,$(SWEEP_RUNS))) || status=1; \
	exit $$status
