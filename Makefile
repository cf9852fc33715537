CONFIG := signoff/sram16x16.toml
PYTHON ?= python3

.PHONY: all pattern test measure-tests signoff pending sweep-l device-currents vectors

all: pattern

# PATTERN AT TYPICAL
pattern:
	signoff sim $(CONFIG) pattern --corner tt

# TESTS AND SIGN-OFF
test: measure-tests signoff pending

measure-tests:
	$(PYTHON) -m pytest -q measure/tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDED SWEEPS
sweep-l:
	$(PYTHON) measure/sweep_l.py

device-currents:
	$(PYTHON) measure/device_currents.py doc/device_currents.md

# GENERATED INPUTS
vectors:
	$(PYTHON) bench/vectors.py tests/cases
