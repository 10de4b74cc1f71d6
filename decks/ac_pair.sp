* abrix AC pair, true-differential method: {title}
* V_AC drives pad P and V_DC holds pad N, both at the DC bias. Taken into the pads,
* I_Diff = i(vdc) is the current that leaves pad N into V_DC, and
* I_Comm = -i(vac) - i(vdc) is the current into pad P less I_Diff
* (ngspice's current of a source flows into its positive node).
{network}

* klu: with node sets, sparse 1.3 takes over twice as long for the same operating point;
* keepopinfo: the operating point of the ac is kept as a plot, from which the receiver's
* state is read
.option klu keepopinfo

* sources: the method's excitation is ac 1 on pad P and ac 0 on pad N; the
* control section sets each job's own magnitudes and phase of pad N
vac      padp     0 dc {v_bias} ac 1
vdc      padn     0 dc {v_bias} ac 0

.save i(vac) i(vdc) {probes}
.control
alter @vac[acmag] = {ac_p}
alter @vdc[acmag] = {ac_n}
alter @vdc[acphase] = {phase_n}
ac dec {per_decade} {start} {stop}
.endc
.end
