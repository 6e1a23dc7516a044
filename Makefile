# saptrim-tripler

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic test signoff demo clean

all: logic

# Build the controller image that the benches load
logic:
	$(MAKE) -C logic

# Run the unit tests, then sign-off on every configuration, then show what is open
test: logic
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff: logic
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Calibrate one mismatch sample at typical and 9 GHz, print both spectra, plot them
demo: logic
	$(PYTHON) scripts/calibration_demo.py

clean:
	rm -rf build
