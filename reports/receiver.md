# Receiver model: DFFHQNx1_ASAP7_75t_R at tt and ss_droop_hot

Every figure below comes from one run: `taskset -c 0,1 .ci/run` with an empty HOME and an empty cache, in a fresh clone of commit 3fb1d6d, on 2026-12-22. It passed in 365 s on 2 cores and ended in SIGNOFF PASS.

Each input pin carries a `receiver_capacitance` group on the kit's 7 slews (5 to 320 ps). C1 is the charge the pin's source delivers from the start of the ramp to the 50 % crossing, divided by half the supply, and C2 the charge from the crossing until the current has settled, divided by the other half. Both come from the same runs as the pin capacitance, integrated from the source current's waveform.

## Written tables

Each edge's tables come from the state whose charge, summed over the slews, is the larger. The fragment header records it, and the merged library keeps that header as a comment above the cell.

| corner | pin | state written (rise, fall) | C1 (fF) | C2 (fF) |
| --- | --- | --- | --- | --- |
| tt | CLK | stored_1, stored_1 | 0.321 to 0.360 | 0.580 to 0.618 |
| tt | D | clk_low, clk_low | 0.412 to 0.492 | 0.598 to 0.674 |
| ss_droop_hot | CLK | stored_1, stored_1 | 0.297 to 0.340 | 0.548 to 0.591 |
| ss_droop_hot | D | clk_low, clk_low | 0.378 to 0.470 | 0.573 to 0.655 |

The two stored states of CLK differ by less than 0.3 % in total charge, so the choice between them hardly matters. At tt, D with the clock high (master closed) draws 9 to 20 % less charge than with it low.

## Gate at unseen slews

`make unseen` ran both states of each pin at the six slews of `tests/cases/unseen.tcl` (7.072 to 226.272 ps, one in each interval of the index), measured C1 and C2 with the gate's own integration and compared them with the written tables, interpolated linearly in slew. The bound is 10 % of the simulated value or 0.03 fF, whichever is larger.

| corner | items | misses | worst error | table minus ngspice, within |
| --- | --- | --- | --- | --- |
| tt | 48 | 0 | -0.52 % (D, C1 fall at 113.136 ps) | -1 to +1 % for all 48 |
| ss_droop_hot | 48 | 0 | +1.66 % (D, C2 fall at 56.568 ps) | -1 to +1 % for 41, +1 to +2 % for 7 |

Every item, with the state compared, is in `receiver-gate.DFFHQNx1_ASAP7_75t_R.tt.md` and `receiver-gate.DFFHQNx1_ASAP7_75t_R.ss_droop_hot.md` beside this report. Both were written by `bin/allcorner unseen` in that run and are committed as written.

## Planted fault

`receiver_swap` writes each C1 table with the C2 values and the reverse. signoff's faults check applied it to a copy and ran `make receiver-check`, which rebuilds the tables of CLK at tt alone (14 runs), writes them through the patched writer and runs the gate on them (24 runs). The gate failed every item, because CLK's C1 and C2 lie about 0.25 fF apart against a bound near 0.035 to 0.06 fF, so the fault was caught (27 s in the faults check).

## Run cost

The receiver model takes 28 points a corner (2 pins, 2 states, 7 slews), counted within the 77 runs at tt and the 141 at ss_droop_hot that `allcorner bench` printed. The gate added 24 runs at each corner, 25.8 s of CPU at tt and 22.2 s at ss_droop_hot.
