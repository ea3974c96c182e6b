# Full calibration sweeps on transistors, outside CI

SWEEPS := build/sweeps
SWEEPS_RUN := build/signoff/sweeps_tt
SWEEPS_SWAPPED_RUN := build/signoff/sweeps_tt_swapped

.PHONY: sweeps

# count files of the whole macro at tt, oscillators as specified and swapped
# The trim procedure must accept the first and reject the second. Each run takes
# two ngspice processes, so the runs go one after the other.
sweeps: rtl extract
	@mkdir -p $(SWEEPS)
	$(SIGNOFF) sim signoff/gigso_sweeps.toml sweep --corner tt --out $(SWEEPS_RUN)
	$(SIGNOFF) sim signoff/gigso_sweeps.toml sweep_swapped --corner tt --out $(SWEEPS_SWAPPED_RUN)
	cp $(SWEEPS_RUN)/spec/sweep/tt/counts.txt tests/cases/sweep_tt.txt
	cp $(SWEEPS_SWAPPED_RUN)/spec/sweep_swapped/tt/counts.txt tests/cases/sweep_tt_swapped.txt
	@rm -f $(SWEEPS)/trim_tt.txt; status=0; \
	echo "tests/cases/sweep_tt.txt, to be accepted:"; \
	$(PYTHON) python/gigso_trim.py trim tests/cases/sweep_tt.txt --out $(SWEEPS)/trim_tt.txt && cat $(SWEEPS)/trim_tt.txt || status=1; \
	echo "tests/cases/sweep_tt_swapped.txt, to be rejected:"; \
	if $(PYTHON) python/gigso_trim.py offsets tests/cases/sweep_tt_swapped.txt; then \
		echo "sweeps: the swapped count file was accepted" >&2; status=1; fi; \
	exit $$status
