# olive-gamma build and sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gamma_channel.toml

.PHONY: check test signoff tables channel floor pending clean layout layout-png

# README test command: tests, whole sign-off, then the open list
check: test signoff pending

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# gm/ID tables, committed in doc/
tables:
	$(PYTHON) -m gamma.tables doc

# Main job: whole channel at tt on a 100 pA, 50 Hz tone
channel:
	signoff sim $(CONFIG) channel --corner tt

# Numerical floor: channel and selectivity at tt with reltol and the step cut tenfold
floor:
	GAMMA_FLOOR=1 signoff sim $(CONFIG) channel --corner tt
	GAMMA_FLOOR=1 signoff sim $(CONFIG) selectivity --corner tt

# Band-pass layout from the kit's PCells, into build/gds/bandpass.gds
layout:
	$(PYTHON) layout/bandpass.py

# Picture of the drawn band-pass in doc/
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py \
		-rd gds=build/gds/bandpass.gds -rd png=doc/layout.png

clean:
	rm -rf build spec
