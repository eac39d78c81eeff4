# ----------------------------------------------------------------------------------------------
# flow_sta.tcl: timing of the routed sar_logic at one corner
# ----------------------------------------------------------------------------------------------
# Run by flow/flow.sh: sta -no_init -exit flow/flow_sta.tcl, with LIB, NETLIST, SPEF, SDC and
# CORNER in the environment.

# ---- design ----------------------------------------------------------------------------------
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design sar_logic

# The SDC goes before the SPEF: a load set after it is timed wrongly until the SPEF is read again.
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)

# ---- checks of the set-up --------------------------------------------------------------------
# unclocked registers, unconstrained endpoints, loops
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  error "check_setup reports problems"
}

# Only the tree's dummy loads may drive no extracted net: their outputs are left open.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found \d+ unannotated drivers} $annotation]} {
  error "no parasitic annotation report"
}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
  puts $annotation
  error "partially annotated nets"
}
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if {$pin eq "" || [string match "Found *" $pin]} { continue }
  # get_nets gives the string NULL for an open pin
  if {[get_nets -quiet -of_objects [get_pins $pin]] ni {"" NULL}} {
    error "driver $pin has a net without parasitics"
  }
}

# ---- slacks ----------------------------------------------------------------------------------
# Every path group counts, so recovery sits with setup and removal with hold.
# worst_slack_cmd gives seconds, and a huge value when no path is timed.
set corner $env(CORNER)
foreach {kind name} {max setup min hold} {
  set slack [sta::worst_slack_cmd $kind]
  if {abs($slack) > 1e-6} { error "no $name path timed" }
  puts [format "%s_slack_ns_%s = %.3f" $name $corner [expr {$slack * 1e9}]]
}

# ---- area ------------------------------------------------------------------------------------
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts [format "cell_area_um2_%s = %.1f" $corner $area]

# ---- reports ---------------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
