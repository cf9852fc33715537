CONFIG := signoff/sram16x16.toml
HOT := signoff/sram16x16_hot.toml
PYTHON ?= python3

# Six macro runs at once stay within 24 GB (about 2.8 GB each); eight were killed for memory.
JOBS ?= 6

.PHONY: all pattern test measure-tests signoff pending sweep-l device-currents vectors crossings random

all: pattern

# PATTERN AT TYPICAL
# Once, at 0.45 V; the stretch row at 0.40 V runs in the whole sign-off.
pattern:
	signoff sim $(CONFIG) pattern --corner tt --at vdd=0.45 -j 1

# TESTS AND SIGN-OFF
test: measure-tests signoff pending

measure-tests:
	$(PYTHON) -m pytest -q measure/tests

signoff:
	mkdir -p build
	/usr/bin/time -v sh -c 'status=0; signoff run $(CONFIG) -j $(JOBS) || status=1; signoff run $(HOT) -j $(JOBS) || status=1; exit $$status' 2> build/signoff_time.txt || { cat build/signoff_time.txt >&2; exit 1; }
	@grep -E 'User time|System time|Elapsed|Maximum resident' build/signoff_time.txt

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# RECORDED SWEEPS
sweep-l:
	$(PYTHON) measure/sweep_l.py

device-currents:
	$(PYTHON) measure/device_currents.py doc/device_currents.md

# CROSSINGS
# The column read and the access bench at VIO and passives set against the transistor corner, the
# header's cut-off at ff_hot with VIO low, the wake-up with the passives against the corner, and the
# pattern at fs and sf, 0.45 V, 70 C.
# Every command runs, and the target fails if any of them missed a row or could not run.
CROSSINGS := ff_hot_vio_low,ss_cold_vio_high,ss_cold_passives_low,ff_hot_passives_high

crossings:
	status=0; \
	signoff sim bench/crossings.toml sense access --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/columns || status=1; \
	signoff sim bench/crossings.toml sleep --corner ff_hot_vio_low --samples 0 --out build/crossings/sleep || status=1; \
	signoff sim bench/crossings.toml wake --corner ss_cold_passives_low,ff_hot_passives_high --samples 0 -j 2 --out build/crossings/wake || status=1; \
	signoff sim bench/crossings.toml pattern --corner fs_hot_vio_low,sf_hot_vio_low --at vdd=0.45 --samples 0 -j 2 --out build/crossings/pattern_hot || status=1; \
	exit $$status

# RANDOM MIX
# Outside CI. The fixed-seed mix at the five corners and at fs and sf, 70 C, fails if any run fails.
random:
	signoff sim bench/random.toml random --corner tt,ss_cold,ff_hot,sf_cold,fs_cold,fs_hot_vio_low,sf_hot_vio_low --at vdd=0.45 --samples 0 -j $(JOBS) --out build/random

# GENERATED INPUTS
vectors:
	$(PYTHON) bench/vectors.py tests/cases
