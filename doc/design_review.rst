Design review
=============

This table carries the faults found in the plan before any code was written, and those found since while building it. Each row gives the failing case, its severity, the fix (or why there is none), and the test or run that covers it. A part that is not built yet is named with its row in ``signoff/pending``, which is where the case's rule waits until the part arrives.

Rows 1 to 25 restate the plan's own review in our words. Rows 26 to 37 were found while building the first cell, rows 38 to 48 while building the receiver model, rows 49 to 54 while building setup and hold, rows 55 to 65 while building the playback delay calculator, and rows from 66 on while making the constraint runs cheaper and the cache key narrower. Row 55 restates row 27 of the plan's third round, and row 66 restates its row 29. Rows 67 to 82 came from a reader who was given only the issue and our plan for the cheaper runs, and worked cases through it, row 83 from the CI run that followed, and rows 84 to 93 from a second reader who was given only the issue and the rules as built. Rows from 94 on came while building the timed paths, SPEF and SDF. Row 94 restates row 28 of the plan's review, rows 95 to 103 came from a fresh read of the issue and our plan for the timed paths alone, rows 104 to 107 from our own runs, rows 108 to 113 from a fresh read of the rules against the work as built, and rows 114 to 118 from a fresh read of the issue and the plan of the vectors' onset alone, which ran the onset on 28 driver edges at tt, ss_droop_hot and ff_cold outside the repository. Rows from 119 on came with the vectors that keep their run's slew, the corner windows on every run and the gates split one to a file: row 119 restates row 32 of the plan's fourth round, rows 120 to 128 came from a fresh read of that issue and our plan alone, with probe runs of DFFHQNx1_ASAP7_75t_R at tt, ss_droop_hot and ss_droop_cold outside the repository, and rows 129 and 130 from our own runs and tests. Rows from 132 on came with the other flip-flops (DFFHQNx3, the falling-edge DFFLQNx2 and the L and SL flavours): rows 132 and 133 restate rows 26 and 27 of the plan's review, rows 134 to 146 came from a fresh read of that issue and our plan alone, with probe runs of DFFLQNx2_ASAP7_75t_R and DFFHQNx1 in all three flavours at tt outside the repository, and rows 147 to 150 from the first release build and the CI run that followed. Rows from 151 on came with the driver capacitance: row 151 is the fault of the shielded driver pin, rows 152 to 156 came from a fresh read of that issue and our plan alone, with probe runs of the plan's fit on nine cell and corner pairs outside the repository, and rows 157 to 160 from our own tests, gate runs and the release build.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - A ``bisection_keeps_fail`` patch that only returned the failing end of the last 0.2 ps bracket would move a DFFHQNx1 setup by 0.2 ps at most, which a 1.5 ps check can never catch; the reference sweep also shared the search code.
     - The patch goes into the bracket update, so the search runs back to the far passing end. The unseen-point reference is an offset sweep written on its own.
     - ``tests/constraint.test`` constraint-2.1 (the patch applied to a copy of ``lib/constraint.tcl`` ends a first-point search for a 12.34 ps threshold at 50.00 ps); signoff's faults check runs ``bisection_keeps_fail`` with ``make setup-check`` in every CI run.
   * - 2
     - serious
     - Pushout judged on "the edge the data transition causes" finds no edge for a DFFHQNx1 hold (a passing run keeps the old 0), none after the closing edge of DHLx1 and none for a disabled ICGx2, so voiding such runs turned every pushout search into "not found".
     - The judged edge follows from the value that must be stored, the prior state is set so that edge exists, and a missing judged edge is a failing run, never a void one.
     - ``tests/constraint.test`` constraint-4.1 to 4.5 (flip-flop setup and hold, a pass and a fail each under both criteria, a missing judged edge fails, an output off its prior level voids); ``tests/constraint_gate.test`` constraint_gate-4.3 to 4.5 (the same in the gate's own code). The latch and clock-gate rows wait with ``allcorner_ccs:todo:cell:DHLx1_ASAP7_75t_R`` and ``allcorner_ccs:todo:cell:ICGx2_ASAP7_75t_R``.
   * - 3
     - serious
     - Blending the 160 and 320 ps slew rows of DFFHQNx1 at equal time, with their output edges 13 ps apart, widens a 17.9 ps output slew to about 26 ps at 226 ps input slew.
     - Rows are aligned on their own output crossing, the shift is interpolated in slew and the shapes are blended on the aligned axis.
     - ``tests/playback.test`` playback-3.1 (two rows 20 ps apart blend at the middle slew to the interpolated shift and the original slew) and playback-3.2; the playback gate's two lumped cases at 226.272 ps, which blend the 160 and 320 ps rows (in the ``.ci/run`` of d895f4e the delay came out 0.75 to 0.90 ps early and the receiver slew 0.10 to 0.41 ps long at both corners,, where blending at equal time had widened a 17.9 ps slew to about 26 ps).
   * - 4
     - serious
     - If the build wrote pending rows for its own misses, a planted ``receiver_swap`` would drop the cell, list it and pass, and a real regression would hide the same way.
     - ``signoff/pending`` is a committed file that the build never writes. The build leaves out only what a committed row names and fails on any other miss.
     - ``tests/build.test`` build-3.2 (a void driver point with no row fails the build and names the point and the row), build-3.4 and build-3.5 (only the row of that cell and corner leaves it out), build-3.6 (an arc neither built nor pending stops the build), build-4.1 (the merge).
   * - 5
     - serious
     - A 16-point CCS vector takes about 0.48 KB, so DHLx1 with CCS on two arcs came to about 57 KB against the 50 KB fragment limit.
     - CCS on clock-to-output arcs only, at most 12 points a vector, a size budget per cell, and the writer fails a fragment over 50 KB.
     - ``tests/liberty.test``: the limit itself, and a synthetic full-size fragment of each of the six cells at the widest number formats.
   * - 6
     - serious
     - A 4 by 4 constraint grid (5, 20, 80, 320 ps) interpolates the kit's DFFHQNx1 setup fall at D 80 ps and CLK 160 ps 4.9 ps away from the kit's own value.
     - Constraint grids start from the kit cell's 7 by 7 index and gain a row or column where an unseen point misses.
     - The four tables of DFFHQNx1 are built on the kit's 7 by 7 index, and ``make unseen`` sweeps 4 pairs a table with one in the last interval of each axis (``tests/cases/unseen.tcl``, checked by constraint_gate-5.1). In the tt build at commit 273d94e the worst of the 16 items was 0.80 ps off (``reports/constraint-gate.DFFHQNx1_ASAP7_75t_R.tt.md``). No point has missed, so adding a row or column is not built yet.
   * - 7
     - serious
     - Run times were understated (a standalone 600 ps run 0.6 s with KLU, 1.0 s without, a 2.4 ns window 4.3 s), so CI would have run past 60 minutes on 2 cores.
     - Budget 1 s of CPU a simulated nanosecond, short windows with fast state-setting edges, constraints at tt only in CI, CI timed under ``taskset -c 0,1``.
     - ``make test`` prints the elapsed time and ``allcorner bench`` the CPU time per run and per simulated nanosecond; the figures are in the first-cell report.
   * - 8
     - minor
     - DFFHQNx3, DFFLQNx2 and ICGx2 use loads of 1.44 to 92.16 fF, so one 0.72 to 46.08 fF grid stops at half their range.
     - Index values are read from each kit cell's own tables, and each distinct grid gets its own template.
     - ``tests/kit.test`` kit-4.8 (DFFLQNx2 reads 1.44 to 92.16 fF).
   * - 9
     - minor
     - A skeleton without ``when`` would write ICGx2's two conditioned CLK to GCLK arcs twice and measure SDFHx1's constraints in one state.
     - The skeleton carries ``when`` and ``sdf_cond``, and each conditional arc is characterised in its own state.
     - ``tests/kit.test`` kit-4.9 (ICGx2 keeps its arcs apart by ``when``).
   * - 10
     - minor
     - The plan held the kit median to 25 %, while signoff may hold extracted netlists to 10 %.
     - The bar is signoff's wherever it is tighter; 25 % is the specification's.
     - signoff's reference check in every CI run.
   * - 11
     - minor
     - Writing the kit's ``PreDriver20.5`` driver waveform would remove one source of difference from the kit.
     - Not done: that waveform is a table of the shipped library, and no table is copied. Our decks drive a straight ramp and the difference is measured instead.
     - signoff's reference check; the kit median is in the first-cell report.
   * - 12
     - serious
     - When the rise and fall searches share one transient, a failed rise capture leaves DFFHQNx1 holding 0, so the fall capture at a good offset has no QN edge and counts as a fail; the fall search ends near 12 ps instead of 8.
     - Each capture gets its own state-setting cycle with ample margin, and the output must hold the prior state at the end of that cycle or the run is void. Each search run is a transient of its own.
     - ``tests/constraint.test`` constraint-7.1 (at D and CLK 20 ps, a rise capture at -60 ps followed in the same transient by a fall capture at 200 ps: the first fails and the second passes under both criteria), constraint-5.7 (two captures, each after its own cycle) and constraint-4.5.
   * - 13
     - serious
     - A DHLx1 setup reference with D at the opening edge gives D to Q 41.1 ps against 25.0 to 25.3 ps inside the phase, so the pushout limit is 60 % too loose.
     - Lengthen the high phase and put the reference D edge inside it; every reference must agree within 1 % with a run 100 ps further out.
     - Not built yet: ``allcorner_ccs:todo:cell:DHLx1_ASAP7_75t_R``, whose row carries the rule.
   * - 14
     - serious
     - ICGx2 enabled hold judged only on the CLK to GCLK rise accepts a clipped pulse (ENA falling 33.5 ps before CLK gave a full rise and then a fall to 0.26 V while CLK was high).
     - Enabled runs also need GCLK to stay above 90 % of the rail from its rise until CLK starts to fall.
     - Not built yet: ``allcorner_ccs:todo:cell:ICGx2_ASAP7_75t_R``, whose row carries the rule.
   * - 15
     - serious
     - ICGx2 has three CLK to GCLK arcs in the kit, which on the standard grid comes to about 74 KB.
     - Index lines are left to the templates, fixed-point formats bound every number, and ICGx2 writes CCS on its arc without ``when`` only.
     - ``tests/liberty.test`` liberty-6.5: the full-size ICGx2 fragment (7 slews by 5 loads with 0.36 fF, 16 constraint tables, every number at its widest) is 46097 bytes.
   * - 16
     - serious
     - No output load was stated for constraint runs, while the pushout allowance is 5.3 ps at 0.72 fF and 22 ps at 46.08 fF on DFFHQNx1.
     - Every constraint run, reference and sweep uses the smallest load of the cell's kit index, and the fragment header records it.
     - ``tests/constraint.test`` constraint-5.3 (0.72 fF for DFFHQNx1 and 1.44 fF for DFFLQNx2 from their skeletons) and constraint-5.9 (the rendered DFFHQNx1 deck sets 0.72 fF; DFFLQNx2 has no deck yet); ``tests/build.test`` build-3.7 (the fragment header); the note above the cell in ``liberty/allcorner_ccs_tt.lib``.
   * - 17
     - serious
     - SDFHx1 with 36 constraint tables comes to about 58 KB.
     - Index lines left to the templates, constraints to 0.1 ps, and 5 slews by 4 loads of CCS.
     - ``tests/liberty.test`` liberty-6.6: the full-size SDFHx1 fragment (36 constraint tables) is 45356 bytes.
   * - 18
     - serious
     - Reading the prior state just before the judged clock edge voids every DHLx1 setup reference (an open latch follows D) and tells nothing on ICGx2.
     - The prior state is read at the end of the state-setting cycle; on the ICG that cycle's own GCLK pulse shows the stored enable.
     - ``tests/constraint.test`` constraint-4.5 (void just past 10 % of the rail) and constraint-5.6 (the read falls after the state clock has settled and before every capture ramp, for offsets of -200 to 400 ps); the latch and clock-gate parts wait with the DHLx1 and ICGx2 rows.
   * - 19
     - serious
     - A hold reference with D a whole phase before the capturing edge stores the new data, so QN never makes the judged edge and every hold point would miss.
     - The hold reference's data edge is a whole phase after the capturing edge, and its flatness run 100 ps later still.
     - ``tests/constraint.test`` constraint-7.2 (at D and CLK 20 ps both hold references make the judged QN edge and agree with their flatness runs within 1 %); all 98 hold points of the tt build at commit 273d94e found their reference and passed its flatness check.
   * - 20
     - serious
     - Runts that peak between 50 and 90 % of the rail fall between "clipped pulse" and "no pulse", and the first pulse condition never judged them.
     - GCLK must reach 90 % of the rail and stay above it until CLK starts to fall; never reaching 90 % is a failing run.
     - Not built yet: ``allcorner_ccs:todo:cell:ICGx2_ASAP7_75t_R``.
   * - 21
     - serious
     - Linear interpolation of the driver current across loads at equal time gave slew errors of 7 to 21 %, because the output stage's current is far from linear in its voltage.
     - Equal-voltage lookup after the first 20 % of the swing, equal-time lookup within the first 5 %, blended between. The equal-time lookup is taken at the net's whole capacitance (row 56).
     - ``tests/playback.test`` playback-2.7 (a driver whose current saturates in voltage plays back between its loads within 0.02 ps of the closed form) and playback-2.8 (at the delay table's 2.88 and 11.52 fF, which have no vector, the lumped playback lies within 2 % of the table's own ngspice runs); the playback gate's lumped and pi cases (in the ``.ci/run`` of d895f4e no lumped or pi case missed; the worst was 1.32 ps on delay and 2.17 ps on slew at tt, 2.13 and 2.71 ps at ss_droop_hot, all under 37 % of the bound).
   * - 22
     - serious
     - Three CCS loads a factor of 8 apart gave up to 6.8 % slew error in playback.
     - No CCS load gap wider than a factor of 4.
     - The CCS grid of each cell in ``lib/grid.tcl`` and its tests; the playback gate on DFFHQNx1's factor-of-4 grid. The ICGx2 gate waits with its cell row.
   * - 23
     - serious
     - Below the lightest stored load the equal-voltage lookup takes a later, stronger current; ICGx2 into 1.0 fF played back 22 % short on slew.
     - The calculator stops with an out-of-range error there, and ICGx2 stores a 0.36 fF load.
     - ``tests/playback.test`` playback-4.1 to 4.3 (a load below the lightest, the 0.1 ps limit just inside and just past, a near capacitor behind a large resistor) and playback-7.3 (the command line's exit status); the gate's out-of-range net, refused at both edges and corners (2.2 to 3.4 ps ahead of the 0.72 fF curve at 5 % of the swing in the ``.ci/run`` of d895f4e). The 0.36 fF load is in the ICGx2 grid of ``lib/grid.tcl``.
   * - 24
     - serious
     - At five significant digits a tail current can print as -1.2345e-05, so the size test at the widest numbers put ICGx2 at about 63 KB and SDFHx1 at about 54 KB.
     - Fixed-point formats of bounded width for each kind of number, and a writer that fails a value outside its format's range.
     - ``tests/liberty.test``: each format's bound and the six-cell size test at the widest numbers.
   * - 25
     - minor
     - The playback probes measured slew at the far end only, while the driver-pin slew of a pi load is the tighter one.
     - The playback reports and gates both slews.
     - ``tests/playback_gate.test`` gate-6.3 (each of the three figures just past its bound is a miss) and gate-7.1; the gate's pi and line cases (in the ``.ci/run`` of d895f4e the worst driver-pin slew error was 2.10 ps at tt and 2.94 ps at ss_droop_hot, both on the 1 kOhm line, 39 and 42 % of the bound).
   * - 26
     - minor
     - The plan's example pending key ``allcorner:todo:DHLx1`` is refused by signoff, because a key that starts with the configuration's name must name one of its checks.
     - The project's own rows use ``allcorner_ccs:todo:``; rows that leave a cell out of a library keep signoff's form ``allcorner:liberty:CELL/CORNER/present``.
     - Every ``signoff run`` reads ``signoff/pending`` and stops with an error on a key it cannot place.
   * - 27
     - serious
     - The CCS vector's charge and 50 % crossing were checked on the fitted values, while the writer printed five significant digits, so the numbers in the library were never the ones checked.
     - The reduction rounds times to 0.01 ps and currents to 1 nA first and checks those, and the writer uses the same formats.
     - ``tests/driver.test`` driver-3.8 (a reduced vector holds the written formats) and driver-2.2, driver-2.3 (the limits).
   * - 28
     - minor
     - Two chosen knots less than 0.01 ps apart merge when times are written to 0.01 ps, which gives a vector whose times do not increase.
     - The knot choice keeps 0.01 ps between knots, and both the vector check and the writer fail on times that do not increase.
     - ``tests/driver.test`` driver-3.7; ``tests/liberty.test`` liberty-3.2.
   * - 29
     - minor
     - Statetable inputs were written unquoted (``statetable (CLK ENA SE,IQ)``), which OpenSTA and our own reader both reject.
     - The inputs stay one quoted name.
     - ``tests/liberty.test`` liberty-4.7 and the six-cell library read by OpenSTA (liberty-6.8).
   * - 30
     - minor
     - The build put 0 into an NLDM table for a voided driver point; it never reached a fragment, since a miss stops the write, but it was a default in the data.
     - Tables are made only when every point of the grid ran; otherwise the arc returns its misses alone.
     - ``tests/build.test`` build-3.2 and build-3.4.
   * - 31
     - serious
     - The driver decks used the maximum step (0.5 ps) as the ``.tran`` print step, with stimulus times such as 3.125 ps off its grid, the condition under which runs ended with ``timestep too small`` at their stop time.
     - The print step is 0.01 ps, every time a deck holds must lie on it, and a time off it is an error rather than a rounding.
     - ``tests/deck.test`` deck-1.1 to deck-1.4. Runs on the grid can still stop this way at a clock edge late in a long window (seen on retried ss_droop_hot driver runs whose window had been doubled); such a run is rerun with half the maximum step, and ``allcorner bench`` counts them.
   * - 32
     - minor
     - Driver windows are sized from the load with tt speeds, so at ss_droop_hot about half the driver points are voided as unsettled on their first run and rerun with a window twice as long.
     - Mended by the window factor measured on probe runs of the corner against tt. In the sample built at 0d2a1da outside CI none of the 83 ss_droop_hot build runs was voided or rerun.
     - ``allcorner bench`` in every CI run (columns ``voided`` and ``rerun``).
   * - 33
     - minor
     - OpenSTA's ``ccs_ceff`` reads the output current vectors only when the net is a pi model with a resistance; on a lumped load it falls back to the NLDM table, so a check on a lumped load compares the table with itself.
     - The OpenSTA check times the arc twice, on the lumped load and on the same total capacitance split behind a 1 ohm pi model, and counts OpenSTA's ``ccs_dcalc`` trace lines to show the vectors were used.
     - ``tests/sta.test`` and ``sta/check.tcl`` in every CI run.
   * - 34
     - minor
     - OpenSTA 3.1.0 with several libraries in one run takes the supply of every scene from the library the design was linked to, so the CCS delay of the other corners is wrong (tt rise 77.25 ps instead of 80.35 ps with ss_droop_hot read first).
     - The OpenSTA check reads one library a run.
     - ``sta/check.tcl``.
   * - 35
     - minor
     - At 20 ps and 5.76 fF (the constraints of ``sta/ccs_arc.tcl`` with ``report_checks -fields slew`` on the committed ``liberty/allcorner_ccs_tt.lib`` of 2026-12-22), OpenSTA's ``ccs_ceff`` output slew is 2 % (rise, 63.47 against 62.20 ps) and 5 % (fall, 58.00 against 55.20 ps) longer than the simulated transition, while its delays agree with the table within 0.01 %.
     - Still open. The vector itself gives the simulated transition when integrated on its load, so the difference lies in how the slew is derived from it; the playback calculator and its gate will judge the CCS slew against ngspice.
     - ``tests/driver.test`` driver-4.5 (the vector's own slew within 2 % of the run's transition). Our playback of the same vectors at tt, 20 ps and 5.76 fF gives 61.998 ps rising and 54.982 ps falling against the table's 62.204 and 55.196 ps (a probe run during the playback work, on the library of the sample build then), so the vectors carry the simulated slew and the gap lies in OpenSTA's reading of them. It is measured again with OpenSTA in the timed-paths work.
   * - 36
     - minor
     - The kit's ICGx2 has a CLK to GCLK arc without ``timing_type``. The build plan counts such an arc as missing, and the driver tables always hold both edges, while the two conditioned ICGx2 arcs have falling tables only.
     - Not built yet: the rule stands in the ICGx2 pending row. The writer already writes the untyped arc as the kit has it.
     - ``tests/kit.test`` kit-4.10; ``tests/liberty.test`` liberty-4.6; ``allcorner_ccs:todo:cell:ICGx2_ASAP7_75t_R``.
   * - 37
     - minor
     - signoff holds the kit median of this kit's netlists to the 25 % bar of a plain netlist, while the kit's ``.sp`` files carry the layout parasitics.
     - A goal in ``signoff/allcorner.toml`` holds the tt median to 10 %.
     - signoff's goals check in every CI run.
   * - 38
     - serious
     - ngspice's ``meas ... integ`` drops part of the first step after a breakpoint and ends on the last sample before a ``to=`` time that falls between samples. With a 1 fF capacitor in place of the cell it read 0.6944 fC instead of 0.7 fC over a 5 ps rising ramp (0.8 % low), and 0.3472 fC instead of 0.35 fC up to the 50 % crossing. On the real cell, whose time step near the crossing can reach the 0.5 ps maximum, C1 could be off by far more.
     - The pin's charge, its C1 and its C2 are integrated in Tcl from the written waveform of the source current, by trapezoids interpolated at the window ends and at the crossing that ngspice measures. The 1 fF capacitor now reads 1 fF within 0.5 % at every slew.
     - ``tests/receiver.test`` receiver-2.1 (the 1 fF hand check on C1, C2 and the capacitance in ngspice), receiver-3.1 (a synthetic pin of 1 fF to 50 % and 2 fF after it), receiver-3.6 (interpolation at the window ends).
   * - 39
     - serious
     - D of DFFHQNx1 with the clock low keeps a pin current that falls off as 1/t for nanoseconds. In probe runs of the pin deck with 1 to 64 times the standard settling window, at tt and 56.568 ps, it was still 12.2 nA at the end of a 171 ps window and 0.8 nA after 1671 ps, so C2 counted to the window's end grew by 0.4 % for each doubling of the window (0.6391 to 0.6493 fF). The product's old test (the current's change over the last half of the settling time against 1 % of the mean current) passed or failed at random along that tail, so at ss_droop_hot the product reran D at a window twice as long while the gate did not, and every D C2 item of the gate read 0.8 to 1.7 % high.
     - C2 is counted to the settling time, the last moment at which the current lies more than 1 % of the edge's peak current from its value at the window's end, and a run whose settling time falls in the last half of the settling allowance is rerun with a longer window. The gate applies the same rule in its own code. At tt and 56.568 ps, C2 rise moved from 0.6321 to 0.6328 fF between windows of 171 and 1671 ps.
     - ``tests/receiver.test`` receiver-3.4 to 3.4.2 and 3.7 (the rule, a tail just inside and just past 1 % and the allowance), ``tests/receiver_gate.test`` receiver_gate-5.2.2 (the same in the gate).
   * - 40
     - minor
     - The falling edge of D still depends on how long D was high before it, because the slow tail of row 39 is still running when the fall starts. At tt and 5 ps its C2 reads 0.6455 fF after a 106 ps window and 0.6557 fF after 1606 ps (1.6 %); the rising edge, which starts at a fixed 300 ps after power-up, moves by at most 0.24 % over the same windows (at 320 ps).
     - Still open. The product and the gate use the same stimulus and the same rerun rule, so they compare the same history, and the spread is well inside the 10 % bound. A longer fixed hold before the fall would only move the point on a logarithmic tail.
     - The settling probe of ``bin/allcorner`` decks during this work; named in the closing note of the receiver issue.
   * - 41
     - minor
     - A C1 and C2 check that reuses the product's measurement would pass a wrong split as long as the writer copied it faithfully, and one that reads the tables from the measured dict would never see what the writer did to them.
     - The receiver gate reads the four tables back from the written Liberty, finds the 50 % crossing on the waveform's own voltage samples and integrates the charge with its own code. On one real run (D of DFFHQNx1 at tt, 20 ps, clock low) the two measurements agree within 0.5 %.
     - ``tests/receiver_gate.test`` receiver_gate-5.1 and receiver_gate-7.1 (the gate's code on a synthetic pin and on 1 fF in ngspice), receiver_gate-7.2 (the real run), receiver_gate-6.1 and 6.2 (the reader); the ``receiver_swap`` fault in signoff's faults check.
   * - 42
     - serious
     - CLK's C1 spans only 0.321 to 0.360 fF over the whole slew index, well inside the 10 % bound, so the gate at unseen slews alone passed a library whose values were shifted one index along, whose rise and fall tables were exchanged, or whose tables were flat at their mean (0 misses each, at 0.38, 0.21 and 0.80 of the bound in the worst item, in a probe that rewrote the tt library merged at 3fb1d6d and ran the gate on each version). Only the C1 and C2 swap and a factor of 2 were caught.
     - The gate also runs the table's own seven slews and holds the written value to its own measurement of the same run within 1 %, the two measurements differing only by their code and the 0.0001 fF format. In the ``.ci/run`` of 689fa47 the largest such difference was 0.31 % at tt and 0.02 % at ss_droop_hot.
     - ``tests/receiver_gate.test`` receiver_gate-2.3 (1 % just inside and just past, both sides); ``make unseen`` in every CI run.
   * - 43
     - minor
     - The two stored states of CLK of DFFHQNx1 differ by less than 0.1 % in total charge, so the product's measurement picks one and the gate's, on the same slews, can pick the other. In the ``.ci/run`` of 689fa47 the product wrote ``stored_0`` for CLK at tt and the gate compared ``stored_1``.
     - None needed: the two states' C1 and C2 differ by at most 0.31 % at the grid slews, inside the gate's 1 %, and both the fragment header and the gate's report name the state.
     - ``tests/receiver.test`` receiver-4.1 (the state of larger summed charge, in both orders); ``tests/receiver_gate.test`` receiver_gate-3.1; the gate's reports under ``reports/``.
   * - 44
     - minor
     - D of DFFHQNx1 splits its charge differently in its two clock states. With the clock low (master open) C2 exceeds C1 at every slew (0.49 against 0.60 fF at 320 ps rise), while with the clock high C1 exceeds C2 at 320 ps rise (0.53 against 0.47 fF). A pin-level receiver group holds one of them, the state of larger total charge (clock low).
     - Still open. Liberty can hold receiver groups under a timing group's ``when``, but a state-dependent receiver model is not in the plan. The total charge of the written state is the larger in every run, so the written C1 plus C2 does not understate the load.
     - The first receiver probe of DFFHQNx1_ASAP7_75t_R at tt during this work; named in the closing note of the receiver issue.
   * - 45
     - minor
     - The geometric means of the kit's neighbouring slews (7.071 ps and so on) give full-swing ramps off the 0.01 ps print-step grid, so the unseen runs would be refused by the deck's grid check.
     - The unseen slews are rounded so that the ramp lies on the grid (7.072, 14.144, 28.288, 56.568, 113.136 and 226.272 ps), and the gate interpolates the table at the slew actually run. A slew on a grid value, or an interval with none, is an error.
     - ``tests/receiver_gate.test`` receiver_gate-4.1 and receiver_gate-4.2.
   * - 46
     - minor
     - A planted fault judged by rebuilding the whole cell would cost every run of DFFHQNx1 at tt again in the patched copy (77 at tt), because every cache key holds the digest of the code the patch changes.
     - The fault's own check, ``make receiver-check``, measures the receiver tables of CLK alone (14 runs), writes them through the same writer into a one-pin library under ``build/receiver/`` and runs the gate on it (26 runs).
     - signoff's faults check in every CI run (``receiver_swap``).
   * - 47
     - minor
     - The result cache was keyed by the deck and the code, not by the command that measures the run, so a second measurement of the same deck text returned the first one's cached result.
     - The key also holds the post command and, for a procedure, its arguments and body.
     - ``tests/spice.test`` spice-5.2.1.
   * - 48
     - minor
     - The first synthetic pin of the receiver tests had C1 equal to C2 and its crossing on a sample, so a C1 and C2 swap in either measurement, or a wrong split at the crossing, left every test passing.
     - The synthetic pin now takes 1 fF up to 50 % and 2 fF after it, and its samples are shifted 0.037 ps off the crossing and the window ends.
     - ``tests/receiver.test`` receiver-3.1, ``tests/receiver_gate.test`` receiver_gate-5.1.
   * - 49
     - minor
     - A ramp of 6.25 ps (the 5 ps slew) puts its 50 % point 0.005 ps off the 0.01 ps print-step grid, so with a 6.25 ps ramp on one pin and a 12.5 ps ramp on the other no offset on the grid places the data edge's start on it, and the deck's grid check refuses the run.
     - Offsets count in whole print steps from a base of half the difference of the two ramps, taken modulo the step. The search bisects on those steps and the written value is the passing end rounded up to 0.1 ps, so it still passes.
     - ``tests/constraint.test`` constraint-5.5 (each table's data edge sits exactly its offset from the clock, on the grid) and constraint-3.2 (rounding up).
   * - 50
     - minor
     - The 2 ps confirmation only sees a second passing interval that begins within 2 ps above the found value. A synthetic region that passes from -0.5 to 2.0 ps, fails from 2.0 to 3.0 ps and passes above is reported as found at -0.50 ps.
     - Still open. The gate's sweep also spans only 2 ps either side of the table, so neither check would see such a gap. No run of the tt build showed one.
     - ``tests/constraint.test`` constraint-1.5 (a gap within 2 ps is reported, the one past it is not).
   * - 51
     - minor
     - A search whose reference needs a longer window (an output that has not settled within it) would run its offsets in the short window, where a late but correct edge counts as a fail.
     - The reference run records the window factor it needed, and the point's search runs and the gate's sweep take the same factor.
     - No run of the tt build needed a longer window. ``constraint::reference_post`` and ``gate_runs::constraint_reference_post`` return the factor with the delay (``tests/constraint_gate.test`` constraint_gate-4.8).
   * - 52
     - minor
     - Constraint runs cost more than the 1 s of CPU per simulated nanosecond of the budget. The tt build at commit 273d94e ran 2185 constraint runs (11.04 to 11.31 a point, 14 at a first point) in 2262 runs of 1672 s CPU on 8 workers, 0.74 s a run and 1.06 s per simulated nanosecond. In the ``.ci/run`` of 2c51c29 on 2 cores they took 1594 s of CPU (1.01 s per simulated nanosecond) and 900 s of wall time, and the whole run 1382 s.
     - None needed for the CI sample, which stays within its 45 minutes on 2 cores. The release budget takes the measured cost.
     - ``make bench``; ``reports/constraint.md``.
   * - 53
     - minor
     - signoff's arcs check simulates setup and hold at one grid point and says it compares them "only roughly, so a tighter bound is the project's to prove". Its reference check does not judge constraints against the kit and notes them 18 % from the kit's at the median.
     - Our unseen-point gate is the tight check of the tables (1.5 ps), and the OpenSTA check reads the written tables back.
     - ``make unseen`` in every CI run; signoff's notes in its log.
   * - 54
     - minor
     - The fault checks rebuild only the grid point nearest the first unseen pair, whose bilinear weight at (7.072, 7.072) ps is 0.34. A fault that moves that point by less than about 4.4 ps would reach the gate below its 1.5 ps bound.
     - None needed for the two planted faults. ``bisection_keeps_fail`` moves a first point by about 40 ps (to the far end of its 50 ps bracket), and ``pushout_wrong_edge`` fails every run, so the search reports not found before the gate runs.
     - signoff's faults check in every CI run.
   * - 55
     - serious
     - DFFHQNx3's CCS loads run from 1.44 to 92.16 fF, so DFFHQNx1's playback points would land on stored loads, below the lightest load with the receiver, and in no last interval.
     - The playback points of each cell are checked against that cell's own CCS grid, read from the written library: every slew strictly between grid slews, every net's total with the receiver's least and greatest capacitance strictly inside one interval of stored loads, a lumped case in the last interval of each axis, and an out-of-range net.
     - ``tests/playback_gate.test`` gate-5.1 to 5.5 (each rule just inside and just past) and gate-5.7; the gate runs the check before any run. DFFHQNx3's and DFFLQNx2's own points are row 133's.
   * - 56
     - serious
     - Near the rail the equal-time lookup placed the driver pin between the loads by its voltage, but there the loads' voltages cross: the clock's feedthrough lifts the 0.72 fF curve 3 % the wrong way at a 5 ps falling clock. A pin loaded with exactly 0.72 fF walked along the load axis, ran 0.32 ps ahead of its own curve and stopped as out of range. A separate reader's probe found 9 of 42 lumped loads on the table's own grid failing at tt, some with a per-step iteration whose loop gain was 1.3 (1.44 fF, 5 ps rising).
     - The equal-time lookup interpolates across the loads at the net's whole capacitance, with the receiver's C1. The driver pin's voltage is solved by plain iteration where it settles and by bracketing and bisection where the lookup is steep.
     - ``tests/playback.test`` playback-2.9 (exactly 0.72 fF at 5 ps on both edges) and playback-2.8.
   * - 57
     - serious
     - With the range check made only where the equal-voltage lookup stands alone (above 20 % of the swing), the net of 0.1 fF behind 5 kOhm and 10 fF ran 2.9 ps ahead of the 0.72 fF curve at 5 % but was held back before 20 % and played back to a delay with no error.
     - The check is made wherever the equal-voltage lookup is used, from 5 % of the swing on.
     - ``tests/playback.test`` playback-4.3; the gate's out-of-range net (refused at 5.0 to 5.1 % of the swing on both edges at both corners in the ``.ci/run`` of d895f4e).
   * - 58
     - serious
     - At ss_droop_hot a lumped load in the last interval (32.58 fF with the receiver) gave the receiver's D pin a 502 ps rising slew and a 20 fF line 342 ps, past D's 320 ps receiver index and its ``max_transition``. No load between 23.04 and 46.08 fF can drive D within 320 ps there (354 ps at 23.04 fF).
     - The lumped case of the last load interval drives no receiver and is judged at the driver pin; the long line is 15 fF. A receiver pin slew outside its table is an error of the playback, never an extrapolation.
     - ``tests/playback.test`` playback-5.1; ``tests/playback_gate.test`` gate-5.1 and gate-5.3.
   * - 59
     - minor
     - The plan's lightest lumped point, 1.018 fF, sits at 1.455 fF with the receiver's C1, on the 1.44 fF stored load, so the interval from 0.72 to 1.44 fF was never played back between its ends. The points 2.88 and 11.52 fF are loads of the delay tables.
     - Each lumped load is the geometric mean of two neighbouring CCS loads less 0.45 fF, the receiver's C1 at tt (0.57, 2.43, 11.07 and 32.13 fF), so the net with its receiver lies inside the interval.
     - ``tests/playback_gate.test`` gate-5.2 and gate-5.4 (a total that reaches a stored load with its receiver fails).
   * - 60
     - minor
     - The issue's second hand check, a current step into one RC section, cannot be made on ``line:R,C,1``: its driver pin carries no capacitance, so both nodes ramp in straight lines.
     - The exponential hand check runs on a pi net; the one-section line checks the driver pin with no capacitance (an instant step of I R).
     - ``tests/playback.test`` playback-2.2 and playback-2.4; ``tests/playback_gate.test`` gate-4.3 (the same closed form in ngspice).
   * - 61
     - serious
     - Net values given as whole numbers divided as integers, so the gate's ``line r 2.0 c 15 sections 10`` played back as 1 fF sections instead of 1.5 fF and came out 22 ps early against ngspice.
     - The net's values are converted to real numbers before they divide.
     - ``tests/playback.test`` playback-2.4.1.
   * - 62
     - minor
     - Two commands on one build tree used the same run folders, so each voided the other's runs ("no output for point").
     - Each process has its own run folders.
     - ``tests/spice.test`` spice-9.1.
   * - 63
     - minor
     - A current that jumps at a vector's first point costs the trapezoid half a step of charge, 0.025 ps of delay at a 0.05 ps step.
     - None needed for the written vectors, whose first current lies within 2 uA of zero. The hand-check vectors ramp from zero over their first 1 ps.
     - ``tests/playback.test`` playback-2.1 and playback-2.7.
   * - 64
     - minor
     - In the replay, a behavioural current ``(C2 - C1) ddt(v)`` that acts after the receiver's crossing loses charge at the switch in ngspice 45: 0.1 mA into 10 fF with a 5 fF step at 50 % put 90 % 0.33 ps early at a 0.5 ps largest step.
     - The step is a capacitor of the difference to a node that a source holds at the pin's voltage on one side of the crossing and at the crossing level on the other.
     - ``tests/playback_gate.test`` gate-4.2 (C1 and C2 in both orders on both edges against the hand figures).
   * - 65
     - minor
     - The reference holds the receiver flop's clock low, which is the state the library's D receiver tables were measured in at both sample corners. A rebuild that chose the clock-high state for D would compare two different states.
     - Mended. The playback gate reads the receiver state that the library header records for the pin it drives (every input pin has its line), edge by edge, and holds the receiving cell so: every other input sits where the setting edges of that state in the build's own stimulus leave it (``receiver::held_levels``). Where the two edges name different states, each edge comes from a run of its own. A library without the line, or with a garbled one, fails the gate.
     - ``tests/receiver.test`` receiver-9.1; ``tests/playback_gate.test`` gate-10.1, gate-10.2 and gate-9.3 (at tt, 7.072 ps into 0.57 fF, D held with its clock high gives a slew at D more than 2 % from that with it low, on both edges).
   * - 66
     - serious
     - Each cache key held a digest of every file under ``lib/``, so an edit to the Liberty writer, the playback, the build or a gate moved every key and the next release simulated every cell again, about 20,000 CPU-s for twelve cells at tt (nearly 3 hours on 2 cores). Voided runs were never cached, so even an unchanged rebuild simulated them again (52 of 129 runs at ss_droop_hot).
     - The key covers the rendered deck, the netlist, card and OSDI model, the ngspice version, the point's own fields, and the code of the package holding the run's measurement with every package it requires (the spice package always). Voids of runs that ngspice finished are cached with their reason. ``allcorner char -cached``, ``make release CACHED=1`` and ``make cached-release`` merge cached cells and fail, naming the count, when a run is missing.
     - ``tests/spice.test`` spice-6.1 (edits to the writer, build and grid keep every key), spice-6.2 (edits to a measuring package move exactly the keys that depend on it), spice-6.3 to 6.6, spice-3.4, spice-7.1 to 7.3, spice-8.1 and 8.2; ``tests/deck.test`` deck-3.1; ``make cached-release`` in every CI run, straight after the sample.
   * - 67
     - serious
     - The plan's check of the 1 ps step compared the runs 0.1 ps outside the final 0.2 ps bracket at 0.5 ps. A boundary that moved from the bracket's failing end to 0.09 ps above its passing end, 0.29 ps in all, would pass, and a whole table shifted that far would be written at a corner with nothing to compare against.
     - At each extreme point the final bracket is first halved at 1 ps until it is 0.03 ps wide or less. The runs at 0.5 ps then stand 0.1 ps less that width outside it, so a boundary that passes lies within 0.1 ps of the one the search found.
     - ``tests/constraint.test`` constraint-9.1 (boundaries 0.06 ps away either side pass, 0.11 ps away either side are refused) and constraint-9.3 (a void run refuses the table).
   * - 68
     - moderate
     - Six doublings of a 0.4 ps bracket reach 25.6 ps, where today's 4 ps bracket reaches 256 ps. An in-line prediction 52 ps off at a slow corner would end not found.
     - A narrow bracket may double until it reaches at least as far as the 4 ps bracket's six doublings (ten doublings at 0.4 ps and nine at 0.8 ps, 409.6 ps).
     - ``tests/constraint.test`` constraint-3.1.3 (409.59 ps found, 409.61 ps not, from both bracket widths).
   * - 69
     - serious
     - At ss_droop_hot the driver and receiver windows, constants set for tt, voided 52 of 129 runs as unsettled, and six of the doubled 46.08 fF reruns stopped with ``timestep too small`` at the start of the measured clock ramp, past 4 ns. The time walked at the 0.5 ps step arrived a few ulps short of that breakpoint, so the solver stepped across a sliver and its next step fell below the least step. Every deck time was on the print grid, and the same deck ran with the clock edge moved by 0.01 ps.
     - Each arc has two probe runs (smallest slew, lightest and heaviest load) and each input pin one per state, with long windows, at tt and at the build's corner. The window factor is the greatest corner-to-tt ratio of their settling times and never below 1, so tt keeps its windows, and the doubling stays as the rescue. A probe without a result fails its arc or pin. Driver runs set ``option minbreak=1e-18`` after the stimulus section's ``reset`` (before it the reset drops it), so breakpoints that close are one.
     - ``tests/driver.test`` driver-5.1 to 5.3 and 6.1 to 6.6, ``tests/receiver.test`` receiver-5.1 to 5.5; the ss_droop_hot bench of the CI run (voided, rerun and tstep_err columns).
   * - 70
     - moderate
     - Sharing a reference by the stored value alone would pair the tables of two constrained pins, or of two ``when`` states, at one slew pair.
     - A reference run's name carries the constrained pin, the ``when`` state, the stored value, the timed output edge, the slew pair, the offset and the step, and runs are shared exactly where names agree.
     - ``tests/constraint.test`` constraint-8.1 (setup rise and hold fall of D share each pair, 14 runs for two 2 by 3 tables; setup fall, pin SI and a ``when`` state get names of their own).
   * - 71
     - moderate
     - A void shared reference affects both tables that use it.
     - The point is a miss in both tables. A void flatness run at one end of a row makes that end and the points between misses, and the other end stands on its own pair.
     - ``tests/constraint.test`` constraint-8.2.
   * - 72
     - moderate
     - One flatness run at a row's first column stands for all seven clock slews, and the setup-type reference standing in for a hold table's own was measured to agree at tt only.
     - Each row has a flatness run at its first and its last column. A row that is not flat at either end gets a far run at every point. Each hold table's own reference (old data stored, new data one phase after the edge) is run at its four corner points, and the table's points are misses unless it agrees with the shared one within 1 % at each.
     - ``tests/constraint.test`` constraint-8.3 and constraint-8.4 (1 % either side of each limit); the step-check and flatness lines of every build's fragment header.
   * - 73
     - moderate
     - A cached pass or fail would carry the reference it was judged against.
     - None needed. The cache holds the run's crossings and levels, and the judgement is made after the lookup against the point's reference.
     - ``tests/constraint.test`` constraint-6.1 (``constraint::post`` returns crossings and levels only).
   * - 74
     - moderate
     - The digest follows ``package require`` lines, so a measurement proc that calls a package it does not require (loaded by the build) would be left out, and a missed dependency serves stale results.
     - The Tcl patch level and the versions of tcllib's ``sha256`` and ``tcltest`` are part of the key now. The test of the procs each measurement reaches stands.
     - ``tests/spice.test`` spice-6.5, spice-6.7 and spice-6.9 (each version moves the key).
   * - 75
     - moderate
     - With 0.4 ps brackets a ``bisection_keeps_fail`` search ends at most 0.4 to 0.8 ps above the boundary, which the 1.5 ps gate cannot see.
     - None needed for the fault's own check, which rebuilds one grid point alone as a first point (50 ps bracket), so the fault still ends 50 ps out. That check now also searches the point again at 0.5 ps, because the moved failing end disagrees with the second simulation.
     - ``tests/constraint.test`` constraint-2.1; signoff's faults check runs ``make setup-check`` in every CI run.
   * - 76
     - moderate
     - The release projection sits near the 100 hour target, and a table searched again at 0.5 ps costs about 1.5 more runs a point.
     - The projection is measured and written with the runs it came from, and each build's fragment header and bench name every table searched again.
     - ``reports/cost.md``.
   * - 77
     - minor
     - An interior point whose neighbours below and left are found but whose corner is not had no rule.
     - The in-line rule along an axis with two found points, else the one below with the 4 ps bracket.
     - ``tests/constraint.test`` constraint-3.1.4.
   * - 78
     - minor
     - The plan's wording of the doubling did not say that the half-width doubles each time.
     - None needed in the code, which doubles it each time.
     - ``tests/constraint.test`` constraint-1.3 and constraint-3.1.3.
   * - 79
     - minor
     - Corner values kept in package code would move every key at every corner when one corner is added or changed.
     - None needed. The corner table is ``corners.tcl`` at the repository's root, outside the digest, and its values reach the key through the rendered deck only.
     - ``tests/spice.test`` spice-6.2 (an edit to ``lib/corner.tcl`` itself moves the keys).
   * - 80
     - minor
     - A reference key that named the table would simulate a shared reference twice.
     - The name carries only the fields of row 70, and the run list is made unique by name.
     - ``tests/constraint.test`` constraint-8.1 (14 runs asked for two tables).
   * - 81
     - minor
     - Runs that stopped with ``timestep too small`` were not cached, so a release from a full cache would simulate them again.
     - A void from a run that ngspice finished is cached with its reason; an exit status, a missing point or an unknown line before the first point is not.
     - ``tests/spice.test`` spice-7.1 to 7.3.
   * - 82
     - minor
     - A window ratio measured at one load and applied at the heaviest would undersize the windows where the drive resistance slows more than the intrinsic delay.
     - The driver probes run at the lightest and the heaviest load, and the greater ratio is taken.
     - ``tests/driver.test`` driver-6.2 (unequal probes in both orders).
   * - 83
     - minor
     - The unseen gates build their own driver and receiver decks at window factor 1. At ss_droop_hot, in the ``.ci/run`` of 9567d15, 20 of their 102 runs were voided as unsettled and rerun and one stopped with ``timestep too small``, and the receiver gate's grid items sat up to 0.34 % from the tables (the build's windows are now 1.435 to 1.685 times longer there).
     - Mended. Every gate but the receiver gate starts its runs with the window factor the build measured on the cell's clock-to-output arc, and the receiver gate with each pin's; the probes come from the build's cache. In the sample and gates run at 0d2a1da outside CI (``make sample unseen``, 4 jobs) the ss_droop_hot gates made 97 runs, none voided or rerun and none stopped with ``timestep too small``, where the same gates at c4ef2ec made 130 runs with 33 voided and rerun and one such stop.
     - ``tests/playback_gate.test`` gate-9.2 (every gate's first runs carry the factor, a context without one fails); the gates' lines of ``allcorner bench`` in every CI run.
   * - 84
     - serious
     - The bench's line of constraint runs and CPU a point counted the references and searches but not the 0.5 ps step check, so it showed 6.32 runs and 3.53 CPU s a point where the work was 6.77 and 3.88.
     - The line sums the step check too.
     - ``tests/build.test`` build-5.3.2 (a record with a step check stage: 9.00 runs and 5.50 CPU s a point).
   * - 85
     - moderate
     - A hold table's own reference was compared with the shared one at its first point only, where the output settles soonest and the two differ least.
     - It is run at the table's four corner points and must agree within 1 % at each. In one run outside CI of the references and of the hold tables' own references at tt and ss_droop_hot, with the code committed as 228c4d2, they differed by 0.024 % at most (hold fall at D 320 ps and CLK 5 ps, ss_droop_hot).
     - ``tests/constraint.test`` constraint-8.4 (1 % either side of the limit, a difference at a corner other than the first, a void own reference; one at an interior point is not looked at).
   * - 86
     - moderate
     - A point between a row's ends kept the far delay of the row's first end as its own, which compares a run at one clock slew with one at another.
     - A point judged by its row keeps no far delay; only a point judged by its own pair, the row's ends included, keeps one.
     - ``tests/constraint.test`` constraint-8.1 and constraint-8.2.
   * - 87
     - moderate
     - The hold cross-check uses the 1 % flatness limit, and near the pushout knee a 1 % change of the reference can move an offset by more than 0.3 ps.
     - Still open. The measured differences (0.024 % at most at tt and ss_droop_hot) are far inside it, and a tighter limit waits for measurements at more corners.
     - The run outside CI named in row 85.
   * - 88
     - minor
     - What follows a miss, a failed confirmation, a void end run or a reached doubling limit was not written in the rules the reader saw.
     - None needed in the code. Each ends the search with its status (not_interval, not_found, void), the point is a miss, its table is not written, and the build fails unless a pending row names the arc.
     - ``tests/constraint.test`` constraint-1.5 to 1.7 and 3.1.3; ``tests/build.test`` build-3.8.
   * - 89
     - minor
     - A reference run's name carries no cell, corner or load.
     - None needed. Names are used within one build of one cell at one corner, and the cache key holds the rendered deck with the load and the corner.
     - ``tests/spice.test`` spice-6.3.
   * - 90
     - minor
     - Constraint runs at a slow corner do not take the measured window factor, and their ample distance stays at 150 ps plus half ramps.
     - Mended. The constraint references, searches and step checks start at the corner's window factor, measured on the cell's clock-to-output arc, and the references' own reruns still lengthen it. At tt the factor is exactly 1, so the committed tt tables did not move.
     - ``tests/constraint.test`` constraint-7.0; ``reports/movement-vectors.tt.md``.
   * - 91
     - minor
     - ngspice's own configuration (its spinit file, a rebuilt binary with the same version text) is outside the cache key.
     - The content of the spinit ngspice reads, found as the first folder of its own ``$sourcepath`` that holds one, is in the key, and an ngspice that reads none fails. A rebuilt binary that prints the same version text stays outside the key, which is left open.
     - ``tests/spice.test`` spice-6.10 (the digest is of the file ngspice reads, not of a spinit in the folder that asks).
   * - 92
     - minor
     - ``minbreak`` is set on driver runs only.
     - Mended. ``option minbreak=1e-18`` follows ``reset`` in the template's stimulus section, so every run built on a template has it, and a template without it fails to parse. The replay deck sets it in its options.
     - ``tests/deck.test`` deck-1.5; ``tests/driver.test`` driver-6.6 (driver, receiver and constraint runs).
   * - 93
     - minor
     - Searching a refused table again at 0.5 ps costs about 1.6 runs a point more, which would take a tt build past 8 runs a point.
     - None needed beyond counting it. The bench and the fragment header name every table searched again, and none was at tt, ss_droop_hot or ff.
     - The fragment headers of the CI and cost builds.
   * - 94
     - serious
     - The timed-path cases at ss_droop_hot asked for setup slack, but the sample's ss_droop_hot fragment carries no setup table, so OpenSTA has no check at D and the figure would be missing. The kit's TT library set against a 0.63 V, 125 C run measures the corner, not the wire model.
     - The gated figure is the arrival at D. Slack is reported only where the library has setup tables, and is checked against the clock period less the setup time and the arrival. The kit's column is timed only at the kit's own card, supply and temperature.
     - ``tests/path_gate.test`` path-1.4, path-3.4, path-5.1 and path-5.2; the path gate of ``make unseen`` at both sample corners.
   * - 95
     - serious
     - The arrival hardly sees the net's resistance. With all of it lost, the 1 kOhm, 10 fF line arrives only 2.9 % (rise) and 3.6 % (fall) early at tt, inside the 10 % bound, and a SPEF written with ``*R_UNIT 1 OHM`` over kOhm values reads with no warning (hand-written SPEF files timed by OpenSTA on the tt library of 667de3c, outside the repository).
     - Every timing run reads OpenSTA's Elmore delay of each case net back against ours from the net we wrote, within 1e-5 (``prima`` builds no Elmore model, so its process reads none, and the same file is read back in the others). The wire's own delay is gated beside the arrival. The planted fault ``spef_ohm`` writes the ohm unit, and its own check is ``make path-check``.
     - ``tests/timing.test`` timing-2.12 and timing-2.14; ``tests/spef.test`` spef-6.1 and spef-6.2; signoff's faults check runs ``spef_ohm`` in every CI run.
   * - 96
     - serious
     - A 3 kOhm, 30 fF line drives D past its 320 ps max_transition (330 ps at tt and 516 ps at ss_droop_hot on the rise, in ngspice runs of the path at 9b7d766 outside CI), so the playback refuses it and 9 of 60 rows of the four-way table would have no figure.
     - The longer line is 2 kOhm and 25 fF (261 ps at D on the rise at tt). At ss_droop_hot any line over about 20 fF takes D past 320 ps, so the playback's refusal of a receiver slew outside D's tables stands only where ngspice's slew at D lies outside them too, and the table prints it as refused.
     - ``tests/path_gate.test`` path-3.6; the ss_droop_hot path gate.
   * - 97
     - moderate
     - The SDF round trip could pass with its annotation broken if the fresh process read the SPEF as well, since a dropped ``INTERCONNECT`` would simply be calculated again.
     - The fresh process reads the library, the Verilog and the SDF only. ``report_annotated_delay`` and ``report_annotated_check`` must show nothing unannotated, and every arrival must equal the timed one within 0.00021 ps at four digits.
     - ``tests/timing.test`` timing-6.1 to 6.8; ``make sta``.
   * - 98
     - moderate
     - A case net missing from the SPEF would go unnoticed, and ``report_parasitic_annotation`` always lists the clock, data and output ports' nets.
     - The timing run counts only the case nets' drivers among the unannotated and partly annotated ones, and any of them fails the run.
     - ``tests/timing.test`` timing-2.11.
   * - 99
     - moderate
     - ``report_net`` prints no resistance, its total holds the pin's capacitance, and a wrong ``*D_NET`` total reads silently.
     - The SPEF tests compare the wire capacitance line, the reduced pi model and the Elmore delay under ``dmp_ceff_elmore``, and check the ``*D_NET`` total themselves.
     - ``tests/spef.test`` spef-3.2, spef-4.2, spef-4.3 and spef-5.1.
   * - 100
     - moderate
     - The plan had no runs for ``prima``. Shifting the vector times and ``reference_time`` together changed nothing, and shifting the times alone moved both CCS calculators alike.
     - Runs on library copies found the cause in the wrong-way lead at the start of each vector. Vectors now start where the output's charge last comes back through zero before the 50 % crossing, and a vector that starts against its edge fails the writer.
     - ``tests/driver.test`` driver-4.6 and driver-7.1 to 7.7; ``reports/rc-comparison.md``; the ``prima`` column of the path gate in every CI run.
   * - 101
     - minor
     - The setup slack had no clock period, and at ss_droop_hot ``report_checks`` prints "No paths found".
     - The period is 500 ps. Arrivals are read through ``find_timing_paths -unconstrained``, and the slack is checked against the period less the setup time and the arrival.
     - ``tests/path_gate.test`` path-3.4; ``tests/timing.test`` timing-4.3 and timing-4.5.
   * - 102
     - minor
     - The IOPATH check at 20 ps and 3.0 fF interpolated the load axis only.
     - The first case is at 56.568 ps, so the check lies between points of both axes. Its tolerance is 0.002 ps, and tables whose rise and fall lie within 0.004 ps of each other fail, because a swapped edge would pass there.
     - ``tests/timing.test`` timing-5.1 to 5.4; ``make sta``.
   * - 103
     - minor
     - The plan's cost left out the fresh OpenSTA processes that read the SDF back.
     - None needed. They are counted in the elapsed time of the whole CI run.
     - The elapsed time of every CI run.
   * - 104
     - moderate
     - On the 2 kOhm, 25 fF line (rising D), ``ccs_ceff`` puts the driver pin early and the wire late by about as much, so the wire's delay lies past 10 % of ngspice's while the arrival is within 2 %. Before the vectors started at the output's onset this was 3.06 ps against 29.78 ps (10.3 %) at ss_droop_hot and inside the bound at tt; with the onset it is 4.08 ps against 29.91 ps (13.6 %) at tt and 3.28 ps (11.0 %) at ss_droop_hot (``make sample`` and ``make unseen`` at 9fd62e8, outside CI).
     - Still open. The wire delay is gated at 10 % or 2 ps, and these six items (three clock slews at each sample corner) are listed by name with their measured error in ``tests/cases/paths.tcl``. A listed item that passes fails the gate, and any other wire miss fails it as well.
     - ``tests/path_gate.test`` path-3.5, path-3.7 and path-3.8; the path gate at both sample corners.
   * - 105
     - minor
     - With the vectors starting at the output's onset, ``ccs_ceff`` moved by 0.2 to 2.0 ps on the playback gate's nets, mostly away from ngspice (OpenSTA runs on copies of the tt and ss_droop_hot libraries of 667de3c with the onset's vectors from new ngspice runs, outside the repository).
     - None needed. It takes the time at which the vector leaves 0 V as the start of its first Ceff region. The arrivals stay inside 10 % by far.
     - The path gate at both sample corners.
   * - 106
     - minor
     - OpenSTA 3.1.0 keeps the previous calculation's crossings when ``prima``'s driver never switches, and aborts under both CCS calculators on a vector that starts with two or more points of zero current.
     - Not ours to mend. The writer never writes such a vector, because a vector's first current must drive its edge.
     - ``tests/driver.test`` driver-7.6.
   * - 107
     - minor
     - The path's capturing flop is clocked, while the playback gate's receiver is held low, and the two differ in D's capacitance.
     - None needed. The second simulation of the path test holds the arrival to 1 % and the slew at D to 2 % of the held receiver's. The falling slew differed by 1.3 % when the test was written.
     - ``tests/path_gate.test`` path-6.1.
   * - 108
     - serious
     - The wire delay, gated when it came in, missed on the 2 kOhm, 25 fF line at ss_droop_hot and was then turned into a reported figure, so any other wire error would pass as long as the arrival held.
     - The wire delay is gated again, with the known misses listed by case, edge and corner (row 104).
     - ``tests/path_gate.test`` path-3.5, path-3.7 and path-3.8.
   * - 109
     - serious
     - The committed RC comparison held none of the four-way tables, which ``make unseen`` writes only into its build folder.
     - The tables of a named CI run are written into the committed report by ``bin/allcorner rc-comparison``, below its marker line.
     - ``tests/path_gate.test`` path-5.4; ``reports/rc-comparison.md``.
   * - 110
     - moderate
     - The fault's comment, the README and the report said the wire delay or every timing run caught what only the Elmore read-back of the non-``prima`` runs catches.
     - The texts now say what each check does.
     - None.
   * - 111
     - moderate
     - The RC comparison's generator, the gate's OpenSTA runs and the path gate alone had no tests for missing or garbled input.
     - Tests for a missing report, marker or data file, garbled and empty data, a failed OpenSTA run kept as an error, the kit's run at its corner only, and a missing built library.
     - ``tests/path_gate.test`` path-5.4, path-7.1 and path-7.2.
   * - 112
     - minor
     - The IOPATH check's 0.004 ps separation of rise and fall, the SDF's rounding and the largest SDF gap had no case just past or just inside, or no case with unequal values in both orders; nor had the four-way ranges.
     - Cases at 0.0039 and 0.0041 ps, an IOPATH just inside its rounding, two unequal gaps in both orders, and the ranges with the items in both orders.
     - ``tests/timing.test`` timing-5.5, timing-6.9 and timing-6.10; ``tests/path_gate.test`` path-5.3.
   * - 113
     - minor
     - The bounds of the path test's second simulation were written after the two simulations had been compared.
     - The test now gives its reason: the clock state moves D's capacitance by at most 2.3 % of the load, which bounds the slew's move, and 1 % on the arrival still tells the two edges apart. Both simulations share the net's SPICE lines, so an error in them would be common to both, and the gate's comparison with OpenSTA and the Elmore read-back stand against that.
     - ``tests/path_gate.test`` path-6.1.
   * - 114
     - moderate
     - The onset took a window's first sample, whose charge is exactly zero, as a return through zero, so a run without the wrong-way dip would have started its vector at the clock's ramp again with no error. Scaling the early current of a tt run (5 ps, 46.08 fF, fall) by 10 did that.
     - The charge must go below zero and come back before the 50 % crossing, and a window where it does not fails its run. Every vector of both sample libraries starts 35 ps or more after its window's start.
     - ``tests/driver.test`` driver-7.4 and driver-7.8.
   * - 115
     - moderate
     - The reduction to 12 points holds the charge and the 50 % crossing but not the 10 % and 90 % points, so a vector's own slew can differ from the run's: 11 % long at ss_droop_hot, 320 ps, 0.72 fF, falling (33.7 ps simulated).
     - Mended. Knots sit at ngspice's crossings of the lower and upper slew thresholds and the output threshold, the fit puts exactly that share of C times VDD on the load there, and the writer fails a vector whose own slew, integrated into its own load as OpenSTA does it (trapezoids, linear between points), lies more than 1 % from its run's. The worst own-slew error of the written vectors is +0.051 % at tt and +0.026 % at ss_droop_hot in the build at 0d2a1da outside CI, within the 12 points, so the budget did not move.
     - ``tests/vector.test`` vector-1.4 and vector-1.5; ``tests/driver.test`` driver-3.1, driver-3.3 (a constant current into a capacitor gives 112.000 ps, 0.8 C V / I), driver-3.6 (the old reduction's vector of a pulse is 4.3 % long and refused) and driver-4.5; ``tests/liberty.test`` liberty-3.10.
   * - 116
     - minor
     - The least-squares fit moves the vector's first current off the simulated onset current (+41 % at tt, 5 ps, 46.08 fF, rising).
     - Mended. The first knot holds the simulated onset current and the last the simulated end current; the fit does not move them.
     - ``tests/driver.test`` driver-3.2.
   * - 117
     - minor
     - The writer's onward check leaves out the last segment. 56 of 70 tt vectors end on a current against their edge, and two (fall at 320 ps and 5.76 fF, rise at 320 ps and 1.44 fF) put the next-to-last voltage 0.02 to 0.03 % above the rail, which would give OpenSTA a negative final resistance there.
     - Mended. Every segment, the last one too, must carry charge along the edge, and the output must stay short of the rail at the next-to-last point. The fit holds any knot that would come out short of 1 nA along the edge at that bound, and the next-to-last where needed so the last segment drives the edge while the end current runs against it.
     - ``tests/vector.test`` vector-1.9 and vector-1.10; ``tests/driver.test`` driver-3.7; ``tests/liberty.test`` liberty-3.9 and liberty-3.11.
   * - 118
     - minor
     - A vector now opens at 17 to 31 % of its peak current, which a reader that expects a vector to start near zero current might mishandle. OpenSTA 3.1 takes the step.
     - None needed for OpenSTA, the only reader we target.
     - The path gate's OpenSTA runs.
   * - 119
     - serious
     - The cache key covered ``lib/constraint.tcl``, where the search and the judge live, so a new cell kind's criterion (the clock gate's pulse rule, the scan flop's states) would re-key every flip-flop's constraint runs and gate runs, about 9 CPU hours at tt, and the release cost counted no unseen-point gate run.
     - The key covers what renders a run's deck and reads its output, never what searches or judges: ``lib/capture.tcl`` builds and reads the constraint runs, ``lib/constraint.tcl`` searches and judges, ``lib/gate_runs.tcl`` reads the gates' runs and the gate files build and judge them. ``allcorner cost`` counts the gates as a release runs them (the CI sample's four pairs a table) from gate records of ``allcorner unseen``.
     - ``tests/spice.test`` spice-6.1, spice-6.2, spice-6.8 (editing the judge or the search keeps every key, editing the deck renderer moves them) and spice-6.11; ``tests/cost.test`` cost-2.1, cost-2.8, cost-3.1 and cost-3.3; ``reports/cost.md``.
   * - 120
     - moderate
     - The split's proof that every gate's items and reports equal the parent's cannot hold as asked: the playback's CPU time is read from the process at 10 ms steps, each report names its run, and the split moves every gate run's key, so the runs are simulated again rather than read from the cache.
     - The comparison leaves out the playback's CPU time, its table and the run line, and says that the gate runs were simulated again. It was run once, at f1f4f7b against c4ef2ec on the cached build outside CI; everything else was equal but the file name of each report's first line.
     - The closing note of the issue; no test, because the split is a one-time change.
   * - 121
     - moderate
     - ngspice's ``$sourcepath`` begins with ``.``, so taking its first folder that holds a spinit would key a spinit in whatever folder asks, which ngspice does not read.
     - The ``.`` entries are passed over.
     - ``tests/spice.test`` spice-6.10 (a decoy spinit in the asking folder leaves the digest that of the file ngspice reads).
   * - 122
     - moderate
     - The path gate's capturing flop is clocked by the launching clock, so D receives its edge with that flop's clock high, while the library writes D's receiver tables in ``clk_low`` (the larger charge). On the 1 kOhm, 10 fF line at tt with a 20 ps clock, a probe outside the repository gave a slew at D 0.58 % (rise) and 1.27 % (fall) shorter with the clock shared than with it held low, so part of ``ccs_ceff``'s long slew at D on the path cases is this state and not the vectors.
     - Still open. The before-and-after table of ``reports/rc-comparison.md`` keeps the state the same on both sides, so the vectors' share of the change stands. A reference with the capturing clock held low beside the real one would separate the two.
     - None.
   * - 123
     - moderate
     - The driver's window factor applied to the constraint runs lengthens their simulated time at ss_droop_hot by about 22 % (639.6 to 778.3 ps a search run, in a probe outside the repository), which the release cost did not know.
     - The release cost is measured again from fresh builds with the factor, together with the gates' cost.
     - ``reports/cost.md``.
   * - 124
     - minor
     - Pinning the lower threshold to 10 % of the charge and the upper to 90 % reverses a falling edge, which reaches the upper threshold first.
     - Each anchor takes its share of the swing from the level it crosses and the rail the edge leaves, in time order.
     - ``tests/driver.test`` driver-3.10 and driver-3.1 (a falling pulse).
   * - 125
     - minor
     - Whatever decides that a reference voids (its prior state and "unsettled" rules and the level share) is measuring code, since those voids are cached and set the windows the searches inherit; left with the judge it would either fall outside the key or be copied.
     - ``capture::reference_delay`` and ``gate_runs::constraint_reference`` hold those rules, and both judges read their level share from there.
     - ``tests/spice.test`` spice-6.7.
   * - 126
     - minor
     - With the gates' run builders in the keyed package, it required the driver package and with it the vector checks, so a change to a vector tolerance would re-key every gate run, although neither their decks nor their reading depend on it.
     - ``lib/gate_runs.tcl`` keeps only the readers of the gates' output; the builders are in the gate files, and what they render is in the key anyway.
     - ``tests/spice.test`` spice-6.2 (driver, numeric and vector edits keep the gate run's key).
   * - 127
     - minor
     - Moving ``minbreak`` into the template left a later template free to drop it silently, and the replay deck, which is no template, without it.
     - A template whose stimulus section sets no ``minbreak`` right after its ``reset`` fails to parse, and the replay deck sets it in its options.
     - ``tests/deck.test`` deck-1.5.
   * - 128
     - minor
     - A receiving cell's hookup per state written by hand is a second flop table that a new cell kind would not follow.
     - The held levels come from the build's own state-setting stimulus, so a state it does not know fails.
     - ``tests/receiver.test`` receiver-9.1.
   * - 129
     - minor
     - Held in ``clk_high`` by tying its clock to the supply from the start of the 20 ps supply ramp, the receiving flop's start-up crawled at steps of about 15 fs, and one reference ran for minutes.
     - A held-high input rises at 40 ps, once the supply is up, as the deck's own first clock edge does.
     - ``tests/playback_gate.test`` gate-10.2 and gate-9.3.
   * - 130
     - minor
     - The setup and hold gate under the pass-fail criterion, which runs no reference, started its sweeps at window factor 1 whatever the corner.
     - It starts at the corner's window factor.
     - ``tests/playback_gate.test`` gate-9.2.
   * - 131
     - moderate
     - At ff the output settles on the rail, so a run's charge lies within 1e-5 fC of C times VDD (DFFHQNx1_ASAP7_75t_R, 5.76 fF, falling, at 5, 80 and 160 ps), and printing each current to 1 nA moved the vector's charge past C times VDD before its last point. The rail check failed the three points and the build stopped, in the cost build of 7479c00 at ff outside CI.
     - The whole charge of the fit is held short of C times VDD by the window's span times the current format's step, which bounds what rounding can add; the charge check allows far more.
     - ``tests/driver.test`` driver-3.11 (it fails with the reduction of 7479c00).
   * - 132
     - serious
     - The CI sample was to build one constraint table of DFFLQNx2, but every build reads the one pending list, so a row that excused the other tables in CI would drop them from ``make release`` at tt too, and the cell could never be whole. Building it whole in CI instead was estimated at about 788 s of wall time on 2 cores, past the budget.
     - The sample's own list in the ``Makefile`` names what the sample leaves out (``allcorner char -leave-out``), with its reasons in ``signoff/allcorner.toml``. The pending list never shrinks a build, and the old row that put off setup and hold at ss_droop_hot became a leave-out of the sample there.
     - ``tests/build.test`` build-2.2 (no pending row puts off setup and hold), build-2.5 (``make -n`` of the sample carries the leave-outs and of a release none), build-4.7 (a left-out table is named in the header, skipped by the gate with a note, and a table missing without a note stops the gate); the release run at tt builds DFFLQNx2 whole while CI builds its two tables.
   * - 133
     - serious
     - DFFHQNx3 stores CCS loads from 1.44 to 92.16 fF against DFFHQNx1's 0.72 to 46.08 fF, so DFFHQNx1's playback points (1.018, 2.88, 11.52 and 32.58 fF) land on two stored loads, one below the lightest with its receiver, and none in the last interval.
     - Unseen points come from each cell's own grids, one in the last interval of each axis, the lightest above the lightest stored load with its receiver.
     - ``tests/playback_gate.test`` gate-5.9 (DFFHQNx3's and DFFLQNx2's cases pass the grid check on the kit's grid of every flavour) and gate-5.10 (DFFHQNx1's cases fail DFFHQNx3's grid); the playback gate of the release at tt passed all 22 items of each of the six cells (``reports/release-tt.md``).
   * - 134
     - serious
     - The driver deck's clock measure looked for a rising CLK. On DFFLQNx2_ASAP7_75t_R at tt that finds the fast rising clock edge after the window, at 471.3 ps, and gives a delay of -49.6 ps.
     - The clock source idles at the level its capturing edge leaves, taken from ``clocked_on``, and every clock measure and reading takes the capturing edge's direction.
     - ``tests/kit.test`` kit-20.1 to 20.4 (roles from the skeleton, a garbled or missing ``clocked_on`` fails); ``tests/constraint.test`` constraint-5.5.1 and 6.2 (a falling-edge capture and its reading); the falling-edge hand check in ``tests/driver.test``.
   * - 135
     - moderate
     - Named by their count of clock edges, the receiver states would put DFFLQNx2's D run with one clock edge into ``clk_high`` although its clock is then low, and the playback gate would hold the receiving flop's clock low in a state the library records as ``clk_high``, which understates its charge by 10 to 20 %.
     - A data pin's states are named by the physical clock level, and the levels at which a receiving cell is held start from the clock's idle level.
     - ``tests/receiver.test`` receiver-9.1 and 9.2 (held levels and state-setting edges of a rising and a falling-edge flop).
   * - 136
     - serious
     - ``make release`` goes through the same ``lib`` and ``frag`` targets as the sample, so nothing but habit kept a leave-out off a release, and a gate that judged only the tables a library carries would let a table missing from a release library pass unseen.
     - Only ``make sample`` passes a leave-out. The setup and hold gate skips a missing table only where the cell's note names it as the sample's leave-out or a pending row leaves its arc out, and otherwise stops. The release report refuses a fragment that names a leave-out. The pending list carries ss_droop_hot among the corners not built whole.
     - ``tests/build.test`` build-2.5 and build-4.7; ``tests/release.test`` release-5.4.1.
   * - 137
     - serious
     - ``sta/check.tcl`` named DFFHQNx1 and timed the rising clock with ``setup_rising`` and ``hold_rising``, so OpenSTA never read DFFLQNx2's ``falling_edge`` CCS arc or its ``setup_falling`` tables.
     - The STA and Yosys checks take their cells as arguments, time each flop at the edge its ``clocked_on`` names, look up only the tables the library carries, and map a negative-edge counter onto the falling-edge flop.
     - ``tests/sta.test`` sta-5.1 to 5.9 and synth-1.4 to 1.6; ``make sta`` and ``make synth`` in CI on both sample cells.
   * - 138
     - moderate
     - ``build::unseen`` ran the path gate on every cell, but the path cases are written for DFFHQNx1 only.
     - The path gate runs for a cell that ``tests/cases/paths.tcl`` lists and prints a note for every other cell. The timed paths of a falling-edge flop wait, and DFFLQNx2 is timed in CI through ``make sta`` only.
     - The notes of ``make unseen`` in CI; ``tests/path_gate.test`` path-1.2.
   * - 139
     - moderate
     - The merge took any fragment it found, so a cell whose model missed a gate after its fragment was written could not be left out of the library by its row.
     - A cell whose pending row ``allcorner:liberty:CELL/CORNER/present`` stands is left out of the merge, fragment or not, with a line saying so.
     - ``tests/build.test`` build-4.8.
   * - 140
     - moderate
     - DFFLQNx2's rise_transition at 92.16 fF is 412 ps at tt in the kit, and 46.08 fF already gives about 360 ps at ss_droop_hot, past D's 320 ps max_transition, so a receiver case in the last load interval would drive a pin past its limit.
     - The case in the last load interval has no receiver and is judged at the driver pin, as on DFFHQNx1; the receiver cases stay at or below 34 fF.
     - ``tests/cases/unseen.tcl`` and gate-5.9.
   * - 141
     - minor
     - The L and SL flavours are faster than R (the kit's DFFHQNx1 cell_fall at 5 ps and 0.72 fF is 45.40, 34.77 and 28.52 ps for R, L and SL), so their window factor against R at tt is always 1, and DFFHQNx3_R and DFFLQNx2_R get 1 by definition against constants set on DFFHQNx1_R and never measured on them.
     - No change of the floor. The factor's reference is the R flavour of the same cell at tt, measured on the probes; the windows of DFFHQNx3 and DFFLQNx2 stay the constants set on DFFHQNx1, guarded by every run's own settling checks, which run an unsettled point again with twice the window.
     - ``tests/deck.test`` deck-3.2; ``make lib`` of the release at fa90a1e voided and reran no run in any of its nine cells at tt (their build records under ``build/stats``).
   * - 142
     - minor
     - DFFHQNx3's driver grid simulates about 58 % more time than DFFHQNx1's (153 against 97 ns, from the 30 ps per fF settling), and ``reports/cost.md`` prices it at DFFHQNx1's cost per point.
     - No change here; the release report gives each cell's measured runs and CPU time, from which the cost report can be made again.
     - ``reports/release-tt.md``.
   * - 143
     - minor
     - With a line only as a stage starts and ends, a search would stay silent for minutes.
     - A stage also prints a line as each of its ngspice workers finishes. The longest silence is one batch, about 95 s of driver runs on DFFHQNx1 at 2 jobs.
     - ``tests/spice.test`` spice-10.1 to 10.3; the CI log.
   * - 144
     - minor
     - The kit's rise and fall thresholds are equal, so a capture or driver run that took the wrong edge's thresholds would never show.
     - No change of code; a case with uneven thresholds shows which edge's a capture takes.
     - ``tests/constraint.test`` constraint-6.3.
   * - 145
     - minor
     - ``constraint::arcs`` and ``table_roles`` took ``_rising`` arcs only, so a falling-edge flop's constraints would have been neither built nor pending.
     - Both take rising and falling arcs, and a constraint arc whose edge disagrees with ``clocked_on`` stops the plan.
     - ``tests/constraint.test`` constraint-5.4.
   * - 146
     - minor
     - The reports and docs named neither the release's run in ``reports/release-tt.md``, nor a cell argument for the fault checks.
     - The release report names its run, and the ``Makefile`` names the fault checks' cell once (``FAULT_CELL``), as it does the path cell and the falling-edge flop of the Yosys check.
     - ``reports/release-tt.md``; ``tests/release.test``.
   * - 147
     - serious
     - The state-setting clock pulse of the constraint runs was 60 ps high, set on DFFHQNx1. DFFHQNx3_ASAP7_75t_R stored nothing with it, so every point of its setup_rising fall_constraint table came out void in the first release build at tt (commit 512f84b), and its receiver runs of CLK in ``stored_1``, which used the same 60 ps, did not check the stored value at all. The kit gives DFFHQNx3 a 62.9 ps minimum high pulse against DFFHQNx1's 35.4 ps.
     - The state-setting pulse of the receiver and constraint runs lasts at least as long as the cell's own settling after a clock edge, measured on the window probe at the smallest slew and the lightest load (73.88 ps on DFFHQNx1_ASAP7_75t_R, 101.88 ps on DFFHQNx3_ASAP7_75t_R and 91.88 ps on DFFLQNx2_ASAP7_75t_R at tt). The receiver runs still do not read the output to confirm the stored value.
     - ``tests/build.test`` build-2.6 (the pulse from the probe, in either order, and a void probe fails); ``tests/constraint.test`` constraint-5.6.1 (the pulse just either side of 60 ps); the release run at tt.
   * - 148
     - serious
     - DFFHQNx1_ASAP7_75t_SL's setup_rising fall_constraint table steps from -5.6 to +8.1 ps between CLK 160 and 320 ps (row D 40 ps), so the table interpolates 0.19 ps at D 56.568 ps, CLK 226.272 ps where a 0.5 ps sweep finds -4.31 ps, 4.50 ps past the 1.5 ps bound, in the release at tt.
     - None yet: the row or column at a missed interval, which the plan allows, is not built. The cell is left out of the release library under ``release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present`` with its error and run, and the merge, the gates and the release report pass over it.
     - The setup and hold gate of ``make release-gates`` at d387649; ``tests/build.test`` build-4.8 and build-4.10, ``tests/release.test`` release-5.4.2.
   * - 149
     - moderate
     - The CCS check of ``make sta`` held the CCS delay to the NLDM table within 1 % at 5.76 fF, which is a stored vector load of DFFHQNx1 but lies between DFFLQNx2's (2.88 and 11.52 fF), where OpenSTA interpolates the waveforms; DFFLQNx2_ASAP7_75t_R missed by -1.53 % at tt and -1.68 % at ss_droop_hot in the .ci/run of fa90a1e.
     - The check takes each cell's stored vector load nearest 5.76 fF (2.88 fF on DFFLQNx2, the lighter of the two equally near), as its own comment always asked; the 1 % bound stays.
     - ``tests/sta.test`` sta-5.10.
   * - 150
     - moderate
     - The note of a fragment with no setup and hold table read as a garbled leave-out line, because the leave-out reader matched its words anywhere in a line, and the ss_droop_hot gates stopped in the .ci/run of fa90a1e.
     - The reader takes only lines that start with the leave-out's own words, and the note was reworded.
     - ``tests/build.test`` build-4.9.
   * - 151
     - serious
     - DFFHQNx3_ASAP7_75t_SL at tt, 14.144 ps, pi 4 fF, 2 kOhm, 40 fF: the playback's driver-pin slew came out 10.4 ps long (bound 5.9), because the stored lumped curves lose more current into the cell's own output than a slow shielded pin.
     - A fitted driver capacitance per CCS edge behind the vectors, and 16-point vectors on the flip-flops.
     - The playback gate's shielded cases in ``tests/cases/unseen.tcl``; ``tests/driver.test`` driver-9.1 to 9.8, ``tests/playback.test`` playback-8.1 to 8.4.
   * - 152
     - serious
     - With the driver capacitance on the pin, the out-of-range net of 0.1 fF behind 5 kOhm and 10 fF played back on DFFHQNx1_ASAP7_75t_R at tt and ss_droop_hot and on DFFLQNx2_ASAP7_75t_R's fall at ss_droop_hot, so its range items failed.
     - The out-of-range net is 0.01 fF behind 20 kOhm and 10 fF, refused on both edges of DFFHQNx1_R and DFFLQNx2_R at both corners and of DFFHQNx3_SL at tt in our runs. The old net now lies on the range's edge: DFFHQNx1_R played it back within 1.4 ps of ngspice at tt, and DFFHQNx1_L refused its rise 0.10 ps ahead in the release at 17af248, so it is in neither list.
     - The playback gate's range items; ``tests/playback_gate.test`` gate-5.2, 6.6 and 8.1.
   * - 153
     - moderate
     - DFFHQNx3_ASAP7_75t_R at ss_droop_hot puts D's slew behind the new shielded net at 379 ps on the rise, past its 320 ps ``max_transition``, so the playback refuses it there.
     - None yet. The issue asks for the case into D, and DFFHQNx3 is not built at ss_droop_hot. The case must turn to ``receiver none`` before a release builds DFFHQNx3 there.
     - The reader's run; the note of ``tests/cases/unseen.tcl``.
   * - 154
     - minor
     - Adding DFFHQNx1's case after the out-of-range net moved that net's position in the list, so gate-5.2's check of a list with no out-of-range net removed another case and passed without testing it.
     - The test names the out-of-range net's position.
     - ``tests/playback_gate.test`` gate-5.2.
   * - 155
     - minor
     - A library without the two driver capacitance attributes stops the playback, which broke the playback tests' hand-check library and the committed sample library.
     - ``tests/cases/playback/make_constant.tcl`` writes both attributes at 0 fF, and the sample library was rebuilt.
     - ``tests/playback.test``; signoff's ``rebuilt`` check.
   * - 156
     - minor
     - The point count per cell sits in ``lib/grid.tcl``, which no driver run's cache key covered, so a 16-point run could be served to a 12-point build.
     - Each driver point carries its cell's count, and a run's key holds the point's own fields.
     - ``tests/vector.test`` vector-1.13 and 1.14, ``tests/driver.test`` driver-3.5.
   * - 157
     - serious
     - A case marked ``receiver none`` on a pi net was judged against ngspice's far end while the playback and the replay gave the driver pin: DFFHQNx1_ASAP7_75t_R's pi 2 fF, 4 kOhm, 20 fF read 88 ps early.
     - The reference of such a case reads the driver pin.
     - The playback gate's cases without a receiver.
   * - 158
     - moderate
     - A line net puts no capacitor on the driver pin, so with a driver capacitance of 0 fF the current into the net divided 0 by 0.
     - The share of the driver capacitance is taken only when there is one.
     - ``tests/playback.test`` playback-2.4, 2.4.1 and 7.2.
   * - 159
     - minor
     - The two calibration nets pull the fit apart: fitted alone on DFFHQNx3_ASAP7_75t_SL at tt, net A gave 2.4 fF and net B 0.9 fF on the fall.
     - None. The fitted value is a compromise for shielded nets, and the playback gate's shielded cases judge it.
     - The playback gate.
   * - 160
     - serious
     - With 16-point vectors on DFFHQNx1_ASAP7_75t_R, the wire delay of OpenSTA's ``ccs_ceff`` on the path gate's line of 2 kOhm and 15 fF, rising, went from 1.98 to 2.00 ps long to 2.00 to 2.03 ps, past its 2 ps bound, in the release at 17af248 and the CI run that followed.
     - DFFHQNx1 keeps 12 points, on which its shielded nets play back within their bounds. The wire delay item stays within 0.02 ps of its bound, as it stood before.
     - The path gate in CI.
