# ---------------------------------------------------------------------------
# load_index.tcl: PAD-net load and enable delay as OpenSTA sees them
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] messages.tcl]

set library  [setting ABRIX_LIBERTY]
set load     [setting ABRIX_LOAD  0.5]
set slew     [setting ABRIX_SLEW  0.8]
set dm       [setting ABRIX_DM    110]
set slow     [setting ABRIX_SLOW  0]

checked {
  read_liberty $library
  read_verilog [file join [file dirname [info script]] pad_load.v]
  link_design pad_load

  # drive mode
  # The timing groups differ only in their when conditions, so DM and SLOW are held by case
  # analysis to select the groups of one configuration.
  foreach bit {2 1 0} {
    set_case_analysis [string index $dm [expr {2 - $bit}]] [get_ports "DM\[$bit\]"]
  }
  set_case_analysis $slow [get_ports SLOW]

  # load and slew
  # find_timing_paths returns constrained paths only, so OE_N and PAD are timed against a
  # virtual clock.
  create_clock -name virtual -period 100
  set_input_delay 0 -clock virtual [get_ports OE_N]
  set_output_delay 0 -clock virtual [get_ports PAD]
  set_input_transition $slew [get_ports OE_N]
  set_load $load [get_ports PAD]

  # PAD net
  # The net's capacitance call is the one behind report_net, which gives the least and most
  # over the rise and fall pin capacitances. It is used here to avoid parsing the report.
  set net [get_nets PAD]
  set scene [sta::cmd_scene]
  set least [sta::capacitance_sta_ui [$net capacitance $scene min]]
  set most  [sta::capacitance_sta_ui [$net capacitance $scene max]]

  # enable arcs
  # OE_N falling selects the enable groups and the edge at PAD the table. A drive mode with
  # one driver has one enable edge, and the other is printed as none.
  set delays {}
  foreach edge {rise fall} {
    set paths [find_timing_paths -fall_from [get_ports OE_N] -${edge}_to [get_ports PAD] -path_delay max]
    if {[llength $paths] == 0} {
      lappend delays none
    } else {
      set points [get_property [lindex $paths 0] points]
      lappend delays [get_property [lindex $points end] arrival]
    }
  }
}

puts [format "load              %s"        $load]
puts [format "slew              %s"        $slew]
puts [format "net_capacitance   %.6f %.6f" $least $most]
puts [format "enable_delay      %s %s"     {*}$delays]
exit 0
