* abrix input pin capacitance: {cell} at corner {corner}
* The pad starts driving PAD low (OE_N low, DM = 110, SLOW = 0, OUT low) against the pull to
* VDDIO, which confirms the configuration after the operating point. The pull then moves to VSSIO,
* so that PAD stays low whatever OE_N and the mode pins do. One input leaves its level by a
* straight ramp, holds, and comes back; the others hold their levels. The charge that its source
* delivers over each edge, less the source's standing current, is the pin's charge. In the RC
* check the pin steps instead, through a series resistor, and its 50 % time gives a second C.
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

* mode and driver inputs, each a level or the measured pin's two edges, set per job. The series
* resistors are negligible except in the RC check, where the measured pin charges through one.
voe_n    oe_n_in  0 pwl(0 0 1 0)
vout     out_in   0 pwl(0 0 1 0)
vslow    slow_in  0 pwl(0 0 1 0)
vdm2     dm2_in   0 pwl(0 0 1 0)
vdm1     dm1_in   0 pwl(0 0 1 0)
vdm0     dm0_in   0 pwl(0 0 1 0)
roe_n    oe_n_in  oe_n  1
rout     out_in   out   1
rslow    slow_in  slow  1
rdm2     dm2_in   b_dm2 1
rdm1     dm1_in   b_dm1 1
rdm0     dm0_in   b_dm0 1

* the pull: to VDDIO until the start is confirmed, then to VSSIO
rpull    pad      pull 1e12
vpull    pull     0 pwl(0 0 1 0)
{instance}

.save v(pad) v(oe_n) v(out) v(slow) v(b_dm2) v(b_dm1) v(b_dm0)
.save i(voe_n) i(vout) i(vslow) i(vdm2) i(vdm1) i(vdm0)
.control
alter @voe_n[pwl] = [ {oe_n} ]
alter @vout[pwl] = [ {out} ]
alter @vslow[pwl] = [ {slow} ]
alter @vdm2[pwl] = [ {dm2} ]
alter @vdm1[pwl] = [ {dm1} ]
alter @vdm0[pwl] = [ {dm0} ]
alter roe_n {r_oe_n}
alter rout {r_out}
alter rslow {r_slow}
alter rdm2 {r_dm2}
alter rdm1 {r_dm1}
alter rdm0 {r_dm0}
alter @vpull[pwl] = [ 0 {vpull} {switch_at} {vpull} {switch_end} 0 ]
alter rpull {r_pull}
tran {step} {stop} 0 {max_step}
.endc
.end
