# ============================================================================
# crossings.mk   benches at the crossing corners, outside CI
# ============================================================================

# The including makefile keeps its own default goal.
CROSSINGS_GOAL    := $(.DEFAULT_GOAL)

# CONFIG:BENCH runs at every crossing of crossings/corners.toml, and
# CONFIG:BENCH@NAME+NAME at those named. CONFIG is a file in crossings/.
CROSSINGS_BENCHES := henna_steer:cell_timing henna_steer:noise henna_steer:units \
                     henna_steer:headroom henna_steer:step henna_sinks:array \
                     henna_element:element henna_element:conduction henna_load:load \
                     henna_bias:bias
CROSSINGS_JOBS    := 3

.PHONY: crossings
crossings: build
	$(PYTHON) -m henna.crossings --jobs $(CROSSINGS_JOBS) --out build/crossings \
	    --record doc/crossings.rst $(CROSSINGS_BENCHES)

.DEFAULT_GOAL := $(CROSSINGS_GOAL)
