# allcorner_ccs

allcorner_ccs re-characterises ASAP7 sequential cells at the corners the kit does not ship (0.70 V and 0.63 V, -40, 25 and 125 C, on the TT, SS and FF model cards). For each cell and corner it runs ngspice on the kit's extracted netlist and writes a Liberty fragment with CCS output current vectors, the driver capacitance that the playback puts behind them, and thin NLDM tables on the clock-to-output arcs, setup and hold tables found by bisection, and the pin capacitances and CCS receiver model (C1 and C2, `receiver_capacitance`) of every input. The fragments of one corner are merged into a library that OpenSTA and Yosys read. Every number in it comes from our own ngspice runs. Only the conventions and the functional skeleton of each cell are read from the kit's TT Liberty.

## Two commands

On a fresh machine, from the repository's root:

| command | what it does |
| --- | --- |
| `make lib` | builds the library of the default sample, DFFHQNx1_ASAP7_75t_R at `tt`, into `build/lib/tt/allcorner_ccs_tt.lib` (`make lib CORNER=ss_droop_hot` for another corner) |
| `make test` | runs the tcltest suite, rebuilds the CI sample (DFFHQNx1_ASAP7_75t_R and DFFLQNx2_ASAP7_75t_R at tt and ss_droop_hot, less what the sample's list in the `Makefile` leaves out) with an empty cache, rebuilds it again from the cache alone (`make cached-release`), runs the unseen-point gates (`make unseen`), the OpenSTA and Yosys checks and `signoff run signoff/allcorner.toml`, then prints the run cost, the pending list and the elapsed time. It fails when any step fails. |

`.ci/run` installs the Debian packages the flow uses and calls `make test`.

A release is built with `make release CORNERS=tt CELLS="..."`. It builds every listed cell whole, merges them, runs the unseen-point gates on all of them and `signoff run signoff/release.toml`, and writes its report to `build/release/`.

## Tools

| tool | used for | how it is found |
| --- | --- | --- |
| ngspice 45 with OSDI | every simulation, with the kit's `bsimcmg.osdi` | `ngspice` on PATH |
| OpenSTA | the checks of `make sta` and the path gate | `sta` on PATH |
| Yosys | mapping a 4-bit counter onto the merged library and the kit's combinational cells | `yosys` on PATH |
| Tcl 8.6 with tcllib | the flow itself, `sha256` for the cache and `tcltest` | Debian's `tcl8.6` and `tcllib`, installed by `.ci/run` |
| `signoff` | the project's sign-off, which reads, simulates again and judges what we built | `signoff` on PATH |
| ASAP7 kit | netlists, model cards, the OSDI model and the TT Liberty | `PDK_ROOT` and `FLOW_HOME`, which default to the machine's kit and flow folders in the Makefile |

`signoff` is a tool this project needs and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` passes CI only because every open item stands in `signoff/pending` with its reason, and such a library is not signed off.

## Layout

| path | contents |
| --- | --- |
| `corners.tcl` | the 18 corners by name, model card, supply and temperature |
| `decks/` | one SPICE deck template per cell, shared by its three flavours |
| `lib/` measurement | `kit.tcl`, `netlist.tcl`, `corner.tcl`, `deck.tcl`, `spice.tcl`, `driver.tcl`, `driver_capacitance.tcl`, `grid.tcl`, `receiver.tcl`, `capture.tcl` and `constraint.tcl` |
| `lib/` output | `vector.tcl`, `liberty.tcl` and `build.tcl` |
| `lib/` timing | `table.tcl`, `playback.tcl`, `numeric.tcl`, `spef.tcl` and `timing.tcl` |
| `lib/` gates | `gate.tcl`, `gate_runs.tcl`, `receiver_gate.tcl`, `constraint_gate.tcl`, `playback_gate.tcl`, `path_gate.tcl` and `rc_comparison.tcl` |
| `lib/` reports | `cost.tcl`, `movement.tcl` and `release.tcl` |
| `bin/allcorner` | the command line behind the make targets |
| `sta/`, `synth/` | the OpenSTA and Yosys checks of `make sta` and `make synth` |
| `signoff/` | `allcorner.toml` (the CI sample as signoff judges it), `release.toml` (every cell a release builds at tt), the locked limits files they include, and `pending` |
| `liberty/` | the committed tt library of the sample, which signoff compares with CI's rebuild, and under `tt/` the fragments a release run built and judged at tt, each naming its run |
| `reports/` | short reports, each naming the run that made its figures |
| `tests/` | tcltest files, with our own inputs in `cases/` (among them the unseen points and the path cases) and in `faults/` the planted faults that signoff applies to a copy |
| `doc/` | the design review table and the design pages |

## Pending list

`signoff/pending` is a committed file that the build never writes. It holds one row, with its reason, for every part of the specification that is not built or not met yet (cells, corners, arcs, checks and planted faults). The build only reads it. A cell is left out of a library only when a row names it, and any other miss fails the build.

## Further reading

The gates that judge a built library against ngspice are described in *Unseen-point gates*, and the build, its result cache, its commands and its run cost in *Build flow*. Both pages are under `doc/`, beside the *Design review*.
