* abrix I-V sweep: {cell} at corner {corner}
* PAD ramps slowly through the table voltages, one segment a sample, so every time point
* is a quasi-static operating point and C dV/dt stays below 5e-12 A per pF.
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
* 1 Tohm from every node to ground: at ff and -40 C the slow sweep otherwise takes about 12
* Newton iterations a time point; it adds at most 11 pA at the pad.
.option rshunt=1e12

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

* pad: the ramp of each job is set in the control section, so that the three sweeps of a
* configuration and corner share one loaded circuit
vpad     pad      0 pwl(0 0 1 0)
{instance}

.save i(vpad) v(pad)
.control
alter voe_n dc={oe_n}
alter vout dc={out}
alter @vpad[pwl] = [ {pwl} ]
tran {step} {stop} 0 {max_step}
.endc
.end
