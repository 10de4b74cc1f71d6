=====================================
gpiov2 Liberty: three-state arcs
=====================================

1. Library
==========

One library is written for each corner, build/lib/CORNER/sky130_fd_io__top_gpiov2_CORNER.lib,
named ``abrix_sky130_fd_io__top_gpiov2_CORNER``. Its header is read by code from the kit's Liberty
for the same cell and corner (abrix/liberty.py, ``read_header``): units, thresholds, slew derate,
voltage_map, operating conditions, the pull resistances and the z-state threshold. The cell holds
pg_pin groups for every supply, the inputs OE_N, OUT, SLOW and the bus DM, each with its related
power and ground pins and its capacitance (section 7), and PAD.

The following table gives the attributes of PAD.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Attribute
     - Value
   * - direction
     - inout
   * - function
     - OUT
   * - three_state
     - OE_N, or a drive mode with no driver (DM = 000, 001), or DM = 100 with OUT high, or
       DM = 101 with OUT low, made from the kit's drive modes
   * - rise_capacitance
     - C of Z_comm in the receiver state IN low, the largest of the configurations held
   * - fall_capacitance
     - C of Z_comm in the receiver state IN high, the largest of the configurations held
   * - capacitance
     - the mean of the two, the IBIS C_comp
   * - timing
     - one three_state_enable and one three_state_disable group per configuration, with
       ``related_pin : "OE_N"``, ``when`` over DM and SLOW, and the single-edge types for the
       open-drain and open-source modes

The CI sample's library holds DM = 110 at SLOW = 0 alone and says so in its notes. The full scope
holds every output configuration. Where any configuration has no arc tables at a corner, the
library of that corner holds the header alone and names the reason, because a library without its
slowest mode or its disable arcs would make STA optimistic.

2. Measurement
==============

The deck is decks/tristate.sp. OE_N moves by a straight ramp whose slew thresholds span the
table's input slew times the derate. OUT holds the level that PAD is driven to.

The load index is the total PAD-net capacitance, as OpenSTA counts it (set_load plus the PAD pin
capacitance). The deck's capacitor is the index less the PAD capacitance of the receiver state
from which PAD moves.

An enable arc (OE_N falling) starts with PAD held at the other rail through a switch that opens at
the OE_N edge, and has no pull resistor. The delay runs from OE_N at the input threshold to PAD at
the output threshold, and the transition between the slew thresholds.

A disable arc (OE_N rising) has the kit header's pull resistor to the opposite rail: 1 kohm to
VDDIO for 0 to Z (cell_rise), 1 kohm to VSSIO for 1 to Z (cell_fall). Each point takes two runs.
The delay run measures from OE_N at the input threshold to the departure of PAD from its driven
level by the z-state threshold (0.1 % of VDDIO): the last crossing of that level before the end of
the run, by which PAD must be two thresholds away, so that a glitch that comes back is not counted.
The transition run gives the time between the slew thresholds of the move towards the pull's rail,
which the pull resistor and the total load set.

An enable run stops 6 ns plus 0.16 ns a pF after the OE_N ramp, at a maximum step of 1 % of that
time within 20 ps and 200 ps. A disable delay run stops 3 ns after the ramp at a step of 40 ps,
because PAD moves by only 3.3 mV at tt and a coarse step moved the delay by up to 7 %. A disable
transition run stops 4 ns plus 1.8 RC after the ramp, at 4 % of RC within 20 ps and 4 ns. A run
that stops before PAD reaches the last level it needs is run again at twice, four and eight times
the stop time.

3. Checks before and within the grid
====================================

Before any grid is run, both disable edges of the first output configuration are run at the kit's
load nearest 90 pF and at its last load, at the kit's fastest slew. The delay must lie within a
factor of 2 of the kit's disable table at the nearer load, and its rise to the last load within 0.5
of the kit's rise. A corner that misses runs no grid.

Two points of each arc, the fastest slew into the least load and the slowest slew into the middle
load, are run again at half the step. A move
of more than 2 % in delay or transition fails the configuration at that corner.

4. Grids
========

The following table gives the grids.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Scope
     - Input slews (ns)
     - Total loads (pF)
   * - sample
     - 0.01, 0.5, 1.5
     - 2, 5, 12, 30, 60, 100
   * - full
     - 0.01, 0.1, 0.3, 0.6, 1.0, 1.5
     - 2, 5, 12, 30, 60, 100, 220, 500

The sample's columns sit closely at small loads, where the intrinsic delay and the PAD capacitance
weigh most, and wider where delay and transition are near linear in load.

5. Verification
===============

signoff's liberty check reads each library with OpenSTA and Yosys and compares pins, conditions and
senses. Its arcs check simulates the enable tables. It places the whole index outside the pad, so
its PAD items stand in signoff/pending with a 'tool:' reason. The following project benches print
a spec row at every corner, each the worst error over max(5 %, 2 ps) against direct runs of
signoff's netlist.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - Points
   * - enable
     - the fastest and the middle slew at every load column, and one point between grid points
       in both axes
   * - disable
     - the middle of the first slew interval with the middle of a middle load interval, and the
       middle of the last interval in both axes

tests/test_sta.py reads every written library with OpenSTA with no warning, checks the total
PAD-net capacitance and an interpolated enable delay against OpenSTA, and maps a small design with
a bidirectional port (core logic on sky130_fd_sc_hd, the pad from the written library) with Yosys.

signoff's logic check drives every input vector and, where the library says z, pulls PAD to each
rail in turn. Its pull conductance times its vector time is 0.352 pF at every corner and at any
``step_ns``, and each pull lasts about 0.7 of the vector time. PAD can then come within 10 % of
the rail only if its own capacitance is below about 0.11 pF, and the pad's is 0.57 to 0.81 pF, so
every z step fails. The item stands in signoff/pending with a 'tool:' reason, and the float bench
stands in for it.

The float bench (abrix/zstate.py, decks/float.sp) runs each input vector that the written
three_state calls z, at the SLOW levels of the scope. The pad first drives PAD low with OE_N low
and DM = 110, which sets its level shifters through a transition, and the start is confirmed
before the vector is judged. The inputs then step to the vector, and PAD is pulled through 50 kohm
to VDDIO and then to VSSIO. This pull is weaker than signoff's at every corner, so a leak is seen
at least as well. Each window lasts 4 RC of the pull and the larger written PAD capacitance. The
figure ``worst_pct`` is PAD's largest distance from the pull's rail at the end of a window, in %
of the VDDIO swing, with the logic check's band of 10 % as its bound (spec row ``float``).

The bench also prints, for each window, the capacitance that a pure RC would need to end where
PAD does. It is a second, large-signal estimate of PAD's own capacitance beside the Z_comm fit.

6. Whole paths and SDF
======================

The design in sta/ (pad_path.v, pad_path.sdc and pad_path.tcl) is a sky130_fd_sc_hd__dfxtp_1
whose Q drives OE_N of the pad through a sky130_fd_sc_hd__buf_2. DM and SLOW are held by case
analysis to one written configuration, and OUT is tied to the level that PAD is driven to. The
clock has a transition of 0.1 ns, which the ngspice deck reads from pad_path.sdc. OpenSTA reads the
written library and the kit's sky130_fd_sc_hd Liberty of the same process, temperature and VCCD.
The script stops with an error when no OE_N to PAD group of the library has the configuration's
``when``, because OpenSTA would otherwise disable every such arc by constant without a message.
OpenSTA also times the disable arcs, which report_edges lists as ``^ -> 0Z`` and ``^ -> 1Z``, so
a path from the clock through OE_N rising ends at PAD with the disable delay. The script prints the arrival at PAD and at the pad's OE_N, and the OE_N slew, of all four edges at
each board capacitance.

The following table gives the board capacitances. Each is set with set_load on PAD, and OpenSTA
adds PAD's pin capacitance, as the load index of section 1 requires. The ngspice deck places the
board capacitance alone, because the pad netlist holds PAD's own.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Board capacitance (pF)
     - Total PAD-net load (pF)
     - Place in the sample grid
   * - 8
     - 8.57 to 8.61
     - second load interval
   * - 80
     - 80.57 to 80.61
     - last load interval
   * - 150
     - 150.57 to 150.61
     - past the last load, extrapolated

The paths bench (``abrix bench paths``, abrix/paths.py, decks/path.sp) simulates the same path
in ngspice with the two standard cells on VCCD and signoff's pad netlist. The cells are extracted
by ``abrix netlist`` with Magic from the kit's layout, with diffusion areas and parasitic
capacitance, because the kit's SPICE of sky130_fd_sc_hd holds neither while its Liberty was
characterised with both. The
first clock edge loads the flip-flop with the level that OE_N starts from, and the measured edge
loads the other. Q and OE_N must lie within 10 % of VCCD of the starting level before the measured
edge and of the other level at the end of the run. The arrival is taken from the clock at 50 % of
VCCD to PAD at the library's output threshold for an enable edge, and to the departure from the
driven level (section 2) for a disable edge. An enable run holds PAD at the other rail until the
measured edge. A disable run has the kit header's pull resistor, and PAD is held at OUT's rail
until the first edge has enabled the driver. It is then given 5 ns plus 0.3 ns a pF to settle,
and the run fails if PAD moved more than 10 % of the z-state threshold in the 2 ns before the
measured edge. The figure ``path_worst_err_pct`` is the largest of |OpenSTA - ngspice| / ngspice
over the four edges at the three board capacitances.

The following table gives a run of the bench on the CI sample (DM = 110, SLOW = 0) with the
libraries in build/lib, outside signoff, with signoff's model lines and netlist, and the path
cells extracted as above.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Corner
     - path_worst_err_pct
     - Worst path
     - Clock to OE_N, OpenSTA and ngspice
   * - tt
     - 4.83 %
     - disable fall at 8 pF
     - 0.386 to 0.397 ns, 0.436 to 0.466 ns
   * - ss
     - 2.73 %
     - enable fall at 150 pF
     - 0.765 ns, 0.693 to 0.749 ns
   * - ff
     - 9.31 %
     - disable fall at 8 pF
     - 0.246 to 0.256 ns, 0.323 to 0.365 ns

The differences lie mostly in the flip-flop. With the kit's SPICE of the cells the same runs gave
3.19 %, 11.88 % and 3.99 %, and the flip-flop's clock to Q at ss was 310 to 325 ps against 625 ps in
the kit's Liberty. With the extracted cells ngspice is slower than the kit's Liberty at tt and ff
and faster at ss. The smallest margin to the row of 10 % is at ff.

OpenSTA's write_sdf gives the pad one entry, ``IOPATH OE_N PAD`` with the enable rise and fall
delays. The disable arcs are not written. read_sdf reads the file back with no message, but
leaves both of the pad's three-state arc sets unannotated (report_annotated_delay), so OpenSTA
goes on timing them from the library. A tool that takes the pad's delays from the SDF therefore
gets no disable delay. tests/test_paths.py compares the entries with the written enable tables,
interpolated at the OE_N slew and the total load, at points off the grid in both axes (within
1 %), and the bench prints the same comparison for the written libraries (below 0.0001 % at each
corner of the run above).

7. Input pin capacitance
========================

Every input that the library declares (OE_N, OUT, DM[2], DM[1], DM[0] and SLOW) carries the
capacitance that the gate driving it sees, so that STA loads that gate. The figure is the charge
that the pin's source delivers over the swing, for a rising and a falling edge, with the pad in
the configuration of the library's first ``when`` group (DM = 110, SLOW = 0). The swing is the
voltage of the pin's related power pin in the kit header: VCCHIB for OE_N and OUT, VCCD for DM
and SLOW, both at the corner's VCCD. The stage is ``pincap`` (abrix/pincap.py, decks/pincap.sp),
and its figures are kept beside the arc tables, so that ``abrix liberty`` writes the libraries
again without simulating.

One transient is run for each pin and corner. The pin leaves its level by a 0.2 ns ramp at 20 ns,
holds for 20 ns, comes back by the same ramp and holds again. The other inputs hold their levels.
The following table gives the levels.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Input or node
     - Level
   * - DM[2:0], SLOW
     - 110 and 0, the configuration's levels
   * - OE_N, OUT
     - low, so that the pad is enabled and drives PAD low
   * - PAD
     - pulled through 50 kohm to VDDIO until 10 ns, then to VSSIO
   * - control pins
     - as every deck of abrix biases them (abrix/cells.py)

At 10 ns PAD must lie within 10 % of VDDIO of VSSIO against the pull to VDDIO. This confirms
after the operating point that the pad decodes the configuration and drives. The pull then moves
to VSSIO, where the driver already holds PAD. An OE_N edge or a mode pin edge therefore moves no
PAD charge, and the receiver stays at IN low, which PAD's level sets and not the solver's path.
OUT is measured with the driver enabled, as a gate drives it in use, so PAD follows OUT. That
swing is drawn from VDDIO and not from OUT's source.

The standing current of the source is the mean over the last quarter of each hold (5 ns). The
standing current before an edge is taken off up to the middle of its ramp and the one after it
from there, so leakage does not count as charge. The charge is integrated from the start of the
edge to the start of that last quarter. It must not move by more than 1 % from the middle of the
hold to the end of the window, and the standing currents of the two halves of the last quarter,
taken over the window, must not differ by more than 1 % of the charge either, or the pin fails as
not settled. A rising edge must deliver charge and a falling edge take it back. A corner at which
any pin fails, or the RC check below misses, gets no figures, and the library of that corner holds
the header alone, as for a missing arc table. No default is written.

``capacitance`` is the mean of rise and fall. ``rise_capacitance`` and ``fall_capacitance`` are
written too where the two differ by more than 5 % of the smaller.

The RC check runs OE_N at tt again through a series resistor of 100 kohm from a 10 ps step. The
area between the step and the pin's voltage, over the resistor, is the charge of each edge. For a
linear capacitance it is the charging time constant RC times the swing. The check reads the pin's
voltage and not the source's current, and must agree with the charge over swing within 5 % on each
edge, which a factor of 2, a swapped edge or a lost swing would miss by far. The 50 % times of
the same run give 9.11 fF rising and 7.30 fF falling, because the gate capacitance varies over the
swing, so the area is used and not the 50 % time.

The following table gives the figures of the sweep of the pincap stage at commit e3199d5 (CI
sample, 19 runs, libraries written by ``abrix liberty`` from its tables) in fF, beside the kit's
capacitance for the same pin and corner. Rise and fall differ by less than 0.1 % at every pin and
corner, so each library writes ``capacitance`` alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Pin
     - tt
     - tt kit
     - ss
     - ss kit
     - ff
     - ff kit
   * - OE_N
     - 8.882
     - 24.898
     - 8.622
     - 24.641
     - 9.096
     - 25.004
   * - OUT
     - 11.232
     - 36.793
     - 10.918
     - 36.538
     - 11.489
     - 36.900
   * - DM[2]
     - 3.641
     - 6.439
     - 3.529
     - 6.253
     - 3.733
     - 6.574
   * - DM[1]
     - 3.641
     - 4.674
     - 3.529
     - 4.491
     - 3.733
     - 4.802
   * - DM[0]
     - 3.641
     - 6.331
     - 3.529
     - 6.148
     - 3.733
     - 6.466
   * - SLOW
     - 3.641
     - 14.116
     - 3.529
     - 13.926
     - 3.733
     - 14.243

The kit's figures are 1.3 to 3.9 times these. The schematic netlist holds the devices alone, and
the DM and SLOW inputs each drive the same input stage, while the kit's figures differ by pin, as
wiring from the layout would make them. In the RC check OE_N gave 8.8813 fF rising and 8.8834 fF
falling by charge over swing, and 8.8833 fF and 8.8832 fF through the resistor, within 0.03 %.

signoff's arcs check (signoff 1.6c, ``--only arcs``) read these libraries and passed all 18
capacitance items. Its own charge over swing, in other input states, was within 0.1 % of every
written figure (OE_N at tt 8.878 to 8.882 fF against 8.882 fF, OUT 11.22 to 11.23 fF against
11.23 fF).

