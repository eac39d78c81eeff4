# ----------------------------------------------------------------------------------------------
# config.mk: ORFS design configuration of sar_logic on sky130hd
# ----------------------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------------------------
export DESIGN_NAME        = sar_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_DIR)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Registers that reset to 1 keep their inverse in a dfrtn, as in flow/synth.ys: with the set
# flops out of reach, dfflibmap no longer puts a rising-edge dfstp behind its own clock inverter.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* \
                         sky130_fd_sc_hd__dfbbn_* sky130_fd_sc_hd__dfbbp_*

# ---- corners ---------------------------------------------------------------------------------
# The corners that flow/synth.sh times: ss_100C_1v60 for ss_hot, ff_n40C_1v95 for ff_cold.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan -------------------------------------------------------------------------------
# Cells fill about 60 % of the core. The kit's grid puts a stripe every 13.6 um from the core's
# corner, and a 52 um core keeps the last one 8 um or more inside its edge. A stripe on the edge
# crowded the pins with its via stacks, and detailed routing took 7 minutes to clear them.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 4 4 56 56
export PLACE_DENSITY = 0.6

# ---- placement -------------------------------------------------------------------------------
# buffer_ports takes the smallest buffer, a clkdlybuf4s15 that the resizer later swaps for a
# dlymetal6s2s: 0.35 ns of the DAC outputs' 2 ns at ss. A plain buf_2 drives each port instead.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ---- run -------------------------------------------------------------------------------------
export NUM_CORES = 1
