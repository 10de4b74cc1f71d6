* abrix receiver states: {cell} at corner {corner}
* With the driver off, PAD comes up from VSSIO to the bias and holds (IN low), goes on to
* VDDIO, and comes back down to the bias and holds (IN high). The node voltages at the end of
* each hold are the node sets that put an AC run in that receiver state.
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
vpad     pad      0 pwl({pwl})
{instance}

.control
alter voe_n dc={oe_n}
alter vout dc={out}
tran {step} {stop} 0 {max_step}
.endc
.end
