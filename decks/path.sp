* abrix whole path: {cell} at corner {corner}
* A sky130_fd_sc_hd__dfxtp_1 drives OE_N through a sky130_fd_sc_hd__buf_2, both extracted from
* the kit's layout with their parasitic capacitance, on VCCD. The first clock edge loads the flip-flop with the level that OE_N starts from,
* and the measured edge loads the other one. OUT holds the level that PAD is driven to. The
* capacitor is the board capacitance alone, because the pad netlist holds PAD's own. An enable
* run holds PAD at the other rail through a switch that opens at the measured clock edge. A
* disable run has the kit header's pull resistor to the opposite rail, and the switch holds PAD
* at OUT's rail until the first edge has enabled the driver.
.lib "{models}" {section}
.include "{netlist}"
.include "{cell_spice}"
.temp {temp}

* supplies
vvccd    vccd     0 {vccd}
vvcchib  vcchib   0 {vccd}
vvddio   vddio    0 {vddio}
vvddio_q vddio_q  0 {vddio}
vvdda    vdda     0 {vddio}
vvswitch vswitch  0 {vddio}
vvssio   vssio    0 0
vvssio_q vssio_q  0 0
vvssd    vssd     0 0
vvssa    vssa     0 0

* mode and control pins
{bias}

* clock, data and OUT, set per job
vclock   clock    0 pwl(0 0 1 0)
vdata    data     0 pwl(0 0 1 0)
vout     out      0 0

* flip-flop and buffer
xflop    clock data vssd vssd vccd vccd q sky130_fd_sc_hd__dfxtp_1
xbuffer  q vssd vssd vccd vccd oe_n sky130_fd_sc_hd__buf_2

* pad: the board capacitance, the pull resistor and the hold switch
cload    pad      0 1p
rpull    pad      pull 1e12
vpull    pull     0 0
shold    pad      hold hold_on 0 swhold
vhold    hold     0 0
vhold_on hold_on  0 pwl(0 0 1 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
{instance}

.save v(pad) v(oe_n) v(q) v(clock)
.control
alter @vclock[pwl] = [ 0 0 {first_at} 0 {first_end} {vccd_level} {fall_at} {vccd_level} {fall_end} 0 {edge_at} 0 {edge_end} {vccd_level} ]
alter @vdata[pwl] = [ 0 {data_from} {data_at} {data_from} {data_end} {data_to} ]
alter vout dc={out}
alter cload {c_board}
alter rpull {r_pull}
alter vpull dc={v_pull}
alter vhold dc={v_hold}
alter @vhold_on[pwl] = [ 0 1 {hold_end} 1 {hold_off} 0 ]
tran {step} {stop} 0 {max_step}
.endc
.end
