# ============================================================================
# layout.mk   GDS and pictures of the drawn analog blocks
# ============================================================================

# The including makefile keeps its own default goal.
LAYOUT_GOAL   := $(.DEFAULT_GOAL)

MAGIC         ?= magic
PYTHON_EXE    ?= python3
KIT_TECH      := $(PDK_ROOT)/ihp-sg13g2/libs.tech
LAYOUT_CELLS  := $(patsubst layout/%.tcl,%,$(wildcard layout/henna_*.tcl))
LAYOUT_GDSES  := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PNGS   := $(LAYOUT_CELLS:%=doc/%.png)

# The array's GDS, which the ground check reads
LAYOUT_GDS    := build/layout/henna_sinks.gds

# Magic goes on after a failed command in a batch script and keeps any old
# output, so the GDS is removed first and the log is searched for errors.
$(LAYOUT_GDSES): build/layout/%.gds: layout/%.tcl mk/layout.mk
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc \
	    layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@if grep -E -i '^error|error parsing|must be at least|must be >=' build/layout/$*.log || \
	    ! test -s $@; then \
	    cat build/layout/$*.log; rm -f $@; echo "Magic wrote no clean layout of $*"; exit 1; \
	fi

# Picture sizes in pixels, width and height, where a block is far from square
PNG_SIZE_henna_load  := 800 200
PNG_SIZE_henna_sinks := 700 1000

$(LAYOUT_PNGS): doc/%.png: build/layout/%.gds henna/render_png.py
	$(PYTHON_EXE) -m henna.render_png $< $@ devices $(or $(PNG_SIZE_$*),800 800)

.PHONY: layout layout-png
layout: $(LAYOUT_GDSES)
layout-png: $(LAYOUT_PNGS)

# Sign-off reads the GDS, so it is part of every build.
build: $(LAYOUT_GDSES)

.DEFAULT_GOAL := $(LAYOUT_GOAL)
