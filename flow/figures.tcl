# Sign-off figures of the routed control logic

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set flow_dir [file dirname [file normalize [info script]]]
set results $::env(RESULTS_DIR)
set work $::env(WORK_DIR)

# Print a progress line outside the log
proc progress {text} {
  utl::redirectFileEnd
  puts "flow: $text"
  flush stdout
  utl::redirectFileAppendBegin $::work/figures.log
}

# Return the worst slack, and fail where no path is constrained
proc finite_slack {corner min_max} {
  set slack [sta::worst_slack -corner $corner -$min_max]
  if {![string is double -strict $slack] || abs($slack) >= 1e20} {
    error "no constrained $min_max path at the $corner corner"
  }
  return $slack
}

# Keep the tools' messages in the log
utl::redirectFileBegin $work/figures.log

# Read the typical library first, because OpenSTA takes every corner's leakage
# from the first library that it reads.
define_corners typ slow fast
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Load the routed design
read_db $results/5_route.odb
read_sdc $flow_dir/constraint.sdc
set_propagated_clock [all_clocks]

# Count the markers that detailed routing left in the database
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "5_route.odb holds no DRC markers from detailed routing"
}
set route_violations [$markers getMarkerCount]
progress "detailed routing left $route_violations violations"

# Extract the routed wires
progress "extracting parasitics with OpenRCX"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $work/cistherm_ctrl.spef
foreach corner {typ slow fast} {
  read_spef -corner $corner $work/cistherm_ctrl.spef
}

# Time the slow and fast corners with 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
set setup_slack 1e30
set hold_slack 1e30
foreach corner {slow fast} {
  set setup [finite_slack $corner max]
  set hold [finite_slack $corner min]
  progress [format "%s corner, worst setup slack %.3f ns, worst hold slack %.3f ns" \
    $corner $setup $hold]
  set setup_slack [expr {min($setup_slack, $setup)}]
  set hold_slack [expr {min($hold_slack, $hold)}]
  report_checks -corner $corner -path_delay min_max -group_path_count 5
}

# Estimate power at the typical corner and the 1 MHz clock of the SDC.
# Every net but the clock toggles on half of the cycles, more than the nets of
# the counter, the sums and the handshake average.
set_power_activity -global -activity 0.5
report_power -corner typ
set power_uw [expr {[lindex [sta::design_power [sta::find_scene typ]] 3] * 1e6}]
if {!($power_uw > 0)} {
  error "no power figure at the typical corner"
}
progress [format "typical corner, %.2f uW" $power_uw]

# Print the figures
utl::redirectFileEnd
puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts [format "power_uw = %.3f" $power_uw]
