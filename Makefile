# saptrim-tripler

PYTHON ?= python3
# the Python that carries the klayout module
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/saptrim_tripler.toml
BLOCK_CORES ?= 2
KLAYOUT ?= klayout
TIME ?= /usr/bin/time
LAYOUTS := $(filter-out layout/kit.py layout/png.py,$(wildcard layout/*.py))
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := trim_dac comparator bias_gen
# The review runs take two cores under nice, because the build machine is shared.
REVIEW_SIM = $(TIME) -f "%e %U %S" -o build/$@.time nice signoff sim -j 2
REVIEW_MISSED = { echo "== $@: a run failed or a row missed its limit, recorded in doc/review_runs.md"; \
  $(PYTHON) scripts/review_table.py; exit 1; }
RF_LEVELS := 0.891251,1,1.122018
H2_CODES := 8,12,14,15,16,17,18,20,24
# The demo's draw. Sign-off draws mismatch samples in pairs, seed * 10000 + 1 and + 2, and
# the demo shows DEMO_SAMPLE of the pair.
DEMO_CORNER ?= tt
DEMO_FIN ?= 10e9
DEMO_SEED ?= 4
DEMO_SAMPLE ?= 1
# The Monte Carlo draws samples MC_SEED * 10000 + 1 onwards, none of them a fixed sample.
MC_SEED := 7
MC_CORNER := slow_cold
MC_FIN := 10e9
MC_DRAWS ?= 16
MC_CORES ?= 2

.PHONY: all logic layout extracted test signoff configurations demo crossings flow clean \
  drive_sweep area_step second_calibration lo_late_10g h2_vs_code monte_carlo review_table datasheet

all: logic

# Build the controller image that the benches load
logic:
	$(MAKE) -C logic

# Draw every laid-out block into build/gds, one PCell session at a time
# klayout exits 0 when a script raises SystemExit, so each script's GDS is removed first and
# must be there again afterwards.
layout:
	@for script in $(LAYOUTS); do \
	  echo "== $$script"; \
	  gds=build/gds/$$(basename $$script .py).gds; rm -f $$gds; \
	  $(KLAYOUT) -zz -r $$script || exit 1; \
	  [ -f $$gds ] || { echo "$$script wrote no $$gds"; exit 1; }; \
	done

# Extract the drawn DAC, comparator and bias generator and merge each device's fingers for the
# whole-circuit decks, and extract the drawn driver without its dummies
extracted: layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done
	signoff extract signoff/driver.toml driver
	$(PYTHON) scripts/drop_dummies.py build/extracted/driver.spice build/merged/driver.spice

# Run the unit tests, then sign-off on every configuration, then show what is open
test: logic extracted
	$(PYTHON) -m pytest -v tests
	$(MAKE) configurations

signoff: logic extracted
	$(MAKE) configurations

# Sign off every configuration on what is built, then show what is open
# The block configurations run on two cores beside the whole circuit, whose last runs leave
# cores idle, and the whole circuit's log is printed when it ends.
configurations:
	@mkdir -p build/configurations; rm -f build/configurations/main.status; status=0; \
	if [ -n "$(filter $(MAIN),$(CONFIGS))" ]; then \
	  echo "== signoff run $(MAIN), in the background"; \
	  ( $(TIME) -f "== $(MAIN) took %e s of wall time and %U s user, %S s system CPU time" \
	      signoff run $(MAIN) > build/configurations/main.log 2>&1; \
	    echo $$? > build/configurations/main.status ) & \
	fi; \
	for config in $(filter-out $(MAIN),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(TIME) -f "== $$config took %e s of wall time and %U s user, %S s system CPU time" \
	    signoff run -j $(BLOCK_CORES) $$config || status=1; \
	done; \
	wait; \
	if [ -n "$(filter $(MAIN),$(CONFIGS))" ]; then \
	  echo "== signoff run $(MAIN)"; \
	  cat build/configurations/main.log; \
	  [ "$$(cat build/configurations/main.status 2>/dev/null)" = 0 ] || status=1; \
	fi; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Run each block's shortest bench at the crossings of the ranges, outside CI
# The table is written when a row misses, and the target then fails.
crossings: logic extracted
	status=0; \
	signoff sim runs/crossings.toml core_angle sense_ratio dac_steps cmp_hold startup stability harmonics \
	  --samples 0 --out build/crossings || status=1; \
	$(PYTHON) scripts/crossings_table.py build/crossings/spec/values.csv build/crossings/spec/table.md \
	  doc/crossings.md || exit 1; \
	[ $$status = 0 ] || echo "== crossings: a run failed or a row missed its limit, recorded in doc/crossings.md"; \
	exit $$status

# Harmonics at 8, 9 and 10 GHz with the input at 0 and +/-1 dB, outside CI
drive_sweep: logic extracted
	$(REVIEW_SIM) signoff/saptrim_tripler.toml harmonics --corner tt --samples 0 \
	  --at fin=8e9,9e9,10e9 --at rf_level=$(RF_LEVELS) --out build/drive_sweep || $(REVIEW_MISSED)
	$(PYTHON) scripts/review_table.py

# Calibrate a core with 5 % more emitter area on half a, and the same copy without the step
area_step: logic extracted
	$(PYTHON) scripts/step_core_area.py cells build/area_step_cells
	$(REVIEW_SIM) runs/area_step.toml area_step --corner tt --samples 0 \
	  --at fin=8e9,9e9,10e9 --at area_a=1.05 --out build/area_step || $(REVIEW_MISSED)
	$(TIME) -f "%e %U %S" -o build/area_step_reference.time nice signoff sim -j 2 runs/area_step.toml area_step \
	  --corner tt --samples 0 --at fin=9e9 --at area_a=1 --out build/area_step_reference || $(REVIEW_MISSED)
	$(PYTHON) scripts/review_table.py

# Calibrate twice in one run, on both fixed-seed samples at tt and 9 GHz
second_calibration: logic extracted
	$(REVIEW_SIM) runs/review.toml recalibration --corner tt --out build/second_calibration || $(REVIEW_MISSED)
	$(PYTHON) scripts/review_table.py

# LO arriving 60 ns after the supply at 10 GHz, every corner, outside CI
lo_late_10g: logic extracted
	$(REVIEW_SIM) signoff/saptrim_tripler.toml lo_late --at fin=10e9 --out build/lo_late_10g || $(REVIEW_MISSED)
	$(PYTHON) scripts/review_table.py

# Harmonics at tt and 9 GHz with codes around the balance loaded through test_load
h2_vs_code: logic extracted
	$(REVIEW_SIM) runs/review.toml h2_vs_code --corner tt --samples 0 \
	  --at fin=9e9 --at trim_code=$(H2_CODES) --out build/h2_vs_code || $(REVIEW_MISSED)
	$(PYTHON) scripts/review_table.py

# Calibrate MC_DRAWS mismatch draws at slow_cold and 10 GHz on MC_CORES cores, outside CI
monte_carlo: logic extracted
	@printf 'commit %s\nseed %s\ndraws %s\ncorner %s\nfin %s\n' \
	  "$$(git rev-parse --short=7 HEAD)$$(git diff --quiet HEAD -- . || echo +changes)" \
	  $(MC_SEED) $(MC_DRAWS) $(MC_CORNER) $(MC_FIN) > build/monte_carlo.run
	$(TIME) -f "%e %U %S" -o build/$@.time nice signoff sim -j $(MC_CORES) runs/monte_carlo.toml monte_carlo \
	  --corner $(MC_CORNER) --at fin=$(MC_FIN) --seed $(MC_SEED) --samples $(MC_DRAWS) --out build/monte_carlo \
	  || $(REVIEW_MISSED)
	$(PYTHON) scripts/review_table.py

# Rewrite doc/review_runs.md from the runs in build/
review_table:
	$(PYTHON) scripts/review_table.py

# Write the datasheet's table and plots from a sign-off run, RUN being its build/signoff folder
RUN ?= build/signoff
datasheet:
	$(PYTHON) scripts/datasheet_table.py $(RUN) --splice doc/datasheet.md --label "$(or $(LABEL),$(RUN))"
	$(PYTHON) scripts/datasheet_plots.py $(RUN) $(if $(wildcard build/h2_vs_code/h2_vs_code.csv),--sweep build/h2_vs_code/h2_vs_code.csv)

# Calibrate one mismatch draw, print the search and both spectra, and plot them
# The packages and tools are checked before anything is built.
demo:
	@$(PYTHON) scripts/calibration_demo.py --check
	$(MAKE) logic extracted
	$(PYTHON) scripts/calibration_demo.py --corner $(DEMO_CORNER) --fin $(DEMO_FIN) \
	  --seed $(DEMO_SEED) --sample $(DEMO_SAMPLE)

# Place and route the controller into build/flow and redraw its picture, outside CI
flow:
	flow/run.sh
	$(PYTHON_EXE) flow/png.py

clean:
	rm -rf build
