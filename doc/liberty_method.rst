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
     - 2, 5, 12, 20, 30, 60, 100
   * - full
     - 0.01, 0.1, 0.3, 0.6, 1.0, 1.5
     - 2, 5, 12, 30, 60, 100, 220, 500

The sample's columns sit closely at small loads, where the intrinsic delay and the PAD capacitance
weigh most, and wider where delay and transition are near linear in load. The column at 20 pF was
added because the enable fall transition bends between 12 and 30 pF, where the enable bench's point
between missed (section 5). It adds 18 arc runs a corner (6 enable, 12 disable), 54 in all and
about 120 core seconds, so the CI sample's arc runs go from 360 to 414.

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
     - the fastest and the middle slew at every load column, the middle of the first slew
       interval with the middle of every load interval, and the middle of the slew interval below
       the middle slew with the middle of the last load interval but one
   * - disable
     - the middle of the first slew interval with the middle of a middle load interval, and the
       middle of the last interval in both axes

The enable bench was run with ``signoff sim signoff/gpiov2.toml enable --corner CORNER`` at tt, ss
and ff, on the CI sample (DM = 110, SLOW = 0). Every grid point reproduced its table (ratio 0.000).
On the six-column grid, at commit 6313de6 with the libraries of the run at da21372, the enable
fall transition at 0.255 ns and 21 pF missed at tt (table 2.455 ns, direct 2.656 ns, ratio 1.513)
and at ss (1.603), and reached 0.987 at ff. Every other point between stayed at or below 0.819.

The following table gives the points between on the grid with the 20 pF column, at commit 68302a1
with the libraries of the sweep at that commit. Each entry is the ratio of the delay, then that of
the transition.

.. list-table::
   :header-rows: 1
   :widths: 22 16 20 20 20

   * - Slew, load (ns, pF)
     - Arc
     - tt
     - ss
     - ff
   * - 0.255, 3.5
     - enable rise
     - 0.275, 0.554
     - 0.589, 0.649
     - 0.601, 0.127
   * - 0.255, 3.5
     - enable fall
     - 0.136, 0.041
     - 0.386, 0.240
     - 0.360, 0.261
   * - 0.255, 8.5
     - enable rise
     - 0.022, 0.762
     - 0.221, 0.819
     - 0.093, 0.708
   * - 0.255, 8.5
     - enable fall
     - 0.060, 0.405
     - 0.114, 0.610
     - 0.159, 0.202
   * - 0.255, 16
     - enable rise
     - 0.100, 0.137
     - 0.084, 0.103
     - 0.016, 0.059
   * - 0.255, 16
     - enable fall
     - 0.044, 0.641
     - 0.061, 0.587
     - 0.099, 0.459
   * - 0.255, 25
     - enable rise
     - 0.132, 0.035
     - 0.055, 0.055
     - 0.077, 0.089
   * - 0.255, 25
     - enable fall
     - 0.041, 0.240
     - 0.173, 0.293
     - 0.019, 0.076
   * - 0.255, 45
     - enable rise
     - 0.070, 0.087
     - 0.090, 0.031
     - 0.194, 0.324
   * - 0.255, 45
     - enable fall
     - 0.184, 0.104
     - 0.398, 0.334
     - 0.226, 0.097
   * - 0.255, 80
     - enable rise
     - 0.010, 0.270
     - 0.115, 0.056
     - 0.171, 0.203
   * - 0.255, 80
     - enable fall
     - 0.053, 0.216
     - 0.214, 0.284
     - 0.001, 0.043

The worst_error_ratio is 0.762, 0.819 and 0.708 at tt, ss and ff, each the enable rise transition
at 0.255 ns and 8.5 pF, where the table lies 3.8 %, 4.1 % and 3.5 % above the direct run. The
point below the middle slew falls on 0.255 ns and 45 pF on this grid. The disable bench on the
same libraries gave 0.191, 0.163 and 0.335.

tests/test_sta.py reads every written library with OpenSTA with no warning, checks the total
PAD-net capacitance and an interpolated enable delay against OpenSTA, and maps a small design with
a bidirectional port (core logic on sky130_fd_sc_hd, the pad from the written library) with Yosys.

signoff's logic check drives every input vector and, where the library says z, pulls PAD to each
rail in turn. Its pull conductance times its vector time is 0.352 pF at every corner and at any
``step_ns``, and each pull lasts about 0.7 of the vector time. PAD can then come within 10 % of
the rail only if its own capacitance is below about 0.11 pF, and the pad's is 0.57 to 0.81 pF, so
every z step fails. The item stands in signoff/pending whole with a 'tool:' reason, and the float
bench stands in for it, driven steps included.

The float bench (abrix/zstate.py, decks/float.sp) runs every input vector of the written inputs
(OE_N, OUT, SLOW and DM[2:0]) at the SLOW levels of the scope, 32 vectors in the sample. The pad
first drives PAD low with OE_N low and DM = 110, which sets its level shifters through a
transition, and the start is confirmed before the vector is judged. The inputs then step to the
vector, and PAD is pulled through 50 kohm to VDDIO and then to VSSIO. Each window lasts 4 RC of
the pull and the larger written PAD capacitance. This pull is weaker than signoff's at every
corner, so a leak is seen at least as well.

Where the written three_state is true (22 vectors in the sample), the figure is PAD's distance
from the pull's rail at the end of each window. In every other vector (10) it is PAD's distance
from the level that the written function gives. Because the pull goes to each rail in turn, one
window of every driven vector pulls against its level. A driver of resistance R holds PAD
R / (R + 50 kohm) of the swing from its level, so the band admits up to 5.56 kohm. Both kinds of
figure are in % of the VDDIO swing, and ``worst_pct``, the worst of both, is held to the logic
check's band of 10 % (spec row ``float``). One run is made for each vector.

The following table gives the figures of the bench with signoff's headers (``signoff sim``) on
the tree of commit 5cb6c3f. Every z figure lies within 2.4 % and every strong driver within
0.1 % of its level, so the weak drivers of DM = 010, 011 and 111 bind.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 23 23

   * - Corner
     - z worst
     - Driven worst
     - Weak pullup, OUT high
     - Weak pulldown, OUT low
   * - tt
     - 2.328 % (DM = 101, OUT low, pulled up)
     - 8.732 % (DM = 111, pulled down)
     - 8.732 % (DM = 010 and 111)
     - 8.641 and 8.644 % (DM = 011 and 111)
   * - ss
     - 2.378 % (DM = 101, OUT low, pulled up)
     - 9.607 % (DM = 111, pulled down)
     - 9.607 % (DM = 010 and 111)
     - 9.496 and 9.498 % (DM = 011 and 111)
   * - ff
     - 0.620 % (DM = 101, OUT low, pulled up)
     - 8.007 % (DM = 010, pulled down)
     - 8.007 % (DM = 010 and 111)
     - 7.959 and 7.953 % (DM = 011 and 111)

The weak pullup was compared at each corner with the divider of its DC resistance. One ngspice
operating point of DM = 010 with OUT high and PAD held at 90 % of VDDIO gives the resistance from
the current out of PAD. The following table lists the result, and tests/test_zstate.py repeats
the tt point to 0.5 %.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Current out of PAD
     - Resistance
     - Divider
     - Bench
   * - tt
     - 68.98 uA at 2.970 V
     - 4.784 kohm
     - 8.7325 %
     - 8.7324 %
   * - ss
     - 56.45 uA at 2.700 V
     - 5.314 kohm
     - 9.6070 %
     - 9.6071 %
   * - ff
     - 126.38 uA at 4.950 V
     - 4.352 kohm
     - 8.0072 %
     - 8.0072 %

Note that the ss figure is 0.39 % of the swing inside the band, because the weak pullup there
is 5.31 kohm against the 5.56 kohm that the band admits.

The bench also prints, for each z window, the capacitance that a pure RC would need to end where
PAD does. It is a second, large-signal estimate of PAD's own capacitance beside the Z_comm fit.
For each driven vector it prints the driver resistance that the divider gives for the window
that pulls against the level.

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

With the input pin capacitances of section 7, the written OE_N loads the buffer in OpenSTA too.
In the clean-clone CI at d7de9d4 the paths row read 2.04 % at tt and 6.63 % at ff (both the
disable fall at 8 pF), with clock to OE_N 0.422 to 0.426 ns in OpenSTA against 0.436 to 0.466 ns
in ngspice at tt, and 0.272 to 0.277 ns against 0.323 to 0.365 ns at ff. ss is not run, because
its library does not hold the cell (section 8).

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

8. Kit comparison
=================

signoff's reference check looks for shipped tables only in the kit's standard-cell libraries, so
it reports N/A for the pad at every corner although the kit ships gpiov2 tables at tt, ss and ff.
abrix/kitref.py makes the comparison as that check is built, so that its median means the same,
and reads both libraries with liberty-parser. Each written three-state arc from OE_N is paired
with the kit's arc of the same related pin, the same timing type (the ``_rise`` and ``_fall`` forms
counted as one) and the same DM and SLOW levels in its ``when``. Arcs are never paired by
timing_sense, because a wrong sense is left to signoff's liberty check. Every written delay and
transition entry whose slew and total load lie inside the kit's index range is set against the
kit's table of the same name, interpolated bilinearly there, and the corner's kit median is the
median of the absolute relative errors of its enable entries. Disable entries are compared and
printed apart, and gate nothing, because their definitions vary. A kit table written as a scalar
(the kit's disable transitions) is named and not compared.

The Liberty writer runs the comparison on the text that it is about to write. Where the enable
median lies above the bound of the netlist, 25 % on the kit's schematic netlist and 10 % on an
extracted one, the library of that corner is written with its header alone and names the median,
and the corner stands in signoff/pending as ``gpiov2:liberty:sky130_fd_io__top_gpiov2/CORNER/present``.
A corner with no kit library, or an arc with no twin in it, is not compared and is named in the
report. A kit library that exists and cannot be read stops the writer.

The ``kitref`` bench runs once. It reads every written library and the kit's again, prints the
worst enable median of the corners whose library holds the cell as ``kit_median_pct`` (spec row
``kitref``, at most 25 %), lists the corners left out with the median that the writer found there,
and writes the arcs report again with the histogram of the signed errors of each corner in 5 %
bins from -50 % to +50 %, enable and disable apart.

The following table gives the medians of the CI sample (DM = 110 at SLOW = 0, 84 enable and 42
disable entries a corner on the grid of section 4) in the clean-clone CI at d7de9d4, with the bins
that hold most enable entries.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 40

   * - Corner
     - Enable median
     - Disable median
     - Library
     - Fullest enable bins
   * - tt
     - 19.40 %
     - 38.03 %
     - holds the cell
     - -20 % to -15 % (20 entries), -30 % to -25 % (18)
   * - ss
     - 27.54 %
     - 46.36 %
     - cell left out
     - -30 % to -25 % (18), -35 % to -30 % (17)
   * - ff
     - 12.82 %
     - 26.56 %
     - holds the cell
     - -5 % to 0 % (18), -15 % to -10 % (15)

Every enable entry at tt and ss is faster than the kit's (-35.8 % to -0.8 % at tt, -43.3 % to -5.2 % at
ss). At ff the entries spread from 29.2 % under to 25.9 % over the kit's. The schematic netlist has no wiring and no pad metal, and its PAD
capacitance is about half the kit's, which points the same way. The extracted netlist of the plan
is the way back for ss.

Because the ss library holds no cell, signoff's liberty check at ss fails two items: the cell's
``present`` item, which the pending row above covers, and its OpenSTA item, which counts a library
with no cell as a complaint although OpenSTA reads it with no warning. The second stands in
signoff/pending with a 'tool:' reason while ss is left out. The stand-in rows of signoff's items of
the cell (``enable``, ``disable``, ``float`` and ``paths``) and the 'tool:' rows over its arcs and
logic items name tt and ff, the corners whose library holds the cell. The project's pending check
(abrix/pending.py, run by .ci/run) fails when either differs from the written libraries, when a row
of a project bench stands on the list whatever its reason, and when a corner is left out with no
``present`` row.
