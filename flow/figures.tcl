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

# Return what a command writes to the report, and copy it to the log
proc capture {command} {
  utl::redirectFileEnd
  utl::redirectStringBegin
  set failed [catch {uplevel 1 $command} result options]
  set text [utl::redirectStringEnd]
  utl::redirectFileAppendBegin $::work/figures.log
  puts -nonewline $text
  if {$failed} {
    return -options $options $result
  }
  return $text
}

# Map each register bit to the output pin of its flop. Synthesis names every
# flop after its register bit and the cell it mapped (count[3]$_DFFE_PN0P_).
proc flop_outputs {} {
  set outputs [dict create]
  foreach cell [all_registers -cells] {
    if {![regexp {^(.+)\$_[A-Za-z0-9_]+$} [get_full_name $cell] -> bit]} {
      continue
    }
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
      if {[string match */Q [get_full_name $pin]]} {
        dict set outputs $bit [get_full_name $pin]
      }
    }
  }
  return $outputs
}

# Copy a VCD and add every register bit of the scope that has a flop as a
# scalar named after the flop's output pin. read_vcd finds pins by name only,
# and a register of the RTL is a net of the netlist, so it would be skipped.
# Return the number of flop pins added.
proc add_flop_outputs {source target scope outputs} {
  set file [open $source r]
  set text [read $file]
  close $file
  set end [string first "\$enddefinitions" $text]
  if {$end < 0} {
    error "$source has no \$enddefinitions"
  }
  set header [string range $text 0 [expr {$end - 1}]]
  set body [string range $text $end end]

  # Give each register bit of the scope its own identifier
  set path {}
  set ids {}
  set bits [dict create]
  set vars {}
  set tokens [regexp -all -inline {\S+} $header]
  for {set i 0} {$i < [llength $tokens]} {incr i} {
    switch -- [lindex $tokens $i] {
      "\$scope" {
        lappend path [lindex $tokens [expr {$i + 2}]]
      }
      "\$upscope" {
        set path [lrange $path 0 end-1]
      }
      "\$var" {
        lassign [lrange $tokens [expr {$i + 1}] [expr {$i + 5}]] type width id name range
        lappend ids $id
        if {$range ne "\$end"} {
          append name $range
        }
        if {[join $path /] ne $scope || $type ni {reg wire}} {
          continue
        }
        if {$width == 1} {
          set names [list $name]
        } elseif {[regexp {^(.+)\[(\d+):(\d+)\]$} $name -> base from to]} {
          set step [expr {$from >= $to ? 1 : -1}]
          set names {}
          for {set offset 0} {$offset < $width} {incr offset} {
            lappend names "$base\[[expr {$to + $offset * $step}]\]"
          }
        } else {
          error "$source: cannot read the range of $name"
        }
        set offset 0
        foreach bit $names {
          if {[dict exists $outputs $bit]} {
            set flop_id "flop[llength $vars]"
            dict lappend bits $id $offset $flop_id
            lappend vars "\$var wire 1 $flop_id [dict get $outputs $bit] \$end"
          }
          incr offset
        }
      }
    }
  }
  if {[llength $vars] > 0 && "flop0" in $ids} {
    error "$source already uses the identifier flop0"
  }

  # Repeat each change of a register bit on its flop pin
  set lines {}
  set tokens [regexp -all -inline {\S+} $body]
  for {set i 0} {$i < [llength $tokens]} {incr i} {
    set token [lindex $tokens $i]
    set kind [string index $token 0]
    if {$token eq "\$comment"} {
      while {$token ne "\$end" && $i < [llength $tokens]} {
        lappend lines $token
        set token [lindex $tokens [incr i]]
      }
      lappend lines $token
    } elseif {$kind in {b B r R}} {
      set id [lindex $tokens [incr i]]
      lappend lines "$token $id"
      if {[dict exists $bits $id]} {
        set value [string range $token 1 end]
        set last [expr {[string length $value] - 1}]
        foreach {offset flop_id} [dict get $bits $id] {
          if {$offset <= $last} {
            set bit [string index $value [expr {$last - $offset}]]
          } else {
            set bit [string map {1 0} [string index $value 0]]
          }
          lappend lines "$bit$flop_id"
        }
      }
    } else {
      lappend lines $token
      set id [string range $token 1 end]
      if {$kind in {0 1 x X z Z} && [dict exists $bits $id]} {
        foreach {offset flop_id} [dict get $bits $id] {
          lappend lines "$kind$flop_id"
        }
      }
    }
  }

  # Declare the flop pins inside the scope
  set file [open $target w]
  puts -nonewline $file $header
  foreach name [split $scope /] {
    puts $file "\$scope module $name \$end"
  }
  puts $file [join $vars \n]
  foreach name [split $scope /] {
    puts $file "\$upscope \$end"
  }
  puts $file [join $lines \n]
  close $file
  return [llength $vars]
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

# Estimate power at the typical corner from the switching of one simulated
# conversion (logic_activity_tb, 1024 cycles at mu = 0.45). The ports and the
# flop outputs take their activity from the VCD, and OpenSTA propagates it
# through the gates between them.
set vcd $work/logic_activity.vcd
set scope logic_activity_tb/dut
if {![file exists $vcd]} {
  error "no VCD of the activity bench at $vcd"
}
progress "reading the switching activity of one conversion"
set flops [add_flop_outputs $vcd $work/logic_activity_flops.vcd $scope [flop_outputs]]
set registers [llength [all_registers -cells]]
if {$flops != $registers} {
  error "$flops of the $registers flops in the netlist match a register bit of $scope in $vcd"
}
set text [capture {
  read_vcd -scope $scope $work/logic_activity_flops.vcd
  report_activity_annotation
}]
if {![regexp {Annotated (\d+) pin activities} $text -> annotated] || $annotated == 0} {
  error "$vcd annotates no pin of the netlist under the scope $scope"
}
progress "$annotated pins annotated from the VCD, among them the $flops flop outputs"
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
