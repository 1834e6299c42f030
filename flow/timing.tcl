set results $::env(BLOCK_RESULTS)
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# CORNERS
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib

# ROUTED DESIGN
# The SDC is read from the source tree, not from the flow's copy, so the derates
# are the committed ones.
read_db $results/6_final.odb
read_sdc $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# CHECKS
sta::with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
  error "constraints incomplete:\n$problems"
}
sta::with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  error "parasitics incomplete"
}

# PATHS
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -fields {slew cap fanout} -digits 3
  report_checks -corner $corner -path_delay min -fields {slew cap fanout} -digits 3
}

# FIGURES
proc worst {analysis} {
  set slack [sta::worst_slack -$analysis]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $analysis path was timed"
  }
  return [format %.3f $slack]
}

puts "setup_slack_ns = [worst max]"
puts "hold_slack_ns = [worst min]"
