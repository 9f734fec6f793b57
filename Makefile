# Vitane

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim gmid test layout rules check clean

all: sim

# whole circuit at the typical corner
sim:
	signoff sim signoff/vitane.toml idle --corner tt --samples 0
	signoff sim signoff/vitane.toml startup --corner tt --at ramp_us=10,10000

gmid:
	$(PYTHON) gmid/build.py --out build/gmid

test:
	$(PYTHON) -m pytest -v tests

# drawn core and its picture; PYTHON_EXE has the klayout module for the kit's PCells
layout:
	$(PYTHON) layout/vitane_core.py --out build/layout/vitane_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/vitane_core.gds build/layout/vitane_core.png 1400 560
	signoff extract signoff/vitane_core.toml vitane_core -D extracted= --to build/layout/magic
	$(PYTHON) layout/extracted.py build/layout/magic/vitane_core.spice build/layout/vitane_core_extracted.spice

# the two kit rules that the project measures itself
rules:
	$(PYTHON) layout/rules.py build/layout/vitane_core.gds

check: gmid test layout rules
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

clean:
	rm -rf build
