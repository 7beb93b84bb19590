# First cell: DFFHQNx1_ASAP7_75t_R at tt and ss_droop_hot

Every figure below comes from one run: `taskset -c 0,1 bash .ci/run` with an empty HOME and an empty cache, in a fresh clone of commit 8adba6e, on 2026-12-22. That run calls `make test`, which rebuilds the sample, runs the OpenSTA and Yosys checks and `signoff run signoff/allcorner.toml`, and prints the run cost. The sample is the CLK to QN arc (NLDM on the kit's 7 by 7 grid, CCS vectors on 7 slews by 5 loads) and the pin capacitances of D and CLK, at both corners. Setup and hold are not built yet.

## Against the kit

signoff's reference check put the median error of our tt delays and slews against the kit's TT tables at 3.97 %, over 196 entries. signoff's own bar for this kit is 25 %, and our goal in `signoff/allcorner.toml` holds it to 10 %. Part of the difference is known: our decks drive a straight ramp, while the kit's tables were made with its shaped predriver waveform, which we do not copy. ss_droop_hot has no kit table to compare (the kit's SS library is 0.63 V at 100 C).

## signoff's arcs check

signoff simulated the cell again at one grid point and one point between grid points for each edge, delay and slew, at both corners. All 20 items passed against the bound of 5 % or 2 ps.

| corner | items | largest difference from ngspice |
| --- | --- | --- |
| tt | 10 of 10 passed | slew, CLK to QN fall, 120 ps and 1.08 fF (between points): 22.92 ps against 23.28 ps, 1.5 % |
| ss_droop_hot | 10 of 10 passed | delay, CLK to QN fall, 120 ps and 4.32 fF (between points): 138.97 ps against 140.04 ps, 0.8 % |

The pin capacitances passed signoff's coarse bound (a factor of 1.35). Our own check of that code is the hand check with a 1 fF capacitor in place of the cell (`tests/receiver.test`, within 1 % at every slew and state).

## CCS vectors

The largest error of a vector's simulated charge against load times swing was 0.206 % at tt and 0.172 % at ss_droop_hot, against the 2 % limit. Every written vector also kept its charge within 1 % and its 50 % crossing within 0.2 ps of the simulation, or the build would have stopped. OpenSTA's `ccs_ceff`, with the load behind a 1 ohm pi model so that it reads the vectors, gave CLK to QN at 20 ps and 5.76 fF within 0.01 % of our NLDM delay at both corners (`sta/check.tcl`).

## Run cost

| corner | runs | voided and rerun | stopped with timestep too small | CPU s | simulated ns | CPU s per run | CPU s per ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 77 | 0 | 0 | 104.7 | 117.3 | 1.36 | 0.89 |
| ss_droop_hot | 141 | 64 | 6 | 300.6 | 334.9 | 2.13 | 0.90 |
| total | 218 | 64 | 6 | 405.3 | 452.2 | 1.86 | 0.90 |

The whole CI run took 262 s of wall time on two cores. At ss_droop_hot the driver windows, sized for tt speeds, were too short for many points: 64 runs were voided, because the output had not settled, because a measure found no crossing in the window, or (six of them) because the run stopped with `timestep too small`. Each was run again, with a window twice as long or with half the maximum step, and every point then passed. No number came from a voided run.
