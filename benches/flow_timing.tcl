# ----------------------------------------------------------------------------
# flow_timing.tcl : routed controller slack at one Liberty corner
# ----------------------------------------------------------------------------

# Routed design and parasitics
read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation

# The port budgets asked for arrivals, after which the timer keeps each net's
# reduced model, so the SPEF is read again to let the SDC's loads reach it.
read_spef $::env(FLOW_SPEF)
set_cmd_units -time ns

# Annotation
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "output"} continue
  if {[get_nets -quiet -of_objects $pin] in {"" NULL}} {
    puts "unloaded [get_full_name $pin]"
  }
}

# Slack
report_checks -path_delay max -group_path_count 1 -digits 4 > $::env(FLOW_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 > $::env(FLOW_REPORTS)/hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
