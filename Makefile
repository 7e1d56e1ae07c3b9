PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit layout layout-png model signoff crossings sensitivity noise-contributions model-records datasheet wakeup-lo mutants clean

# the conversion bench simulates the extracted core and loads the compiled model
sim: layout model
	signoff sim signoff/datrix.toml conversion --corner tt

test: layout model unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# drawn core, from the klayout.db script
layout:
	$(PYTHON_EXE) layout/core.py --gds build/gds/core.gds

# a failed compile leaves an old .osdi in place, which ngspice would load without a word
model:
	rm -f build/model/datrix.osdi
	mkdir -p build/model
	openvaf model/datrix.va -o build/model/datrix.osdi --target_cpu generic

layout-png:
	$(PYTHON_EXE) layout/core.py --gds build/gds/core.gds --png doc/core_layout.png

# every configuration runs whole; the results table follows each verdict, and the open items are printed even when one fails
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
		name=$$(basename $$config .toml); \
		echo "results table of $$name (build/signoff/$$name/spec/table.md):"; \
		cat build/signoff/$$name/spec/table.md || status=1; \
	done; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build .pytest_cache

# outside CI: the shortest benches at the crossings of the ranges
crossings:
	$(PYTHON) scripts/crossings.py

# outside CI: gain, noise and power over the iref and LO ranges, into doc/datasheet_sensitivity.rst
sensitivity: layout model
	$(PYTHON) scripts/sensitivity.py

# outside CI: share of each device group in the one-state noise at ss_hot
noise-contributions:
	$(PYTHON) scripts/noise_contributions.py --corner ss_hot

# outside CI: model curves against transistor points at every corner, into build/records/ and doc/model_records.md
model-records: model
	$(PYTHON) scripts/model_records.py

# outside CI: wake-up from power-down with the LO and RF on at tt, and the quad gate peak
# from the pd edge on at ss_cold and sf_cold, 1.26 V, iref 120 uA and the LO 1 dB hot
wakeup-lo: layout model
	signoff sim records/datrix.toml wakeup_lo -j 3

# outside CI: a mutation run of the measurement code, each mutant tried by the unit tests; survivors are listed
mutants:
	$(PYTHON) scripts/mutants.py

# outside CI: datasheet plots and tables from the last sign-off and model-records runs
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) scripts/datasheet.py
