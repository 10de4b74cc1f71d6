==========================================
gpiov2 IBIS model: measurement method
==========================================

1. Design
=========

The IBIS model of sky130_fd_io__top_gpiov2 is built from ngspice runs of the kit's schematic
netlist with the kit's combined device models. The netlist is copied from the kit's pad SPICE
with its whole subcircuit hierarchy. One device is replaced because the combined models cannot
bin it, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Device in the kit netlist
     - Geometry
     - Replacement
     - Reason
   * - sky130_fd_pr__esd_nfet_g5v0d10v5
     - W = 5.4 um, L = 0.6 um
     - sky130_fd_pr__nfet_g5v0d10v5
     - the ESD device's bins start at W = 17.5 um

The control pins that select no timing mode are held at normal digital operation (ENABLE_H,
ENABLE_VDDA_H, ENABLE_VSWITCH_H and HLD_H_N at VDDIO, ENABLE_VDDIO at VCCD, the others at 0), as
the ``when`` conditions of the kit's Liberty for the cell hold them. The corners are the
kit's, and each fills one IBIS column.

.. list-table::
   :header-rows: 1

   * - Corner
     - IBIS column
     - VCCD, VCCHIB (V)
     - VDDIO, VDDIO_Q, VDDA, VSWITCH (V)
     - Temperature (C)
   * - tt
     - typ
     - 1.80
     - 3.30
     - 25
   * - ss
     - min
     - 1.60
     - 3.00
     - 100
   * - ff
     - max
     - 1.95
     - 5.50
     - -40

The drive modes are read from the kit's Verilog model of the cell, whose bufif1 primitives give
each DM[2:0] value its pull-up and pull-down strengths (strong, pull or highz). Each mode with a
driver is characterised at SLOW = 0 and SLOW = 1, and written as one [Model] under a [Model
Selector] named gpiov2. The input-only mode is written once for each VTRIP_SEL setting. The
following table gives the models of the full scope; the CI sample holds DM = 110 at SLOW = 0.

.. list-table::
   :header-rows: 1

   * - DM[2:0]
     - Pull-up
     - Pull-down
     - Model_type
     - Models
   * - 000
     - off
     - off
     - none (analog mode, input buffer off)
     - none
   * - 001
     - off
     - off
     - Input
     - gpiov2_dm001_vtrip0, gpiov2_dm001_vtrip1
   * - 010
     - weak
     - strong
     - I/O
     - gpiov2_dm010_slow0, gpiov2_dm010_slow1
   * - 011
     - strong
     - weak
     - I/O
     - gpiov2_dm011_slow0, gpiov2_dm011_slow1
   * - 100
     - off
     - strong
     - I/O_open_drain
     - gpiov2_dm100_slow0, gpiov2_dm100_slow1
   * - 101
     - strong
     - off
     - I/O_open_source
     - gpiov2_dm101_slow0, gpiov2_dm101_slow1
   * - 110
     - strong
     - strong
     - I/O
     - gpiov2_dm110_slow0, gpiov2_dm110_slow1
   * - 111
     - weak
     - weak
     - I/O
     - gpiov2_dm111_slow0, gpiov2_dm111_slow1

The sweep has four stages, each of which can be run alone (``abrix sweep --stages``), for some
configurations of a scope (``--configurations``). The following table gives the files that each
stage writes beside a configuration's name under build/tables/CORNER/CELL/.

.. list-table::
   :header-rows: 1

   * - Stage
     - Measures
     - Files
   * - iv
     - the I-V sweeps (section 2)
     - NAME.iv.csv, NAME.sweeps.csv
   * - vin
     - Vinl and Vinh (section 4), once for each VTRIP_SEL
     - gpiov2_vtripN.vin.json
   * - vt
     - the V-t waveforms, [Ramp] and the step check (section 3)
     - NAME.vt.csv, NAME.waveforms.csv, NAME.steps.json
   * - ac
     - the receiver states and the impedance fit (section 7), with the synthetic networks
     - NAME.zfit.json, NAME.zfit.csv, NAME.nodes.json

A stage removes its old files before it writes, so that a failed run leaves nothing of an
earlier one, and writes beside them NAME.STAGE.source.json, which names the prepared netlist and
its SHA-256. The IBIS writer refuses any file whose stamp is missing or names another netlist
than build/netlist/CELL.sp, so that no model mixes the tables of two netlists. The ac stage
chooses its receiver states from the thresholds of the vin stage, so it runs with it.

2. I-V tables
=============

Three sweeps are run at each corner: the driver enabled with OUT low, the driver enabled with OUT
high, and the driver disabled. [Pulldown] and [GND Clamp] are sampled at PAD equal to the table
voltage, and [Pullup] and [POWER Clamp] at PAD equal to VDDIO less the table voltage. The four
tables of a corner share one list of table voltages from -5.5 V to 11.0 V, 10 mV apart within 1.5 V
of either rail of that corner and 50 mV apart elsewhere, 811 voltages at each kit corner. The dense
spans are symmetric about VDDIO / 2, so a PAD voltage within 1.5 V of a rail is sampled 10 mV apart
in every sweep. The 50 mV steps are common to all corners.

The sweep is a quasi-static ramp: the PAD source moves from one sample voltage to the next in a
10 ms linear segment, and the transient's maximum step is one segment. Only the corners where the
slope changes are written into the PWL source, because ngspice cuts its step to a tenth at every
breakpoint, so the run takes about one time point a sample. The current at each sample voltage is
read from a monotone cubic (PCHIP) through the simulated points in PAD voltage. Against the earlier
sweep, which had a breakpoint at every sample, it agreed within 0.09 % at every corner (ngspice's
reltol) at about half the CPU time. The ramp is written into the circuit rather than set by
``alter``, because libngspice cuts a command at 1023 bytes, and the sweep checks that no step was
longer than one segment and that PAD followed the ramp to within 1 uV. The displacement current
of the pad capacitance is below 1e-11 A. The sweep decks place 1 Tohm from every node to ground
(``.option rshunt``), because at ff and -40 C the staircase otherwise needs about 12 Newton
iterations a time point and runs four times as long. It adds at most 11 pA at the pad. Currents
are positive into the pad.

The tables are formed at every sample as follows, with I_low, I_high and I_off the enabled-low,
enabled-high and disabled currents.

.. list-table::
   :header-rows: 1

   * - Table
     - Value at table voltage V
   * - [Pulldown]
     - I_low(V) - I_off(V)
   * - [Pullup]
     - I_high(VDDIO - V) - I_off(VDDIO - V)
   * - [GND Clamp]
     - I_off(V) where V is below VDDIO / 2, else 0
   * - [POWER Clamp]
     - I_off(VDDIO - V) where VDDIO - V is VDDIO / 2 or more, else 0

The disabled current is split at mid-rail between the two clamp tables, so a simulator that adds
both clamps counts it once. A mode without a pull-up (open-drain) carries no [Pullup] and a mode
without a pull-down (open-source) no [Pulldown]. A simulator then forms the released state from
the clamps alone, and the placement below judges it so. The input-only models need the disabled
sweep alone.

Each table is then reduced to at most 100 rows, which are shared by the three columns and are
samples of every corner (the 50 mV steps, and the 10 mV steps where every corner is dense). A simulator forms the pad current by linear interpolation between rows, as
[Pulldown](V) + [GND Clamp](V) + [POWER Clamp](VDDIO - V) when driving low, [Pullup](VDDIO - V)
and both clamps when driving high, and both clamps alone when disabled. The rows are placed so
that this formed current is within 1 % of every sample of every sweep in every column, the error
being taken over the larger of the sampled current and 1 mA. Each table is placed first on its
own, each row being the furthest sample that a straight line from the row before still fits within
0.5 % of that table's sweep current, and the share is halved until the formed current meets the
1 % bound. Rows at -2 V and -1 V in the clamp tables and at 1.0, 2.0, 2.2, 3.0, 3.3, 3.7 and 5.5 V
in the driver tables are always kept, because the iv bench reads the tables there. The row count
of each table and the worst formed error of each column are in reports/gpiov2_iv.md. Note that
each clamp table steps to zero at VDDIO / 2 of its own corner, where the rows may be 50 mV apart,
so the disabled current at mid-rail must stay well below 10 uA. It is leakage of a few nA at the
kit corners (reports/gpiov2_iv.md gives it for each), and a larger one makes the placement fail
rather than write a table that misses.

The 50 mV samples are judged too: each coarse sample must lie within 1 % of the line through its
two neighbours, which span 100 mV. A sweep that misses this fails, and no table is written from it.

3. Waveforms, Ramp and C_comp
=============================

OUT switches with a 10 ps edge, OE_N low, and the PAD loaded by each fixture of the
following table, to VSSIO or to VDDIO. The capacitor of the second load is placed from PAD to
VSSIO, as IBIS places C_fixture.

.. list-table::
   :header-rows: 1

   * - Fixture
     - R_fixture
     - C_fixture
     - Use
   * - 50ohm_vssio, 50ohm_vddio
     - 50 ohm
     - none
     - [Ramp] and waveform tables
   * - 1k10pf_vssio, 1k10pf_vddio
     - 1 kohm
     - 10 pF
     - waveform tables

A configuration gets the edges that its drivers make. A fixture to VSSIO needs a pull-up to move
PAD away from it and a fixture to VDDIO needs a pull-down, and both OUT edges are run into every
fixture that a driver can move. An open-drain mode (DM = 100) therefore has its four edges into
the loads to VDDIO, one of them the release edge on which the load pulls PAD up, and an
open-source mode (DM = 101) the four into the loads to VSSIO. Every other output mode has eight.
An edge that a mode does not make is never simulated.

Each edge is first run as a pilot with a 400 ps maximum step for 80 ns (800 ps and 160 ns at
SLOW = 1), and the pilot is run again at twice, four and eight times its length until PAD ends
within 1 % of the swing of its level. The levels are the operating points before the two edges
into the same fixture. The final run has a maximum step of 1/100 of the transition, the
transition being the pilot's 20 % to 80 % time divided by 0.6, and never more than 25 ps. It
stops at the pilot's 50 % point plus three transitions, or at 1.1 times the time the pilot took
to come within 0.5 % of the swing, whichever is later. A final run that finds no crossing or
ends more than 1 % of the swing from its level is run again at twice, four and eight times its
stop time before it fails. A final run whose longest step is more than 1.5 times the step of its
own edge, because the coarse pilot overstated the transition, is run once more with the step
that its own edge gives. OUT switches 1 ns after the start. A few final runs of DM = 011 stop
with "timestep too small" on nets of the analog mux logic just after the edge, while their
pilots pass, and such a run is tried once more at 0.7 of its maximum step.

The 25 ps ceiling is set by the predriver and not by PAD. The bias pulse of the predriver (the
slow part below) lasts a few nanoseconds after the OUT edge whatever the PAD transition, and a
coarser step misplaces its end. That moves the level of the slow tail, on which the 80 % point
of some edges lies, by more than the step check allows. The following table gives the [Ramp]
edges whose 80 % point lies in that tail at the maximum steps of the step ladder study
(``python -m abrix.review``, study step_ladder, in reports/review_runs.md), each as its dt and
its largest move of dt or the 20, 50 and 80 % times from the run at 6.25 ps, over
max(5 %, 2 ps).

.. list-table::
   :header-rows: 1

   * - Corner and edge
     - dt at 200, 100, 50, 25, 12.5, 6.25 ps (ps)
     - Move at 200, 100, 50, 25, 12.5 ps
   * - tt, 50 ohm to VSSIO, rising
     - 1640.1, 1922.9, 1898.5, 1910.7, 1916.0, 1917.2
     - 2.891, 0.179, 0.195, 0.068, 0.013
   * - ss, 50 ohm to VDDIO, falling
     - 12477.8, 12316.5, 11436.9, 11389.8, 11371.1, 11366.5
     - 1.956, 1.672, 0.124, 0.041, 0.008
   * - ff, 50 ohm to VSSIO, rising
     - 8572.2, 8619.6, 8638.3, 8641.1, 8642.6, 8643.3
     - 0.623, 0.241, 0.152, 0.051, 0.005

At 25 ps every edge of the study moves by at most 0.105 of the bound, but for the two fastest,
the ff edges into 50 ohm (dt near 110 ps) at 0.226, whose own step of 1/100 of the transition is
about 2 ps. The convergence is not monotonic: the ff fall into 50 ohm to VDDIO moves
more at 50 ps than at 100 ps, so a coarse pair that agrees proves little on its own.

Every final run is then run again at half its maximum step, with its stop time unchanged. Where
its dt or its time from the OUT edge to 20 %, 50 % or 80 % moves by more than 2 %, the finer run
becomes the final run and is itself checked against a run at half its step, at most twice. A
configuration whose edge at any corner still moves by more than 2 % after that, or has no record
of the check, is left out of the IBIS file, which names it and its figures in [Notes], and it
stands in signoff/pending. In the CI sample's run ('abrix run' at commit c31aa43) every final
run passed at its first check, and the largest move was 0.45 % (dt of the ff fall into 50 ohm to
VDDIO).

[Ramp] dV is 60 % of the swing between the two levels and dt is the 20 % to 80 % time of the final
run. The rising ramp is measured into 50 ohm to VSSIO and the falling ramp into 50 ohm to VDDIO.
An open-drain mode's two ramps are both measured into 50 ohm to VDDIO and an open-source mode's
into 50 ohm to VSSIO, because the load sets the release edge.

Each [Rising Waveform] and [Falling Waveform] table starts at the OUT edge and holds one time
axis for the three columns. A column that settles before the others holds its last value. The
times are placed by furthest reach, so that the line between two of them stays within 0.2 % of
each column's swing, and that share is doubled until the table holds at most 1000 points. Before
the file is written, the first and last value of every waveform column are compared with the DC
level that the written I-V tables give with that fixture (the load line of R_fixture to V_fixture
on the formed pad current), and an error above 2 % of the swing, the bound at which IBIS parsers
warn, stops the writer.

Some edges settle slowly, and the cause is in the predriver of the strong output stage. The gate
of the strong pull-up (net PU_H_N[3], xdut.xopath_q0.pu_h_n<3>, which drives units of
sky130_fd_io__gpio_pudrvr_unit_2_5) is pulled low by fast legs of the predriver, which are enabled
by its NBIAS pulse at the start of the edge, and by the long-channel pair Xmnin_slow_q0 and
Xmnen_slow1_q0 (nfet_g5v0d10v5, W = 0.42 um, L = 4 um) in
xdut.xopath_q0.xopath_q0.xpredrvr_q0.xpu_strong_q0.xnd2b_q0, which alone remains once the pulse
has ended. PU_H_N[3] is still at 3.05 V 4 ns after the edge, and PAD approaches its final level
with a time constant of about 8 ns at ff (from 2.794 V at 10 ns to 3.609 V at 48 ns, against
3.618 V at 98 ns, in the table below). The gate of the strong pull-down (PD_H[3],
xdut.xopath_q0.pd_h<3>) behaves in the same way with the PBIAS pulse and the slow PMOS paths of
xpd_strong_q0.xnr2_q0. The following table gives one run of each edge with the gate net saved
(``python -m abrix.review``, study slow_settling, in reports/review_runs.md, made when the OUT
edge was at 1 ns).

.. list-table::
   :header-rows: 1

   * - Corner and edge
     - Net
     - PAD at 5, 10, 48, 98 ns (V)
     - Net at 5, 10, 48, 98 ns (V)
   * - ff, 50 ohm to VSSIO, rising
     - PU_H_N[3]
     - 2.168, 2.794, 3.609, 3.618
     - 3.046, 2.045, 0.048, 0.000
   * - ff, 50 ohm to VDDIO, falling
     - PD_H[3]
     - 2.528, 1.513, 0.746, 0.728
     - 1.959, 2.797, 5.187, 5.489
   * - ss, 50 ohm to VDDIO, falling
     - PD_H[3]
     - 2.505, 1.860, 1.134, 1.008
     - 0.342, 1.756, 2.639, 2.867

The 80 % point of the ff rise falls inside this slow part, so the [Ramp] dt_r at the max corner is
set by the slow pair and not by the output transistors. ENABLE_VSWITCH_H does not bear on it (a
run with it at 0 V and at VDDIO moved PAD by less than 1 mV, reports/review_runs.md).

C_comp is the capacitance of Z_comm of two disabled pads at 50 MHz (SLOW = 0) or 10 MHz
(SLOW = 1), with both PADs biased at VDDIO / 2, as section 7 gives it. It is the mean of the
receiver's two states at that bias (section 7).

4. Input thresholds
===================

Vinl and Vinh are measured on the pad's own input path with the input-only mode (DM = 001), the
driver off and IB_MODE_SEL at 0. Vinh and Vinl are the PAD voltages at which IN crosses
VCCHIB / 2 while PAD rises from 0 V to VDDIO and falls back, each way at the slope of a 20 us
ramp. A coarse run (2 us each way) finds each threshold first, and the final run crosses it at
the slow slope within 0.25 V of it and moves fast elsewhere. They are
switching points of the simulated buffer, not levels that it guarantees. Every output model
carries the thresholds at VTRIP_SEL = 0, which the bias holds, and the two Input models those of
their own VTRIP_SEL. The typ value is the [Model]'s Vinl and Vinh, and all three columns are in its
[Model Spec].

5. Checks
=========

Each figure that signoff does not simulate again is compared at the tt corner with a hand
calculation or a second run by ``abrix compare``, which writes reports/gpiov2_checks.md.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Bound (%)
   * - [Ramp] dV_r, dV_f
     - the load line of the written I-V tables into 50 ohm
     - 2
   * - [Ramp] dt_r, dt_f, and the time to 50 % of the same edges' waveform tables
     - the step check's run at half the maximum step of the final run kept (section 3)
     - 2
   * - [Ramp] dt_r, dt_f, and the times from the OUT edge to 20 %, 50 % and 80 % of every
       50 ohm waveform table, in each column
     - the ramp bench of signoff at every corner: each 50 ohm edge run again on signoff's
       netlist at maximum steps of 20, 10 and 5 ps in turn, until the finer of two runs moves
       no figure by more than a fifth of the bound; the levels are the operating points before
       the two edges into the fixture
     - 5, or 2 ps where larger
   * - C_comp of each receiver state, and their mean
     - a second run in each state: current over dV/dt of a slow ramp through mid-rail, reached
       from that state's own rail, with IN and IN_H confirmed at the measuring time
     - 3
   * - The pseudo-differential figures (section 7)
     - by hand from the written elements of one state at tt and 50 MHz, against second runs of
       the pair in that state: 2 / Y_se, 1 / (2 Y_se), Z_series across 2 Z_comm, Z_comm / 2 and
       both errors, so that a factor of 2 in an impedance shows
     - 1
   * - C_comp and the common-mode R (Z_comm)
     - the pair bench of signoff at every corner: the pair simulated again on signoff's netlist,
       its Z_comm C against the C_comp read from the written IBIS and its R against a run of the
       single pad
     - 1
   * - [R Series] of the pair file
     - the 100 ohm termination, by hand, in ``abrix compare``; and the pair bench's Z_series
     - 1
   * - The fit itself (signs, elements, sign rule)
     - the zfit bench of signoff: the synthetic networks of the reference, each simulated whole
       through the same deck and fitting code
     - 1
   * - [Pulldown], [Pullup]
     - the iv bench of signoff: direct DC points at three rows a table; and the ivref bench,
       which simulates nothing: the recorded pulldown of the cleanly prepared netlist
     - 2
   * - [GND Clamp], [POWER Clamp]
     - the iv bench of signoff: direct DC points of the disabled pad at the rows at -1, -2 and
       -5.5 V
     - 2
   * - The current formed from all four tables
     - the between bench of signoff: direct runs at one PAD voltage inside every interval of the
       written tables, driving low, driving high and disabled (section 6)
     - 2
   * - First and last values of every waveform table
     - the DC level of its fixture on the written I-V tables, before the file is written
     - 2 (of the swing)

6. Judging between rows
=======================

The between bench of signoff judges the written tables where a simulator uses them, between their
rows, in every output model of the scope, and prints the worst.
It takes one voltage inside every interval of every written table, the middle of the interval
moved by 3 mV so that it is neither a row nor a sample, and turns it into a PAD voltage (VDDIO
less the table voltage for [Pullup] and [POWER Clamp]). At least ten points must lie more than
1.5 V from both rails. Where the intervals give fewer, ten more are spread evenly along the parts
of the intervals that lie away from the rails, each 3 mV past a 10 mV step. PAD voltages at which some table is not defined (above
VDDIO + 5.5 V, or below VDDIO - 11 V) are left out, because a simulator extrapolates there.

The pad is then stepped down through these voltages in ngspice -b on signoff's netlist, in the
reverse order of the characterisation sweep, with the driver enabled and OUT low, enabled and OUT
high, and disabled. The three states are three ngspice runs side by side. The on-row points are
the iv bench's, which is a separate bench so that a planted fault judged on rows does not wait for
the direct runs between them. An open-drain model driving high and an open-source model driving
low are judged as a simulator forms them, from the clamps alone. The figure between_rows_err_pct is the worst error of the formed current against
these direct currents, over the larger of the direct current and 1 mA, and must not exceed 2 %.

7. Impedance by the true-differential method
============================================

The method is that of "True Differential IBIS model for SerDes Analog Buffer", section "Flow used
to create differential IBIS model". decks/ac_pair.sp drives pad P with V_AC (1 V of AC) and holds
pad N with V_DC, both at the same DC bias. The currents are taken as flowing into the pads.
I_Diff is the current that leaves pad N into V_DC, which is ngspice's i(V_DC), and I_Comm is the
current into pad P less I_Diff, which is -i(V_AC) - i(V_DC), because ngspice gives a source's
current as flowing into its positive node. Each is turned into an effective parallel pair at the
operating frequency: R = V_AC / Re(I) and X = V_AC / Im(I).

- The series element takes L = -X / w when Im(I_Diff) is negative and C = 1 / (w X) when it is
  positive. Where |Im(I_Diff)| is below 1e-4 of |Re(I_Diff)| it is a resistor alone, and where
  |I_Diff| is below 1e-9 of the current into pad P there is no series element.
- Z_comm is always an effective parallel RC. A negative R, in either element, is refused as a
  current of the wrong sense.
- The operating frequency is 5 GHz for the synthetic networks, 50 MHz at SLOW = 0 and 10 MHz at
  SLOW = 1. The deck sweeps twenty points a decade from a tenth to ten times it, and the fit is
  taken at the swept point that is the operating frequency (within 1e-6 of it), so that the
  plots of R and L or C over the sweep mark the written point.

The gpiov2 pair is two pads of the same configuration with OE_N = 1 (hi-Z), each with its own
nodes for its open ports, across a 100 ohm termination, at PAD = VDDIO / 2. Z_comm of the pair
gives C_comp and the common-mode R of the disabled pad. The sweep runs the pair alone; the pair
bench runs the single pad beside it at every corner.

The disabled pad is bistable at VDDIO / 2. Its receiver has hysteresis, and with VTRIP_SEL = 0
Vinl and Vinh lie on either side of VDDIO / 2 at every corner, so the DC solution holds IN low or
IN high, and which one depends on the solver's path. The two states differ in admittance. At tt
and 50 MHz the pad reads 0.5685 pF with IN low and 0.6058 pF with IN high, and at ff, where
VDDIO / 2 lies 40 mV under Vinh, 0.811 pF and 0.612 pF (sample run, reports/gpiov2_iv.md). Z_comm
is therefore measured in each state that the corner's Vinl and Vinh leave at the bias, and each
state is set on purpose:

- A transient of the single pad (decks/receiver.sp), driver off, brings PAD from VSSIO up to the
  bias and holds it there, goes on to VDDIO, and comes back down to the bias and holds it. The
  voltage of every node of the pad at the end of each hold is the state's node set. Node sets on
  the receiver's nodes alone do not serve at ff, because there ngspice needs gmin stepping to
  reach any operating point of the pad, and gmin stepping ends with IN high wherever it starts.
- Each AC run carries the node sets of its state on every pad, and keeps the operating point
  that its ``ac`` solved (``option keepopinfo``). IN and IN_H of every pad, read from that
  operating point, must lie within a tenth of their supply of the state's rail, or the run is
  failed and gives no value. ngspice solves the operating point afresh at the start of every
  ``ac``, so no earlier run or DC path carries over.
- Where VDDIO / 2 lies outside the band (VTRIP_SEL = 1 at every corner), one state exists. It is
  measured once and stands for both, and the report says so. The states are chosen from the
  coarse thresholds and held to the final Vinl and Vinh before the fit is written.

The IBIS C_comp is the C of Z_comm fitted to the mean of the two states' currents, which is the
mean of their C, and the report prints both states' R and C and their spread at every corner.
The AC deck uses the KLU solver, with which the node sets cost no more than a plain operating
point (Sparse 1.3 took over twice as long for the same pair).

The pad pair is written as build/ibis/gpiov2_pair.ibs: pins 1 and 2 (PADP and PADN) use the
[Model Selector] of the single file with the same models, and a [Series Pin Mapping] from pin 1
to pin 2 names a [Model] of Model_type Series with [R Series] at the three corners. Where the fit
gives L or C as well, a second Series model between the same pins carries [L Series] or
[C Series], as the reference's Rx example writes Rpath and Lpath. The Series models are those of
the first configuration of the scope. A pair whose series element is of another kind at some
corner cannot be written, and the writer stops.

The synthetic networks of the architecture's section 6.3 are simulated whole: the series element
between the pads and the common-mode element from each pad to ground. An inductor between the
two sources closes a loop of voltage sources at the operating point, which ngspice cannot solve,
so 1 uohm is placed in series with it. At 5 GHz that moves the fitted R by 2.3e-9 of its value.

The pair bench runs at every corner on signoff's header and netlist, for every model of the
scope, in each receiver state that the written Vinl and Vinh leave at the bias, with the node
sets of the sweep and each run's state confirmed as above:

- the method's run, whose Z_series gives z_series_err_pct against 100 ohm (as a complex
  impedance, so that a reactive part would count);
- a run with pad P at +1/2 V and pad N at -1/2 V of AC, which gives the differential impedance
  directly;
- a run with both pads at 1 V of AC in phase, which gives the common-mode impedance directly;
- a run of one pad alone.

z_comm_err_pct is the worst of the mean of the states' Z_comm C against the C_comp read from the
written IBIS, and of each state's C and R against the single pad's in the same state. With the
mean written, one state alone would be 3 % from it at tt.

The pseudo-differential model is what a single-ended flow makes of the same pair: each pad
extracted alone, with its partner present and held at its DC bias, so that each single-ended
model carries Y_se = 1 / Z_series + 1 / Z_comm to ground and nothing lies between the pads.
pseudo_diff_err_pct is the error of its differential impedance 2 / Y_se against the direct
differential run, and pseudo_comm_err_pct that of its common-mode impedance 1 / (2 Y_se)
against the direct common-mode run, worst of the states. Both are recorded with no bound. With
the 100 ohm termination far stiffer than Z_comm, both are close to 100 %: by hand,
|Y_series| / |Y_series + Y_comm|. The true-differential model (Z_series across 2 Z_comm) is
compared with the differential run and printed to the bench's log.
