=====================================
Abrix design review: findings and cover
=====================================

1. Review
=========

The architecture was reviewed before any design work by reviewers who had no part in it. Each
finding below was shown with a failing case, the plan was changed as the fix says, and every
finding has a test or a run in the project. A finding whose part is not built yet names the step
that builds it and stands in signoff/pending under a ``plan:`` key until then.

The following table lists the findings R1 to R12, and R13, which came from the first review of
built results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - tt, DM = 110, SLOW = 0: a 10 % move of the disabled pad through 1 kohm adds 0.105 RC,
       9.6 ns at 90 pF, against the kit's flat disable table of 2.30 ns.
     - high
     - Pull resistor and threshold read from the kit header (0.1 %), checked at one point
       against the kit's disable table before any grid; disable judged apart from enable.
     - The arcs stage (``abrix sweep --stages arcs``) runs both disable edges of the first output
       configuration at the kit's load nearest 90 pF and at its last load, at its fastest slew,
       before any grid, and stops the corner where the delay is not within a factor of 2 of the
       kit's or its rise to the last load is not within 0.5 of the kit's (V2). At tt, DM = 110,
       SLOW = 0: 1.368 ns at 90.3 pF against the kit's 2.278 ns (-40.0 %) for 1 to Z, rising 1.352
       times to 551 pF against the kit's 1.048 (reports/gpiov2_arcs.md, CI at 68bbe46).
       tests/test_liberty.py reads the header at each corner and refuses a garbled one;
       tests/test_tristate.py holds the definition's bounds just inside and just past.
   * - R2
     - ``set_load 0.5`` reads as 1.617 pF total in OpenSTA; tables indexed by external load
       read 3.95 ns against 3.37 ns (+17 %).
     - high
     - Load index is the total PAD-net capacitance; the deck places the index less the PAD
       capacitance; signoff's placement measured at one point.
     - One point three ways (V3): the deck places the index less the PAD capacitance
       (abrix/tristate.py); OpenSTA counts set_load plus the library's PAD capacitance
       (tests/test_sta.py, within 1e-4 pF at each corner); signoff 1.6c places the whole index
       outside the pad, 0.57 to 0.61 pF more. Its PAD items stand in signoff/pending with a
       'tool:' reason, and the spec row ``enable`` re-simulates the same kinds of point.
   * - R3
     - Kit OUT to PAD fall delay 1.736 ns at 0.01 ns slew and 2.248 ns at 1.5 ns (ff); an IBIS
       model has no input-slew axis.
     - high
     - Playback edges aligned where the PAD leaves its rail, then time to 50 % and 20 % to
       80 % compared.
     - Not built yet: the playback step. Listed as ``plan:playback``.
   * - R4
     - A length fault planted in iv.sp also reaches the direct run filled from iv.sp; a C_comp
       fault in the IBIS writer is invisible to a bench that reads the fit.
     - high
     - Length fault planted in netlist preparation and caught against a recorded I-V of the
       unmodified netlist; benches read the written IBIS.
     - The ``[[fault]]`` entries ``pulldown_length_doubled`` (caught by ``iv_pulldown_ref``
       against tests/cases/gpiov2_pulldown_ref.csv; since step 3 its figure comes from the
       ivref bench, which simulates nothing and reads every corner's column, so that the fault
       no longer waits for the iv bench's direct runs) and ``pullup_pulldown_swapped`` (caught by
       ``iv_pulldown``, whose bench reads build/ibis/gpiov2.ibs and simulates signoff's own
       netlist with ngspice -b), run by signoff in CI; tests/test_faults.py checks that each
       patch applies and changes what it claims. The ``[[fault]]`` ``c_comp_written_in_ff_as_pf``
       (tests/faults/c_comp_ff_as_pf.patch, in the IBIS writer) is caught by ``pair_z_comm``,
       whose pair bench simulates the pair again and reads C_comp from build/ibis/gpiov2.ibs;
       tests/test_faults.py shows the patched writer's file reading 1000 times C_comp, and
       tests/test_bench.py the z_comm figure of such a file over 99 %.
   * - R5
     - Rx network at 5 GHz: ``i(V_AC) - i(V_DC)`` gives -46.3 ohm and -0.016 pF; two hi-Z pads
       across 100 ohm give Im(I_Diff) = 0 exactly.
     - medium
     - Currents taken into the pads, I_Comm = -i(V_AC) - i(V_DC); a resistor alone below 1e-4
       of Re(I_Diff).
     - tests/test_zfit_pair.py (Rx common mode recovered, the wrong sign shown to fail, L and C
       picked by sign, zero reactance, 0.99e-4 and 1.01e-4 of Re in both signs, no series
       element either side of 1e-9 of the pad current, a negative R refused as a wrong sense,
       the fit taken at the operating point of a swept run); tests/test_zfit.py (single-pad
       current into the pad); tests/test_zfit_deck.py (every synthetic network through
       decks/ac_pair.sp in ngspice, a differential drive against a hand calculation, two hi-Z
       pads across 100 ohm read as a resistor alone). The zfit bench of signoff simulates the
       whole Rx, Tx and capacitive networks and prints the rows' figures and sign_rule_ok; the
       pair bench gives z_series_err_pct of the two hi-Z pads at every corner.
   * - R6
     - DM = 100 with OUT = 1 and a capacitor load never crosses 50 %; the kit writes
       three_state_enable_fall and three_state_disable_rise for DM = 100.
     - high
     - Edges per mode from the Verilog strengths; single-edge timing types; ramps into a load
       to the opposite rail.
     - The drive modes are read from the kit's Verilog model (abrix/cells.py, drive_modes);
       tests/test_drive_modes.py holds the kit's model to the plan's table and fails on a
       missing module, an unknown strength and a mode driven twice. tests/test_vt.py holds each
       mode to its edges (DM = 100 only into the loads to VDDIO, DM = 101 only to VSSIO) and
       its [Ramp] fixtures. A run of the full scope (``make run SCOPE=full``) characterises
       DM = 100 and 101 first, at both SLOW settings and three corners, and writes
       reports/gpiov2_iv_full.md.
   * - R7
     - DM = 110, SLOW = 1 at tt: linear interpolation from 15.6 to 551 pF gives 21.1 ns at
       90.3 pF against the kit's 40.8 ns (-48 %).
     - high
     - CI sample grid fixed in advance, three slews by six loads from 2 to 100 pF total.
     - Not built yet: signoff's arcs check on the sample in step 4.
   * - R8
     - ss, DM = 110, SLOW = 1, 500 pF: PAD crosses 80 % at about 200 ns, past a 60 ns run.
     - high
     - Stop time and step from the expected edge; a run with no crossing, or that ends more
       than 1 % of the swing from its level, is run again at twice, four and eight times its
       stop time, then fails; enable and disable runs counted apart.
     - tests/test_jobs.py (stop time is the delay plus three transitions, step a share of the
       transition, just past each limit rejected); tests/test_retry.py (no crossing, an
       unsettled end just past 1 %, a check that never passes and a failed run); the CI time
       under R12.
   * - R9
     - DM = 010 rising into 500 pF at tt reaches 80 % at 3.86 us: 45,040 points, 578 s, 1.89 GB.
     - high
     - Maximum step a share of the expected transition; a bound of 200,000 time points.
     - tests/test_ngspice.py (a run past its point bound is halted and fails, one exactly at
       its bound passes). A run of the full scope writes the time points, core time and peak
       memory of each weak-mode run into the largest load of the IBIS tables (1 kohm with
       10 pF) to build/job_costs.csv. The 500 pF load comes with the Liberty arcs (step 4).
   * - R10
     - A session kept every vector: 29.6 kB per stored time point, 1.89 GB for one weak run.
     - medium
     - ``.save`` of the measured vectors only, plots destroyed after caching, 3 GB a worker.
     - tests/test_ngspice.py runs a 500-section RC ladder for over 10,000 time points with one
       saved node, holds the worker under 3 GB and finds no plot left afterwards.
   * - R11
     - typ -3.3 to 6.6 V, min -3.0 to 6.0 V, max -5.5 to 11.0 V cannot share one IBIS
       voltage column.
     - medium
     - One list of sample voltages from -5.5 V to 11.0 V for every corner; each table reduced
       to at most 100 rows, shared by the three columns.
     - tests/test_iv.py (one list of 1011 sample voltages from -5.5 V to 11.0 V for every
       corner, 10 mV apart within 1.5 V of each rail; placed rows shared by the three columns,
       at most 100 a table, first and last samples always rows); tests/test_ibis.py (a NaN cell
       or a missing column is refused, 101 rows refused).
   * - R12
     - Eight V-t waveforms per configuration, session loads of the two-pad circuit, five
       fault entries and eighteen bench processes were left out of the budget.
     - low
     - Budget recounted in runs and time points.
     - Step 1: .ci/run on a clean clone, held to two cores (``taskset -c 0,1``) and with an
       empty HOME, took 28 minutes, of which the two planted faults took 14 (their signoff
       check reported 845 s). Step 2, with the second configuration and eight waveforms each:
       at commit b12585a the same run reached signoff after 33 minutes (the sweep alone used
       2,392 s of core time: pilots 845, final runs 923, I-V 459, input thresholds 158), spec
       took 591 s, and the faults were still running after 30 minutes. Pilots at 400 ps
       (800 ps at SLOW = 1), chunks sent longest first and second runs at one point of each
       kind came after it (S5 to S7). At commit 428b2ce the same run took 55 minutes. Step 3,
       with the pair and zfit benches and the C_comp fault: at commit 93527a5 the same run took
       55 minutes (tests 114 s, spec 520 s, faults 1,534 s, of which the length fault's rebuild
       of every table took 25.5 minutes beside the other two faults). The AC line of the budget
       was 12 runs (the single pad and the pair, two configurations, three corners) using 19 s
       of core time, and the three synthetic networks took under 0.01 s each, circuit loads
       not counted (build/job_costs.csv of that run). At commit 34ba1eb the same run took 60
       minutes (T6). At commit 87f14b1, with the fix of T6, it took 52 minutes (tests 117 s,
       spec 514 s, faults 1,356 s, of which the length fault's rebuild took 22.5 minutes). The impedance repair's first
       clean-clone run, at commit 1e3ddd0, stopped after 41 minutes with the fault of W1. At
       commit 341aef2, with the fault builds scoped and the sample cut to one configuration (W2),
       the same run took 48 minutes: installation 2.6, tests 7.4 (443 s, of which the length
       fault's build on a clean copy and the ff receiver states take about 3 and 1 minutes), the
       sample's build 21.6 (sweep core time 1,964 s: pilots 363, final runs 865, step check 171,
       I-V 286, input thresholds 220, state paths 30, AC 29), spec 9.3 (555 s) and faults 7.2
       (431 s). At commit c6de5e7, with only documents changed and nothing else running on the
       machine, it took 41.5 minutes: installation 1.1, tests 6.7 (404 s), the sample's build
       18.1 (sweep core time 1,567 s: pilots 240, final runs 727, step check 164, I-V 243, input
       thresholds 147, state paths 21, AC 25), spec 8.8 (529 s) and faults 6.0 (362 s).
       Step 4, with the arcs: at commit 68bbe46 the clean clone on eight cores
       (``taskset -c 0-7``) took 79 minutes: tests 322 s, the sample's build 1,321 s (IBIS
       sweep core time 1,415 s; arcs core time 2,373 s, of which enable 120 runs 881 s, disable
       240 runs 1,356 s and the definition 25 runs 136 s), and signoff 3,472 s (logic 3,375 s,
       arcs 2,255 s, spec 371 s, faults 95 s). It ended SIGNOFF FAIL on signoff's logic check
       (V8). From those core times two cores would take about three hours; a two-core run at
       8615ca1 was stopped after its tests (589 s), because its logic check would have timed
       out before ``patience`` was set. Listed as ``plan:ci_budget_60``.
   * - R13
     - tt, DM = 110, driver disabled, PAD = VDDIO + 0.73 V: a direct DC run gives 1.23 mA and the
       current formed from the written [POWER Clamp] rows at -0.7 V and -0.8 V gives 2.11 mA
       (71 %); at ss and PAD = -0.73 V the [GND Clamp] is 31 % off. The iv bench read rows only
       and printed at most 0.035 %.
     - high
     - Samples 10 mV apart within 1.5 V of either rail and 50 mV elsewhere; each table reduced
       to at most 100 rows so that the current formed from all tables is within 1 % of every
       sample; the iv bench judges the formed current between rows in all three driver states.
     - The spec row ``iv_between_rows`` (at most 2 %) at every corner, which signoff runs in CI.
       ``signoff run --only spec`` on a clean clone at commit 54fdc08 gave 0.789 % at tt,
       0.872 % at ss and 1.424 % at ff, from 200 to 205 direct points a corner. tests/test_iv.py (an exponential knee placed at its known
       widest span of 7 samples, the formed current by hand off the rows and in the last
       interval, the worst in either order, a coarse sample just past and just under 1 %);
       tests/test_bench.py (the figure just past and just under the row's 2 %, the worst in
       either order and across states, the 1 mA floor, missing and garbled direct-run output).

2. Second review
================

A second set of cases was found by reading the plan and the specification. Each was checked with
the shortest run that shows it, where a run serves. The runs are in reports/review_runs.md, made
by ``python -m abrix.review``.

The following table gives each case and its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - 1
     - Open-drain (DM = 100) and open-source (DM = 101) IBIS models would have no turn-off
       edge, because sections 2.2 and 4.2 never simulate the edge that the load makes.
     - Fixed in step 2. Both OUT edges of DM = 100 (loads to VDDIO) and DM = 101 (loads to
       VSSIO) are simulated and written as waveform tables and [Ramp]; the single-edge rule
       holds for Liberty only.
     - tests/test_vt.py (each mode's fixtures and [Ramp] fixtures); a run of the full scope
       writes the four models at three corners. An earlier run at
       tt found the DM = 100 release edge into 50 ohm to VDDIO rising from 0.727 V to 3.300 V
       in 237 ps (20 % to 80 %, reports/review_runs.md).
   * - 2
     - A step of 1/500 of the transition makes every transient at least 1,500 points, so the
       CI sample would need about 130 minutes on two cores.
     - Fixed for the V-t runs: the maximum step is 1/100 of the transition, chosen by a step
       study, and at most 25 ps (R33). The arcs line is measured when the arcs exist.
     - The step study in reports/review_runs.md: the rising [Ramp] edge at tt took 2,102
       time points at 1/500 and 434 at 1/100, and its 20 % to 80 % time moved by 0.43 %
       (1.20 % at 1/50). The arcs line is measured in reports/gpiov2_arcs.md, section 4, and
       under V6.
   * - 3
     - One shared PAD sweep cannot fill the VDDIO-referenced tables: the [Pullup] row at 11 V
       needs PAD = -7.7 V at tt, which the sweep never reaches.
     - Fixed. The table voltages are shared, and [Pullup] and [POWER Clamp] rows are swept at
       VDDIO of the corner less the table voltage.
     - abrix/iv.py (sweeps); tests/test_iv.py checks that every [Pullup] row is simulated at
       every corner; the iv bench compares the written [Pullup] with direct DC points.
   * - 4
     - Alignment at the 20 % or 80 % point hides a delay or pulse-width error in playback.
     - Not built yet. The rule for the playback step: at the V-t input slew the unaligned OUT
       to PAD delay at 50 % is also compared, for both edges and the unseen loads.
     - Listed as ``plan:playback_unaligned_delay``.
   * - 5
     - Vinl and Vinh are never measured, so IBIS tools assume 0.8 V and 2.0 V, while the input
       switches near mid-supply at ff.
     - Fixed in step 2. Vinl and Vinh are measured on the pad's own input path at each corner
       and VTRIP_SEL setting, and written in [Model] and [Model Spec].
     - abrix/vin.py, tests/test_vin.py; the thresholds of each corner are in
       reports/gpiov2_iv.md (VTRIP_SEL = 0); a run of the full scope gives both settings.
       At ff with VTRIP_SEL = 0 they are 1.86 V and 2.79 V, as the earlier study found.

3. Review of step 2
===================

Building every drive mode changed parts of the plan's method. Each change came from a case that
a run showed, in sample runs of the working tree on the way to commit b12585a (their
build/job_costs.csv and run reports), unless the table names another run. The following table
gives each case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Windows of the 1 kohm with 10 pF loads scaled from the 50 ohm pilot by the driver's DC
       resistance were too short. At SLOW = 1 the falls into that load to VSSIO had to be
       stretched to eight times their stop time at tt, ss and ff (147, 110 and 167 s of one
       core for the last run alone), because the predriver turns the output stage on over tens
       of nanoseconds and the DC resistance understates the time constant.
     - medium
     - Every load gets its own pilot, run until PAD settles within 1 % of the swing, and the
       final run lasts 1.1 times as long as its pilot took to come within 0.5 %.
     - tests/test_vt.py (settling time, the later of window and settling);
       tests/test_retry.py. In the CI sample no final run had to be stretched.
   * - S2
     - Continuing a short final run by the coarse pilot's tail did not hold: at eight times
       the stop time the two still differed by 0.23 % of the swing (tt, SLOW = 0, rise into
       50 ohm to VSSIO) and by 0.26 % and 0.48 % (ss, SLOW = 1, falls into the loads to VDDIO),
       because the coarse step changes the predriver's pulse and so the whole slow tail.
     - medium
     - Not used. The final run keeps the fine step until PAD settles.
     - The run report of that sample run.
   * - S3
     - Some final runs of DM = 011 stop with "timestep too small" on nets of the analog mux
       logic just after the OUT edge (tt, SLOW = 0, fall into 50 ohm to VSSIO, with the edge at
       1 ns and at 0.1 ns; ss, SLOW = 1, rise into 50 ohm to VDDIO, with the edge at 0.1 ns),
       while their pilots pass. Moving the edge back from 0.1 ns to 1 ns did not clear the
       first.
     - medium
     - A final run that ngspice abandons so is run once more at 0.7 of its maximum step, and
       fails if that stops too. The OUT edge stays at 1 ns.
     - tests/test_retry.py (one more run at the finer step, a second stop fails, another error
       is not retried); the logs of the full runs at commits b12585a and 9d8552e.
   * - S4
     - The I-V staircase, with a breakpoint at every sample, took four to five time points a
       sample (748 s of CPU for the nine sweeps of one configuration at three corners).
     - medium
     - The PAD source ramps through the samples with a PWL corner only where the slope changes,
       and the current at each sample comes from a monotone cubic through the simulated points.
       In a comparison run outside the project the two agreed within 0.09 % at every corner.
     - tests/test_iv.py (only the bends are corners, an exponential knee read between time
       points within 0.2 %, a straight line exact in the last interval, a step just past one
       segment and a falling PAD refused); the between bench in CI.
   * - S5
     - The iv bench judged between rows and on rows in one command, so each planted fault,
       which signoff judges by one row, also waited for the direct runs between rows of both
       models at three corners.
     - medium
     - Two benches: iv (on rows and the recorded pulldown) and between (between rows). The
       faults judged on rows run the iv bench alone.
     - signoff/gpiov2.toml; the CI time under R12.
   * - S6
     - The input thresholds need a 20 us ramp at a 5 ns step, each way, to move by less than
       1 mV (a study at ff and ss at both VTRIP_SEL settings): 143 s of one core a run.
     - low
     - A coarse run (2 us, 10 ns step) finds the thresholds, then a second run crosses each at
       the slope of the 20 us ramp within 0.25 V of it and moves fast elsewhere.
     - At all three corners and both VTRIP_SEL settings the windowed run gave the 20 us run's
       thresholds within 0.85 mV. tests/test_vin.py (the windows by hand, a threshold just
       past the 0.15 V that its window allows).
   * - S7
     - Sharing the I-V tables of one DM between its SLOW settings would be wrong: with
       DM = 100 the pull-down at SLOW = 1 carries 16 % less current than at SLOW = 0 (tt,
       PAD = 2 V, 60.4 mA against 71.8 mA), while DM = 110 gives the same current to 1e-6 %.
     - low
     - Every configuration is swept on its own.
     - A comparison run outside the project at tt and ff.

4. Review of step 3
===================

Building the true-differential fit showed the following cases, in runs of the working tree before
commit (the zfit bench and tests/test_zfit_deck.py in ngspice, and a sample run whose tables and
report are described in the closing note of step 3). The following table gives each case, its fix
and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The Rx network simulated whole does not run: its 9.8 nH between pad P and pad N closes a
       loop of two voltage sources at the operating point, and ngspice stops with "singular
       matrix" on the inductor's branch.
     - medium
     - 1 uohm in series with the inductor. At 5 GHz it moves the fitted R by 2.3e-9 of its value.
     - The zfit bench (rx_series_r_err_pct, rx_series_l_err_pct); tests/test_zfit_deck.py.
   * - T2
     - The Tx network has no series element, so I_Diff is zero and X = V_AC / Im(I_Diff) has no
       value, as for the zero reactance of R5, but for the whole current.
     - medium
     - No series element where |I_Diff| is below 1e-9 of the current into pad P; Tx must fit
       none for sign_rule_ok.
     - tests/test_zfit_pair.py (0.99 and 1.01 of the share, zero I_Diff refused by the element
       fit); the zfit bench's sign_rule_ok.
   * - T3
     - i(V_AC) and i(V_DC) read in each other's place leave Z_comm as it is, because
       -i(V_DC) - i(V_AC) is symmetric in the two, and only the series element changes, to a
       negative R.
     - medium
     - A negative effective R in either element is refused as a current of the wrong sense.
     - tests/test_zfit_pair.py (swapped currents raise; a negative R refused in both elements
       with either sign of X).
   * - T4
     - With pad N held at its DC bias, pad P of the pair sees exactly the single pad's
       admittance, and Im(I_Diff) across the termination is zero, so the pair rows cannot show a
       physical difference between the pair and the single pad: they show the signs, the
       separation of the two currents and the units of the written C_comp.
     - low
     - The pair bench also drives the pads differentially and compares the true-differential
       model with that run, and the written C_comp is read from the IBIS file, so that a unit
       error in the writer is caught (the fault c_comp_written_in_ff_as_pf).
     - The pair bench; the ``[[fault]]`` entry; tests/test_bench.py (the fault's figure, the
       figure either side of 1 % in both orders).
   * - T5
     - The row iv_pulldown_ref compares the written [Pulldown] with a recorded reference and
       simulates nothing, yet it came from the iv bench, so the length fault waited 253 s for
       that bench's direct runs at three corners (signoff runs a fault's rows one corner at a
       time), on top of its rebuild of every table.
     - low
     - Its own bench, ivref, which signoff runs once (no_corners) and which reads every corner's
       column. The architecture's table of specification rows still lists the row under the
       iv bench.
     - tests/test_bench.py (the figure either side of 2 % in both orders, a missing model or
       corner); the fault pulldown_length_doubled, whose row took 4 s in a run of
       ``signoff run --only goals,faults`` on the working tree before commit b440fcb.
   * - T6
     - The CI run at commit 34ba1eb took 60 minutes on two cores, over the bound. Each load of
       the pad costs about 10 to 15 s of one core. Its first batch loaded the pad 42 times,
       18 of them for the I-V sweeps, whose ramps were written into the circuit, and 6 for the
       single pad's AC run. That batch took 601 s on two cores for 817 s of simulation (its
       build/job_costs.csv). The length fault repeats every load.
     - medium
     - The ramp is set in the control section (``alter @vpad[pwl]``), so the three sweeps of a
       configuration and corner load the pad once. The sweep no longer runs the single pad,
       which the pair bench runs at every corner.
     - A sample sweep of the working tree with the new deck wrote I-V tables and samples byte for
       byte equal to those of that CI run. tests/test_jobs.py (the sweeps share the circuit, and
       every control line of the full scope's ramps fits ngspice's 1023 bytes). The CI time is
       under R12.

5. Later findings
=================

The gpiov2 IBIS models were checked against own runs that the package did not make, after the
first configuration and again after the impedance step, and the changes to the plan that came of
them went to two more reviewers. The following table gives each of the findings R14 to R23 and
R33, its fix and the test or run that covers it. Figures of the sample run are those of the run at commit
1e3ddd0 (reports/gpiov2_iv.md, section 5, and reports/gpiov2_checks.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - tt, DM = 110, PAD = 1.65 V, 50 MHz: the disabled pad reads 0.6058 pF with IN high and
       0.5683 pF with IN low, and nothing set or checked which state the solver found.
     - high
     - Z_comm in both receiver states, each set by node sets from a transient that reaches the
       bias from that state's side and confirmed from IN and IN_H of the ac's own operating
       point; C_comp is the mean, and the report prints both states and their spread.
     - tests/test_receiver_states.py (a run at the other level fails, one pad at the other level
       fails, each level just either side of a tenth of its supply, a missing operating point
       fails, the state path's samples, the mean of unequal states in both orders, one state
       standing for both); tests/test_zfit_deck.py (the ff states in ngspice). The sample run
       gave IN low and IN high at 50 MHz as 0.5685 and 0.6058 pF at tt (spread 6.35 %), 0.5610
       and 0.6018 pF at ss (7.02 %), and 0.8112 and 0.6120 pF at ff (27.99 %); the second run
       of gpiov2_checks.md compares each state by a slow ramp from its own rail (0.121 % and
       0.033 % at tt). The pair row in CI judges each state.
   * - R15
     - The recorded pseudo-differential model was two single-ended models of Z_comm alone, so
       its error (10,401 to 52,847 %) said nothing of what a single-ended flow costs.
     - medium
     - Y_se = 1 / Z_series + 1 / Z_comm for each pad, its partner held at its bias; the pair
       bench prints the differential (2 / Y_se) and common-mode (1 / (2 Y_se)) errors against
       direct runs of the pair.
     - The stretch rows pair_pseudo_diff and pair_pseudo_comm of the lock, run by signoff in
       CI. gpiov2_checks.md computes both by hand from the written elements at tt and 50 MHz and
       compares the four impedances and both errors with second runs (99.967 % each); because
       every error is near 100 %, the impedances are compared too. tests/test_compare.py (a
       factor of 2 in Z_comm either way fails the hand check); tests/test_zfit_pair.py and
       tests/test_bench.py (Y_se, 2 / Y_se and 1 / (2 Y_se) by hand; the figures read the
       direct runs).
   * - R16
     - The locked goal named pair.pseudo_diff_err_pct, which signoff never reports, because it
       keys a run's figures by their specification row.
     - medium
     - The lock now holds the stretch rows and goals on spec.pair_pseudo_diff and
       spec.pair_pseudo_comm. It is copied unchanged; the project's own row, goal and 'tool:'
       row are gone.
     - ``signoff lock`` and signoff's goals check in CI.
   * - R17
     - A project kit median would repeat signoff's reference check.
     - medium
     - The kit comparison is signoff's reference check; the project prints the histogram from
       signoff's reference CSV.
     - Not built yet: step 5. Listed as ``plan:kitref``.
   * - R18
     - The clean-clone CI of the impedance step took 52 to 55 minutes on two cores, of which the
       planted faults took 22 to 25, most of it the length fault's rebuild of every V-t and AC
       run that its check never reads.
     - high
     - Each fault's build runs only the stages that its check reads, through the commands that
       a user runs (``abrix ibis``; ``abrix netlist`` and ``abrix sweep --stages iv`` of the first
       configuration); the ivref bench reads the I-V stage's tables, from which the [Pulldown]
       rows are copied.
     - signoff's faults check in CI, and tests/test_faults.py, which runs each fault's build on a
       clean copy of the project: the length fault's build exits 0 and the ivref bench prints its
       figure from the fresh tables (over 20 %), and the writer faults' builds exit 0 and write the
       figures their benches read. The CI time and its phases are in the closing note of the
       repair that built this.
   * - R19
     - With C_comp written as the mean (0.587 pF at tt), a pair bench that lands in one state
       (0.606 pF) is 3.1 % off against a 1 % row.
     - high
     - The pair bench sets pad P's state in each run, holds the mean of the states to the written
       C_comp and each state to the single pad's same state.
     - tests/test_bench.py (unequal states in both orders: the mean passes and either state
       alone is 3.1 % or 3.3 % off; the worse state against the single pad in either order); the
       row pair_z_comm in CI (0.0028 % at ff in a run of ``signoff sim`` on the working tree).
   * - R20
     - An ``ac`` solves its own operating point, so a DC path or an earlier run sets nothing; at
       ff VDDIO / 2 is 40 mV under Vinh, and at VTRIP_SEL = 1 it lies outside the band.
     - high
     - Node sets on every node of the pad from the state path, IN and IN_H read from the ac's
       own operating point (``option keepopinfo``), states chosen from the corner's thresholds.
     - tests/test_zfit_deck.py (ff: both states set and confirmed from the path and from the AC
       runs, IN low reading more than 10 % above IN high, a low run refused as high; VTRIP_SEL = 1
       at tt: the path reaches IN high from both sides and the low state is refused);
       tests/test_receiver_states.py (the states left at the bias on either side of each
       threshold).
   * - R21
     - A fault build scoped to the I-V sweep would feed the IBIS writer a mix of fresh and
       stale tables.
     - high
     - A fault's build stops at the stage its check reads. Each stage removes its old files
       before it writes and names beside them the netlist they came from (SHA-256), the writer
       refuses a missing or other netlist, and the ivref bench refuses I-V tables of another
       netlist than the one prepared now.
     - tests/test_left_out.py (a mix refused with the I-V stage on a new netlist and the others
       on the old, a missing stamp of each stage refused, a garbled stamp refused, a cleared stage
       leaving the others' files); tests/test_faults.py (after the length fault's build,
       ``abrix ibis`` in the copy stops with the named error).
   * - R22
     - Leaving out one `when` group or the disable arcs makes STA optimistic.
     - high
     - A miss leaves out the cell at that corner, never a `when` group or arcs.
     - ``flow.write_liberty`` writes the header alone at a corner where any output configuration
       has no arc tables, and names the corner in build/lib/gpiov2.left_out.json and the
       library's notes; tests/test_left_out.py plants a missing table.
   * - R23
     - The writer pairs models with configurations by position, so a model left out shifts the
       [Model Selector].
     - medium
     - A model that misses the step check is left out and named in [Notes]. The selector, the
       [Pin] model and the pair file are built from the models written, each description from
       its own configuration; a scope of several configurations keeps its selector with one model
       left; no model left stops the writer with a named error and no file.
     - tests/test_left_out.py (a miss planted at the first of three models: the other two keep
       their own descriptions, the pin names the selector, the pair file's pads and Series models
       come from the second model at SLOW = 1 and 10 MHz; one model left keeps the selector;
       none left stops the writer).
   * - R33
     - ss [Ramp] dt_f written 12.47 ns, direct 11.37 ns: the 208 ps final step misplaced the
       predriver pulse's end.
     - high
     - Final step at most 25 ps; every final run step-checked.
     - Spec row ``ramp``; tests/test_ramp_bench.py.

6. Review of the impedance repair
=================================

Setting the receiver's state showed the following cases, in runs of the working tree before commit
4bd5c71 (single ngspice decks of the pair and the single pad, and the sample sweep's
build/job_costs.csv). The following table gives each case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - At ff, node sets on the Schmitt trigger's nodes alone (in_b, fbk, fbk2 and the nodes to
       out_vddio) did not hold IN low: ngspice's direct iteration fails on the pad at ff from
       any start tried (itl1 up to 1000, rshunt, gmin), and gmin stepping ends with IN high, so
       the runs set low and high both read 0.6120 pF. A DC sweep up from 0 V also fell back to
       gmin stepping at every point and lost IN low near 1.9 V, below Vinh. ngspice's optran
       ignored the node sets.
     - high
     - Node sets on every node of the pad, taken at the end of each hold of a transient that
       brings PAD to the bias from each side (decks/receiver.sp, about 10 s of one core). From
       them the direct iteration converges at ff in the IN-low state.
     - tests/test_zfit_deck.py (the ff IN-low state in ngspice).
   * - U2
     - With node sets, ngspice's default Sparse 1.3 took 30 to 34 s of one core for each AC run
       of the pair (job_costs.csv of the sample sweep), against 4 to 6 s with KLU.
     - medium
     - ``option klu`` in decks/ac_pair.sp. The solver moved the ff IN-low C by 0.025 %
       (0.8110 to 0.8112 pF), where the receiver sits near its switching point; every other C
       by less than 0.02 %.
     - The sample run's build/job_costs.csv; the pair bench at ff took 72 s instead of 192 s in
       ``signoff sim``.
   * - U3
     - The C_comp ramp of gpiov2_checks.md started at mid-rail less 0.1 V, inside the
       hysteresis, where the state at the start was the solver's.
     - medium
     - A ramp from each state's own rail to the start of the slow part, IN and IN_H confirmed
       at the measuring time.
     - tests/test_compare.py (each ramp from its rail, a ramp whose receiver left its state
       fails); gpiov2_checks.md.
   * - U4
     - doc/ibis_method.rst gave the input thresholds' ramp as 10 us each way, against the 20 us
       slope that the runs use, and the random fault draw found no test reading back the ramp
       time written in the IBIS [Notes] or the pair file's operating frequency.
     - low
     - The document corrected; tests/test_notes.py reads both figures back from the written
       files and compares them with the slope of the windowed threshold run and with the pair
       deck's sweep.
     - tests/test_notes.py, which fails under either survivor (40 us for 20 us, 25 MHz for
       50 MHz).

7. Review of the writer and CI repair
=====================================

Scoping the fault builds and leaving out a model that misses showed the following cases, in the
clean-clone CI run at commit 1e3ddd0 and in ``signoff run --only faults`` on the working tree
before commit 0adaf32. The following table gives each case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The reduction of the input thresholds was moved ahead of the loop that makes the tables'
       folders, so a sweep into an empty build stopped with "No such file or directory" after
       every simulation had run (clean-clone CI at 1e3ddd0, 41 minutes in). Sample runs into
       the existing build had passed.
     - high
     - The vin stage makes its folder itself.
     - A sample run into an empty build folder with the cache copied (every stage's files and
       stamps written); CI, which sweeps into an empty build.
   * - W2
     - With the rebuild cut to the I-V stage, the faults check is still dominated by the rows
       it judges: signoff runs them once on the clean copy and once on each fault's copy, and the
       iv row alone took 408 s for the swap fault's copy on two cores (sample of two
       configurations, beside a full-scope sweep on the other cores). The benches judge every
       configuration of the sample at three corners.
     - high
     - The CI sample is cut to the least that every check needs, DM = 110 at SLOW = 0, as
       design review R18 asks before a new part is added. No check of CI reads a configuration
       at SLOW = 1; the full scope still runs both SLOW settings.
     - The clean-clone CI at commits 341aef2 and c6de5e7 (R12): faults 431 s and 362 s, spec
       555 s and 529 s, 48 and 41.5 minutes in all, over the 40 minutes that the repair asked for
       (``plan:ci_budget_40``).

8. Review of the three-state arcs
=================================

Building the arcs and reading them with signoff 1.6c showed the following cases. The runs are at
tt on the CI sample (DM = 110, SLOW = 0) unless the case says otherwise. The following table gives
each case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At 2 pF the disabled PAD dips 3.3 mV, exactly the 0.1 % threshold, 0.79 ns after OE_N
       and comes back before it is released at 1.19 ns. The first crossing gave 0.79 ns at a
       step of 5 ps and 1.19 ns at 40 ps, so the table followed the step. With one run a point
       at a step of 4 % of RC, the delays at 0.5 ns and 1.5 ns slew and 5 to 30 pF moved by up to
       7.4 % against a run at 2 %, and the table was not monotonic in slew, while the step check
       at the least load passed.
     - high
     - The delay is the departure: the last crossing of the threshold, by the end of a short
       delay run at a 40 ps step, with PAD two thresholds away at its end. The transition comes
       from a second run that follows the RC. The step check runs two points of each arc, the
       second at the slowest slew into the middle load.
     - tests/test_tristate.py (a glitch through the threshold is not counted, a delay run that
       ends short of two thresholds); the step check at both points of each arc
       (reports/gpiov2_arcs.md, section 3).
   * - V2
     - With the header's definition the disable delay rises 1.30 (0 to Z) and 1.35 (1 to Z)
       times from 90.3 pF to 551 pF; the kit's table rises 1.03 and 1.05 times. A bound of 0.1
       on the rise refused the header's own definition.
     - medium
     - The definition is held to the kit within a factor of 2 at the nearer load, and its rise
       within 0.5 of the kit's; a 10 % threshold misses both by far.
     - tests/test_tristate.py; reports/gpiov2_arcs.md, section 2.
   * - V3
     - signoff's arcs check places the whole load index outside the pad. In CI at commit
       68bbe46, six of its 60 items missed by 5.0 % to 7.2 %: at tt the enable fall transition
       at the index 5 pF read 1,044 ps against the table's 988.7 ps, and at ff the enable rise
       delay at 2 pF 1,547 ps against 1,435 ps. The project's deck with the whole index placed
       outside the pad gives each of the six within 1.4 % of signoff's run.
     - high
     - The PAD items stand in signoff/pending with a 'tool:' reason that gives the six
       differences; the ``enable`` bench re-simulates the bends, a grid point and a point
       between with the index as the total.
     - Spec row ``enable`` at every corner (worst 0.398 of its bound at ss, CI at 68bbe46). Its
       points do not include the 2 pF column, where two of signoff's six items lie; the table at
       those points is the grid's own run.
   * - V4
     - signoff's reference check reports N/A for gpiov2 at every corner ("the kit ships none
       of its cells at tt, 1.8 V, 25 C"), so no kit median is printed, also with the library
       named as the kit names it.
     - medium
     - None in step 4; ``plan:kitref`` stands for the kit comparison of step 5.
     - ``signoff run --only reference`` on the tt library.
   * - V5
     - A three_state of OE_N alone says that PAD follows OUT in the modes that have no driver
       (DM = 000, 001) and in the open-drain and open-source modes at the level they cannot
       drive, which signoff's logic check sweeps.
     - high
     - three_state is made from the kit's drive modes: OE_N, each mode with no driver, DM = 100
       with OUT high and DM = 101 with OUT low.
     - tests/test_liberty.py; signoff's liberty check (0 arcs against the function) and logic
       check in CI.
   * - V6
     - signoff's arcs check took 1,210 s at tt for the sample's four enable tables (20 runs of
       its own), and its logic run of the whole pad lasts 4 us of simulated time at tt and
       5.3 us at ss, and did not finish within the default time-out of 30 minutes. With
       ``patience = 3`` it
       took 3,375 s at each corner in parallel (CI at 68bbe46), the arcs check 2,255 s.
     - high
     - ``patience = 3`` in signoff/gpiov2.toml, and 6 since the logic run takes 3,760 s a corner
       with ``step_ns = 15`` and CI has two cores. The checks are signoff's; the CI time is
       measured and listed as ``plan:ci_budget_60``.
     - The clean-clone CI run named in R12.
   * - V7
     - With the single disable run of V1, the disable delay at 80 pF read 1.606 ns at 1.0 ns
       slew against 1.680 ns between the table's rows at 0.5 ns and 1.5 ns (ratio 0.915 of the
       disable bench's bound).
     - medium
     - The fine delay run of V1; the tables are then monotonic in slew and load at tt.
     - Spec row ``disable`` at every corner.
   * - V8
     - signoff's logic check found 112 of 199 steps different at tt and ss and 119 at ff (CI at
       68bbe46). In every step where the library says z, PAD reads mid-rail at the end of the
       vector: 1.735 V and 1.172 V at tt after its pull to each rail, DM = 000. signoff's pull
       conductance times its vector time is 0.352 pF at every corner, the same at its own
       vector time (12.7 ns at tt) and at ``step_ns = 150``, and each pull lasts about 0.7 of
       the vector. PAD can then come within 10 % of a rail only if its own capacitance is below
       about 0.11 pF, whatever the step. In signoff's own waveform at tt PAD moved from 0.933 V
       to 1.735 V in the 9.0 ns pull-up, an RC of 21.7 ns, 0.60 pF.
     - high
     - A 'tool:' row in signoff/pending, and the float bench (abrix/zstate.py) stands in. It
       pulls PAD through 50 kohm, weaker than signoff's pull at every corner, for 4 RC of the
       written PAD capacitance in each direction, after a driven start that sets the level
       shifters and is confirmed against the pull.
     - Spec row ``float`` (at most 10 %) at every corner; tests/test_zstate.py; the decks of
       signoff's logic runs at its own step and at 150 ns.
   * - V9
     - The seven other steps at ff (119 against 112) are driven ones. OUT moves PAD in DM = 010,
       011 and 111, and PAD comes within 10 % of the rail about 7.1 ns after the edge, after the
       6.92 ns at which signoff looks. signoff takes the vector time from the Liberty's tables,
       which hold the OE_N arcs alone, so the OUT to PAD settling is not in it.
     - medium
     - ``step_ns = 15`` in signoff/gpiov2.toml, twice the settling that signoff's own waveform
       shows. The OUT to PAD arcs stand in signoff/pending as ``plan:out_to_pad_arcs``.
     - signoff's logic check alone with ``step_ns = 15`` on the tree of 7fca637: 112 of 199
       steps differ at every corner, the 112 z steps, after 3,760 s.
   * - V10
     - The float bench's runs give a second, large-signal estimate of PAD's own capacitance, the
       C of a pure RC through 50 kohm that ends where PAD does. Pulled up it is 0.63 to 0.64 pF
       at every corner, against the written rise_capacitance of 0.5685, 0.5610 and 0.8112 pF at
       tt, ss and ff; pulled down it is 0.53 to 0.57 pF, against the fall_capacitance of 0.6058,
       0.6018 and 0.6120 pF. The written values are the Z_comm fit at the receiver's bias, so the
       deck of an arc at the 2 pF column holds up to about 0.07 pF more than its index at tt.
     - low
     - Not changed: the written capacitances follow the architecture's definition (Z_comm at the
       receiver state). Its effect on the 2 pF column has not been measured apart, and the
       enable bench has no point in that column.
     - The effective capacitances that ``abrix bench float`` printed at the three corners with
       signoff's headers, on the tree of the commit that adds the bench.
   * - V11
     - signoff's arcs items that missed in CI at 68bbe46 lie at (0.01 ns, 2 pF), (0.01 ns, 5 pF),
       (0.01 ns, 12 pF) and (0.5 ns, 2 pF). signoff takes its grid point at the middle slew and
       at a load that differs by corner (2 pF at ss, 30 and 60 pF at tt, 30 and 100 pF at ff).
       The enable bench that stands in for those items ran the fastest slew at the inner load
       columns and the middle slew at 30 pF alone, so it held none of the 2 pF points.
     - high
     - The enable bench runs the fastest and the middle slew at every load column, and the point
       between. Its worst ratio at ss stayed 0.398 (the point between), and every grid point
       reproduced its table within 0.001 of the bound.
     - Spec row ``enable`` at every corner; tests/test_arc_bench.py; ``abrix bench enable`` at
       ss on the build of the CI run at 68bbe46.
   * - V12
     - With a point between in every load interval at the fastest slew interval, the enable fall
       transition at 0.255 ns and 21 pF missed: 1.513 of the bound at tt (table 2.455 ns, direct
       2.656 ns) and 1.603 at ss, 0.987 at ff. The transition bends between the 12 and 30 pF
       columns.
     - high
     - The enable bench keeps those points, and the CI sample grid has a column at 20 pF. The
       worst ratio is then 0.762, 0.819 and 0.708 at tt, ss and ff (the enable rise transition
       at 8.5 pF), and the disable bench gives 0.191, 0.163 and 0.335.
     - Spec row ``enable`` at every corner; tests/test_arc_bench.py and tests/test_tristate.py;
       ``signoff sim signoff/gpiov2.toml enable`` at tt, ss and ff at 6313de6 (six columns) and
       68302a1 (seven columns).

9. Review of the whole paths
============================

Building the paths bench and the SDF check showed the following cases, in runs of the bench on
the working tree outside signoff at tt, ss and ff (CI sample, the libraries in build/lib, signoff's
model lines and netlist) and in OpenSTA 3.1 runs of sta/pad_path.tcl. The following table gives
each case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - ss: OpenSTA's arrival was 10.2 % to 11.9 % later than ngspice on every disable path and
       5.2 % and 5.4 % on the enable paths at 8 pF, so path_worst_err_pct was 11.88 % against a
       row of 10 %. The flip-flop's clock to Q is 625 ps in the kit's Liberty and 310 to 325 ps
       in the kit's SPICE, which holds no parasitic capacitance and no diffusion areas. From OE_N
       to PAD the two agree within 2.5 %.
     - high
     - The path cells are extracted by ``abrix netlist`` with Magic from the kit's layout, with
       diffusion areas and every parasitic capacitance, and the bench simulates them. The worst
       became 4.83 %, 2.73 % and 9.31 % at tt, ss and ff.
     - Spec row ``paths`` at every corner; tests/test_netlist.py (ports, diffusion areas
       and capacitance of the extracted cells, Magic missing, a layout missing).
   * - P2
     - OpenSTA's SDF gives the pad one ``IOPATH OE_N PAD`` entry with the enable rise and fall
       delays and no disable entry. read_sdf takes it back with no message and leaves both of
       the pad's three-state arc sets unannotated.
     - medium
     - None in the project: it is OpenSTA's writer and reader. The SDF entries are checked
       against the written enable tables, and the unannotated arcs are printed.
     - tests/test_paths.py (entries within 1 % off the grid in both axes at each corner, no
       disable entry, annotated arrivals equal to the computed ones, the two unannotated arc
       sets).
   * - P3
     - With the disable run's hold opened 13 ns before the measured edge, PAD at 80 pF (tt,
       1 to Z) still moved 0.97 mV in the last 2 ns, three times the 0.33 mV that the drift
       check allows, and the departure would have been early.
     - medium
     - PAD is given 5 ns plus 0.3 ns a pF after the hold opens, and a run whose PAD moved more
       than 10 % of the z-state threshold in the 2 ns before the edge fails.
     - tests/test_paths.py (a drift just inside and just past the bound); the bench at three
       corners.
   * - P4
     - A DM and SLOW that no group's ``when`` matches leave every OE_N to PAD arc disabled by
       constant, and OpenSTA times the path to the flip-flop alone without a message.
     - medium
     - sta/pad_path.tcl stops with an error when no OE_N to PAD path exists.
     - tests/test_paths.py (DM = 011 and SLOW = 1 on a library of DM = 110 at SLOW = 0).
   * - P5
     - OpenSTA times both PAD edges of the enable and disable arcs at either OUT level, because
       the groups' ``when`` holds DM and SLOW alone.
     - low
     - The script ties OUT to the level that PAD is driven to for each edge, as the deck does.
     - tests/test_paths.py (every edge at every load).
   * - P6
     - The written OE_N pin has no capacitance, so the buffer drives nothing in OpenSTA (73 and
       92 ps at tt) while in ngspice it drives the pad's OE_N input (97 to 110 ps).
     - low
     - Every input of the library carries its capacitance, the charge over swing with DM = 110
       and SLOW = 0 (doc/liberty_method.rst, section 7): OE_N 8.88 fF at tt.
     - tests/test_pincap.py (known capacitances, leakage, settling, the 5 % split in both
       orders, the pad's OE_N against the RC check); the RC check at OE_N, tt, in the arcs
       report; signoff's arcs items ``capacitance/PIN``.

10. Fourth review
=================

The fourth review read the Liberty arcs, the whole paths and the SDF, and ran the project as CI
does on a clean clone at da21372, with a kit comparison built as signoff's reference check is
built and own transients at points between the grid's rows and columns. One reviewer then worked
the changed plan through. The following table gives the findings that the kit comparison step
answers. R27 and R30 to R32 belong to the extracted netlist and the playback and are answered
there.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - signoff's reference check reports N/A at every corner, "the kit ships none of its cells",
       although the kit ships gpiov2 tables at tt, ss and ff: it searches only the standard-cell
       libraries. No kit median gates the library, and the histogram does not exist.
     - high
     - abrix/kitref.py compares every written enable entry inside the kit's index range with the
       kit's table, as that check is built. The Liberty writer runs it and leaves out the cell
       at a corner whose median passes 25 %. The ``kitref`` bench prints the worst median of the
       written corners and writes the histogram. ``gpiov2:reference`` is a 'tool:' row.
     - Spec row ``kitref``; tests/test_kitref.py (a median either side of the bound at the
       writer, the worst corner in both orders, an arc with no twin, a missing and a garbled kit
       library, the interpolation off the grid in both axes and in the last interval, one entry
       worked out by hand from the committed sample and the kit's file). In the clean-clone CI at
       d7de9d4 the enable medians were 19.40 % (tt), 27.54 % (ss) and 12.82 % (ff), so ss is
       left out, and ``kit_median_pct`` was 19.40 % (doc/liberty_method.rst, section 8).
   * - R25
     - The pending list said that CI cannot fit 60 minutes, from a logic run timed on a shared
       machine. On a clean clone with nothing else running CI took 37 minutes at da21372.
     - medium
     - ``plan:ci_budget_60`` goes. CI is timed on a clean clone with nothing else running, and
       no corner, vector or configuration is dropped from signoff's run.
     - The phases that .ci/run prints, given in each closing note. The clean-clone CI at d7de9d4
       on the eight cores of this machine with nothing else running took 43 minutes: tests
       333 s, the sample's build 722 s, signoff 1,530 s (its logic run 1,470 s).
   * - R26
     - OE_N, OUT, DM and SLOW carry no capacitance, so OpenSTA gives the gate that drives OE_N
       no load (case P6). The float bench judged the z vectors alone, while the pending row that
       it stands in for covers the driven steps of signoff's logic item too.
     - medium
     - Every written input pin carries its capacitance by charge over swing (doc/liberty_method.rst).
       The float bench judges every input vector: PAD follows its pull where the written
       three_state says z and holds the written function's level against the pull elsewhere.
     - signoff's arcs check of the pin capacitances (its 12 items at tt and ff passed in the
       clean-clone CI at d7de9d4); the second simulation of OE_N at tt in the arcs report
       (8.8833 and 8.8832 fF against 8.8813 and 8.8834 fF); tests/test_zstate.py (planted
       three_state cases that misplace a mode); spec row ``float`` (8.73 % at tt and 8.01 % at
       ff, both in a driven vector of a weak mode).
   * - R28
     - With ss left out, 'tool:' rows over signoff's arcs and logic items that match every
       corner would cover ss's items once ss came back, while no stand-in ran there. The pending
       check passed any row whose reason starts with 'tool:', a project bench's row included.
     - high
     - 'tool:' rows stand only under signoff's arcs, logic and reference checks, each naming a
       corner whose library holds the cell. The stand-in rows name exactly those corners. The
       pending check fails when either differs from the written libraries, when a project
       bench's row stands whatever its reason, and when a left-out corner has no present row.
     - tests/test_pending.py (a corner back in the libraries and not in the rows, the reverse,
       a wildcard corner, a stand-in on other corners, a project bench row with a 'tool:'
       reason, a left-out corner without its row); .ci/run runs the check on the build.
   * - R29
     - gpio_ovtv2 has no kit Liberty, so a comparison that fails on a missing kit file or a
       missing twin would stop its writer. Paired by timing_sense, the OE_N sense fault's arcs
       would find no twin and its build would fail, which signoff counts as no catch.
     - high
     - A missing kit library or a missing twin is named and not compared; only a kit library
       that cannot be read fails. Arcs are paired by related pin, timing type and the DM and
       SLOW levels of ``when``.
     - tests/test_kitref.py (no kit file, no twin, a twin of the other sense);
       tests/test_faults.py (the sense fault's build writes the cell at every corner);
       signoff's faults check in CI.
