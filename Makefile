PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff crossings clean

sim:
	signoff sim signoff/datrix.toml conversion --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole; the open items are printed even when one fails
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build .pytest_cache

# outside CI: the shortest benches at the crossings of the ranges
crossings:
	$(PYTHON) scripts/crossings.py
