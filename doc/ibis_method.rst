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
ENABLE_VDDA_H and HLD_H_N at VDDIO, ENABLE_VDDIO at VCCD, the others at 0). The corners are the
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

Every table shares one list of 85 table voltages from -5.5 V to 11.0 V, with 0.1 V rows within
1 V of 0 V and of each corner's VDDIO. Three sweeps are run at each corner: the driver enabled
with OUT low, the driver enabled with OUT high, and the driver disabled. [Pulldown] and [GND
Clamp] rows are simulated at PAD equal to the table voltage, and [Pullup] and [POWER Clamp] rows
at PAD equal to VDDIO less the table voltage, so every row of every column is a simulated point.

The sweep is a quasi-static staircase: the PAD source reaches each voltage at the end of a 10 ms
linear segment, which is a breakpoint of the transient. The staircase is written into the circuit
rather than set by ``alter``, because libngspice cuts a command at 1023 bytes, and the sweep
checks that PAD reached every voltage of the staircase to within 1 uV. The displacement current of the pad
capacitance is below 1e-10 A, and the iv bench checks the written tables against separate DC
operating points. The sweep decks place 1 Tohm from every node to ground (``.option rshunt``),
because at ff and -40 C the staircase otherwise needs about 12 Newton iterations a time point
and runs four times as long. It adds at most 11 pA at the pad. Currents are positive into the
pad.

The tables are formed as follows, with I_low, I_high and I_off the enabled-low, enabled-high and
disabled currents.

.. list-table::
   :header-rows: 1

   * - Table
     - Row at table voltage V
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

3. Ramp and C_comp
==================

OUT switches with a 10 ps edge, OE_N low, and the PAD loaded by 50 ohm to VSSIO or to VDDIO.
Each edge is first run coarsely (200 ps maximum step, 80 ns) to find its delay and transition,
then run again with a stop time of the 50 % point plus three transitions and a maximum step of
1/100 of the transition. The transition is taken as the 20 % to 80 % time divided by 0.6. A run whose edge shows no crossing is run once more at twice the stop
time, and then fails. [Ramp] dV is 60 % of the swing between the settled levels before and after
the edge, which are the operating points of the same fixture, and dt is the 20 % to 80 % time.
The rising ramp is measured into 50 ohm to VSSIO and the falling ramp into 50 ohm to VDDIO.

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
     - the iv bench of signoff: direct DC points at three voltages a table, and the recorded
       pulldown of the cleanly prepared netlist
     - 2
   * - [GND Clamp], [POWER Clamp]
     - the iv bench of signoff: direct DC points of the disabled pad at table voltages of
       -1, -2 and -5.5 V
     - 2
