* abrix float check: {cell} at corner {corner}
* The pad starts driving low (OE_N low, DM = 110, OUT low) against the pull to VDDIO, so that its
* level shifters take their state through a transition and not from the operating point. At
* switch_at the inputs step to one input vector, and PAD is pulled through r_pull to VDDIO for one
* window, then to VSSIO for another. Where the library's three_state calls the vector z, PAD must
* follow the pull to each rail, and elsewhere it must hold the level of the library's function.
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

* control pins that select no mode
{controls}

* mode and driver inputs, the driven start and then the vector, set per job
voe_n    oe_n     0 pwl(0 0 1 0)
vout     out      0 pwl(0 0 1 0)
vslow    slow     0 0
vdm2     b_dm2    0 pwl(0 0 1 0)
vdm1     b_dm1    0 pwl(0 0 1 0)
vdm0     b_dm0    0 pwl(0 0 1 0)

* the pull: to VDDIO while the pad drives low and for the first window, then to VSSIO
rpull    pad      pull 1e12
vpull    pull     0 pwl(0 0 1 0)
{instance}

.save v(pad)
.control
alter @voe_n[pwl] = [ 0 0 {switch_at} 0 {switch_end} {oe_n} ]
alter @vout[pwl] = [ 0 0 {switch_at} 0 {switch_end} {out} ]
alter vslow dc={slow}
alter @vdm2[pwl] = [ 0 {start_dm2} {switch_at} {start_dm2} {switch_end} {dm2} ]
alter @vdm1[pwl] = [ 0 {start_dm1} {switch_at} {start_dm1} {switch_end} {dm1} ]
alter @vdm0[pwl] = [ 0 {start_dm0} {switch_at} {start_dm0} {switch_end} {dm0} ]
alter @vpull[pwl] = [ 0 {vpull} {up_end} {vpull} {down_at} 0 ]
alter rpull {r_pull}
tran {step} {stop} 0 {max_step}
.endc
.end
