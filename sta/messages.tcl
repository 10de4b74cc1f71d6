# ---------------------------------------------------------------------------
# messages.tcl: OpenSTA checks that fail on any message
# ---------------------------------------------------------------------------

# OpenSTA reports most Liberty faults as warnings and still exits 0, so every message of a
# check is copied to a log and counted before the script exits.

proc setting {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    puts stderr "Error: $name is not set"
    exit 2
  }
  return $default
}

proc checked {body} {
  set channel [file tempfile log_path abrix_sta.log]
  close $channel
  log_begin $log_path

  set failed [catch {uplevel 1 $body} message]
  if {$failed} {
    puts $message
  }
  log_end

  set channel [open $log_path]
  set count [llength [regexp -all -inline -line {^(?:Warning|Error)\M} [read $channel]]]
  close $channel
  file delete $log_path

  if {$failed || $count > 0} {
    puts stderr "Error: OpenSTA gave [expr {max($count, 1)}] warning or error message(s)"
    exit 1
  }
}
