* abrix three-state arc: {cell} at corner {corner}
* OE_N moves by a straight ramp whose 20 % to 80 % time is the table's input slew. OUT holds
* the level that PAD is driven to. The load index is the total PAD-net capacitance: the deck's
* capacitor is the index less the PAD's own capacitance. An enable run holds PAD at the other
* rail through a switch that opens at the OE_N edge, and has no pull resistor. A disable run has
* the kit header's pull resistor to the opposite rail and no hold.
.lib "{models}" {section}
.include "{netlist}"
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

* driver inputs, set per job
voe_n    oe_n     0 pwl(0 0 1 0)
vout     out      0 0

* pad: the load less the PAD capacitance, the pull resistor and the hold switch
cload    pad      0 1p
rpull    pad      pull 1e12
vpull    pull     0 0
shold    pad      hold hold_on 0 swhold
vhold    hold     0 0
vhold_on hold_on  0 pwl(0 0 1 0)
.model swhold sw vt=0.5 vh=0 ron=1 roff=1e15
{instance}

.save v(pad) v(oe_n)
.control
alter @voe_n[pwl] = [ 0 {oe_from} {edge_at} {oe_from} {edge_end} {oe_to} ]
alter vout dc={out}
alter cload {c_deck}
alter rpull {r_pull}
alter vpull dc={v_pull}
alter vhold dc={v_hold}
alter @vhold_on[pwl] = [ 0 {hold} {edge_at} {hold} {hold_end} 0 ]
tran {step} {stop} 0 {max_step}
.endc
.end
