# olive-gamma build and sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gamma_channel.toml

.PHONY: check test signoff tables channel floor pending clean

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

clean:
	rm -rf build spec
