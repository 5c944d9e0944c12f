# ============================================================================
# Makefile   build, typical-corner run, tests and sign-off
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/henna_steer.toml
STIMULI  := $(addprefix build/stimulus/,ramp.inc step.inc dwa.inc power.inc units.inc noise.inc bias.inc)
BENCHES  := units noise bias_noise cell_timing ramp step dwa power

include mk/logic.mk
include mk/layout.mk
include mk/ground.mk
include mk/crossings.mk
include mk/flow.mk

.PHONY: all build typical test pytest signoff records datasheet clean

all: typical

build: $(LOGIC_LIB) $(STIMULI)

build/stimulus/%.inc: henna/stimulus.py tests/cases/dwa_codes.txt
	$(PYTHON) -m henna.stimulus $* $@

# ----------------------------------------------------------------------------
# Whole circuit at typical
# ----------------------------------------------------------------------------
typical: build
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build pytest ground signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration that is not a limits file is signed off whole. The
# pending list and the CPU time are printed even when a run fails.
signoff: build
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	echo; echo "CPU time of the sign-off runs:"; \
	$(PYTHON) -m henna.cputime build/signoff || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Records and datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
# RUN_NAME names the run in the record and on every plot, for example
# RUN_NAME="CI run of 1a2b3c4".
RUN_FOLDER ?= build/signoff/henna_steer
RUN_NAME   ?= sign-off run in $(RUN_FOLDER)

records:
	$(PYTHON) -m model.records $(RUN_FOLDER) "$(RUN_NAME)" doc/records.rst

datasheet:
	$(PYTHON) -m henna.datasheet $(RUN_FOLDER)/spec doc "$(RUN_NAME)"

clean:
	rm -rf build
