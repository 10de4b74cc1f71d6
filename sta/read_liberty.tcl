# ---------------------------------------------------------------------------
# read_liberty.tcl: OpenSTA reads one written Liberty
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] messages.tcl]

set library [setting ABRIX_LIBERTY]

checked {
  read_liberty $library
}
puts "read $library"
exit 0
