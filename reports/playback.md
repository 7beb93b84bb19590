# CCS playback of DFFHQNx1_ASAP7_75t_R

`lib/playback.tcl` times a net from the merged library alone. It takes the CLK to QN output current vectors of the clock slew's two neighbouring rows, shifts each row so its own 50 % crossing on the middle load lines up, blends them, and then steps the net at 0.05 ps. At each step it solves Kirchhoff's current law on the net's tridiagonal system with the driver current looked up at the driver pin's voltage. Below 5 % of the swing the current is taken across the loads at equal time, at the net's whole capacitance. Above 20 % each load's curve gives the time it reaches that voltage and its current there, and a monotone cubic in time picks the current. Between the two the lookups are blended. The receiver pin takes its C1 until it crosses 50 % and its C2 after, both read at the slew it sees (the run is repeated until two passes agree within 0.05 ps). A driver pin more than 0.1 ps ahead of the lightest stored curve stops the run with an out-of-range error.

## Gate against ngspice

Every figure below comes from the `.ci/run` of commit d895f4e on 2 cores (`taskset -c 0,1`, empty HOME and cache), which was green in 1668 s. The full tables of every case and edge are in `playback-gate.DFFHQNx1_ASAP7_75t_R.tt.md` and `playback-gate.DFFHQNx1_ASAP7_75t_R.ss_droop_hot.md`.

The reference is ngspice with the transistor-level driver cell driving the same net into D of a second transistor-level cell whose clock is held low. The cases are 6 lumped loads, 2 pi nets and 2 lines of 10 sections on both QN edges, plus one net (0.1 fF, 5 kOhm, 10 fF) that must be refused. The bound on each figure is 5 % of the ngspice value or 2 ps, whichever is larger.

| corner | items | misses | worst delay error | worst receiver slew error | worst driver slew error |
| --- | --- | --- | --- | --- | --- |
| tt | 22 | 0 | +1.32 ps of 102.93 ps (26 % of its bound), 11.07 fF at 14.144 ps, rise | +2.80 ps of 135.25 ps (41 %), line 2 kOhm 15 fF at 56.568 ps, fall | +2.10 ps of 107.85 ps (39 %), line 1 kOhm 10 fF at 14.144 ps, rise |
| ss_droop_hot | 22 | 0 | +2.10 ps of 155.79 ps (27 %), 11.07 fF at 14.144 ps, fall | +3.06 ps of 140.75 ps (43 %), line 1 kOhm 10 fF at 14.144 ps, fall | +2.94 ps of 140.21 ps (42 %), line 1 kOhm 10 fF at 14.144 ps, fall |

The out-of-range net was refused on both edges at both corners, 2.2 to 3.4 ps ahead of the 0.72 fF curve at 5 % of the swing.

## Integrator and model errors

Beside each case ngspice drives the same net from a PWL current source that holds the playback's own driver current at every step, with the receiver as the C1 and C2 the playback used. The playback minus this replay is the integrator's error, and the replay minus the transistor-level run is the model's. In the run above the integrator's error was at most 0.01 ps at tt and 0.02 ps at ss_droop_hot on every figure, so the differences in the table above are the model's. The model's errors are largest on the RC lines, where the playback's slews run about 2 % long (2.17 % at most).

## Hand checks

The tests of `tests/playback.test` hold the playback to closed forms on libraries whose vectors are written for them: a constant current into a capacitor (a straight ramp, rising and falling), a current step into a pi net (the exponential of its closed form), the step of I R at a line's driver pin, C1 and C2 of a receiver, and a driver whose current saturates in voltage, each within 0.005 to 0.02 ps. On the committed tt library, lumped loads of 2.88 and 11.52 fF, which the delay tables hold from direct ngspice runs on a capacitor but which have no vector, play back within 2 % of those tables. `tests/playback_gate.test` checks the replay itself against the same closed forms in ngspice.

## Cost

The playback's CPU time per case and edge is printed by `allcorner bench` at the end of `make test`. In the run above its mean was 0.75 s at tt and 1.02 s at ss_droop_hot, at most 2.18 s (the 15 fF line at 56.568 ps, rising, at ss_droop_hot).

## ss_droop_hot with windows sized at the corner

The ss_droop_hot driver tables were built again with the window factor measured at the corner (1.685 on the driver arc). In the `.ci/run` of 9567d15 (2 cores, empty HOME and cache) the ss_droop_hot playback gate passed its 22 items. Its worst errors were +2.20 ps of 159.98 ps in delay (27 % of the bound, 11.07 fF at 14.144 ps, rise), +3.11 ps of 140.75 ps in receiver slew (44 %) and +2.99 ps of 140.21 ps in driver slew (43 %, both on the 1 kOhm 10 fF line at 14.144 ps, fall). `playback-gate.DFFHQNx1_ASAP7_75t_R.ss_droop_hot.md` is from that run. The tt report and the other figures above are from the run of d895f4e.

## Resistively shielded driver pins

The playback puts each CCS edge's driver capacitance, which the library gives beside the vectors, on the driver pin (see *Build flow*, "Driver capacitance"). Before it did, the pi net of 4 fF, 2 kOhm and 40 fF at a 14.144 ps clock slew missed the driver-pin slew on five of six DFFHQNx3 and DFFLQNx2 cells at tt, by up to 10.39 ps against a 5.90 ps bound (DFFHQNx3_ASAP7_75t_SL, fall), on the committed tt fragments of fa90a1e. The figures below come from `make release` at 6015af9 on the nine cells at tt (the playback gate's reports under `build/unseen/`; DFFHQNx3_ASAP7_75t_SL's is `playback-gate.DFFHQNx3_ASAP7_75t_SL.tt.md`). DFFHQNx3 drives the net into D; DFFLQNx2 drives it, and DFFHQNx1 the net of 2 fF, 4 kOhm and 20 fF, without a receiver, judged at the driver pin.

| cell | edge | driver slew ngspice (ps) | playback (ps) | error (ps) | bound (ps) |
| --- | --- | ---: | ---: | ---: | ---: |
| DFFHQNx3_ASAP7_75t_SL | fall | 118.06 | 119.85 | +1.79 | 5.90 |
| DFFHQNx3_ASAP7_75t_SL | rise | 144.21 | 146.92 | +2.72 | 7.21 |
| DFFHQNx3_ASAP7_75t_L | fall | 129.54 | 132.42 | +2.88 | 6.48 |
| DFFHQNx3_ASAP7_75t_L | rise | 159.37 | 161.87 | +2.51 | 7.97 |
| DFFHQNx3_ASAP7_75t_R | fall | 150.51 | 152.32 | +1.81 | 7.53 |
| DFFHQNx3_ASAP7_75t_R | rise | 184.51 | 186.44 | +1.93 | 9.23 |
| DFFHQNx1_ASAP7_75t_R | fall | 190.70 | 193.28 | +2.58 | 9.54 |
| DFFHQNx1_ASAP7_75t_R | rise | 240.99 | 243.14 | +2.15 | 12.05 |

The whole release judged 1212 items with no miss. The out-of-range net is now 0.01 fF behind 20 kOhm and 10 fF; the old one (0.1 fF behind 5 kOhm) sits on the edge of the stored range once the driver capacitance is on the pin, and is in neither list.
