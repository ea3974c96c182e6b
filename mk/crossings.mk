# Corner crossing runs, outside CI (doc/crossings.md)

CROSSINGS := ss_1v62_hot ff_1v98_cold ff_1v62_hot ss_1v98_cold
CROSSINGS_WORST := ss_1v62_hot ff_1v62_hot
CROSSING_BLOCKS := arbiter_tb tree_tb sampler_tb sampler_tie_tb refmux_tb strobe_tb
CROSSING_RUNS := $(foreach bench,$(CROSSING_BLOCKS),$(foreach crossing,tt $(CROSSINGS),$(bench):$(crossing)))

.PHONY: crossings crossings-blocks crossings-core crossings-function

# Every group runs even when an earlier one fails, so the table shows all that ran.
crossings: build/extract/gigso_core.spice
	@mkdir -p build/crossings
	@status=0; \
	printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -n 1 $(PYTHON) mk/crossings.py block || status=1; \
	SIGNOFF=$(SIGNOFF) $(PYTHON) mk/crossings.py signoff core $(CROSSINGS) || status=1; \
	SIGNOFF=$(SIGNOFF) $(PYTHON) mk/crossings.py signoff function $(CROSSINGS_WORST) || status=1; \
	$(PYTHON) mk/crossings.py table > build/crossings/tables.md || status=1; \
	cat build/crossings/tables.md; exit $$status

crossings-blocks:
	@mkdir -p build/crossings
	printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -n 1 $(PYTHON) mk/crossings.py block
	$(PYTHON) mk/crossings.py table > build/crossings/tables.md

crossings-core: build/extract/gigso_core.spice
	SIGNOFF=$(SIGNOFF) $(PYTHON) mk/crossings.py signoff core $(CROSSINGS)

crossings-function: build/extract/gigso_core.spice
	SIGNOFF=$(SIGNOFF) $(PYTHON) mk/crossings.py signoff function $(CROSSINGS_WORST)
