# ============================================================================
# layout.mk   GDS and picture of the drawn unit-sink array
# ============================================================================

# The including makefile keeps its own default goal.
LAYOUT_GOAL   := $(.DEFAULT_GOAL)

MAGIC         ?= magic
KLAYOUT       ?= klayout
KIT_TECH      := $(PDK_ROOT)/ihp-sg13g2/libs.tech
LAYOUT_GDS    := build/layout/henna_sinks.gds
LAYOUT_PNG    := doc/henna_sinks.png

# Magic goes on after a failed command in a batch script and keeps any old
# output, so the GDS is removed first and the log is searched for errors.
$(LAYOUT_GDS): layout/henna_sinks.tcl mk/layout.mk
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc \
	    layout/henna_sinks.tcl < /dev/null > build/layout/henna_sinks.log 2>&1
	@if grep -E -i '^error|error parsing|must be at least' build/layout/henna_sinks.log || \
	    ! test -s $@; then \
	    cat build/layout/henna_sinks.log; rm -f $@; echo "Magic wrote no clean layout"; exit 1; \
	fi

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/render_png.py
	KLAYOUT_PATH=$(KIT_TECH)/klayout $(KLAYOUT) -zz -r layout/render_png.py \
	    -rd gds=$(LAYOUT_GDS) -rd png=$@ -rd lyp=$(KIT_TECH)/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)
layout-png: $(LAYOUT_PNG)

# Sign-off reads the GDS, so it is part of every build.
build: $(LAYOUT_GDS)

.DEFAULT_GOAL := $(LAYOUT_GOAL)
