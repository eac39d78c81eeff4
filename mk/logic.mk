# ----------------------------------------------------------------------------------------------
# logic.mk: targets of the SAR logic, included by the Makefile
# ----------------------------------------------------------------------------------------------

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COSIM_DIR  := $(LOGIC_ROOT)/build/cosim
COSIM_LIB  := $(COSIM_DIR)/sar_logic_cosim.so
LOGIC_RTL  := $(LOGIC_ROOT)/rtl/sar_logic.sv $(LOGIC_ROOT)/rtl/sar_logic_cosim.sv

.PHONY: cosim rtl-test synth flow

# d_cosim library (Verilator)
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

# RTL bench in Icarus
rtl-test:
	bash $(LOGIC_ROOT)/tests/rtl/run.sh $(LOGIC_ROOT)/build/rtl-test

# Yosys, gate-level bench and OpenSTA, before placement
synth:
	bash $(LOGIC_ROOT)/flow/synth.sh $(LOGIC_ROOT)/build/synth

# stock OpenROAD flow; its routed netlist becomes the power bench's cells
flow:
	bash $(LOGIC_ROOT)/flow/flow.sh $(LOGIC_ROOT)/build/flow
	cp $(LOGIC_ROOT)/build/flow/sar_logic_cells.spice $(LOGIC_ROOT)/spice/sar_logic_cells.spice
