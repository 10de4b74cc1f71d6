* abrix AC admittance of the single pad: {cell} at corner {corner}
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
vout     out      0 0

* pad
* pad: DC bias with a small AC source, current taken into the pad
vpad     pad      0 dc 0 ac 1
{instance}

.save i(vpad)
.control
alter voe_n dc={oe_n}
alter vout dc={out}
alter vpad dc={v_bias}
ac lin 1 {frequency} {frequency}
.endc
.end
