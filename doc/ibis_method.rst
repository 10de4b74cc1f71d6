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

2. I-V tables
=============

Three sweeps are run at each corner: the driver enabled with OUT low, the driver enabled with OUT
high, and the driver disabled. [Pulldown] and [GND Clamp] are sampled at PAD equal to the table
voltage, and [Pullup] and [POWER Clamp] at PAD equal to VDDIO less the table voltage. The four
tables of a corner share one list of table voltages from -5.5 V to 11.0 V, 10 mV apart within 1.5 V
of either rail of that corner and 50 mV apart elsewhere, 811 voltages at each kit corner. The dense
spans are symmetric about VDDIO / 2, so a PAD voltage within 1.5 V of a rail is sampled 10 mV apart
in every sweep. The 50 mV steps are common to all corners.

The sweep is a quasi-static staircase: the PAD source reaches each voltage at the end of a 10 ms
linear segment, which is a breakpoint of the transient. The staircase is written into the circuit
rather than set by ``alter``, because libngspice cuts a command at 1023 bytes, and the sweep checks
that PAD reached every voltage of the staircase to within 1 uV. The displacement current of the
pad capacitance is below 1e-10 A. The sweep decks place 1 Tohm from every node to ground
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
both clamps counts it once.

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

3. Ramp and C_comp
==================

OUT switches with a 10 ps edge, OE_N low, and the PAD loaded by 50 ohm to VSSIO or to VDDIO.
Each edge is first run coarsely (200 ps maximum step, 80 ns) to find its delay and transition,
then run again with a stop time of the 50 % point plus three transitions and a maximum step of
1/100 of the transition. The transition is taken as the 20 % to 80 % time divided by 0.6. A run whose edge shows no crossing is run once more at twice the stop
time, and then fails. [Ramp] dV is 60 % of the swing between the settled levels before and after
the edge, which are the operating points of the same fixture, and dt is the 20 % to 80 % time.
The rising ramp is measured into 50 ohm to VSSIO and the falling ramp into 50 ohm to VDDIO.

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
(``python -m abrix.review``, study slow_settling, in reports/review_runs.md), the OUT edge being
at 1 ns.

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

C_comp is the capacitance of the disabled pad's admittance at 50 MHz (SLOW = 0), with the PAD
biased at VDDIO / 2 and the current taken into the pad.

4. Checks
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
   * - [Ramp] dt_r, dt_f
     - a second run at half the maximum step
     - 2
   * - C_comp
     - a second run: current over dV/dt of a slow ramp through mid-rail
     - 3
   * - [Pulldown], [Pullup]
     - the iv bench of signoff: direct DC points at three rows a table, and the recorded
       pulldown of the cleanly prepared netlist
     - 2
   * - [GND Clamp], [POWER Clamp]
     - the iv bench of signoff: direct DC points of the disabled pad at the rows at -1, -2 and
       -5.5 V
     - 2
   * - The current formed from all four tables
     - the iv bench of signoff: direct runs at one PAD voltage inside every interval of the
       written tables, driving low, driving high and disabled (section 5)
     - 2

5. Judging between rows
=======================

The iv bench of signoff judges the written tables where a simulator uses them, between their rows.
It takes one voltage inside every interval of every written table, the middle of the interval
moved by 3 mV so that it is neither a row nor a sample, and turns it into a PAD voltage (VDDIO
less the table voltage for [Pullup] and [POWER Clamp]). At least ten points must lie more than
1.5 V from both rails. Where the intervals give fewer, ten more are spread evenly along the parts
of the intervals that lie away from the rails, each 3 mV past a 10 mV step. PAD voltages at which some table is not defined (above
VDDIO + 5.5 V, or below VDDIO - 11 V) are left out, because a simulator extrapolates there.

The pad is then stepped down through these voltages in ngspice -b on signoff's netlist, in the
reverse order of the characterisation sweep, with the driver enabled and OUT low, enabled and OUT
high, and disabled. The three states are three ngspice runs side by side with the run of the
on-row points. The figure between_rows_err_pct is the worst error of the formed current against
these direct currents, over the larger of the direct current and 1 mA, and must not exceed 2 %.
