# ============================================================================
# ground.mk   resistive check of the array's ground
# ============================================================================

# The including makefile keeps its own default goal.
GROUND_GOAL   := $(.DEFAULT_GOAL)

PYTHON        ?= python3
GROUND_GDS    ?= $(LAYOUT_GDS)
GROUND_RUN    ?= build/ground/check

# Sign-off's extraction cannot see the IR drop of a tapped ground, so this
# check runs beside it. Another layout is read with GROUND_GDS and GROUND_RUN.
.PHONY: ground
ground: $(GROUND_GDS)
	$(PYTHON) -m henna.ground $(GROUND_GDS) $(GROUND_RUN)

.DEFAULT_GOAL := $(GROUND_GOAL)
