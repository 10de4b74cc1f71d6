# ---------------------------------------------------------------------------
# pad_path.tcl: clock to PAD arrivals and SDF of pad_path
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] messages.tcl]

set library  [setting ABRIX_LIBERTY]
set cells    [setting ABRIX_CELL_LIBERTY]
set loads    [setting ABRIX_LOADS]
set sdf      [setting ABRIX_SDF_DIR]
set dm       [setting ABRIX_DM    110]
set slow     [setting ABRIX_SLOW  0]
set here     [file dirname [info script]]

# Each edge is timed with OUT tied to the level that PAD is driven to: high for the enable rise
# and the 1 to Z disable, low for the others. OpenSTA times both PAD edges at either level,
# because the three-state groups' when conditions hold DM and SLOW alone.
set edges {
  {enable  rise 1 fall}
  {disable fall 1 rise}
  {enable  fall 0 fall}
  {disable rise 0 rise}
}

# arrival at PAD and at the pad's OE_N of one edge pair, or none
proc arrival {oe_edge pad_edge} {
  set paths [find_timing_paths -${oe_edge}_through [get_pins pad/OE_N] -${pad_edge}_to [get_ports PAD] \
               -path_delay max]
  if {[llength $paths] == 0} {
    return none
  }
  set points [get_property [lindex $paths 0] points]
  set at_oe_n none
  foreach point $points {
    if {[get_full_name [get_property $point pin]] eq "pad/OE_N"} {
      set at_oe_n [get_property $point arrival]
    }
  }
  return [list [get_property [lindex $points end] arrival] $at_oe_n]
}

# one line for each edge at the current load
proc timed {lines_name prefix load} {
  upvar 1 $lines_name lines
  global edges
  foreach edge $edges {
    lassign $edge kind pad_edge out oe_edge
    set_case_analysis $out [get_ports OUT]
    set value [arrival $oe_edge $pad_edge]
    set slew [get_property [get_pins pad/OE_N] slew_max_$oe_edge]
    if {$value eq "none"} {
      lappend lines [format "%-10s %s %s %-7s %s none" $prefix $load $out $kind $pad_edge]
    } else {
      lappend lines [format "%-10s %s %s %-7s %s %s %s %s" $prefix $load $out $kind $pad_edge {*}$value $slew]
    }
  }
}

checked {
  read_liberty $library
  read_liberty $cells
  read_verilog [file join $here pad_path.v]
  link_design pad_path
  read_sdc [file join $here pad_path.sdc]

  # drive mode
  foreach bit {2 1 0} {
    set_case_analysis [string index $dm [expr {2 - $bit}]] [get_ports "DM\[$bit\]"]
  }
  set_case_analysis $slow [get_ports SLOW]

  # configuration present
  # A when that no timing group of the library matches leaves every OE_N to PAD arc disabled
  # by constant, and the paths would end at the flip-flop without a message.
  set_case_analysis 1 [get_ports OUT]
  set found 0
  foreach oe_edge {rise fall} {
    foreach pad_edge {rise fall} {
      if {[arrival $oe_edge $pad_edge] ne "none"} {
        incr found
      }
    }
  }
  if {$found == 0} {
    error "Error: no timing group from OE_N to PAD in $library has the when of DM = $dm, SLOW = $slow"
  }

  # arrivals and SDF at each board capacitance
  set lines [list [format "units      %.6g %.6g" [sta::unit_scale time] [sta::unit_scale capacitance]]]
  set index 0
  foreach load $loads {
    set_load $load [get_ports PAD]
    set scene [sta::cmd_scene]
    set net [get_nets PAD]
    lappend lines [format "net        %s %.6f %.6f" $load \
                     [sta::capacitance_sta_ui [$net capacitance $scene min]] \
                     [sta::capacitance_sta_ui [$net capacitance $scene max]]]
    timed lines arrival $load
    set path [file join $sdf "pad_path_$index.sdf"]
    write_sdf -digits 6 $path
    lappend lines "sdf        $load $path"
    incr index
  }

  # SDF read back
  # Each file is read into the design at its own load. OpenSTA's reader leaves the pad's
  # three-state arcs unannotated without a message, so its list of unannotated arcs is printed.
  set index 0
  foreach load $loads {
    set_load $load [get_ports PAD]
    read_sdf [file join $sdf "pad_path_$index.sdf"]
    timed lines annotated $load
    with_output_to_variable report {
      report_annotated_delay -report_unannotated
    }
    set unannotated [regexp -all -inline -line {^\s*delay\s+(\S+) -> (\S+)\s*$} \
                       [lindex [split [string map {"Unannotated Arcs" \x01} $report] \x01] end]]
    foreach {whole from to} $unannotated {
      lappend lines "unannotated $load $from $to"
    }
    incr index
  }
}

foreach line $lines {
  puts $line
}
exit 0
