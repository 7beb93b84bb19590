# Setup and hold: DFFHQNx1_ASAP7_75t_R at tt

The figures below come from the build at commit 273d94e on 2026-12-22: `make clean-cache`, `make sample JOBS=8`, then `make unseen JOBS=8` and `bin/allcorner criteria DFFHQNx1_ASAP7_75t_R tt ... -j 8`, in the project's own checkout on 8 cores. The only uncommitted changes at that time were under `sta/`, `tests/` and `doc/`, none of which the build or the gate loads. The two-core figures come from `taskset -c 0,1 .ci/run` with an empty HOME and cache in a fresh clone of commit 2c51c29, which passed in 1382 s and ended in SIGNOFF PASS. It rebuilt the committed tt library and the gate report below byte for byte.

We write `setup_rising` and `hold_rising` of D to CLK, each with `rise_constraint` (D rising) and `fall_constraint`, on the kit cell's 7 by 7 index (D slew by CLK slew, 5 to 320 ps). Each point is the least data-to-clock offset that passes the pushout criterion, found by bisection to 0.2 ps and written rounded up to 0.1 ps. The output carries 0.72 fF, the smallest load of the kit's index, in every search, reference and gate run.

## How a point is found

Each run is its own transient. It powers up with a 20 ps supply ramp, stores the prior state with a fast clock cycle (the opposite of the value the capture must store), reads the output at the end of that cycle, and then captures with the table's slews. An output that does not hold the prior state there makes the run void.

| table | D before | capture | judged QN edge |
| --- | --- | --- | --- |
| setup rise | low | D rises before CLK | falls |
| setup fall | high | D falls before CLK | rises |
| hold rise | high, then low a phase before CLK | D rises after CLK | rises |
| hold fall | low, then high a phase before CLK | D falls after CLK | falls |

A run passes when QN settles within 10 % of the stored level and its judged edge comes no later than 1.10 times the reference delay. The reference puts the data edge a whole clock phase before the capturing edge for setup and after it for hold. The phase is half of each ramp plus 150 ps. A second reference run 100 ps further out must agree within 1 %, and at all 196 points it did. At the gate's pairs the reference delay ran from 48.78 ps (7.072 ps clock) to 88.28 ps (226.272 ps clock).

The first point of a table starts from a bracket of 50 ps either side of zero, and every later point from 4 ps either side of the value its found neighbours predict. Points are searched in diagonal waves, so one wave's searches run side by side.

## Cost

| table | points | runs | runs a point |
| --- | --- | --- | --- |
| hold rise | 49 | 541 | 11.04 |
| hold fall | 49 | 547 | 11.16 |
| setup rise | 49 | 543 | 11.08 |
| setup fall | 49 | 554 | 11.31 |

Each count holds the two reference runs. A first point takes 14 runs and a point whose prediction held takes 11 (two bracket ends, six halvings, the 2 ps confirmation and the two references). The whole tt build ran 2262 runs in 1672 s of CPU on 8 workers, 0.74 s a run and 1.06 s per simulated nanosecond (`allcorner bench`). On 2 cores in the `.ci/run` of 2c51c29 the same runs took 1594 s of CPU and 900 s of wall time, and the tt gates (52 receiver and 352 setup and hold runs) took 152 s. No run stopped with `timestep too small`, none was void and none was rerun. The pass-fail criterion needs no reference and took 9 runs a point (1762 runs for the four tables).

## Gate

`make unseen` swept the offset in 0.2 ps steps from 2 ps below to 2 ps above the table's interpolated value at the 16 pairs of `tests/cases/unseen.tcl`, with its own reference run and its own reading of the waveform, 352 runs in all. Every item passed. The worst error was 0.80 ps (setup fall at D 56.568 ps and CLK 226.272 ps, and hold fall at D 14.144 ps and CLK 226.272 ps), against the 1.5 ps bound.

| error, table minus first passing offset (ps) | items |
| --- | --- |
| -1 to -0.5 | 2 |
| -0.5 to -0.2 | 2 |
| -0.2 to 0 | 4 |
| 0 to 0.2 | 5 |
| 0.2 to 0.5 | 1 |
| 0.5 to 1 | 2 |

Every item is in `constraint-gate.DFFHQNx1_ASAP7_75t_R.tt.md` beside this report, written by `bin/allcorner unseen` in that build and committed as written. OpenSTA reads the tables back in `make sta` (setup rise 11.35 ps at D 30 ps and CLK 20 ps, equal to our own bilinear reading).

## Pass-fail against pushout

`constraint-criteria.DFFHQNx1_ASAP7_75t_R.tt.md` gives, at every grid point, the pushout value minus the pass-fail value. Pushout is never the smaller. The difference runs from 0.12 to 12.06 ps with a median of 2.58 ps, and it grows with the data slew, most on hold fall (12.06 ps at D 320 ps and CLK 5 ps).

## Against the kit

signoff's reference check notes our constraints 18 % from the kit's at the median and does not judge them, because the kit's tables were made with another waveform and criterion. The largest gaps lie at the 320 ps clock slew. Setup fall at D and CLK 320 ps is -14.6 ps here and -11.0 ps in the kit, while at D and CLK 20 ps our four values lie within 2.3 ps of the kit's.

## Planted faults

signoff's faults check applies each patch to a copy of the project and its build and runs its own check. The check rebuilds the grid point of one table nearest that table's first unseen pair (5 by 5 ps for the pair 7.072 by 7.072 ps) as a first point, puts it into the built tt table and sweeps the pair. We ran both checks by hand in patched copies of 273d94e holding the tt library of that build.

| fault | own check | what it did |
| --- | --- | --- |
| `bisection_keeps_fail` | `make setup-check` | the setup rise search at 5 by 5 ps ended at 50.0 ps, the far end of its bracket (10.2 ps in the library), which moved the table at the pair from 10.06 to 23.71 ps, and the sweep from 21.71 to 25.71 ps found no transition |
| `pushout_wrong_edge` | `make hold-check` | every run of the hold fall search timed the QN edge opposite the stored one and failed, so the search reported the point not found |

Both commands printed "setup and hold gate missed" and exited non-zero, which is what signoff's faults check asks of them. signoff's faults check in the `.ci/run` of 2c51c29 printed the same two misses, passed both checks on a clean copy, and took 50 s for all three faults.
