# ----------------------------------------------------------------------------------------------
# sar_logic.sdc: timing constraints of the SAR logic
# ----------------------------------------------------------------------------------------------

# ---- clock -----------------------------------------------------------------------------------
# Port budgets count from the edge at the clk port, not from the mean arrival at the registers:
# the comparator is strobed by that same net, so the tree's insertion delay is charged to the
# DAC outputs.
create_clock -name clk -period 50 -waveform {0 25} [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [all_inputs]

# ---- loads -----------------------------------------------------------------------------------
# DAC outputs
set_load 0.010 [get_ports {dacp_b* dacn_b*}]

# result and status
set_load 0.005 [get_ports {dout* valid sample}]

# ---- inputs ----------------------------------------------------------------------------------
# The registers capture on the falling edge; cmp settles within the comparator's 5 ns decision
# budget (slow corner) after the rising edge that strobes it.
set_input_delay 5.0 -clock clk [get_ports cmp]

# rst_n is released at a rising edge, half a period from the registers' recovery check.
set_input_delay 0.0 -clock clk [get_ports rst_n]

# ---- outputs ---------------------------------------------------------------------------------
# The DAC pattern must reach the drivers 2 ns after the falling edge: 23 ns before the next rise.
set_output_delay 23.0 -clock clk [all_outputs]

# ---- derates ---------------------------------------------------------------------------------
# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
