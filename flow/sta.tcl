# ----------------------------------------------------------------------------------------------
# sta.tcl: static timing of the synthesised sar_logic, one Liberty
# ----------------------------------------------------------------------------------------------
# sta -no_init -exit flow/sta.tcl, with LIB, NETLIST and TAG set (flow/synth.sh)

# ---- design and clock ------------------------------------------------------------------------
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design sar_logic
create_clock -name clk -period 50 -waveform {0 25} [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.1 [get_ports {cmp rst_n}]

# ---- ports -----------------------------------------------------------------------------------
# cmp settles within the comparator's 5 ns decision budget (ss) after the rising edge
set_input_delay 5 -clock clk [get_ports cmp]
# rst_n is released at a rising edge
set_input_delay 0 -clock clk [get_ports rst_n]
# a driver input and its wire on each DAC output
set_load 0.010 [get_ports {dacp_b* dacn_b*}]
set_load 0.005 [get_ports {dout* valid sample}]
# The DAC pattern reaches the drivers 2 ns after the falling edge (of the 3 ns for logic and
# driver, 1 ns is left to the driver): 23 ns before the next rise.
set_output_delay 23 -clock clk [all_outputs]

# ---- slacks and reports ----------------------------------------------------------------------
# worst_slack_cmd gives seconds.
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
report_checks -path_delay max -to [all_outputs] -format end -group_path_count 24
report_checks -path_delay min -to [all_outputs] -format end -group_path_count 24
report_checks -path_delay max -to [get_ports dacp_b[7]] -fields {slew cap} -digits 3
report_check_types -violators
set tag $env(TAG)
# Falling edge at 25 ns; output required at 50 - 23 = 27 ns: arrival - 25 is clk->out.
puts [format "setup_slack_ns_%s = %.3f" $tag $setup]
puts [format "hold_slack_ns_%s = %.3f" $tag $hold]
# Output paths, from the end-point report: max required at 27 ns (arrival = 27 - slack),
# min required at -23 ns (arrival = slack - 23); less the falling edge at 25 ns.
proc worst_out {kind} {
  sta::redirect_string_begin
  report_checks -path_delay $kind -to [all_outputs] -format end -group_path_count 100
  set text [sta::redirect_string_end]
  set worst ""
  foreach line [split $text "\n"] {
    if {[regexp {^\S+ \(output\)\s+\S+\s+\S+\s+(\S+)} $line -> slack]} {
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
  }
  if {$worst eq ""} { error "no output path reported" }
  return $worst
}
puts [format "clk_to_out_max_ns_%s = %.3f" $tag [expr {2.0 - [worst_out max]}]]
puts [format "clk_to_out_min_ns_%s = %.3f" $tag [expr {[worst_out min] - 48.0}]]
