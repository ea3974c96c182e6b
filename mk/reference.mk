# Reference run of the CI time, one calibration window of commit 2f29b24 at ss_cold, outside CI

REFERENCE_COMMIT := 2f29b24
REFERENCE := build/reference
REFERENCE_TREE := $(REFERENCE)/gigso
REFERENCE_RUN := $(REFERENCE)/signoff
REFERENCE_LOG := $(REFERENCE_RUN)/spec/windows/ss_cold/command.log

.PHONY: reference-run

# The workload must not follow the design, so the deck, cells and bench code
# come from the archive of that commit and are built with its own Makefile.
$(REFERENCE_TREE)/.unpacked:
	rm -rf $(REFERENCE_TREE) && mkdir -p $(REFERENCE_TREE)
	git archive -o $(REFERENCE)/gigso.tar $(REFERENCE_COMMIT)
	tar -xf $(REFERENCE)/gigso.tar -C $(REFERENCE_TREE)
	touch $@

# CPU seconds of the ngspice process alone, printed as reference_cpu_s
reference-run: $(REFERENCE_TREE)/.unpacked
	$(MAKE) -C $(REFERENCE_TREE) rtl extract
	$(SIGNOFF) sim mk/reference.toml windows --corner ss_cold -j 1 --out $(REFERENCE_RUN)
	@grep '^reference_cpu_s = ' $(REFERENCE_LOG) || { echo "reference-run: no CPU time in $(REFERENCE_LOG)" >&2; exit 1; }
