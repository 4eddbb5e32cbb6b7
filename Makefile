# olive-gamma build and sign-off

# Own virtual environment under build/, first on PATH, so that signoff's bench commands run its python3 too
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gamma_channel.toml

.PHONY: check test signoff tables channel floor crossings pending clean layout layout-png model records powerup plots venv startup-samples

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# README test command: tests, the model and the drawn band-pass, the open list, then the whole sign-off of every configuration
check: test model layout pending signoff

# Build the virtual environment from the system's python3 and the pinned packages
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -v tests

# Every configuration runs even when an earlier one fails; the target fails if any did
signoff: venv
	status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# gm/ID tables, committed in doc/
tables: venv
	$(PYTHON) -m gamma.tables doc

# Main job: the nominal channel at tt, its progress shown as it runs
CHANNEL_LOG := build/signoff/gamma_channel.sim.channel/spec/channel/tt/command.log
channel: layout
	rm -f $(CHANNEL_LOG)
	signoff sim $(CONFIG) channel --corner tt --samples 0 & job=$$!; \
	until [ -f $(CHANNEL_LOG) ] || ! kill -0 $$job 2>/dev/null; do sleep 1; done; \
	tail --pid=$$job -f $(CHANNEL_LOG) 2>/dev/null; wait $$job

# Numerical floor: channel and selectivity at tt with reltol and the step cut tenfold (benches/floor.toml)
# Both runs go ahead even when the first misses a row; the target fails if either did
FLOOR := benches/floor.toml
floor: layout
	status=0; \
	signoff sim $(FLOOR) channel_floor --corner tt --samples 0 || status=1; \
	signoff sim $(FLOOR) selectivity_floor --corner tt || status=1; \
	exit $$status

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := slow_cold slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := startup power bandpass channel
crossings: layout
	mkdir -p build
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0; \
	done; done 2>&1 | tee build/crossings.log

# Start-up over the mismatch samples at each corner, outside CI (benches/startup_samples.toml); every corner
# runs even when an earlier one fails, its tables are kept in build/startup_samples, and the target fails if any did
STARTUP_CORNERS := tt slow_cold fast_hot
startup-samples: venv
	status=0; for corner in $(STARTUP_CORNERS); do echo "== startup over samples at $$corner"; \
	    signoff sim benches/startup_samples.toml startup --corner $$corner --samples 10 || status=1; \
	    mkdir -p build/startup_samples/$$corner; cp build/signoff/startup_samples.sim.startup/spec/table.md build/signoff/startup_samples.sim.startup/spec/values.csv build/startup_samples/$$corner/; \
	done; exit $$status

# Verilog-A model, compiled by OpenVAF into build/model (the model bench compiles its own copy into its run folder)
model: build/model/gamma_channel.osdi

build/model/gamma_channel.osdi: model/gamma_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# Long records with the model at one corner, with transistor points (benches/records.toml, doc/records.rst)
RECORDS_CORNER ?= tt
records: layout
	signoff sim benches/records.toml records --corner $(RECORDS_CORNER) --samples 0

# Power-up of the channel from every node at 0 V, on transistors at each corner (benches/powerup.toml)
# Every corner runs even when an earlier one fails, and its record is kept in build/powerup, since each
# signoff sim empties its run folder; the target fails if any corner did
POWERUP_CORNERS := tt slow_cold fast_hot
powerup: layout
	status=0; for corner in $(POWERUP_CORNERS); do echo "== powerup at $$corner"; \
	    signoff sim benches/powerup.toml powerup --corner $$corner --samples 0 || status=1; \
	    mkdir -p build/powerup/$$corner; cp -r build/signoff/powerup.sim.powerup/spec/powerup/$$corner/. build/powerup/$$corner/; \
	done; exit $$status

# Datasheet plots in doc/ from a whole sign-off run and a records run, each named in the plots
PLOT_RUN ?= build/signoff/gamma_channel
RECORDS_RUN ?= build/signoff/records.sim.records/spec/records/tt
plots: venv
	test -n "$(PLOT_RUN_NAME)" && test -n "$(RECORDS_RUN_NAME)" || { echo "plots: name both runs (PLOT_RUN_NAME, RECORDS_RUN_NAME)"; exit 1; }
	PYTHONPATH=. $(PYTHON) doc/plots.py --run $(PLOT_RUN) --run-name "$(PLOT_RUN_NAME)" --records $(RECORDS_RUN) --records-name "$(RECORDS_RUN_NAME)"

# Band-pass layout from the kit's PCells, into build/gds/bandpass.gds
layout: venv
	$(PYTHON) layout/bandpass.py

# Picture of the drawn band-pass in doc/
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py \
		-rd gds=build/gds/bandpass.gds -rd png=doc/layout.png

clean:
	rm -rf build spec
