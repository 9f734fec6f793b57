# Vitane

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim gmid test check clean dips startup-seeds

all: sim

# whole circuit at the typical corner
sim:
	signoff sim signoff/vitane.toml idle --corner tt --samples 0
	signoff sim signoff/vitane.toml startup --corner tt --at ramp_us=10,10000

# rail dips after lock, to 0.9, 0.5 and 0 V for 10 and 100 us
DIPS_COMMAND := signoff sim records/vitane_records.toml dip --corner tt,slow_cold,fast_hot --at dip_v=0.9,0.5,0 --at dip_us=10,100 -j 2 --out build/dips
dips:
	mkdir -p build
	$(DIPS_COMMAND) | tee build/dips.log
	$(PYTHON) -m measure.tabulate dip --figures recover_us,vref_shift_mv --command "$(DIPS_COMMAND)" --out records/dips.csv build/dips.log

# the 10 ms start-up at slow_cold over 40 mismatch seeds
SEEDS_COMMAND := signoff sim records/startup_seeds.toml startup --corner slow_cold --at ramp_us=10000 --at temp=-20 --samples 40 -j 2 --out build/startup_seeds
startup-seeds:
	mkdir -p build
	$(SEEDS_COMMAND) | tee build/startup_seeds.log
	$(PYTHON) -m measure.tabulate startup --figures settle_us,vref_peak_v,idd_peak_ua --command "$(SEEDS_COMMAND)" --out records/startup_seeds.csv build/startup_seeds.log

gmid:
	$(PYTHON) gmid/build.py --out build/gmid

test:
	$(PYTHON) -m pytest -v tests

check: gmid test
	@set -e; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

clean:
	rm -rf build
