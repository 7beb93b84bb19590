Unseen-point gates
==================

A table is only as good as its values between the points it was built from, so we judge every merged library against ngspice at points that no table was built from. Each gate reads the tables back from the Liberty text, runs ngspice on the transistor-level cell and measures the waveforms with code of its own. Neither the Liberty writer nor the build's measurement stands between a table and its simulation. Where the stimulus is part of what a table means (the state of an input pin, the capture of a setup or hold point), the gate drives the build's stimulus and reads the result only through the waveform.

``make unseen`` runs ``allcorner unseen CORNER CELL...`` on the merged library of each sample corner, tt and ss_droop_hot, and then the RC comparison. For each cell the receiver gate, the playback gate, the path gate and the setup and hold gate run in that order. Every item that misses its bound is printed and fails its corner. An ngspice run that stays void after its reruns stops the gate with "could not run", which fails the corner as well. At the end the command names the corners that failed (``unseen-point gates failed at: ...``) and exits with an error.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 22 8

   * - gate
     - what it runs, and its reference
     - bound
     - report under ``build/unseen/``
     - items at a corner
   * - receiver
     - C1 and C2 of each input pin at the unseen slews and at the slews of the table's index, against the gate's ngspice runs of the build's input ramp
     - At an unseen slew, 10 % of the simulated value or 0.03 fF, whichever is larger. At a slew of the table's index, 1 % of the gate's measurement.
     - ``receiver.CELL.CORNER.md``
     - 104
   * - playback
     - the CCS playback of each listed net on both output edges, against ngspice of the transistor-level cell driving the same net into pin D of a second one
     - 5 % of the ngspice value or 2 ps, whichever is larger, on delay, receiver slew and driver slew
     - ``playback.CELL.CORNER.md``
     - 22
   * - path
     - OpenSTA timing of each launching and capturing flop pair with our library and our SPEF under ``ccs_ceff``, against ngspice of the two transistor-level flops with the same net between them
     - Arrival at D within 10 % of ngspice's. Wire delay within 10 % or 2 ps of ngspice's, whichever is larger, but for the listed misses.
     - ``path.CELL.CORNER.md``
     - 30
   * - setup and hold
     - a sweep of the data offset around the table's value at each listed slew pair, each run judged by the gate
     - first passing offset within 1.5 ps of the table's value
     - ``constraint.CELL.CORNER.md``
     - 16 at tt

The item counts are those of DFFHQNx1_ASAP7_75t_R with today's lists. Every report lists each item with its figures and its result, and sums up the misses and the worst error.

The path gate runs only for a cell that ``tests/cases/paths.tcl`` lists (DFFHQNx1 today), and the command prints a note for every other cell. The setup and hold gate judges the listed tables that the library carries. A listed table that the library lacks is skipped with a note when the cell's note in the library names it as left out by the CI sample's list, or when a pending row leaves its arc out. Any other missing table stops the gate. A release build carries no such leave-out, and ``allcorner release-report`` refuses a fragment that names one.

Unseen points
-------------

The points are listed by cell base name (``DFFHQNx1``, ``DFFHQNx3``, ``DFFLQNx2``) in ``tests/cases/unseen.tcl``, each derived from that cell's own grids, and the timed paths in ``tests/cases/paths.tcl``. DFFHQNx3 and DFFLQNx2 store CCS loads from 1.44 to 92.16 fF against DFFHQNx1's 0.72 to 46.08 fF, so DFFHQNx1's playback points would land on their stored loads and below the lightest one. No table is built from either. Before any run the gates hold the lists to these rules, the unseen points against the tables they are judged on, and a list that breaks one stops its gate.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - list
     - rule
   * - receiver slews
     - Each unseen slew lies strictly inside an interval of the table's slew index, and each interval holds one.
   * - setup and hold pairs
     - Each table has 4 distinct pairs of constrained and related slew. Each pair lies strictly inside an interval of both indices, and the last interval of each index holds a pair.
   * - playback cases
     - Each clock slew lies strictly between two slews of the cell's CCS grid. Each net's total capacitance, with the receiver at both its least and its greatest C1 or C2, lies strictly inside one interval of the stored loads. A lumped case lies in the last interval of each axis, and at least one net is marked ``expect out_of_range``.
   * - path cases
     - Each net has resistance, because a net of capacitors alone leaves the capturing pin unconnected in the SPEF. A listed wire miss names a case and data edge of the list and gives a reason.

Receiver gate
-------------

For each input pin the gate reads the four ``receiver_capacitance`` tables (C1 and C2, rise and fall) back from the library. It runs the build's input-ramp stimulus in each state of the pin at each listed unseen slew and at each slew of the table's index, at a 0.5 ps maximum step, with the window factor that the build's probes of the pin measured at the corner. From the written waveform it finds the pin's 50 % crossing on its own voltage samples. The current is taken as settled after the last sample that lies more than 1 % of the edge's peak current from its final value, and the source's charge is summed by trapezoids on either side of the crossing. C1 is the charge up to the crossing divided by the voltage swing up to it, and C2 the charge after it divided by the rest of the swing. A pin that does not end within 0.5 % of the supply of its rail, or whose current has not settled half its settling allowance before the window ends, makes the run unsettled, and the run is repeated with a longer window.

Each edge is compared in the state whose charge, summed over the table's slews, is the larger, which is the rule the build uses to pick the state it writes. At an unseen slew the table is interpolated and held to the specification's bound. At a slew of the table's own index the gate runs the stimulus the table was built from, and the written value and the gate's measurement differ only by the two codes and the 0.0001 fF format. A wrong index, edge or state therefore shows as a miss there.

Playback gate
-------------

Every gate but the receiver gate starts its ngspice runs with the corner's window factor, the one the build measured on the cell's clock-to-output arc (see *Build flow*, "Windows at slow corners"). Its probes are the build's, so they come from the cache.

Each case gives a clock slew and a net, which is a lumped capacitor, a pi net (near capacitor, resistor, far capacitor) or an RC line of 10 sections, in fF and kOhm. The reference run is ngspice of the transistor-level cell, driven by the build's driver stimulus (a falling and then a rising QN window) at the case's clock slew, with its load capacitor replaced by the net. The net's far end is pin D of a second instance of the cell, held in the receiver state that the library's header records for D and for the edge D makes: the cell's other inputs sit where the setting edges of that state leave them (for D in ``clk_low`` the receiver's clock is held at 0 V, in ``clk_high`` it rises to the supply at 40 ps). Where the rise and the fall name different states, each edge comes from a reference run of its own. A library without the header line fails the gate. The playback (``lib/playback.tcl``) times the same net from the library alone, with D's C1 and C2 read from the library. On each output edge we compare three figures: the delay from the clock's 50 % to the receiver pin's 50 %, and the 10 to 90 % slews at the receiver pin and at the driver pin. Both pins must sit on their rails at the ends of each window, or the reference run is unsettled and repeated with a longer window.

Beside each case, ngspice also drives the same net from a PWL current source that holds the playback's driver current, into a receiver that is the playback's C1 up to its 50 % crossing and its C2 after it. The playback minus this replay is the integrator's error, and the replay minus the transistor-level run is the model's error. Both are reported and neither is gated, but an item whose replay did not run fails.

Two cases are treated differently.

* A case marked ``receiver none`` drives the net alone and is judged at the driver pin, in ngspice as in the playback and the replay: the delay runs from the clock's 50 % to the driver pin's 50 % and both slews are the driver pin's. The lumped case in the last load interval is one, because any load there gives D a slew past its 320 ps ``max_transition`` at ss_droop_hot. The strongly shielded net of DFFHQNx1 (2 fF, 4 kOhm, 20 fF) and of DFFLQNx2 (4 fF, 2 kOhm, 40 fF) is another, because D's slew behind it is past ``max_transition`` at tt already on the R flavour. DFFHQNx3 drives that net into D.
* The net marked ``expect out_of_range`` (0.01 fF, 20 kOhm, 10 fF) runs ahead of the lightest stored curve even with the cell's driver capacitance on the pin. It has no ngspice run, and each of its edges passes only when the playback refuses it with its out-of-range error. Figures or any other error fail it.

The report also gives the playback's CPU time for each case, both edges together.

Timed paths and the path gate
-----------------------------

A timed path is a launching flop whose CLK to QN arc drives a pi net or an RC line into D of a capturing flop of the same cell, both clocked by one clock, at three clock slews. The capturing flop's QN drives an output port loaded with the list's ``capture_load``, off the load index and with no parasitics. An item is one case and one data edge.

The gate writes the design's Verilog and our SPEF of its nets (``lib/spef.tcl``) once. OpenSTA then times the design in one process per delay calculator: ``ccs_ceff``, ``prima`` and ``dmp_ceff_elmore`` with our library, and the kit's TT library under ``dmp_ceff_elmore``. The kit ships that library for its TT card at nominal supply and temperature, so it is timed at that corner alone, which is tt. ngspice runs the two transistor-level flops with the same net between them, and the cases of one net run as one batch. Our playback times each net as well. The arrival is taken from the launching clock's 50 % to D's 50 %, and the wire delay from QN's 50 % to D's.

An item passes when all of the following hold.

* ngspice and every OpenSTA run gave figures.
* The ``ccs_ceff`` arrival at D lies within its bound of ngspice's.
* The ``ccs_ceff`` wire delay lies within its bound of ngspice's, unless the miss is listed with the cases by corner, case and data edge. A listed wire delay that passes fails the item, so the list must shrink when the model does better.
* The playback ran. It may refuse a receiver slew outside D's receiver tables only where ngspice's slew at D lies outside them too.
* Where OpenSTA times a setup check at D (the library has setup tables there at tt only), its slack equals the 500 ps clock period less the setup time and the arrival, within 0.001 ps. The setup time and slack are reported and not gated.

Every timing run but ``prima``'s also reads each net's Elmore delay back from OpenSTA and compares it with the Elmore delay of the SPEF we wrote, within a share of 1e-5. ``prima`` builds no reduced model of the net, so it has no Elmore delay to read. A run whose Elmore delay disagrees fails, and with it every item of the corner.

Besides the report, the gate keeps its items in ``build/unseen/path.CELL.CORNER.tcl`` for the RC comparison and its OpenSTA files under ``build/unseen/paths.CELL.CORNER/``.

Setup and hold gate
-------------------

For each listed slew pair of a setup and hold table, the gate interpolates the table's value and sweeps the data offset in 0.2 ps steps across 2 ps either side of it, which is 21 runs. Each offset is placed on the 0.01 ps print-step grid of the stimulus. Each run is the build's capture stimulus, with a state-setting cycle ahead of the capture and the smallest load of the kit's index on the output, at a 0.5 ps maximum step. The gate reads the clock, data and output crossings from the waveform itself and judges each capture under the criterion the library was built with. It stops when the library records another criterion than the one asked for.

Under the pushout criterion the gate first runs a reference of its own for each pair, with the data settled one ample clock phase ahead of the capturing edge, and a capture fails when its clock-to-output delay exceeds 1.10 times the reference's. Under both criteria a capture fails when the output does not end within 10 % of the supply of the stored level. A capture whose output is more than 10 % of the supply away from its prior level where the state-setting cycle ends is void, and a void sweep run stops the gate.

The first passing offset is the lowest offset of the unbroken run of passes that reaches the top of the sweep, and the item's error is the table's value minus that offset. When the top of the sweep fails, or every offset passes, the window holds no transition and the item misses.

The gate runs only where the corner has setup and hold tables. At ss_droop_hot they wait under the pending row ``allcorner_ccs:todo:setup_hold:ss_droop_hot``, so the gate is not run there and ``allcorner unseen`` prints a note that names the row. An arc that a pending row of its own leaves out of a library is left out of the gate with a note in the same way.

RC comparison
-------------

The path gate's report also holds the four-way tables, which set ngspice's arrival and slew at D against our playback, OpenSTA with our library under ``ccs_ceff``, ``prima`` and ``dmp_ceff_elmore``, and at tt the kit's TT library, each with its error in percent. These tables are not gated. ``allcorner rc-comparison DATA... -report PATH`` writes the tables of each path gate's data file as a section of its own below the marker line of the report, and keeps the text above the line. ``make unseen`` copies ``reports/rc-comparison.md`` to ``build/unseen/rc-comparison.md`` and writes the tables anew in the copy, so the committed report is left as it is. A data file that is missing or garbled, or a report without the marker line, fails ``make unseen``.

Running one gate alone
----------------------

Four make targets run one gate on a part rebuilt alone or on the tt library that the sample build has left. signoff runs them as the checks of its planted faults, each on a copy of the project with the fault's patch applied.

.. list-table::
   :header-rows: 1
   :widths: 16 34 36 14

   * - target
     - what it does
     - report
     - planted fault
   * - ``make receiver-check``
     - ``allcorner receiver DFFHQNx1_ASAP7_75t_R tt CLK`` measures the receiver tables of CLK alone, writes them through the Liberty writer into a one-pin library under ``build/receiver/tt/`` and runs the receiver gate on it.
     - ``build/receiver/tt/receiver.CELL.CLK.md``
     - ``receiver_swap``
   * - ``make setup-check``
     - ``allcorner constraint DFFHQNx1_ASAP7_75t_R tt D setup_rising rise_constraint`` searches the grid point with the larger bilinear weight at the table's first unseen pair again alone, as a table's first point, puts it into the table of the built tt library and runs the setup and hold gate on that pair. A search that finds no value is a miss.
     - ``build/constraint/tt/check.CELL.setup_rising.rise_constraint.md``
     - ``bisection_keeps_fail``
   * - ``make hold-check``
     - the same for ``hold_rising fall_constraint``
     - ``build/constraint/tt/check.CELL.hold_rising.fall_constraint.md``
     - ``pushout_wrong_edge``
   * - ``make path-check``
     - ``allcorner path DFFHQNx1_ASAP7_75t_R tt`` runs the path gate alone on the built tt library.
     - ``build/paths/check.CELL.tt.md``
     - ``spef_ohm``

Where the code is
-----------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - file
     - contents
   * - ``lib/gate.tcl``
     - the unseen-point list, the histograms and the helpers the reports share
   * - ``lib/gate_runs.tcl``
     - the gates' ngspice runs and the readers of their output
   * - ``lib/receiver_gate.tcl``
     - the receiver gate
   * - ``lib/playback_gate.tcl``
     - the playback gate
   * - ``lib/path_gate.tcl``
     - the path gate
   * - ``lib/constraint_gate.tcl``
     - the setup and hold gate
   * - ``lib/rc_comparison.tcl``
     - the RC comparison
   * - ``lib/build.tcl``
     - runs the gates of a corner for ``allcorner unseen`` and the single-gate commands, and writes the reports
