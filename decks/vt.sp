* abrix V-t waveform: {cell} at corner {corner}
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
voe_n    oe_n     0 0
vout     out      0 pulse(0 0 0 1p 1p 1 2)

* pad
* load fixture: R_load to a terminal source, C_load to VSSIO
rload    pad      term 50
vterm    term     0 0
cload    pad      0 0
{instance}

.save v(pad) v(out)
.control
alter voe_n dc={oe_n}
alter rload {r_load}
alter cload {c_load}
alter vterm dc={v_term}
alter @vout[pulse] = [ {out_from} {out_to} {edge_at} {out_slew} {out_slew} 1 2 ]
tran {step} {stop} 0 {max_step}
.endc
.end
