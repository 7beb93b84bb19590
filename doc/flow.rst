Build flow
==========

A library is built one cell and one corner at a time. ``allcorner char CELL CORNER`` reads the library conventions and the cell's functional skeleton from the kit's TT Liberty of the cell's flavour, and plans the arcs. The clock-to-output arcs are run on the union of the kit's slew and load index and the cell's CCS grid, each input pin is run at each slew in each of its states, and the setup and hold tables are searched where the corner has them. The result is a fragment, ``build/frag/CORNER/CELL.lib``, with a header comment that records how it was made. ``allcorner merge CORNER CELL...`` merges the fragments of a corner into ``build/lib/CORNER/allcorner_ccs_CORNER.lib``.

The roles of a flop's pins come from its ``ff`` group: ``clocked_on`` names the clock and the edge it captures on (``"CLK"`` rising, ``"!CLK"`` falling on DFFLQNx2), ``next_state`` the data pin, and the output's function whether the output shows the captured data inverted. A missing or garbled ``clocked_on`` stops the build. Every deck's clock source idles at the level its capturing edge leaves, low on a rising-edge flop and high on a falling-edge one, so the odd clock edges of every stimulus capture and the driver, receiver and setup and hold stimuli are the same edge sequence on both. Whatever reads a clock crossing or level takes its direction from the capturing edge. The driver arcs of DFFLQNx2 are ``falling_edge`` and its constraints ``setup_falling`` and ``hold_falling``, as in the kit.

The CI sample and a release
---------------------------

The CI sample is a fixed list in the ``Makefile``: the cells of each sample corner (``SAMPLE_CELLS``) and what the sample leaves out of a cell there (``LEAVE_OUT_CORNER_CELL``, items ``setup_hold``, ``PIN/TYPE`` or ``PIN/TYPE/TABLE``), with the reasons in ``signoff/allcorner.toml``. ``make sample`` passes each list to ``allcorner char -leave-out``, which builds every other table and names the left-out ones in the fragment's header. The pending list never shrinks a build, because every build reads it, so a row that excused a table in CI would also drop it from a release. ``make release`` passes no leave-out, and a release report refuses a fragment that names one.

The sample adds DFFLQNx2_ASAP7_75t_R to DFFHQNx1_ASAP7_75t_R, because it is the one cell kind whose own code paths (the falling-edge stimulus, its search and its gate) the sample must run. At tt it is built whole but for two of its four constraint tables: setup_falling rise_constraint and hold_falling fall_constraint are kept, because they run both the setup and the hold capture and store the same value, so they share their references. The .ci/run of fa90a1e with this sample took 2009 s on 2 cores, with its ss_droop_hot gates stopped early by a fault mended since (design review row 150).

``make release CORNERS=tt CELLS="..."`` builds each listed cell whole, merges the corner, runs the unseen-point gates on every cell, runs ``signoff run signoff/release.toml`` and writes ``build/release/release-CORNER.md``. ``signoff/release.toml`` names every cell a release builds at tt and includes the locked ``signoff/release.limits.toml``.

The packages
------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - file
     - contents
   * - ``lib/kit.tcl``
     - the kit reader, which takes the library conventions and the cell skeletons from the kit's TT Liberty
   * - ``lib/netlist.tcl``
     - the kit's extracted netlists, prepared for ngspice with OSDI
   * - ``lib/corner.tcl``
     - the parameters of a corner of ``corners.tcl`` for a deck
   * - ``lib/deck.tcl``
     - deck templates, the context every measurement shares, reruns and the window factor of a corner
   * - ``lib/spice.tcl``
     - deck rendering, ngspice runs, the sorting of their output, the result cache and the progress lines
   * - ``lib/driver.tcl``
     - the clock-to-output runs, their NLDM delay and slew, and the reduction of the CCS current vectors
   * - ``lib/driver_capacitance.tcl``
     - the calibration runs and the fit of each CCS edge's driver capacitance
   * - ``lib/vector.tcl``
     - the CCS vector checks shared by the reduction and the Liberty writer
   * - ``lib/grid.tcl``
     - the CCS grid of each cell, the slews and loads of its vectors
   * - ``lib/receiver.tcl``
     - the pin capacitances and the C1 and C2 receiver model from input-ramp runs
   * - ``lib/capture.tcl``
     - the capture plan of a setup or hold run, its stimulus, its run point and the reading of its waveform
   * - ``lib/constraint.tcl``
     - the setup and hold search and the judge of each capture
   * - ``lib/liberty.tcl``
     - the fragment writer and the merge
   * - ``lib/build.tcl``
     - the characterisation of a cell, the merge of a corner, the gate runs and the run-cost table
   * - ``lib/table.tcl``
     - the Liberty table reader and its one interpolation, shared by the playback, the gates and the OpenSTA check
   * - ``lib/playback.tcl``
     - the CCS playback delay calculator
   * - ``lib/numeric.tcl``
     - small numerical kernels shared by the vector fit and the playback
   * - ``lib/spef.tcl``
     - the SPEF writer
   * - ``lib/timing.tcl``
     - the timed paths through OpenSTA
   * - ``lib/cost.tcl``
     - the cost projection
   * - ``lib/movement.tcl``
     - the table movement between two libraries
   * - ``lib/release.tcl``
     - the release report of a corner

The gates' files are listed in *Unseen-point gates*, section *Where the code is*.

CCS driver vectors
------------------

Each output edge of a driver run is cut from the output's onset (where its charge, having gone below zero in the clock's feedthrough, comes back through zero before the 50 % crossing) to the window's end, and reduced to at most 16 points on DFFHQNx3 and DFFLQNx2 and 12 on the other cells (``grid::points``). DFFHQNx1 keeps 12 because with 16 the wire delay that OpenSTA's ``ccs_ceff`` gives on the path gate's 2 kOhm line went from 1.98 to 2.01 ps long, past its 2 ps bound (``make release`` at 17af248). The knots are the onset and the end, where the vector holds the simulated currents, the times at which ngspice saw the output cross the lower slew threshold, the output threshold and the upper slew threshold, the current's peak, and then the samples that a straight line between knots misses most. The currents at the knots are a least-squares fit of the dense current that puts exactly the threshold's share of C times VDD on the load at each threshold knot and the run's charge at the end, and that keeps every other knot at least 1 nA along the edge, so that every segment, the last one too, drives the edge. Before the fit the dense charge must reach each threshold within 0.05 ps of ngspice's crossing, or a thousandth of the transition where that is more, so a vector is never bent to a crossing its own waveform does not make.

``lib/vector.tcl`` then checks the vector as printed, once in the reduction and again in the Liberty writer, which fails the fragment on any miss:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - check
     - bound
   * - points
     - at most the cell's count (16 or 12), at increasing printed times
   * - direction
     - the first current and the charge of every segment along the edge
   * - rail
     - the output short of the rail at the next-to-last point, since OpenSTA sets the last one on it
   * - charge
     - within 1 % of the run's
   * - output threshold
     - crossed within 0.2 ps of the run's crossing
   * - own slew
     - within 1 % of the run's transition

The output is taken as OpenSTA builds it from a vector: its voltage at each point by trapezoids of the current into the vector's own load, and linear in time between points. Each fragment's header names its worst own-slew error, and ``allcorner char`` prints it.

Driver capacitance
------------------

A vector records the current into its load, but the cell's output stage also charges its own output node, and the share it loses there grows with the speed of the pin. A pin behind a resistor moves slowly late in its swing, where a lumped load of the same instant and voltage still moves fast, so at equal time and voltage the shielded pin takes more current than any stored curve. On DFFHQNx3_ASAP7_75t_SL at tt (fall, 14.144 ps clock, 4 fF, 2 kOhm, 40 fF) ngspice gave 0.2049 mA at 70 % of the swing where the lumped loads around it gave 0.1933 mA, and the playback's driver-pin slew came out 10.4 ps long.

The playback therefore treats the driver as a current source behind a capacitance C_o on the driver pin. A stored curve at load C_k drove its load at dV/dt = I_k / C_k, so the source gave I_k (C_k + C_o) / C_k, and a lumped load equal to a stored one replays its own curve for any C_o. The library gives C_o per CCS edge in the timing group that holds the vectors, as our own attributes ``allcorner_driver_capacitance_rise`` and ``allcorner_driver_capacitance_fall`` (fF), declared by ``define`` lines at the top of every merged library. OpenSTA and Yosys read and ignore them. The playback stops on a library without them.

C_o is not a fixed capacitor. Forcing the pin of a settled DFFHQNx3_ASAP7_75t_SL with voltage ramps gave 0.6 to 2.0 fF, depending on the voltage and the ramp rate, because part of it is the output stage's gate moving with the pin. So ``lib/driver_capacitance.tcl`` fits it to what the playback needs. Two extra runs of the driver deck at the CCS grid's middle slew drive pi nets without a receiver:

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - net
     - near capacitor
     - resistor
     - far capacitor
   * - A
     - second-lightest CCS load
     - R_d
     - second-heaviest CCS load
   * - B
     - second-lightest CCS load
     - 4 R_d
     - middle CCS load

R_d is the cell's own drive resistance, the slope of its NLDM delay between the middle and the second-heaviest CCS load at that slew, averaged over the two edges. From 20 to 90 % of each run's swing, every 1 %, the pin's time, voltage, current and slope are sampled, and C_o minimises the squared difference between the source current that the playback's own lookup takes from the written vectors and the pin current plus C_o times its slope, over both nets. The search scans 0 to the middle CCS load in 24 steps and refines the best point by 40 golden-section steps. A best point on the upper bound, a void run or a pin that does not cross 20 and 90 % fails the cell's build. The fragment header gives each edge's C_o, its root-mean-square miss as a share of the peak current, and the nets.

The two nets pull C_o different ways (fitted alone on DFFHQNx3_ASAP7_75t_SL at tt, about 2.4 and 0.9 fF on the fall), so the value is a compromise for shielded nets in general, and the playback gate's shielded cases are the check on it.

Progress lines
--------------

The commands ``char``, ``unseen``, ``receiver``, ``constraint``, ``path`` and ``criteria`` print a line when a stage of the cell starts, one each time an ngspice worker of the stage finishes, and one when the stage ends. The stages are those the run cost counts (driver, receiver, reference, search, step_check and the gates). A line gives the cell and corner, the stage, the points done of those the stage has had so far, its ngspice runs, the points whose last run voided and the wall time since the stage started. This is part of ``allcorner char DFFHQNx1_ASAP7_75t_R tt -j 2``:

.. code-block:: text

   DFFHQNx1_ASAP7_75t_R tt: driver started
   DFFHQNx1_ASAP7_75t_R tt: driver ended, 49 of 49 points, 51 runs, 0 voided, 50 s
   ...
   DFFHQNx1_ASAP7_75t_R tt: search started
   DFFHQNx1_ASAP7_75t_R tt: search 12 of 24 points, 12 runs, 0 voided, 5 s
   DFFHQNx1_ASAP7_75t_R tt: search 24 of 24 points, 24 runs, 0 voided, 6 s
   DFFHQNx1_ASAP7_75t_R tt: search 30 of 36 points, 30 runs, 0 voided, 9 s

A point taken from the cache counts as done. A point run more than once under the same name (a window probe, or a rerun with a longer window) is one point and several runs. A stage inside another, such as a reference inside the constraint gate, prints its own lines, and its points count in the outer stage as well. A stage that is given no points prints nothing, and a stage whose work fails ends with ``failed`` in place of ``ended``. A batch found whole in the cache prints no worker lines.

Result cache
------------

Every ngspice run is kept in a result cache under ``build/cache``. Its key covers the rendered deck, the netlist, the model card, the OSDI model, the ngspice version, the Tcl patch level, the versions of tcllib's ``sha256`` and ``tcltest``, the content of the spinit file ngspice reads (the first folder of its ``$sourcepath`` that holds one), the point's own fields and the code of the package that reads the run's output together with every package it requires. That code is kept apart from the code that searches and judges: ``lib/capture.tcl`` builds and reads the constraint runs while the search and its criterion stay in ``lib/constraint.tcl``, and ``lib/gate_runs.tcl`` reads the gates' runs while the gates build and judge them in their own files. An edit to the Liberty writer, the playback, the build, the search, the criterion or a gate therefore keeps every run in the cache, and each fragment's header records the digest of the code that measured it. The packages a package requires are read from its ``package require allcorner::NAME`` lines, and a require line of any other form is an error, because a package left out of the key would serve stale results.

A run that ngspice finished but whose measurement voided is cached with its reason, and a crash or an exit status is not. A void run that had not settled, or whose measure found no crossing in its window, is run again with twice the window, and one that stopped with "timestep too small" is run again at half the maximum step. This is done at most twice, and each repeat is a run and a cache entry of its own.

``make clean-cache`` removes the cache together with everything built from it.

Cached releases
---------------

``make lib CACHED=1`` rebuilds the fragments from the cache alone. It fails, naming how many runs are missing, where a run would have to be simulated. ``make cached-release`` does this for the CI sample after a build and prints the time it took. Its statistics stand beside the build's in ``build/stats``, and the run-cost table lists them as ``CELL (cached)``.

Setup and hold
--------------

Setup and hold are built with the pushout criterion unless ``CRITERION=passfail`` is given, and the fragment header records which. References and searches run at a 1 ps maximum step. At the four corner points of every table the search's final bracket is then halved to 0.03 ps and run again at 0.5 ps, and a table whose boundary moves by 0.1 ps or more there is searched again at 0.5 ps. The fragment header names the step of every table.

The report *Setup and hold: DFFHQNx1_ASAP7_75t_R at tt* describes the search and the shared references in its sections *How a point is found*, *References* and *Search*. ``allcorner criteria CELL CORNER REPORT`` builds the constraint tables under both criteria and writes the pushout value minus the pass-fail value at every grid point, with a histogram of the differences.

Windows at slow corners and flavours
------------------------------------

The windows were set on the R flavour at tt. For any other corner or flavour they are scaled by a factor measured on probe runs (the smallest slew, the lightest and heaviest load of each arc, each state of each input pin) against the same probes on the R flavour of the same cell at tt, so a slow corner does not void its runs as unsettled. The probes run with twice the usual window on both sides. The factor is the greatest ratio of a probe's settling time at the build's cell and corner to its settling time on the reference, and at least 1, so the reference keeps the windows it was set for. The L and SL flavours are faster than R, so at tt their factor comes out 1. The same probe at the smallest slew and the lightest load gives the state-setting pulse of the receiver and constraint runs: a clock pulse that sets a state lasts at least as long as the cell's output takes to settle after a clock edge, and never less than 60 ps. DFFHQNx3, whose output takes 102 ps to settle at 1.44 fF, stored nothing with 60 ps. The driver runs take their arc's factor and the receiver runs their pin's. The constraint runs and every gate's runs but the receiver gate's take the factor of the cell's first clock-to-output arc, and the receiver gate each pin's. Every run built on a deck template sets ``minbreak`` right after its ``reset``, and a template whose stimulus section does not fails to parse.

OpenSTA and Yosys checks
------------------------

``make sta`` runs ``sta/check.tcl`` and ``sta/read_all.tcl`` on the merged library of each sample corner. Both scripts run, and either one failing fails the step. An OpenSTA run fails on any Warning or Error line it prints, and on any line we do not expect.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - script
     - what OpenSTA does
   * - ``sta/check.tcl``
     - It reads each merged library and times CLK to QN of every cell named by ``-cells`` under ``ccs_ceff``, once with a lumped load and once through the ``output_current`` vectors. The lumped delay must lie within 0.002 ps of the NLDM table and the CCS delay within 1 % of it. It then reads back the setup and hold at D, which must lie within 0.0005 ps of the tables where the library has them. A cell the library does not hold fails.
   * - ``sta/read_all.tcl``
     - It writes the timed paths' Verilog and SPEF for the cell named by ``-cell``, times them under ``ccs_ceff`` and writes their SDF, then reads the SDF back in a fresh OpenSTA process. Every arc must be annotated, and the arrivals must match those of the run that wrote the SDF to within the rounding of the printed digits. The capturing flop's CLK to QN delay must lie within 0.002 ps of our lookup of the written table.

The clock's rising edge has a 20 ps slew and its falling edge 40 ps, so a flop clocked on the falling edge (``clocked_on : "!CLK"``) is read at 40 ps. Its arc and its ``setup_falling`` and ``hold_falling`` checks must be taken at the falling edge. A check OpenSTA times for a table the library does not carry fails, and a library without a cell's tables says so in its line. ``tests/cases/sta_falling_edge.lib`` holds a falling-edge copy of DFFHQNx1_ASAP7_75t_R for the tests, written by ``tests/cases/sta_falling_edge.tcl``. Its numbers are DFFHQNx1's, so it checks the scripts and not a model of the cell.

``make synth`` runs ``synth/check.tcl`` with Yosys on the merged library of each sample corner. It maps ``tests/cases/counter4.v`` and expects four of the flop named by ``-flop``. Where the library holds the falling-edge flop named by ``-negedge``, it also maps ``tests/cases/counter4_negedge.v`` and expects four of that flop. Neither netlist may hold another cell of the merged library.

Run cost
--------

``make bench`` rebuilds the sample with an empty cache and prints the run count, CPU seconds per run and per simulated nanosecond, each stage's runs and CPU time (driver, receiver, constraint references, searches and the 0.5 ps step check), the runs per constraint table and the runs and CPU seconds per constraint point. The same table closes ``make test``, where it also lists the playback's CPU time for each case and edge of the playback gate. A rebuild that took every run from the cache searched nothing, so it has no constraint lines.

``allcorner cost RECORD...`` turns build records of the three corner classes into ``reports/cost.md``, the projected CPU time of the first release. The build records are the files ``allcorner char`` leaves in ``build/stats``. A corner class (tt, ss or ff, by model card) without a measured record stops the report. ``-report PATH`` writes it elsewhere.

Table movement
--------------

``allcorner movement BEFORE AFTER -report PATH`` gives the largest movement of every table between two libraries and fails beyond the rebuild bounds.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - table
     - bound on the movement
   * - setup and hold
     - 0.3 ps
   * - delays and slews
     - 0.5 % of the committed value or 0.2 ps, whichever is larger
   * - pin capacitances, C1 and C2
     - 0.5 % of the committed value
   * - CCS vectors
     - No bound. The largest difference is reported as a share of the committed vector's peak current.

A table found in one library only, or with other indices, fails as well.

Release report
--------------

``allcorner release-report CORNER CELL... -run LABEL`` writes ``reports/release-CORNER.md`` after a release run. It reads what the run left behind and judges nothing itself. For each cell it gives the kit median of its delays and slews from signoff's ``models/reference.CORNER.csv``, the largest difference of signoff's arcs check from ngspice, the worst figure of the receiver, setup and hold and playback gates from the summaries their reports end with, the fragment's size and the build's runs and CPU time. The gate record holds no split by cell, so the gates' runs and CPU time are given once for the corner. Below the table stand signoff's kit median of the library, its verdict and the item count of each check. A missing file, check or item, or a summary line that does not read, stops the report with its name. ``-signoff FOLDER`` reads signoff's output from another folder than ``build/signoff/release`` (for the CI sample, ``build/signoff/allcorner``), and ``-report PATH`` writes the report elsewhere.

Commands
--------

Besides ``make lib`` and ``make test``, the Makefile has these targets. ``CORNER`` (default ``tt``), ``CELLS`` (default ``DFFHQNx1_ASAP7_75t_R``), ``CRITERION`` (default ``pushout``) and ``JOBS`` (default the number of cores) select what is built.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - target
     - what it does
   * - ``make frag``
     - the fragments of ``CELLS`` at ``CORNER``, without the merge
   * - ``make sample``
     - the library of each sample corner, tt and ss_droop_hot, from the sample's list
   * - ``make release``
     - every cell of ``CELLS`` built whole at each corner of ``CORNERS`` (default tt) and merged, the unseen-point gates on all of them, ``signoff run signoff/release.toml`` and the release report of each corner under ``build/release/``
   * - ``make release-gates``
     - the second half of ``make release`` on libraries already built
   * - ``make cached-release``
     - the sample again from the cache alone
   * - ``make unseen``
     - the unseen-point gates and the RC comparison
   * - ``make receiver-check``, ``make setup-check``, ``make hold-check``, ``make path-check``
     - one gate run alone on a rebuilt part or on the built tt library
   * - ``make check``
     - the tcltest suite
   * - ``make sta``, ``make synth``
     - the OpenSTA and Yosys checks
   * - ``make signoff``
     - ``signoff run signoff/allcorner.toml``
   * - ``make bench``
     - the sample from an empty cache and its run-cost table
   * - ``make clean-cache``, ``make clean``
     - remove the cache and the build's outputs, or all of ``build/``

``bin/allcorner`` is the command line behind them. Most subcommands take ``-j JOBS`` for the number of ngspice processes (1 unless given) and ``-run LABEL``, which names the run in the reports. The make targets pass ``JOBS``, and to the gates a label that names the target and the commit.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - subcommand
     - what it does
   * - ``char CELL CORNER [-criterion pushout|passfail] [-cached]``
     - characterises one cell at one corner and writes its fragment
   * - ``merge CORNER CELL...``
     - merges the fragments of a corner into its library
   * - ``unseen CORNER CELL... [-criterion C]``
     - the unseen-point gates
   * - ``receiver CELL CORNER PIN``
     - one pin rebuilt alone and gated
   * - ``constraint CELL CORNER PIN TYPE TABLE [-criterion C]``
     - one constraint point rebuilt alone and gated
   * - ``path CELL CORNER``
     - the path gate alone
   * - ``rc-comparison DATA... [-report PATH]``
     - the four-way tables of the path gates
   * - ``criteria CELL CORNER REPORT``
     - setup and hold under both criteria, and their difference
   * - ``playback LIBERTY CELL SLEW LOAD -edge rise|fall [-receiver CELL/PIN]``
     - one CCS playback, with ``LOAD`` as ``C``, ``pi:CNEAR,R,CFAR`` or ``line:R,C,N`` in fF and kOhm, printing the delay, the slew and the driver slew in ps
   * - ``corners``
     - the corner names
   * - ``bench``
     - the run-cost table of the records in ``build/stats``
   * - ``cost RECORD... [-report PATH]``
     - the release's projected CPU time
   * - ``movement BEFORE AFTER -report PATH``
     - the table movement between two libraries
   * - ``release-report CORNER CELL... -run LABEL [-report PATH] [-signoff FOLDER]``
     - the release report of a corner
