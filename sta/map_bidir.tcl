# ---------------------------------------------------------------------------
# map_bidir.tcl: Yosys maps core logic around the written pad
# ---------------------------------------------------------------------------

foreach name {ABRIX_LIBERTY ABRIX_CELL_LIBERTY ABRIX_NETLIST} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "Error: $name is not set"
    exit 2
  }
}
set library  $::env(ABRIX_LIBERTY)
set cells    $::env(ABRIX_CELL_LIBERTY)
set netlist  $::env(ABRIX_NETLIST)
set source   [file join [file dirname [info script]] pad_core.v]

# libraries
# The pad is read with -lib as a black box. Yosys models cells with bus pins (DM) only in
# -lib mode, and the three-state PAD function must not be synthesised into core logic.
# The pad Liberty is read first so that a garbled one fails before the long cell library.
yosys read_liberty -lib $library
yosys read_liberty -lib $cells

# synthesis
yosys read_verilog $source
yosys synth -top pad_core -flatten

# mapping
# Low-power-flow and probe cells need rails or handling that this design does not give them,
# so they are kept out of the mapping.
yosys dfflibmap -liberty $cells -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $cells -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert

# netlist
yosys stat -liberty $cells
yosys write_verilog -noattr $netlist
yosys select pad_core
yosys write_json -selected [file rootname $netlist].json
