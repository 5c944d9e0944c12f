# ============================================================================
# logic.mk   Verilator library of the element-select logic
# ============================================================================

# The including makefile keeps its own default goal.
LOGIC_GOAL    := $(.DEFAULT_GOAL)

LOGIC_LIB     := build/henna_select_cosim.so
LOGIC_SOURCES := rtl/henna_select_cosim.sv rtl/henna_select.sv
LOGIC_WORK    := build/logic_cosim

# vlnggen names its library after the first argument that ends in .v, so the
# wrapper is passed through a link of that name. Verilator reads .v files as
# SystemVerilog by default. The library is replaced by a rename, so that a
# simulation still running keeps the copy that it has mapped.
$(LOGIC_LIB): $(LOGIC_SOURCES) mk/logic.mk
	rm -rf $(LOGIC_WORK)
	mkdir -p $(LOGIC_WORK)
	ln -s $(abspath rtl/henna_select_cosim.sv) $(LOGIC_WORK)/henna_select_cosim.v
	cd $(LOGIC_WORK) && ngspice vlnggen -- -Wall --top-module henna_select_cosim \
	    henna_select_cosim.v $(abspath rtl/henna_select.sv) > vlnggen.log 2>&1
	@test -s $(LOGIC_WORK)/henna_select_cosim.so || \
	    { cat $(LOGIC_WORK)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	cp $(LOGIC_WORK)/henna_select_cosim.so $@.new
	mv -f $@.new $@

.PHONY: logic
logic: $(LOGIC_LIB)

.DEFAULT_GOAL := $(LOGIC_GOAL)
