# Random zero of the reference pair, 30 mismatch samples of the extracted core at tt, outside CI

MISMATCH_CONFIG := mk/gigso_core_mismatch.toml
MISMATCH_RUN ?= build/signoff/ref_mismatch
MISMATCH_SIM = $(SIGNOFF) sim $(MISMATCH_CONFIG) core --corner tt --samples 30 -j 4

.PHONY: ref-mismatch

# The sigmas of every offset are printed whether or not signoff passes the row.
ref-mismatch: build/extract/gigso_core.spice
	@mkdir -p $(CHECKS)
	$(MISMATCH_SIM) --out $(MISMATCH_RUN) > $(CHECKS)/ref_mismatch.txt 2>&1; \
		status=$$?; tail -3 $(CHECKS)/ref_mismatch.txt; \
		$(PYTHON) mk/mismatch.py $(MISMATCH_RUN) --samples 30 && exit $$status
