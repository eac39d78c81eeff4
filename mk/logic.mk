# mk/logic.mk: targets of the SAR logic, included by the project's Makefile.
#   make cosim     the Verilator library that d_cosim loads: build/cosim/sar_logic_cosim.so
#   make rtl-test  the RTL bench (Icarus) in build/rtl-test; prints checks and failures
#   make synth     Yosys + gate-level bench + OpenSTA in build/synth (the netlist before placement);
#                  prints the cell count, slacks and violations
#   make flow      the stock OpenROAD flow in build/flow; copies the routed netlist to
#                  spice/sar_logic_cells.spice; prints route violations, slacks, cells and area

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COSIM_DIR  := $(LOGIC_ROOT)/build/cosim
COSIM_LIB  := $(COSIM_DIR)/sar_logic_cosim.so
LOGIC_RTL  := $(LOGIC_ROOT)/rtl/sar_logic.sv $(LOGIC_ROOT)/rtl/sar_logic_cosim.sv

.PHONY: cosim rtl-test synth flow

cosim: $(COSIM_LIB)

# `ngspice vlnggen` runs Verilator and g++ in the current folder. It takes ngspice's own
# options before `--`, names its library after the first *.v argument (here there is none,
# so it writes `.so`), and exits 0 even when a step fails: the library's presence is the check.
$(COSIM_LIB): $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_logic_cosim \
	  ../../rtl/sar_logic.sv ../../rtl/sar_logic_cosim.sv < /dev/null > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen built no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@
	@echo "cosim: $@"

rtl-test:
	bash $(LOGIC_ROOT)/tests/rtl/run.sh $(LOGIC_ROOT)/build/rtl-test

synth:
	bash $(LOGIC_ROOT)/flow/synth.sh $(LOGIC_ROOT)/build/synth

flow:
	bash $(LOGIC_ROOT)/flow/flow.sh $(LOGIC_ROOT)/build/flow
	cp $(LOGIC_ROOT)/build/flow/sar_logic_cells.spice $(LOGIC_ROOT)/spice/sar_logic_cells.spice
