# Release at tt

Made by `allcorner release-report` (lib/release.tcl), run: make release at commit 6015af9. It tabulates what these commands wrote and judges nothing itself: `bin/allcorner char CELL tt` of each cell below (build/frag/tt and build/stats), `bin/allcorner unseen tt DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L DFFHQNx3_ASAP7_75t_R DFFHQNx3_ASAP7_75t_L DFFHQNx3_ASAP7_75t_SL DFFLQNx2_ASAP7_75t_R DFFLQNx2_ASAP7_75t_L DFFLQNx2_ASAP7_75t_SL` (build/unseen and build/stats/gate.tt.tcl) and signoff's run of configuration release (build/signoff/release).

The kit median is the median error of a cell's delays and slews against the kit's tables, as a share of the kit's value, over its rows of build/signoff/release/models/reference.tt.csv. This is the measure of signoff's reference check, which takes it over the library. The arcs columns give the largest difference of a table value from signoff's own ngspice run (table minus ngspice) over the cell's delay and slew items of the arcs check. Each gate column gives the worst figure that the gate's report ends with, and a receiver error is a share of ngspice.

| cell | kit median (%) | kit entries | arcs, worst relative | arcs, worst absolute | receiver gate | setup and hold gate | playback gate | fragment (bytes) | build runs | runs from the cache | build CPU s |
| --- | ---: | ---: | --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: |
| DFFHQNx1_ASAP7_75t_R | 3.97 | 196 | -1.53 % at slew/CLK-QN/fall/between (22.92 against 23.28 ps) | -1.60 ps at slew/CLK-QN/rise (413.04 against 414.64 ps) | -1.08 % at unseen slews, 104 items, 0 misses | +0.80 ps, 16 items, 0 misses | receiver slew +1.60 ps, 34 % of its bound (case 11.07, clock slew 113.136 ps, fall), 24 items, 0 misses | 31494 | 53 | 1363 | 82.2 |
| DFFHQNx1_ASAP7_75t_L | 3.01 | 196 | -0.75 % at delay/CLK-QN/rise/between (64.19 against 64.68 ps) | -0.75 ps at slew/CLK-QN/fall (279.91 against 280.66 ps) | -0.76 % at unseen slews, 104 items, 0 misses | +0.80 ps, 16 items, 0 misses | receiver slew +3.22 ps, 39 % of its bound (case pi:2.0,4.0,20, clock slew 14.144 ps, fall), 24 items, 0 misses | 31263 | 0 | 1411 | 0.0 |
| DFFHQNx3_ASAP7_75t_R | 3.96 | 196 | -0.79 % at slew/CLK-QN/fall (33.66 against 33.93 ps) | -1.21 ps at delay/CLK-QN/fall/between (170.53 against 171.74 ps) | -1.07 % at unseen slews, 104 items, 0 misses | -0.80 ps, 16 items, 0 misses | driver slew +1.56 ps, 36 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, rise), 24 items, 0 misses | 36113 | 0 | 1418 | 0.0 |
| DFFHQNx3_ASAP7_75t_L | 3.00 | 196 | -0.97 % at slew/CLK-QN/fall/between (25.64 against 25.89 ps) | -0.64 ps at slew/CLK-QN/rise/between (188.39 against 189.03 ps) | -0.76 % at unseen slews, 104 items, 0 misses | -0.60 ps, 16 items, 0 misses | driver slew +2.88 ps, 44 % of its bound (case pi:4.0,2.0,40, clock slew 14.144 ps, fall), 24 items, 0 misses | 35912 | 0 | 1409 | 0.0 |
| DFFHQNx3_ASAP7_75t_SL | 2.21 | 196 | -0.75 % at delay/CLK-QN/fall/between (68.13 against 68.64 ps) | -0.51 ps at delay/CLK-QN/fall/between (68.13 against 68.64 ps) | -0.79 % at unseen slews, 104 items, 0 misses | +0.60 ps, 16 items, 0 misses | driver slew +2.72 ps, 38 % of its bound (case pi:4.0,2.0,40, clock slew 14.144 ps, rise), 24 items, 0 misses | 35800 | 0 | 1461 | 0.0 |
| DFFLQNx2_ASAP7_75t_R | 3.68 | 196 | -0.95 % at delay/CLK-QN/rise/between (91.18 against 92.05 ps) | -0.87 ps at delay/CLK-QN/rise/between (91.18 against 92.05 ps) | -1.03 % at unseen slews, 104 items, 0 misses | +1.20 ps, 16 items, 0 misses | driver slew +1.70 ps, 36 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, fall), 24 items, 0 misses | 36207 | 0 | 1426 | 0.0 |
| DFFLQNx2_ASAP7_75t_L | 2.73 | 196 | -0.70 % at delay/CLK-QN/fall/between (104.10 against 104.83 ps) | -0.73 ps at delay/CLK-QN/fall/between (104.10 against 104.83 ps) | -0.73 % at unseen slews, 104 items, 0 misses | +0.60 ps, 16 items, 0 misses | driver slew +1.39 ps, 34 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, fall), 24 items, 0 misses | 35922 | 0 | 1413 | 0.0 |
| DFFLQNx2_ASAP7_75t_SL | 1.61 | 196 | -0.47 % at delay/CLK-QN/rise/between (72.26 against 72.60 ps) | -0.34 ps at delay/CLK-QN/rise/between (72.26 against 72.60 ps) | -0.76 % at unseen slews, 104 items, 0 misses | +0.60 ps, 16 items, 0 misses | driver slew +1.06 ps, 29 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, fall), 24 items, 0 misses | 35916 | 0 | 1425 | 0.0 |

These cells were built and judged but left out of the library, each under its pending row:

- DFFHQNx1_ASAP7_75t_SL: `release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present` its setup_rising fall_constraint table of D misses the setup and hold gate at D 56.568 ps, CLK 226.272 ps: the table reads 0.19 ps, and a 0.5 ps sweep from -15.8 to +16.2 ps found the first passing offset at -4.31 ps, 4.50 ps off against the 1.5 ps bound. The table rises from -5.6 to +8.1 ps between CLK 160 and 320 ps in its row D 40 ps, and a row or column at the missed interval is not built yet. Built and judged by make lib at fa90a1e and make release-gates at d387649, outside CI

The library's kit median in build/signoff/release/report.json is 3.10 % (kit_median_error_tt_plain_pct). signoff's reference item tt/plain reads "3.0957 % (at most 25), the median of 1568 entries; DFFHQNx1_ASAP7_75t_R is furthest, at 3.97%".

The gate record build/stats/gate.tt.tcl does not split the gates' runs or CPU time by cell, so they are given once for the corner: 44 runs, 3568 more taken from the cache, and 6.1 s CPU for DFFHQNx1_ASAP7_75t_R, DFFHQNx1_ASAP7_75t_L, DFFHQNx1_ASAP7_75t_SL, DFFHQNx3_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_L, DFFHQNx3_ASAP7_75t_SL, DFFLQNx2_ASAP7_75t_R, DFFLQNx2_ASAP7_75t_L, DFFLQNx2_ASAP7_75t_SL (playback_gate 44 runs and 6.1 s).

## Signoff

signoff's verdict is OPEN, not at the release bars.

| check | status | items |
| --- | --- | ---: |
| lock | pass | 2 |
| logic | pass | 8 |
| liberty | open | 29 |
| arcs | pass | 112 |
| reference | pass | 1 |
| spec | n/a | 0 |
| rebuilt | n/a | 0 |
| goals | pass | 1 |
| faults | n/a | 0 |
