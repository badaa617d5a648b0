# Figures of the final database at one Liberty view (CTRL_VIEW), one session
# each: with several views loaded, report_power adds up their leakage. The
# wires are the flow's own OpenRCX extraction of the routed design (6_final.spef).
set results $::env(CTRL_RESULTS)
set view $::env(CTRL_VIEW)
set libs {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ sg13g2_stdcell_typ_1p20V_25C.lib
}
set liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libs $view]
read_db $results/6_final.odb
read_liberty $liberty
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
read_spef $results/6_final.spef

# every driver must carry its extracted wire
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found 0 unannotated drivers\.\s+Found 0 partially unannotated drivers\.} $annotation]} {
  error "6_final.spef leaves drivers unannotated"
}

# OpenSTA gives 1e30 for a slack without a path
proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e20} {
    error "$name has no finite value ($value)"
  }
  puts "$name = $value"
}

# slack, with the SDC's 5% derate
if {$view eq "slow"} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
  figure setup_slack_ns [format %.4f [sta::worst_slack -max]]
}
if {$view eq "fast"} {
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
  figure hold_slack_ns [format %.4f [sta::worst_slack -min]]
}
if {$view eq "typ"} {
  # routing: the router keeps its last violations as markers in the database
  set block [ord::get_db_block]
  set drc [$block findMarkerCategory DRC]
  set report $::env(CTRL_REPORTS)/5_route_drc.rpt
  if {$drc eq "NULL" || ![file exists $report]} {
    error "the detailed router left no DRC report"
  }
  if {([file size $report] > 0) != ([$drc getMarkerCount] > 0)} {
    error "the DRC markers disagree with $report"
  }
  figure route_drc_violations [$drc getMarkerCount]
  figure antenna_violations [check_antennas]

  # leakage current at the view's 1.2 V
  report_power
  figure leakage_na [format %.3f [expr {[lindex [sta::design_power [sta::cmd_scene]] 2] / 1.2 * 1e9}]]

  # size: the die, and every instance but the fillers
  set um [$block getDbUnitsPerMicron]
  set die [$block getDieArea]
  figure area_um2 [format %.1f [expr {[$die dx] * [$die dy] / double($um * $um)}]]
  set cells 0
  foreach inst [$block getInsts] {
    if {![[$inst getMaster] isFiller]} { incr cells }
  }
  figure cells $cells
}
