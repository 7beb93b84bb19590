# allcorner_ccs

allcorner_ccs re-characterises ASAP7 sequential cells at the corners the kit does not ship (0.70 V and 0.63 V, -40, 25 and 125 C, on the TT, SS and FF model cards). For each cell and corner it runs ngspice on the kit's extracted netlist and writes a Liberty fragment with CCS output current vectors and thin NLDM tables on the clock-to-output arcs, setup and hold tables found by bisection, and the pin capacitances and CCS receiver model (C1 and C2, `receiver_capacitance`) of every input. A make target merges the fragments of one corner into a library that OpenSTA and Yosys read. Every number in it comes from our own ngspice runs; only the conventions and the functional skeleton of each cell are read from the kit's TT Liberty.

## Two commands

On a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make lib` | builds the library of the default sample, DFFHQNx1_ASAP7_75t_R at `tt`, into `build/lib/tt/allcorner_ccs_tt.lib` (`make lib CORNER=ss_droop_hot` for another corner) |
| `make test` | runs the tcltest suite, rebuilds the CI sample (tt and ss_droop_hot) with an empty cache, rebuilds it again from the cache alone (`make cached-release`), runs the unseen-point gates (`make unseen`), the OpenSTA and Yosys checks and `signoff run signoff/allcorner.toml`, then prints the run cost, the pending list and the elapsed time; it fails when any step fails |

`.ci/run` installs the Debian packages the flow uses and calls `make test`.

`make unseen` judges the merged sample libraries against direct ngspice runs, measured by its own code, at the points listed in `tests/cases/unseen.tcl`, none of which a table was built from. For C1 and C2 of every input pin it fails on any unseen slew outside 10 % or 0.03 fF, and on any written value more than 1 % from its own measurement of the run the table came from. For the CCS playback it drives each listed net (lumped, pi and RC lines of 10 sections) from the transistor-level cell into pin D of a second one whose clock is held low, on both output edges, and fails on any delay, receiver slew or driver slew more than 5 % or 2 ps (whichever is larger) from ngspice, and unless the playback refuses the one net that runs ahead of its lightest stored curve. The one lumped case in the last load interval drives no receiver and is judged at the driver pin, because any load there gives D a slew past its 320 ps max_transition at ss_droop_hot. Beside each case, ngspice also drives the same net from a current source that holds the playback's own driver current, which separates the integrator's error from the model's. For setup and hold (tt only) it sweeps the data offset in 0.2 ps steps across 2 ps either side of the table's value at 4 slew pairs per table, and fails where the first passing offset lies more than 1.5 ps from the table or the window holds no transition. It also times the paths of `tests/cases/paths.tcl`: a launching flop drives a pi net or an RC line into D of a capturing flop, both clocked by one clock, at three clock slews. OpenSTA times them with our library and our own SPEF (`lib/spef.tcl`) under `ccs_ceff`, and the path gate fails on any arrival at D more than 10 % from ngspice of the two transistor-level flops with the same net between them, and on any wire delay (QN to D) more than 10 % or 2 ps from ngspice's but for the misses listed with the cases. Every timing run but prima's reads each net's Elmore delay back from OpenSTA against the SPEF we wrote. The same paths are timed under `prima` and `dmp_ceff_elmore`, with the kit's own TT library at tt, and integrated by our playback, and `reports/rc-comparison.md` sets all of them against ngspice. Its reports go to `build/unseen/`, with a copy of `reports/rc-comparison.md` whose tables are written anew.

Every ngspice run is kept in a result cache under `build/cache`. Its key covers the rendered deck, the netlist, the model card, the OSDI model, the ngspice version, the point's own fields and the code of the package that measures the run together with every package it requires, so an edit to the Liberty writer, the playback, a gate or the build keeps the cache. A run that ngspice finished but whose measurement voided is cached with its reason, and a crash or an exit status is not. `make release CACHED=1` rebuilds the fragments from the cache alone and fails, naming how many runs are missing, where a run would have to be simulated. `make cached-release` does this for the sample corners after a build, and its statistics stand beside the build's in `build/stats`.

Setup and hold are built with the pushout criterion unless `CRITERION=passfail` is given, and the fragment header records which. References and searches run at a 1 ps maximum step. At the four corner points of every table the search's final bracket is then halved to 0.03 ps and run again at 0.5 ps, and a table whose boundary moves by 0.1 ps or more there is searched again at 0.5 ps. The fragment header names the step of every table. `reports/constraint.md` describes the search and the shared references.

At a corner other than tt the driver and receiver windows are scaled by a factor measured on probe runs (the smallest slew, the lightest and heaviest load of each arc, each state of each input pin) against the same probes at tt, so a slow corner does not void its runs as unsettled.

`make bench` rebuilds the sample with an empty cache and prints the run count, CPU seconds per run and per simulated nanosecond, each stage's runs and CPU time (driver, receiver, constraint references, searches and the 0.5 ps step check), the runs per constraint table and the runs and CPU seconds per constraint point. The same table closes `make test`, where it also lists the playback's CPU time for each case and edge of the playback gate. `allcorner cost RECORD...` turns build records of the three corner classes into `reports/cost.md`, the projected CPU time of the first release, and `allcorner movement BEFORE AFTER -report PATH` gives the largest movement of every table between two libraries and fails beyond the rebuild bounds (0.3 ps for constraints, 0.5 % or 0.2 ps for delays and slews, 0.5 % for capacitances).

## Tools

| tool | used for | how it is found |
| --- | --- | --- |
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` | `ngspice` on PATH |
| OpenSTA | reading each merged library, timing CLK to QN under `ccs_ceff`, reading back the setup and hold at D, timing the sample's paths with our SPEF under three delay calculators, and writing and reading back their SDF | `sta` on PATH |
| Yosys | mapping a 4-bit counter onto the merged library and the kit's combinational cells | `yosys` on PATH |
| Tcl 8.6 with tcllib | the flow itself, `sha256` for the cache and `tcltest` | Debian's `tcl8.6` and `tcllib`, installed by `.ci/run` |
| signoff | the project's sign-off: it reads, simulates again and judges what we built | `signoff` on PATH |
| ASAP7 kit | netlists, model cards, the OSDI model and the TT Liberty | `PDK_ROOT` and `FLOW_HOME`, which default to the machine's kit and flow folders in the Makefile |

`signoff` is a tool this project needs and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passes CI only because every open item stands in `signoff/pending` with its reason, and such a library is not signed off.

## Layout

| path | contents |
| --- | --- |
| `corners.tcl` | the 18 corners by name, model card, supply and temperature |
| `decks/` | one SPICE deck template per cell, shared by its three flavours |
| `lib/` | the Tcl packages: kit reader, the Liberty table reader and its one interpolation (`table.tcl`, shared by the playback, the gates and the OpenSTA check), the CCS playback delay calculator (`playback.tcl`) and its numerical kernels (`numeric.tcl`), netlist preparation, deck rendering and ngspice runs, driver and receiver measurements, the setup and hold search (`constraint.tcl`), Liberty writer and merge, the unseen-point gates and the path gate, one file each (`receiver_gate.tcl`, `constraint_gate.tcl`, `playback_gate.tcl`, `path_gate.tcl`), with their unseen-point list and report helpers (`gate.tcl`) and their ngspice runs, kept apart from the judging code so that an edit to a gate keeps its runs' cache (`gate_runs.tcl`), the RC comparison report (`rc_comparison.tcl`), the SPEF writer (`spef.tcl`), the timed paths through OpenSTA (`timing.tcl`), the cost projection (`cost.tcl`) and the table movement between two libraries (`movement.tcl`), build |
| `bin/allcorner` | `allcorner char CELL CORNER`, `allcorner merge CORNER CELL...`, `allcorner unseen CORNER CELL...` (the unseen-point gates), `allcorner receiver CELL CORNER PIN` (one pin rebuilt alone and gated), `allcorner constraint CELL CORNER PIN TYPE TABLE` (one constraint point rebuilt alone and gated), `allcorner path CELL CORNER` (the path gate alone), `allcorner rc-comparison DATA... [-report PATH]` (the four-way tables of the path gates), `allcorner criteria CELL CORNER REPORT` (setup and hold under both criteria, and their difference), `allcorner playback LIBERTY CELL SLEW LOAD -edge rise\|fall [-receiver CELL/PIN]` (one CCS playback), `allcorner bench`, `allcorner cost RECORD...` (the release's projected CPU time), `allcorner movement BEFORE AFTER -report PATH` (table movement between two libraries) |
| `sta/`, `synth/` | the OpenSTA and Yosys checks; `make sta` runs `sta/check.tcl` on each sample library and `sta/read_all.tcl`, which writes the paths' Verilog and SPEF, times them, writes their SDF and reads it back in a fresh OpenSTA process, and fails on any Warning or Error line |
| `signoff/` | `allcorner.toml` (the CI sample as signoff judges it), the locked limits files it includes, and `pending` |
| `liberty/` | the committed tt library of the sample, which signoff compares with CI's rebuild |
| `reports/` | short reports, each naming the run that made its figures |
| `tests/` | tcltest files; `cases/` holds our own inputs (with the unseen points and the path cases), `faults/` the planted faults that signoff applies to a copy |
| `doc/` | the project's design review table |

## Pending list

`signoff/pending` is a committed file that the build never writes. It holds every part of the specification that is not built or not met yet (cells, corners, arcs, checks and planted faults), one row each with its reason, and CI prints it. The build only reads it: a cell is left out of a library only when a row names it, and any other miss fails the build.
