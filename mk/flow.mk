# ============================================================================
# flow.mk   routed layout of the element-select logic
# ============================================================================

# The including makefile keeps its own default goal.
FLOW_GOAL    := $(.DEFAULT_GOAL)

PYTHON_EXE   ?= python3
FLOW_HOME    ?= /opt/orfs/flow
FLOW_CONFIG  := $(abspath flow/henna_select/config.mk)
FLOW_WORK    ?= build/flow
FLOW_RESULTS  = $(FLOW_WORK)/results/ihp-sg13g2/henna_select/base
FLOW_PNG     := doc/henna_select.png

# The stock flow runs from the work folder, so that every output lands there
# and none in the flow's own tree. One core keeps the run repeatable.
.PHONY: flow flow-png
flow:
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=1 finish

flow-png:
	$(PYTHON_EXE) -m henna.render_png $(FLOW_RESULTS)/6_final.gds $(FLOW_PNG) metals 800 800

.DEFAULT_GOAL := $(FLOW_GOAL)
