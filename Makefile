# Vitane

PYTHON ?= python3
SHELL := /bin/bash

# this machine's kit and KLayout Python, where the environment names none
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim gmid test layout layout-picture rules check clean records trim-sweep mismatch-200 dips startup-seeds sags comparator startup-codes plots tables datasheet

all: sim

# Python packages, once per requirements change
SETUP := build/.setup
$(SETUP): requirements.txt
	@echo "installing the Python packages in requirements.txt"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# whole circuit at the typical corner
sim: layout
	signoff sim signoff/vitane.toml idle --corner tt --samples 0
	signoff sim signoff/vitane.toml startup --corner tt --at ramp_us=10,10000

gmid: $(SETUP)
	$(PYTHON) gmid/build.py --out build/gmid

test: $(SETUP)
	$(PYTHON) -m pytest -v tests

# drawn core and its picture; PYTHON_EXE has the klayout module for the kit's PCells
layout: $(SETUP)
	$(PYTHON) layout/vitane_core.py --out build/layout/vitane_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/vitane_core.gds build/layout/vitane_core.png 1400 560
	signoff extract signoff/vitane_core.toml vitane_core -D extracted= --to build/layout/magic
	$(PYTHON) layout/extracted.py build/layout/magic/vitane_core.spice build/layout/vitane_core_extracted.spice

# the committed picture of the drawn core, for the README and the datasheet
layout-picture: layout
	cp build/layout/vitane_core.png doc/vitane_core_layout.png

# the two kit rules that the project measures itself
rules:
	$(PYTHON) layout/rules.py build/layout/vitane_core.gds

# Run the configurations side by side, each line marked with its name, so that one's long runs
# do not leave the cores idle while the others wait.
check: gmid test layout rules
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		( signoff run $$config 2>&1 | sed -u "s/^/$$name: /"; exit $${PIPESTATUS[0]} ) & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

# recorded runs, too long for CI
# parallel ngspice runs of each recorded target
RECORD_JOBS ?= 3
RECORDS := records/vitane_records.toml
RECORD := $(PYTHON) scripts/records.py

records: trim-sweep mismatch-200 startup-seeds dips sags comparator startup-codes

TRIM := signoff sim $(RECORDS) trim --samples 0
trim-sweep: layout
	@set -e; for corner in tt slow_cold fast_hot; do \
		echo "trim sweep at $$corner"; \
		$(TRIM) --corner $$corner -j 1 --out build/records/trim_$$corner || true; \
		$(RECORD) collect build/records/trim_$$corner trim records/trim_$$corner.csv --view extracted \
			--command "$(TRIM) --corner $$corner"; \
	done
	$(RECORD) trim records/trim_tt.csv records/trim_slow_cold.csv records/trim_fast_hot.csv --out records/trim_summary.csv

# Go on past a failed sample, so that the table records it.
MISMATCH := signoff sim $(RECORDS) untrimmed --corner tt --samples 200
mismatch-200: layout
	$(MISMATCH) -j $(RECORD_JOBS) --out build/records/mismatch_200 || true
	$(RECORD) collect build/records/mismatch_200 untrimmed records/mismatch_200.csv --view extracted --command "$(MISMATCH)"
	$(RECORD) spread records/mismatch_200.csv vref_untrimmed_v

# the 10 ms start-up at slow_cold over 40 mismatch seeds
SEEDS := signoff sim records/startup_seeds.toml startup --corner slow_cold --at ramp_us=10000 --at temp=-20 --samples 40
startup-seeds: layout
	$(SEEDS) -j $(RECORD_JOBS) --out build/records/startup_seeds || true
	$(RECORD) collect build/records/startup_seeds startup records/startup_seeds.csv --view extracted --command "$(SEEDS)"
	$(RECORD) spread records/startup_seeds.csv settle_us

# rail dips after lock, to 0.9, 0.5 and 0 V for 10 and 100 us, with 1 us edges
DIPS := signoff sim records/vitane_records.toml dip --corner tt,slow_cold,fast_hot --at dip_v=0.9,0.5,0 --at dip_us=10,100
dips: layout
	$(DIPS) -j $(RECORD_JOBS) --out build/records/dips || true
	$(RECORD) collect build/records/dips dip records/dips.csv --view extracted --command "$(DIPS)"

# rail sags below the range after lock, held 20 ms, at slow_cold and at ff, -20 C
SAGS := signoff sim records/vitane_records.toml sag --corner slow_cold,fast_hot --at sag_v=0.95,0.9,0.82 --at temp=-20
sags: layout
	$(SAGS) -j $(RECORD_JOBS) --out build/records/sags || true
	$(RECORD) collect build/records/sags sag records/sags.csv --view extracted --command "$(SAGS)"

# the start-up comparator's thresholds over 40 mismatch samples, at slow_cold and at ff, -20 C
COMPARATOR := signoff sim $(RECORDS) comparator --at temp=-20 --samples 40
comparator: layout
	@set -e; for corner in slow_cold fast_hot; do \
		echo "comparator thresholds at $$corner, -20 C"; \
		$(COMPARATOR) --corner $$corner -j $(RECORD_JOBS) --out build/records/comparator_$$corner || true; \
		$(RECORD) collect build/records/comparator_$$corner comparator records/comparator_$$corner.csv --view extracted \
			--command "$(COMPARATOR) --corner $$corner"; \
		$(RECORD) spread records/comparator_$$corner.csv rearm_mv; \
		$(RECORD) spread records/comparator_$$corner.csv release_mv; \
	done

# the 10 ms start-up at the trim extremes, slow_cold and fast_hot at both temperature ends
CODES := signoff sim records/vitane_records.toml startup --corner slow_cold,fast_hot --at code=0,31 --at ramp_us=10000 --at temp=-20,85
startup-codes: layout
	$(CODES) -j $(RECORD_JOBS) --out build/records/startup_codes || true
	$(RECORD) collect build/records/startup_codes startup records/startup_codes.csv --view extracted --command "$(CODES)"

# datasheet plots, from runs in build/plots, with PLOT_JOBS ngspice runs at a time
PLOT_JOBS ?= 3
PLOT_CORNERS := tt,slow_cold,fast_hot
PLOT_STARTUP := signoff sim signoff/vitane.toml startup --corner tt --at ramp_us=10,10000 --at temp=-20,85
PLOT_DRIFT := signoff sim signoff/vitane.toml drift --corner $(PLOT_CORNERS)
PLOT_LOOP := signoff sim signoff/vitane.toml loop --corner $(PLOT_CORNERS)
PLOT_NOISE := signoff sim plots/vitane_plots.toml noise_spectrum --corner $(PLOT_CORNERS)
PLOT_PSRR := signoff sim plots/vitane_plots.toml psrr_spectrum --corner $(PLOT_CORNERS)
PLOT_MODEL := signoff sim signoff/vitane.toml model --corner $(PLOT_CORNERS)

# Go on past a failed run, so that every other plot is drawn, and fail at the end.
plots: layout
	@status=0; \
	$(PLOT_STARTUP) -j $(PLOT_JOBS) --out build/plots/startup || status=1; \
	$(PLOT_DRIFT) -j $(PLOT_JOBS) --out build/plots/drift || status=1; \
	$(PLOT_LOOP) -j $(PLOT_JOBS) --out build/plots/loop || status=1; \
	$(PLOT_NOISE) -j $(PLOT_JOBS) --out build/plots/noise_spectrum || status=1; \
	$(PLOT_PSRR) -j $(PLOT_JOBS) --out build/plots/psrr_spectrum || status=1; \
	$(PLOT_MODEL) -j $(PLOT_JOBS) --out build/plots/model || status=1; \
	$(PYTHON) scripts/plots.py --runs build/plots --out doc/plots --page doc/datasheet_plots.rst \
		--command startup="$(PLOT_STARTUP)" --command drift="$(PLOT_DRIFT)" --command loop="$(PLOT_LOOP)" \
		--command noise_spectrum="$(PLOT_NOISE)" --command psrr_spectrum="$(PLOT_PSRR)" \
		--command model="$(PLOT_MODEL)" || status=1; \
	exit $$status

# the README's results tables and the datasheet's, from the values and start-up runs that signoff run
# leaves in build/signoff
tables: $(SETUP)
	$(PYTHON) doc/results_table.py --out doc/datasheet_results.rst --startup-out doc/datasheet_startup.rst \
		--readme README.md

datasheet: tables

clean:
	rm -rf build
