# Timing a resistive net four ways

A timed path in our sample is a launching DFFHQNx1_ASAP7_75t_R whose CLK to QN arc drives an RC net into D of a capturing DFFHQNx1_ASAP7_75t_R, both clocked by one clock. The nets are listed in `tests/cases/paths.tcl`: two pi nets and three lines of 10 sections, from 4.5 to 25 fF and 0.3 to 2 kOhm, each at clock slews of 20, 56.568 and 160 ps. The reference is ngspice of the two transistor-level flops with the net between them.

We time the same net four ways and set each against ngspice, for the arrival at D (from the launching clock's 50 % to D's 50 %) and the slew at D (10 to 90 %):

| column | what it is |
| --- | --- |
| our playback | `lib/playback.tcl` integrating our CCS vectors into the net, with D's C1 and C2 |
| OpenSTA ccs_ceff | OpenSTA 3.1 with our library and our SPEF, the gated figure of the path gate |
| OpenSTA prima | the same design under the `prima` delay calculator |
| OpenSTA dmp_ceff_elmore | the same design under `dmp_ceff_elmore`, which uses the NLDM tables only |
| kit TT library | OpenSTA with the kit's shipped TT library (NLDM) under `dmp_ceff_elmore`, at tt only, because the kit ships no library at ss_droop_hot's 0.63 V and 125 C |

Every OpenSTA column runs in a process of its own, because switching the delay calculator inside one process gave stale answers. Only the ccs_ceff figures are gated: the arrival within 10 % of ngspice, and the wire's own delay within 10 % or 2 ps but for the misses listed with the cases. The other columns are reported.

## Why prima was a third early

With the vectors as we wrote them up to commit 667de3c, `prima` put the data at D 23 to 47 % early at a 20 ps clock slew, and at 160 ps it gave negative arrivals (-54.56 ps against 103.85 ps from ngspice for a rising D on the pi net of 2.0 fF, 0.3 kOhm and 2.5 fF at tt). `ccs_ceff` and `dmp_ceff_elmore` stayed within 1 % on the same nets. These figures come from `make path-check` at commit 51df95f, run outside CI on the committed tt library of 667de3c.

The cause was where each vector started. We cut the output current from the start of the clock's ramp, about 50 ps before the output moves. In that lead the clock's feedthrough first pushes QN the wrong way, by up to 3 % of the swing, and its current flows against the edge. OpenSTA's `prima` (3.1.0, read from its `ccs_dcalc` debug trace) drives the net from a current that depends on the output voltage alone, which it gets by integrating each vector into its own load, and it starts the output's edge at the vector's first time point. It takes the delay as its 50 % crossing less `reference_time`. So on a fall the driver started switching at the clock's ramp, and on a rise it never left the rail, no threshold was crossed, and OpenSTA silently kept the crossings of the previous calculation. It reads `receiver_capacitance` and the NLDM delay tables not at all, and the NLDM transition tables only to set its time step.

We ran OpenSTA on copies of the tt library of 667de3c with one thing changed at a time, on the 1 kOhm, 10 fF line at a 20 ps clock, one process per calculator (arrival at D in ps, rise and fall). These were one-off runs outside the repository, where ngspice gives 103.02 and 100.57 ps:

| library copy | prima | ccs_ceff |
| --- | --- | --- |
| as written | 66.67 (the fall's crossings) and 67.15 | 103.21 and 99.93 |
| every vector time 20 ps later | 86.67 and 87.15 | 123.21 and 119.93 |
| every vector time and `reference_time` 20 ps later | 66.67 and 67.15 | 103.21 and 99.93 |
| `reference_time` alone 20 ps later | 46.67 and 47.15 | 83.21 and 79.93 |
| `receiver_capacitance` removed, or slew derate 0.5 | unchanged | unchanged |
| NLDM transition tables doubled | 69.49 and 69.97 | unchanged |
| NLDM delay tables doubled | unchanged | unchanged |
| each written 12-point vector cut where its charge last comes back through zero | 109.12 and 105.16 | 102.57 and 99.14 |

A shift of the vector times moves both CCS calculators alike, so a later start by itself is not peculiar to `prima`. What sets `prima` apart is the wrong-way lead at the start of the vector. Two faults of OpenSTA 3.1.0 showed up on the way and are not ours to mend: the stale crossings when the driver never switches, and an abort (under both CCS calculators) on a vector that starts with two or more points of zero current.

Each vector now starts at the last time before its 50 % crossing at which the charge delivered since the window's start is zero (`driver::onset`), so the lead's charge, which sums to zero, is left out, and the whole charge, the 50 % time and `reference_time` are kept. The writer then failed any vector whose first current, or any segment but the last, flowed against its edge. The NLDM tables did not move. Written this way from new ngspice runs, and reduced to 12 points from the full waveform rather than cut from the old 12 points, the same net gives 107.75 and 104.18 ps under `prima` and 102.48 and 99.12 ps under `ccs_ceff`. The tables below are from the library written this way. `ccs_ceff` moved by 0.2 to 2.0 ps on the playback gate's nets, because it takes the time at which the vector leaves 0 V as the start of its first Ceff region, and our own playback by at most 0.17 ps.

`movement-onset.tt.md` beside this report compares the tt library of 667de3c with the one written with the onset (the `.ci/run` of 13d6cde), table by table. Every delay, slew, constraint, pin capacitance, C1 and C2 is equal, and the vectors differ by up to 9.9 % of their peak current, where the old ones still carried the lead.

## Vectors that keep their run's slew

The 12-point reduction of those vectors kept the charge and the 50 % crossing, but not the slew thresholds' crossings. OpenSTA builds a vector's output as the voltage at each point (trapezoids of the current into the vector's own load) and linear in time between points, and seen so one vector's own slew came out 11 % long (ss_droop_hot, 320 ps, 0.72 fF, falling). The reduction now puts knots at ngspice's crossings of the 10 %, 50 % and 90 % points with exactly that share of C times VDD on the load there, holds the simulated onset and end currents, and keeps every segment driving the edge, and the writer fails a vector whose own slew lies more than 1 % from its run's (*Build flow*, "CCS driver vectors"). In the `.ci/run` of fd03deb the worst own-slew error of the written vectors is +0.051 % at tt and +0.026 % at ss_droop_hot, and every delay, slew, constraint, pin capacitance, C1 and C2 of the tt library is equal to that of c4ef2ec (`movement-vectors.tt.md`).

`ccs_ceff`'s slew at D on the path cases, before (the `make unseen` of c4ef2ec outside CI, whose tables equal those of the `.ci/run` of 13d6cde) and after (the `.ci/run` of fd03deb), with the error against ngspice in parentheses. The ngspice slews are those of both runs. At tt the range went from +1.8 to +7.8 % to +0.3 to +6.3 %, at ss_droop_hot from +1.7 to +5.3 % to +0.3 to +4.0 %. On the 1 kOhm, 10 fF line at a 20 ps clock it went from +3.8 and +4.3 % to +2.2 and +3.1 % (rise and fall). Part of what remains is the receiving flop's state: the capturing flop's clock is high when D moves, while D's receiver tables are written with the clock low (review row 122).

### tt

| case | clock slew | data edge | ngspice | ccs_ceff before | ccs_ceff after |
| --- | --- | --- | --- | --- | --- |
| pi:2.0,0.3,2.5 | 56.568 | rise | 56.73 | 58.50 (+3.1 %) | 56.92 (+0.3 %) |
| pi:2.0,0.3,2.5 | 56.568 | fall | 50.45 | 51.51 (+2.1 %) | 51.09 (+1.3 %) |
| pi:5.0,1.0,12.0 | 56.568 | rise | 175.28 | 181.52 (+3.6 %) | 179.16 (+2.2 %) |
| pi:5.0,1.0,12.0 | 56.568 | fall | 143.04 | 148.98 (+4.2 %) | 147.02 (+2.8 %) |
| line:1.0,10,10 | 56.568 | rise | 107.96 | 112.22 (+3.9 %) | 110.31 (+2.2 %) |
| line:1.0,10,10 | 56.568 | fall | 90.27 | 94.25 (+4.4 %) | 93.04 (+3.1 %) |
| line:2.0,15,10 | 56.568 | rise | 162.71 | 174.54 (+7.3 %) | 171.58 (+5.4 %) |
| line:2.0,15,10 | 56.568 | fall | 134.10 | 141.97 (+5.9 %) | 142.18 (+6.0 %) |
| line:2.0,25,10 | 56.568 | rise | 261.03 | 277.82 (+6.4 %) | 275.99 (+5.7 %) |
| line:2.0,25,10 | 56.568 | fall | 211.86 | 224.03 (+5.7 %) | 222.90 (+5.2 %) |
| pi:2.0,0.3,2.5 | 20 | rise | 56.73 | 58.45 (+3.0 %) | 56.91 (+0.3 %) |
| pi:2.0,0.3,2.5 | 20 | fall | 50.42 | 51.47 (+2.1 %) | 51.06 (+1.3 %) |
| pi:5.0,1.0,12.0 | 20 | rise | 175.28 | 181.33 (+3.5 %) | 179.17 (+2.2 %) |
| pi:5.0,1.0,12.0 | 20 | fall | 143.03 | 149.20 (+4.3 %) | 147.00 (+2.8 %) |
| line:1.0,10,10 | 20 | rise | 107.95 | 112.09 (+3.8 %) | 110.32 (+2.2 %) |
| line:1.0,10,10 | 20 | fall | 90.26 | 94.13 (+4.3 %) | 93.02 (+3.1 %) |
| line:2.0,15,10 | 20 | rise | 162.71 | 174.43 (+7.2 %) | 171.52 (+5.4 %) |
| line:2.0,15,10 | 20 | fall | 134.09 | 144.39 (+7.7 %) | 142.14 (+6.0 %) |
| line:2.0,25,10 | 20 | rise | 261.03 | 278.74 (+6.8 %) | 275.94 (+5.7 %) |
| line:2.0,25,10 | 20 | fall | 211.86 | 224.67 (+6.0 %) | 222.88 (+5.2 %) |
| pi:2.0,0.3,2.5 | 160 | rise | 56.74 | 58.74 (+3.5 %) | 56.96 (+0.4 %) |
| pi:2.0,0.3,2.5 | 160 | fall | 50.51 | 51.41 (+1.8 %) | 51.14 (+1.2 %) |
| pi:5.0,1.0,12.0 | 160 | rise | 175.29 | 182.26 (+4.0 %) | 179.28 (+2.3 %) |
| pi:5.0,1.0,12.0 | 160 | fall | 143.06 | 147.39 (+3.0 %) | 147.26 (+2.9 %) |
| line:1.0,10,10 | 160 | rise | 107.97 | 112.60 (+4.3 %) | 110.44 (+2.3 %) |
| line:1.0,10,10 | 160 | fall | 90.31 | 93.38 (+3.4 %) | 93.14 (+3.1 %) |
| line:2.0,15,10 | 160 | rise | 162.73 | 175.37 (+7.8 %) | 171.75 (+5.5 %) |
| line:2.0,15,10 | 160 | fall | 134.12 | 141.64 (+5.6 %) | 142.54 (+6.3 %) |
| line:2.0,25,10 | 160 | rise | 261.04 | 279.87 (+7.2 %) | 276.16 (+5.8 %) |
| line:2.0,25,10 | 160 | fall | 211.88 | 222.98 (+5.2 %) | 224.48 (+5.9 %) |

### ss_droop_hot

| case | clock slew | data edge | ngspice | ccs_ceff before | ccs_ceff after |
| --- | --- | --- | --- | --- | --- |
| pi:2.0,0.3,2.5 | 56.568 | rise | 93.27 | 95.21 (+2.1 %) | 93.53 (+0.3 %) |
| pi:2.0,0.3,2.5 | 56.568 | fall | 80.81 | 82.50 (+2.1 %) | 81.64 (+1.0 %) |
| pi:5.0,1.0,12.0 | 56.568 | rise | 284.95 | 292.48 (+2.6 %) | 288.58 (+1.3 %) |
| pi:5.0,1.0,12.0 | 56.568 | fall | 215.78 | 223.19 (+3.4 %) | 220.48 (+2.2 %) |
| line:1.0,10,10 | 56.568 | rise | 176.37 | 181.38 (+2.8 %) | 178.69 (+1.3 %) |
| line:1.0,10,10 | 56.568 | fall | 139.14 | 143.99 (+3.5 %) | 142.43 (+2.4 %) |
| line:2.0,15,10 | 56.568 | rise | 260.35 | 271.55 (+4.3 %) | 267.38 (+2.7 %) |
| line:2.0,15,10 | 56.568 | fall | 199.43 | 208.68 (+4.6 %) | 207.36 (+4.0 %) |
| line:2.0,25,10 | 56.568 | rise | 418.31 | 432.62 (+3.4 %) | 428.37 (+2.4 %) |
| line:2.0,25,10 | 56.568 | fall | 312.47 | 328.86 (+5.2 %) | 321.92 (+3.0 %) |
| pi:2.0,0.3,2.5 | 20 | rise | 93.26 | 95.10 (+2.0 %) | 93.54 (+0.3 %) |
| pi:2.0,0.3,2.5 | 20 | fall | 80.78 | 82.23 (+1.8 %) | 81.61 (+1.0 %) |
| pi:5.0,1.0,12.0 | 20 | rise | 284.94 | 292.53 (+2.7 %) | 288.54 (+1.3 %) |
| pi:5.0,1.0,12.0 | 20 | fall | 215.77 | 222.20 (+3.0 %) | 220.46 (+2.2 %) |
| line:1.0,10,10 | 20 | rise | 176.37 | 181.28 (+2.8 %) | 178.67 (+1.3 %) |
| line:1.0,10,10 | 20 | fall | 139.12 | 143.56 (+3.2 %) | 142.38 (+2.3 %) |
| line:2.0,15,10 | 20 | rise | 260.34 | 271.49 (+4.3 %) | 267.31 (+2.7 %) |
| line:2.0,15,10 | 20 | fall | 199.42 | 207.94 (+4.3 %) | 207.30 (+4.0 %) |
| line:2.0,25,10 | 20 | rise | 418.30 | 432.80 (+3.5 %) | 428.32 (+2.4 %) |
| line:2.0,25,10 | 20 | fall | 312.46 | 324.29 (+3.8 %) | 321.90 (+3.0 %) |
| pi:2.0,0.3,2.5 | 160 | rise | 93.30 | 95.51 (+2.4 %) | 93.56 (+0.3 %) |
| pi:2.0,0.3,2.5 | 160 | fall | 80.86 | 82.40 (+1.9 %) | 81.68 (+1.0 %) |
| pi:5.0,1.0,12.0 | 160 | rise | 284.97 | 289.77 (+1.7 %) | 288.67 (+1.3 %) |
| pi:5.0,1.0,12.0 | 160 | fall | 215.79 | 223.28 (+3.5 %) | 220.53 (+2.2 %) |
| line:1.0,10,10 | 160 | rise | 176.40 | 180.65 (+2.4 %) | 178.77 (+1.3 %) |
| line:1.0,10,10 | 160 | fall | 139.15 | 144.11 (+3.6 %) | 142.46 (+2.4 %) |
| line:2.0,15,10 | 160 | rise | 260.38 | 268.83 (+3.2 %) | 267.44 (+2.7 %) |
| line:2.0,15,10 | 160 | fall | 199.44 | 208.76 (+4.7 %) | 207.42 (+4.0 %) |
| line:2.0,25,10 | 160 | rise | 418.33 | 429.43 (+2.7 %) | 428.42 (+2.4 %) |
| line:2.0,25,10 | 160 | fall | 312.48 | 328.93 (+5.3 %) | 322.01 (+3.1 %) |

The tables below are written by `bin/allcorner rc-comparison` from the path gates of `make unseen`, and name the run that made them.

<!-- Everything below is written by bin/allcorner rc-comparison; edit above this line only. -->

## DFFHQNx1_ASAP7_75t_R at tt

From the path gate of make unseen at commit fd03deb, 30 items.

### Arrival at D (ps)

| case | clock slew | data edge | ngspice | our playback | OpenSTA ccs_ceff | OpenSTA prima | OpenSTA dmp_ceff_elmore | kit TT library, dmp_ceff_elmore |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pi:2.0,0.3,2.5 | 56.568 | rise | 86.70 | 86.39 (-0.4 %) | 86.29 (-0.5 %) | 89.07 (+2.7 %) | 86.81 (+0.1 %) | 83.84 (-3.3 %) |
| pi:2.0,0.3,2.5 | 56.568 | fall | 87.05 | 86.29 (-0.9 %) | 85.98 (-1.2 %) | 88.74 (+1.9 %) | 86.70 (-0.4 %) | 82.76 (-4.9 %) |
| pi:5.0,1.0,12.0 | 56.568 | rise | 144.33 | 145.39 (+0.7 %) | 143.05 (-0.9 %) | 149.87 (+3.8 %) | 145.25 (+0.6 %) | 140.91 (-2.4 %) |
| pi:5.0,1.0,12.0 | 56.568 | fall | 137.60 | 138.30 (+0.5 %) | 135.66 (-1.4 %) | 142.42 (+3.5 %) | 138.29 (+0.5 %) | 132.32 (-3.8 %) |
| line:1.0,10,10 | 56.568 | rise | 112.65 | 113.73 (+1.0 %) | 111.76 (-0.8 %) | 116.74 (+3.6 %) | 113.23 (+0.5 %) | 109.65 (-2.7 %) |
| line:1.0,10,10 | 56.568 | fall | 110.36 | 111.07 (+0.6 %) | 108.55 (-1.6 %) | 113.59 (+2.9 %) | 110.53 (+0.1 %) | 105.68 (-4.2 %) |
| line:2.0,15,10 | 56.568 | rise | 138.88 | 140.34 (+1.1 %) | 137.36 (-1.1 %) | 142.29 (+2.5 %) | 139.79 (+0.7 %) | 135.52 (-2.4 %) |
| line:2.0,15,10 | 56.568 | fall | 133.09 | 134.22 (+0.8 %) | 130.85 (-1.7 %) | 135.51 (+1.8 %) | 133.68 (+0.4 %) | 128.05 (-3.8 %) |
| line:2.0,25,10 | 56.568 | rise | 185.01 | 185.30 (+0.2 %) | 182.97 (-1.1 %) | 185.50 (+0.3 %) | 185.69 (+0.4 %) | 180.47 (-2.5 %) |
| line:2.0,25,10 | 56.568 | fall | 172.10 | 172.32 (+0.1 %) | 170.33 (-1.0 %) | 171.51 (-0.3 %) | 172.81 (+0.4 %) | 165.53 (-3.8 %) |
| pi:2.0,0.3,2.5 | 20 | rise | 77.07 | 77.11 (+0.1 %) | 77.02 (-0.1 %) | 79.83 (+3.6 %) | 77.54 (+0.6 %) | 75.36 (-2.2 %) |
| pi:2.0,0.3,2.5 | 20 | fall | 77.26 | 76.84 (-0.5 %) | 76.53 (-0.9 %) | 79.23 (+2.6 %) | 77.26 (-0.0 %) | 73.92 (-4.3 %) |
| pi:5.0,1.0,12.0 | 20 | rise | 134.71 | 136.13 (+1.1 %) | 133.77 (-0.7 %) | 140.63 (+4.4 %) | 135.98 (+0.9 %) | 132.42 (-1.7 %) |
| pi:5.0,1.0,12.0 | 20 | fall | 127.80 | 128.85 (+0.8 %) | 126.21 (-1.2 %) | 132.89 (+4.0 %) | 128.84 (+0.8 %) | 123.47 (-3.4 %) |
| line:1.0,10,10 | 20 | rise | 103.02 | 104.46 (+1.4 %) | 102.49 (-0.5 %) | 107.51 (+4.4 %) | 103.95 (+0.9 %) | 101.16 (-1.8 %) |
| line:1.0,10,10 | 20 | fall | 100.57 | 101.62 (+1.0 %) | 99.09 (-1.5 %) | 104.07 (+3.5 %) | 101.08 (+0.5 %) | 96.83 (-3.7 %) |
| line:2.0,15,10 | 20 | rise | 129.25 | 131.07 (+1.4 %) | 128.08 (-0.9 %) | 133.04 (+2.9 %) | 130.37 (+0.9 %) | 127.03 (-1.7 %) |
| line:2.0,15,10 | 20 | fall | 123.29 | 124.76 (+1.2 %) | 121.40 (-1.5 %) | 126.00 (+2.2 %) | 124.22 (+0.8 %) | 119.19 (-3.3 %) |
| line:2.0,25,10 | 20 | rise | 175.38 | 176.04 (+0.4 %) | 173.70 (-1.0 %) | 176.30 (+0.5 %) | 176.41 (+0.6 %) | 171.98 (-1.9 %) |
| line:2.0,25,10 | 20 | fall | 162.30 | 162.87 (+0.4 %) | 160.88 (-0.9 %) | 161.95 (-0.2 %) | 163.36 (+0.7 %) | 156.68 (-3.5 %) |
| pi:2.0,0.3,2.5 | 160 | rise | 103.85 | 103.88 (+0.0 %) | 103.79 (-0.1 %) | 106.57 (+2.6 %) | 104.31 (+0.4 %) | 98.33 (-5.3 %) |
| pi:2.0,0.3,2.5 | 160 | fall | 104.67 | 104.30 (-0.4 %) | 103.95 (-0.7 %) | 107.62 (+2.8 %) | 104.67 (+0.0 %) | 97.73 (-6.6 %) |
| pi:5.0,1.0,12.0 | 160 | rise | 161.47 | 162.89 (+0.9 %) | 160.55 (-0.6 %) | 167.39 (+3.7 %) | 162.75 (+0.8 %) | 155.39 (-3.8 %) |
| pi:5.0,1.0,12.0 | 160 | fall | 155.25 | 156.25 (+0.6 %) | 153.63 (-1.0 %) | 161.43 (+4.0 %) | 156.28 (+0.7 %) | 147.31 (-5.1 %) |
| line:1.0,10,10 | 160 | rise | 129.79 | 131.22 (+1.1 %) | 129.27 (-0.4 %) | 134.25 (+3.4 %) | 130.72 (+0.7 %) | 124.13 (-4.4 %) |
| line:1.0,10,10 | 160 | fall | 128.00 | 129.03 (+0.8 %) | 126.52 (-1.2 %) | 132.75 (+3.7 %) | 128.51 (+0.4 %) | 120.66 (-5.7 %) |
| line:2.0,15,10 | 160 | rise | 156.02 | 157.84 (+1.2 %) | 154.87 (-0.7 %) | 159.79 (+2.4 %) | 157.29 (+0.8 %) | 150.00 (-3.9 %) |
| line:2.0,15,10 | 160 | fall | 150.74 | 152.18 (+1.0 %) | 148.81 (-1.3 %) | 154.79 (+2.7 %) | 151.66 (+0.6 %) | 143.04 (-5.1 %) |
| line:2.0,25,10 | 160 | rise | 202.16 | 202.80 (+0.3 %) | 200.47 (-0.8 %) | 203.01 (+0.4 %) | 203.19 (+0.5 %) | 194.97 (-3.6 %) |
| line:2.0,25,10 | 160 | fall | 189.76 | 190.23 (+0.3 %) | 188.28 (-0.8 %) | 190.71 (+0.5 %) | 190.74 (+0.5 %) | 180.50 (-4.9 %) |

### Slew at D, 10 to 90 % (ps)

| case | clock slew | data edge | ngspice | our playback | OpenSTA ccs_ceff | OpenSTA prima | OpenSTA dmp_ceff_elmore | kit TT library, dmp_ceff_elmore |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pi:2.0,0.3,2.5 | 56.568 | rise | 56.73 | 57.01 (+0.5 %) | 56.92 (+0.3 %) | 59.56 (+5.0 %) | 58.54 (+3.2 %) | 57.26 (+0.9 %) |
| pi:2.0,0.3,2.5 | 56.568 | fall | 50.45 | 51.10 (+1.3 %) | 51.09 (+1.3 %) | 53.13 (+5.3 %) | 53.27 (+5.6 %) | 51.33 (+1.7 %) |
| pi:5.0,1.0,12.0 | 56.568 | rise | 175.28 | 177.80 (+1.4 %) | 179.16 (+2.2 %) | 178.09 (+1.6 %) | 180.44 (+2.9 %) | 176.58 (+0.7 %) |
| pi:5.0,1.0,12.0 | 56.568 | fall | 143.04 | 146.16 (+2.2 %) | 147.02 (+2.8 %) | 147.65 (+3.2 %) | 151.73 (+6.1 %) | 146.10 (+2.1 %) |
| line:1.0,10,10 | 56.568 | rise | 107.96 | 110.83 (+2.7 %) | 110.31 (+2.2 %) | 113.15 (+4.8 %) | 111.81 (+3.6 %) | 109.46 (+1.4 %) |
| line:1.0,10,10 | 56.568 | fall | 90.27 | 93.70 (+3.8 %) | 93.04 (+3.1 %) | 95.98 (+6.3 %) | 96.71 (+7.1 %) | 93.22 (+3.3 %) |
| line:2.0,15,10 | 56.568 | rise | 162.71 | 166.14 (+2.1 %) | 171.58 (+5.4 %) | 165.98 (+2.0 %) | 167.73 (+3.1 %) | 164.05 (+0.8 %) |
| line:2.0,15,10 | 56.568 | fall | 134.10 | 138.18 (+3.0 %) | 142.18 (+6.0 %) | 138.60 (+3.4 %) | 143.27 (+6.8 %) | 138.39 (+3.2 %) |
| line:2.0,25,10 | 56.568 | rise | 261.03 | 263.46 (+0.9 %) | 275.99 (+5.7 %) | 259.31 (-0.7 %) | 268.57 (+2.9 %) | 263.08 (+0.8 %) |
| line:2.0,25,10 | 56.568 | fall | 211.86 | 214.66 (+1.3 %) | 222.90 (+5.2 %) | 210.40 (-0.7 %) | 226.09 (+6.7 %) | 218.03 (+2.9 %) |
| pi:2.0,0.3,2.5 | 20 | rise | 56.73 | 57.01 (+0.5 %) | 56.91 (+0.3 %) | 59.54 (+5.0 %) | 58.54 (+3.2 %) | 57.25 (+0.9 %) |
| pi:2.0,0.3,2.5 | 20 | fall | 50.42 | 51.08 (+1.3 %) | 51.06 (+1.3 %) | 53.12 (+5.3 %) | 53.25 (+5.6 %) | 51.29 (+1.7 %) |
| pi:5.0,1.0,12.0 | 20 | rise | 175.28 | 177.79 (+1.4 %) | 179.17 (+2.2 %) | 178.09 (+1.6 %) | 180.44 (+2.9 %) | 176.59 (+0.8 %) |
| pi:5.0,1.0,12.0 | 20 | fall | 143.03 | 146.14 (+2.2 %) | 147.00 (+2.8 %) | 147.65 (+3.2 %) | 151.72 (+6.1 %) | 146.08 (+2.1 %) |
| line:1.0,10,10 | 20 | rise | 107.95 | 110.83 (+2.7 %) | 110.32 (+2.2 %) | 113.13 (+4.8 %) | 111.81 (+3.6 %) | 109.43 (+1.4 %) |
| line:1.0,10,10 | 20 | fall | 90.26 | 93.68 (+3.8 %) | 93.02 (+3.1 %) | 95.98 (+6.3 %) | 96.70 (+7.1 %) | 93.17 (+3.2 %) |
| line:2.0,15,10 | 20 | rise | 162.71 | 166.13 (+2.1 %) | 171.52 (+5.4 %) | 165.98 (+2.0 %) | 167.19 (+2.8 %) | 163.82 (+0.7 %) |
| line:2.0,15,10 | 20 | fall | 134.09 | 138.16 (+3.0 %) | 142.14 (+6.0 %) | 138.59 (+3.4 %) | 143.27 (+6.8 %) | 138.38 (+3.2 %) |
| line:2.0,25,10 | 20 | rise | 261.03 | 263.46 (+0.9 %) | 275.94 (+5.7 %) | 259.33 (-0.7 %) | 268.57 (+2.9 %) | 263.07 (+0.8 %) |
| line:2.0,25,10 | 20 | fall | 211.86 | 214.64 (+1.3 %) | 222.88 (+5.2 %) | 210.40 (-0.7 %) | 226.09 (+6.7 %) | 218.00 (+2.9 %) |
| pi:2.0,0.3,2.5 | 160 | rise | 56.74 | 57.04 (+0.5 %) | 56.96 (+0.4 %) | 59.57 (+5.0 %) | 58.55 (+3.2 %) | 57.38 (+1.1 %) |
| pi:2.0,0.3,2.5 | 160 | fall | 50.51 | 51.14 (+1.2 %) | 51.14 (+1.2 %) | 53.12 (+5.2 %) | 53.33 (+5.6 %) | 51.40 (+1.7 %) |
| pi:5.0,1.0,12.0 | 160 | rise | 175.29 | 177.81 (+1.4 %) | 179.28 (+2.3 %) | 178.09 (+1.6 %) | 180.45 (+2.9 %) | 176.62 (+0.8 %) |
| pi:5.0,1.0,12.0 | 160 | fall | 143.06 | 146.32 (+2.3 %) | 147.26 (+2.9 %) | 147.78 (+3.3 %) | 151.75 (+6.1 %) | 146.14 (+2.2 %) |
| line:1.0,10,10 | 160 | rise | 107.97 | 110.85 (+2.7 %) | 110.44 (+2.3 %) | 113.15 (+4.8 %) | 111.81 (+3.6 %) | 109.47 (+1.4 %) |
| line:1.0,10,10 | 160 | fall | 90.31 | 93.93 (+4.0 %) | 93.14 (+3.1 %) | 96.08 (+6.4 %) | 96.75 (+7.1 %) | 93.27 (+3.3 %) |
| line:2.0,15,10 | 160 | rise | 162.73 | 166.14 (+2.1 %) | 171.75 (+5.5 %) | 165.99 (+2.0 %) | 167.74 (+3.1 %) | 164.07 (+0.8 %) |
| line:2.0,15,10 | 160 | fall | 134.12 | 138.44 (+3.2 %) | 142.54 (+6.3 %) | 138.74 (+3.4 %) | 143.30 (+6.8 %) | 138.44 (+3.2 %) |
| line:2.0,25,10 | 160 | rise | 261.04 | 263.46 (+0.9 %) | 276.16 (+5.8 %) | 259.32 (-0.7 %) | 268.58 (+2.9 %) | 263.10 (+0.8 %) |
| line:2.0,25,10 | 160 | fall | 211.88 | 214.77 (+1.4 %) | 224.48 (+5.9 %) | 210.71 (-0.6 %) | 226.82 (+7.0 %) | 218.82 (+3.3 %) |

### Error ranges against ngspice (%)

| figure | our playback | OpenSTA ccs_ceff | OpenSTA prima | OpenSTA dmp_ceff_elmore | kit TT library, dmp_ceff_elmore |
| --- | --- | --- | --- | --- | --- |
| arrival | -0.9 to +1.4 | -1.7 to -0.1 | -0.3 to +4.4 | -0.4 to +0.9 | -6.6 to -1.7 |
| slew at D | +0.5 to +4.0 | +0.3 to +6.3 | -0.7 to +6.4 | +2.8 to +7.1 | +0.7 to +3.3 |

## DFFHQNx1_ASAP7_75t_R at ss_droop_hot

From the path gate of make unseen at commit fd03deb, 30 items.

### Arrival at D (ps)

| case | clock slew | data edge | ngspice | our playback | OpenSTA ccs_ceff | OpenSTA prima | OpenSTA dmp_ceff_elmore |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pi:2.0,0.3,2.5 | 56.568 | rise | 126.83 | 126.66 (-0.1 %) | 126.60 (-0.2 %) | 132.14 (+4.2 %) | 127.25 (+0.3 %) |
| pi:2.0,0.3,2.5 | 56.568 | fall | 130.26 | 129.29 (-0.7 %) | 128.63 (-1.3 %) | 134.95 (+3.6 %) | 129.65 (-0.5 %) |
| pi:5.0,1.0,12.0 | 56.568 | rise | 219.00 | 220.55 (+0.7 %) | 217.45 (-0.7 %) | 230.50 (+5.3 %) | 220.36 (+0.6 %) |
| pi:5.0,1.0,12.0 | 56.568 | fall | 206.71 | 207.63 (+0.4 %) | 203.61 (-1.5 %) | 216.96 (+5.0 %) | 207.47 (+0.4 %) |
| line:1.0,10,10 | 56.568 | rise | 168.22 | 170.27 (+1.2 %) | 167.51 (-0.4 %) | 178.29 (+6.0 %) | 169.12 (+0.5 %) |
| line:1.0,10,10 | 56.568 | fall | 165.74 | 167.09 (+0.8 %) | 162.98 (-1.7 %) | 175.12 (+5.7 %) | 165.72 (-0.0 %) |
| line:2.0,15,10 | 56.568 | rise | 208.08 | 210.22 (+1.0 %) | 206.16 (-0.9 %) | 217.46 (+4.5 %) | 209.59 (+0.7 %) |
| line:2.0,15,10 | 56.568 | fall | 198.20 | 199.89 (+0.9 %) | 194.62 (-1.8 %) | 206.85 (+4.4 %) | 199.30 (+0.6 %) |
| line:2.0,25,10 | 56.568 | rise | 281.37 | refused | 278.65 (-1.0 %) | 284.93 (+1.3 %) | 283.13 (+0.6 %) |
| line:2.0,25,10 | 56.568 | fall | 256.18 | 255.80 (-0.1 %) | 253.25 (-1.1 %) | 257.26 (+0.4 %) | 258.12 (+0.8 %) |
| pi:2.0,0.3,2.5 | 20 | rise | 115.70 | 115.81 (+0.1 %) | 115.76 (+0.1 %) | 121.38 (+4.9 %) | 116.41 (+0.6 %) |
| pi:2.0,0.3,2.5 | 20 | fall | 119.09 | 118.44 (-0.6 %) | 117.78 (-1.1 %) | 124.06 (+4.2 %) | 118.79 (-0.3 %) |
| pi:5.0,1.0,12.0 | 20 | rise | 207.87 | 209.71 (+0.9 %) | 206.61 (-0.6 %) | 219.72 (+5.7 %) | 209.51 (+0.8 %) |
| pi:5.0,1.0,12.0 | 20 | fall | 195.53 | 196.76 (+0.6 %) | 192.76 (-1.4 %) | 206.04 (+5.4 %) | 196.60 (+0.5 %) |
| line:1.0,10,10 | 20 | rise | 157.09 | 159.43 (+1.5 %) | 156.67 (-0.3 %) | 167.55 (+6.7 %) | 158.28 (+0.8 %) |
| line:1.0,10,10 | 20 | fall | 154.57 | 156.23 (+1.1 %) | 152.12 (-1.6 %) | 164.21 (+6.2 %) | 154.86 (+0.2 %) |
| line:2.0,15,10 | 20 | rise | 196.94 | 199.38 (+1.2 %) | 195.31 (-0.8 %) | 206.74 (+5.0 %) | 198.77 (+0.9 %) |
| line:2.0,15,10 | 20 | fall | 187.02 | 189.02 (+1.1 %) | 183.77 (-1.7 %) | 195.93 (+4.8 %) | 188.43 (+0.8 %) |
| line:2.0,25,10 | 20 | rise | 270.22 | refused | 267.80 (-0.9 %) | 274.19 (+1.5 %) | 272.29 (+0.8 %) |
| line:2.0,25,10 | 20 | fall | 245.00 | 244.93 (-0.0 %) | 242.41 (-1.1 %) | 246.37 (+0.6 %) | 247.25 (+0.9 %) |
| pi:2.0,0.3,2.5 | 160 | rise | 149.77 | 149.87 (+0.1 %) | 149.82 (+0.0 %) | 155.42 (+3.8 %) | 150.47 (+0.5 %) |
| pi:2.0,0.3,2.5 | 160 | fall | 153.22 | 152.57 (-0.4 %) | 151.91 (-0.9 %) | 158.41 (+3.4 %) | 152.92 (-0.2 %) |
| pi:5.0,1.0,12.0 | 160 | rise | 241.94 | 243.77 (+0.8 %) | 240.67 (-0.5 %) | 253.78 (+4.9 %) | 243.60 (+0.7 %) |
| pi:5.0,1.0,12.0 | 160 | fall | 229.69 | 230.91 (+0.5 %) | 226.89 (-1.2 %) | 240.39 (+4.7 %) | 230.75 (+0.5 %) |
| line:1.0,10,10 | 160 | rise | 191.15 | 193.50 (+1.2 %) | 190.73 (-0.2 %) | 201.60 (+5.5 %) | 192.34 (+0.6 %) |
| line:1.0,10,10 | 160 | fall | 188.72 | 190.37 (+0.9 %) | 186.25 (-1.3 %) | 198.56 (+5.2 %) | 189.00 (+0.2 %) |
| line:2.0,15,10 | 160 | rise | 231.01 | 233.44 (+1.1 %) | 229.38 (-0.7 %) | 240.79 (+4.2 %) | 232.81 (+0.8 %) |
| line:2.0,15,10 | 160 | fall | 221.18 | 223.17 (+0.9 %) | 217.89 (-1.5 %) | 230.26 (+4.1 %) | 222.58 (+0.6 %) |
| line:2.0,25,10 | 160 | rise | 304.32 | refused | 301.87 (-0.8 %) | 308.24 (+1.3 %) | 306.37 (+0.7 %) |
| line:2.0,25,10 | 160 | fall | 279.17 | 279.09 (-0.0 %) | 276.53 (-0.9 %) | 280.66 (+0.5 %) | 281.40 (+0.8 %) |

### Slew at D, 10 to 90 % (ps)

| case | clock slew | data edge | ngspice | our playback | OpenSTA ccs_ceff | OpenSTA prima | OpenSTA dmp_ceff_elmore |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pi:2.0,0.3,2.5 | 56.568 | rise | 93.27 | 93.61 (+0.4 %) | 93.53 (+0.3 %) | 99.02 (+6.2 %) | 96.07 (+3.0 %) |
| pi:2.0,0.3,2.5 | 56.568 | fall | 80.81 | 81.55 (+0.9 %) | 81.64 (+1.0 %) | 85.28 (+5.5 %) | 85.01 (+5.2 %) |
| pi:5.0,1.0,12.0 | 56.568 | rise | 284.95 | 288.23 (+1.2 %) | 288.58 (+1.3 %) | 292.33 (+2.6 %) | 294.18 (+3.2 %) |
| pi:5.0,1.0,12.0 | 56.568 | fall | 215.78 | 220.10 (+2.0 %) | 220.48 (+2.2 %) | 224.58 (+4.1 %) | 229.59 (+6.4 %) |
| line:1.0,10,10 | 56.568 | rise | 176.37 | 180.57 (+2.4 %) | 178.69 (+1.3 %) | 187.03 (+6.0 %) | 182.50 (+3.5 %) |
| line:1.0,10,10 | 56.568 | fall | 139.13 | 144.50 (+3.9 %) | 142.43 (+2.4 %) | 149.64 (+7.6 %) | 148.79 (+6.9 %) |
| line:2.0,15,10 | 56.568 | rise | 260.35 | 264.92 (+1.8 %) | 267.38 (+2.7 %) | 269.07 (+3.3 %) | 267.65 (+2.8 %) |
| line:2.0,15,10 | 56.568 | fall | 199.43 | 205.38 (+3.0 %) | 207.36 (+4.0 %) | 208.83 (+4.7 %) | 212.18 (+6.4 %) |
| line:2.0,25,10 | 56.568 | rise | 418.31 | refused | 428.37 (+2.4 %) | 415.20 (-0.7 %) | 431.09 (+3.1 %) |
| line:2.0,25,10 | 56.568 | fall | 312.47 | 315.69 (+1.0 %) | 321.92 (+3.0 %) | 309.72 (-0.9 %) | 333.50 (+6.7 %) |
| pi:2.0,0.3,2.5 | 20 | rise | 93.26 | 93.61 (+0.4 %) | 93.54 (+0.3 %) | 98.89 (+6.0 %) | 96.10 (+3.0 %) |
| pi:2.0,0.3,2.5 | 20 | fall | 80.78 | 81.53 (+0.9 %) | 81.61 (+1.0 %) | 85.20 (+5.5 %) | 84.99 (+5.2 %) |
| pi:5.0,1.0,12.0 | 20 | rise | 284.94 | 288.21 (+1.1 %) | 288.54 (+1.3 %) | 292.34 (+2.6 %) | 294.23 (+3.3 %) |
| pi:5.0,1.0,12.0 | 20 | fall | 215.77 | 220.10 (+2.0 %) | 220.46 (+2.2 %) | 224.47 (+4.0 %) | 229.59 (+6.4 %) |
| line:1.0,10,10 | 20 | rise | 176.36 | 180.57 (+2.4 %) | 178.67 (+1.3 %) | 187.07 (+6.1 %) | 182.57 (+3.5 %) |
| line:1.0,10,10 | 20 | fall | 139.12 | 144.48 (+3.9 %) | 142.38 (+2.3 %) | 149.52 (+7.5 %) | 148.78 (+6.9 %) |
| line:2.0,15,10 | 20 | rise | 260.34 | 264.91 (+1.8 %) | 267.31 (+2.7 %) | 269.08 (+3.4 %) | 267.39 (+2.7 %) |
| line:2.0,15,10 | 20 | fall | 199.42 | 205.39 (+3.0 %) | 207.30 (+4.0 %) | 208.71 (+4.7 %) | 212.17 (+6.4 %) |
| line:2.0,25,10 | 20 | rise | 418.30 | refused | 428.32 (+2.4 %) | 415.18 (-0.7 %) | 431.09 (+3.1 %) |
| line:2.0,25,10 | 20 | fall | 312.47 | 315.69 (+1.0 %) | 321.90 (+3.0 %) | 309.66 (-0.9 %) | 333.50 (+6.7 %) |
| pi:2.0,0.3,2.5 | 160 | rise | 93.30 | 93.64 (+0.4 %) | 93.56 (+0.3 %) | 99.10 (+6.2 %) | 96.09 (+3.0 %) |
| pi:2.0,0.3,2.5 | 160 | fall | 80.86 | 81.60 (+0.9 %) | 81.68 (+1.0 %) | 85.30 (+5.5 %) | 85.06 (+5.2 %) |
| pi:5.0,1.0,12.0 | 160 | rise | 284.97 | 288.26 (+1.2 %) | 288.67 (+1.3 %) | 292.38 (+2.6 %) | 294.45 (+3.3 %) |
| pi:5.0,1.0,12.0 | 160 | fall | 215.79 | 220.12 (+2.0 %) | 220.53 (+2.2 %) | 224.59 (+4.1 %) | 229.61 (+6.4 %) |
| line:1.0,10,10 | 160 | rise | 176.40 | 180.60 (+2.4 %) | 178.77 (+1.3 %) | 187.14 (+6.1 %) | 182.52 (+3.5 %) |
| line:1.0,10,10 | 160 | fall | 139.15 | 144.52 (+3.9 %) | 142.46 (+2.4 %) | 149.64 (+7.5 %) | 148.82 (+6.9 %) |
| line:2.0,15,10 | 160 | rise | 260.38 | 264.95 (+1.8 %) | 267.44 (+2.7 %) | 269.13 (+3.4 %) | 267.66 (+2.8 %) |
| line:2.0,15,10 | 160 | fall | 199.44 | 205.40 (+3.0 %) | 207.42 (+4.0 %) | 208.81 (+4.7 %) | 212.19 (+6.4 %) |
| line:2.0,25,10 | 160 | rise | 418.33 | refused | 428.42 (+2.4 %) | 415.20 (-0.7 %) | 430.58 (+2.9 %) |
| line:2.0,25,10 | 160 | fall | 312.48 | 315.69 (+1.0 %) | 322.01 (+3.1 %) | 309.74 (-0.9 %) | 333.51 (+6.7 %) |

### Error ranges against ngspice (%)

| figure | our playback | OpenSTA ccs_ceff | OpenSTA prima | OpenSTA dmp_ceff_elmore |
| --- | --- | --- | --- | --- |
| arrival | -0.7 to +1.5 | -1.8 to +0.1 | +0.4 to +6.7 | -0.5 to +0.9 |
| slew at D | +0.4 to +3.9 | +0.3 to +4.0 | -0.9 to +7.6 | +2.7 to +6.9 |
