# saptrim-tripler

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT ?= klayout
LAYOUTS := $(filter-out layout/kit.py layout/png.py,$(wildcard layout/*.py))
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all logic layout test signoff demo clean

all: logic

# Build the controller image that the benches load
logic:
	$(MAKE) -C logic

# Draw every laid-out block into build/gds, one PCell session at a time
layout:
	@for script in $(LAYOUTS); do \
	  echo "== $$script"; \
	  $(KLAYOUT) -zz -r $$script || exit 1; \
	done

# Run the unit tests, then sign-off on every configuration, then show what is open
test: logic layout
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff: logic layout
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
