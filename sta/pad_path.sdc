# ---------------------------------------------------------------------------
# pad_path.sdc: clock and boundary constraints of pad_path
# ---------------------------------------------------------------------------

# clock
# The ngspice deck of the path reads the clock transition from this file (abrix/paths.py), so
# the two ramps are the same by construction.
create_clock -name clock -period 100 [get_ports clock]
set_clock_transition 0.1 [get_clocks clock]

# boundary
set_input_delay  0 -clock clock [get_ports data]
set_output_delay 0 -clock clock [get_ports PAD]
