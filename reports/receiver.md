# Receiver model: DFFHQNx1_ASAP7_75t_R at tt and ss_droop_hot

Every figure below comes from one run: `taskset -c 0,1 .ci/run` with an empty HOME and an empty cache, in a fresh clone of commit 689fa47, on 2026-12-22. It passed in 381 s on 2 cores and ended in SIGNOFF PASS.

Each input pin carries a `receiver_capacitance` group on the kit's 7 slews (5 to 320 ps). C1 is the charge the pin's source delivers from the start of the ramp to the 50 % crossing, divided by half the supply. C2 is the charge from the crossing until the current has settled, divided by the other half. The current counts as settled after the last moment at which it lies more than 1 % of the edge's peak current from its value at the window's end. Both come from the same runs as the pin capacitance and are integrated from the source current's waveform.

## Written tables

Each edge's tables come from the state whose charge, summed over the slews, is the larger. `bin/allcorner char` prints it, and the merged library keeps it as a comment above the cell.

| corner | pin | state written (rise, fall) | C1 (fF) | C2 (fF) |
| --- | --- | --- | --- | --- |
| tt | CLK | stored_0, stored_0 | 0.320 to 0.361 | 0.579 to 0.612 |
| tt | D | clk_low, clk_low | 0.412 to 0.492 | 0.594 to 0.651 |
| ss_droop_hot | CLK | stored_0, stored_0 | 0.297 to 0.340 | 0.547 to 0.581 |
| ss_droop_hot | D | clk_low, clk_low | 0.378 to 0.464 | 0.561 to 0.622 |

The two stored states of CLK differ by less than 0.1 % in total charge, so the choice between them hardly matters. At tt, D with the clock high (master closed) draws 9 to 20 % less charge than with it low.

## Gate

`make unseen` ran both states of each pin at the six slews of `tests/cases/unseen.tcl` (7.072 to 226.272 ps, one in each interval of the index) and at the seven slews of the tables. It measured C1 and C2 with its own code and compared them with the written tables, interpolated linearly in slew. At the unseen slews the bound is 10 % of the simulated value or 0.03 fF, whichever is larger. At the table's slews the written value must lie within 1 % of the gate's measurement of the same run, which catches a shifted index or exchanged edges that the wider bound lets pass.

| corner | kind | items | misses | worst error | table minus ngspice |
| --- | --- | --- | --- | --- | --- |
| tt | unseen | 48 | 0 | -1.08 % (D, C2 fall at 7.072 ps) | 1 item -2 to -1 %, 28 items -1 to 0 %, 19 items 0 to 1 % |
| tt | grid | 56 | 0 | -0.31 % (CLK, C1 rise at 5 ps) | 33 items -1 to 0 %, 23 items 0 to 1 % |
| ss_droop_hot | unseen | 48 | 0 | +0.73 % (D, C2 fall at 7.072 ps) | 27 items -1 to 0 %, 21 items 0 to 1 % |
| ss_droop_hot | grid | 56 | 0 | -0.02 % | 28 items -1 to 0 %, 28 items 0 to 1 % |

At tt the gate compared CLK in `stored_1` while the product wrote `stored_0`, because the two states' charges lie within the difference between the two measurements. That accounts for the -0.31 % at 5 ps.

Every item, with the state compared, is in `receiver-gate.DFFHQNx1_ASAP7_75t_R.tt.md` and `receiver-gate.DFFHQNx1_ASAP7_75t_R.ss_droop_hot.md` beside this report. Both were written by `bin/allcorner unseen` in that run and are committed as written.

## Planted fault

`receiver_swap` writes each C1 table with the C2 values and the reverse. signoff's faults check applied it to a copy and ran `make receiver-check`. That rebuilds the tables of CLK at tt alone (14 runs), writes them through the patched writer and runs the gate on them (26 runs). CLK's C1 and C2 lie 0.22 to 0.29 fF apart against bounds of 0.003 to 0.06 fF, so every item missed and the fault was caught (34 s in the faults check).

## Run cost

The receiver model takes 28 points a corner (2 pins, 2 states, 7 slews), counted within the 77 runs at tt and the 129 at ss_droop_hot that `allcorner bench` printed. The gate added 52 runs at tt (43.9 s of CPU) and 63 at ss_droop_hot (47.1 s), where 11 CLK runs were rerun with a longer window because their falling edge had not settled.

## ss_droop_hot with windows sized at the corner

Since the corner windows, the ss_droop_hot runs take a window factor measured on probe runs against tt (1.452 for CLK and 1.435 for D), so none of them is voided as unsettled. The written C1, C2 and pin capacitances at ss_droop_hot moved by at most 0.33 %, and tt is unchanged. In the `.ci/run` of 9567d15 (2 cores, empty HOME and cache) the ss_droop_hot gate passed its 48 unseen items with the worst at +1.05 % (D, C2 fall at 7.072 ps) and its 56 grid items with the worst at +0.34 % (D, C1 fall at 160 ps). The gate still measures with its own windows at factor 1, which is why its grid items now sit a little further from the tables. `receiver-gate.DFFHQNx1_ASAP7_75t_R.ss_droop_hot.md` is from that run; the tt report and the figures above are from the run of 689fa47.
