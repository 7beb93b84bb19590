# Setup and hold: DFFHQNx1_ASAP7_75t_R at tt

The figures below come from `taskset -c 0,1 .ci/run` with an empty HOME and cache in a fresh clone of commit 9567d15, on 2 cores of an 8-core machine, unless a section names another run. The pass-fail comparison and the kit comparison come from the build at commit 273d94e on 2026-12-22 and were not run again, because neither criterion's judgement changed since.

We write `setup_rising` and `hold_rising` of D to CLK, each with `rise_constraint` (D rising) and `fall_constraint`, on the kit cell's 7 by 7 index (D slew by CLK slew, 5 to 320 ps). Each point is the least data-to-clock offset that passes the pushout criterion, found by bisection to 0.2 ps and written rounded up to 0.1 ps. The output carries 0.72 fF, the smallest load of the kit's index, in every search, reference and gate run.

## How a point is found

Each run is its own transient. It powers up with a 20 ps supply ramp, stores the prior state with a fast clock cycle (the opposite of the value the capture must store), reads the output at the end of that cycle, and then captures with the table's slews. An output that does not hold the prior state there makes the run void.

| table | D before | capture | judged QN edge |
| --- | --- | --- | --- |
| setup rise | low | D rises before CLK | falls |
| setup fall | high | D falls before CLK | rises |
| hold rise | high, then low a phase before CLK | D rises after CLK | rises |
| hold fall | low, then high a phase before CLK | D falls after CLK | falls |

A run passes when QN settles within 10 % of the stored level and its judged edge comes no later than 1.10 times the reference delay.

### References

The reference of a point is the clock-to-QN delay of a capture whose D settles at the stored value a whole clock phase before the capturing edge. The phase is half of each ramp plus 150 ps. Setup rise and hold fall both store 1 and time the falling QN edge, so they share one reference run at each slew pair, and setup fall and hold rise share another. A run is shared exactly where its name agrees: the constrained pin, its `when` state, the stored value, the timed output edge, the slew pair, the offset and the step.

Flatness is judged per row. A run with D 100 ps further out is made at the first and the last column of every row, and each must agree with its near run within 1 %. A row that misses at either end gets a far run at every point, and then each point is judged by its own pair. Each hold table also runs its own reference at its four corner points (old data stored, new data a phase after the edge) and must agree with the shared one within 1 % at each, or every point of the table is a miss.

In the build of 9e35f1f, which still ran two references at every point, the setup-rise and hold-fall references agreed within 0.02 ps at all 49 pairs, as did setup fall and hold rise, and no far run moved its delay by more than 0.04 %. The reference delay ran from 48.15 ps (5 ps clock) to 97.94 ps (320 ps clock) and did not depend on the D slew.

### Search

Points are searched in diagonal waves, so one wave's searches run side by side, and each search starts from the bracket that the points found before it predict.

| found neighbours | bracket centre | half-width |
| --- | --- | --- |
| none (the table's first point) | 0 | 50 ps |
| one | its value | 4 ps |
| two in line, on the first row or column | mean of the extrapolations linear in slew and linear in its logarithm (2.5 times the nearer value less 1.5 times the further on the kit's doubling slews) | 0.8 ps |
| below, left and their corner | below plus left less corner | 0.4 ps |

A bracket whose passing end fails, or whose failing end passes, doubles its half-width until it holds the boundary. It may double as far as the 4 ps bracket's six doublings reach, so a 0.4 ps bracket doubles up to ten times. The bisection, its 24 steps, its 0.2 ps resolution and the confirmation run 2 ps above the passing end are those of the first build. Measured offline on the committed tables with an ideal judge, the predictions cut the search from 9.0 to 5.6 runs a point.

### Step

References and searches run at a 1 ps maximum step. On 144 runs at tt a 1 ps step took 58 s of CPU against 101 s at 0.5 ps, and moved QN delays by 0.03 ps or less except on deeply pushed, failing runs. A 2 ps step moved delays near the pushout limit by up to 0.4 ps, and is not used.

At each of a table's four corner points the search's final bracket is halved at 1 ps until it is 0.03 ps wide or less. Then, against a reference run at 0.5 ps, the run 0.1 ps less that width above the passing end must pass at 0.5 ps and the one as far below the failing end must fail. The boundary at 0.5 ps then lies within 0.1 ps of the one the search found. A table that misses this at any corner point is searched again at 0.5 ps, and that result is written. The fragment header names the step of every table.

## Cost

The table compares the build of today's code before this change (commit 9e35f1f with the stage statistics added, ba31ee2) with this build (commit 2bac78d, whose later commits change no run). Both ran `make bench JOBS=2` at the same time on one machine, each in a fresh clone with an empty cache and pinned to 2 of its 8 cores, while the other cores ran two more builds. CPU seconds are therefore higher than on an idle machine: the new tt build alone, with the other cores lightly loaded, took 2.36 CPU seconds a constraint point.

| figure | before | after |
| --- | ---: | ---: |
| tt runs | 2262 | 1410 |
| tt CPU s | 2377.2 | 929.1 |
| tt wall s (2 cores) | 1359.7 | 559.1 |
| constraint runs a point (4 tables, 196 points) | 11.15 | 6.77 |
| constraint CPU s a point | 11.34 | 3.88 |
| ss_droop_hot driver and receiver runs | 129 | 83 |
| of them voided and rerun | 52 | 0 |
| ending in `timestep too small` | 6 | 0 |
| ss_droop_hot CPU s | 404.7 | 240.3 |

The constraint runs and CPU a point count the references, the searches and the step check. The bench line of that run left the step check out (6.32 runs and 3.53 s), which was mended after it; the figures above are summed from its stage lines. The constraint CPU per point fell to 0.34 of before: fewer runs give a factor of 0.61 and cheaper runs 0.56, most of it from the 1 ps step (0.57 on the 144 runs measured for it). In this build the searches took 270, 283, 278 and 280 runs for hold rise, hold fall, setup rise and setup fall (5.51 to 5.78 a point). The shared references took 128 runs: 98 near runs, 28 flatness runs at the ends of the rows, and the 2 hold tables' own references at their first point. Since then each hold table runs its own reference at its four corner points, 6 runs more. The step check took 88 runs: three halvings and two runs at 0.5 ps at each of 16 corner points, and 8 references at 0.5 ps. No table was searched again at 0.5 ps. The ss_droop_hot build ran 6 probe runs at that corner and took its 6 tt probes from the tt build's cache.

## Gate

`make unseen` swept the offset in 0.2 ps steps from 2 ps below to 2 ps above the table's interpolated value at the 16 pairs of `tests/cases/unseen.tcl`, with its own reference run (a hold table's own, for hold), its own reading of the waveform and a 0.5 ps step, 352 runs in all. Every item passed. The worst error was +1.00 ps (setup fall at D 56.568 ps and CLK 226.272 ps, where the first build's gate gave +0.80 ps), against the 1.5 ps bound.

| error, table minus first passing offset (ps) | items |
| --- | --- |
| -1 to -0.5 | 2 |
| -0.5 to -0.2 | 1 |
| -0.2 to 0 | 4 |
| 0 to 0.2 | 4 |
| 0.2 to 0.5 | 3 |
| 0.5 to 1 | 1 |
| 1 to 1.5 | 1 |

Every item is in `constraint-gate.DFFHQNx1_ASAP7_75t_R.tt.md` beside this report, written by `bin/allcorner unseen` in that run and committed as written. OpenSTA reads the tables back in `make sta`.

## Against the first build

`movement.tt.md` beside this report compares the library of that run with the one committed from the first build (commit 74402cb), table by table, with `allcorner movement`. No constraint moved by more than 0.2 ps (bound 0.3 ps), and every delay, slew, pin capacitance, C1 and C2 is equal. The CCS vectors moved by 0.01 % of their peak current at most, from the driver's `minbreak` option.

## Pass-fail against pushout

`constraint-criteria.DFFHQNx1_ASAP7_75t_R.tt.md` gives, at every grid point, the pushout value minus the pass-fail value. Pushout is never the smaller. The difference runs from 0.12 to 12.06 ps with a median of 2.58 ps, and it grows with the data slew, most on hold fall (12.06 ps at D 320 ps and CLK 5 ps).

## Against the kit

signoff's reference check notes our constraints 18 % from the kit's at the median and does not judge them, because the kit's tables were made with another waveform and criterion. The largest gaps lie at the 320 ps clock slew. Setup fall at D and CLK 320 ps is -14.6 ps here and -11.0 ps in the kit, while at D and CLK 20 ps our four values lie within 2.3 ps of the kit's.

## Planted faults

signoff's faults check applies each patch to a copy of the project and its build and runs its own check. The check rebuilds the grid point of one table nearest that table's first unseen pair (5 by 5 ps for the pair 7.072 by 7.072 ps) as a first point, puts it into the built tt table and sweeps the pair. A first point starts from the 50 ps bracket, so the narrow brackets of the later points do not hide the bisection fault. The table below is from runs of both checks in patched copies of 273d94e holding the tt library of that build.

| fault | own check | what it did |
| --- | --- | --- |
| `bisection_keeps_fail` | `make setup-check` | the setup rise search at 5 by 5 ps ended at 50.0 ps, the far end of its bracket (10.2 ps in the library), which moved the table at the pair from 10.06 to 23.71 ps, and the sweep from 21.71 to 25.71 ps found no transition |
| `pushout_wrong_edge` | `make hold-check` | every run of the hold fall search timed the QN edge opposite the stored one and failed, so the search reported the point not found |

Both commands printed "setup and hold gate missed" and exited non-zero, which is what signoff's faults check asks of them. In the `.ci/run` of 9567d15, with the searches and references of this build, signoff's faults check caught both again: the bisection fault moved the table at the pair to 23.72 ps, where the sweep from 21.72 to 25.72 ps found no transition, and the wrong-edge fault left the hold fall point not found. It took 40 s for all three faults.
