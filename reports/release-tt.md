# Release at tt

Made by `allcorner release-report` (lib/release.tcl), run: make lib at commit fa90a1e on cores 2 to 7 of 8, whose runs counted as from the cache came from earlier runs in the same build folder (a first attempt at 512f84b with the same driver code, and the R flavours' window probes), then make release-gates at commit 1b0bde1 on its library merged again without DFFHQNx1_ASAP7_75t_SL; the first make release-gates, at d387649 on all nine cells, ran the gates' 3951 runs (99 from the cache, 2984.3 s CPU), which the second took from the cache. It tabulates what these commands wrote and judges nothing itself: `bin/allcorner char CELL tt` of each cell below (build/frag/tt and build/stats), `bin/allcorner unseen tt DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L DFFHQNx3_ASAP7_75t_R DFFHQNx3_ASAP7_75t_L DFFHQNx3_ASAP7_75t_SL DFFLQNx2_ASAP7_75t_R DFFLQNx2_ASAP7_75t_L DFFLQNx2_ASAP7_75t_SL` (build/unseen and build/stats/gate.tt.tcl) and signoff's run of configuration release (build/signoff/release).

The kit median is the median error of a cell's delays and slews against the kit's tables, as a share of the kit's value, over its rows of build/signoff/release/models/reference.tt.csv. This is the measure of signoff's reference check, which takes it over the library. The arcs columns give the largest difference of a table value from signoff's own ngspice run (table minus ngspice) over the cell's delay and slew items of the arcs check. Each gate column gives the worst figure that the gate's report ends with, and a receiver error is a share of ngspice.

| cell | kit median (%) | kit entries | arcs, worst relative | arcs, worst absolute | receiver gate | setup and hold gate | playback gate | fragment (bytes) | build runs | runs from the cache | build CPU s |
| --- | ---: | ---: | --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: |
| DFFHQNx1_ASAP7_75t_R | 3.97 | 196 | -1.53 % at slew/CLK-QN/fall/between (22.92 against 23.28 ps) | -1.60 ps at slew/CLK-QN/rise (413.04 against 414.64 ps) | -1.08 % at unseen slews, 104 items, 0 misses | +0.80 ps, 16 items, 0 misses | driver slew +2.28 ps, 50 % of its bound (case line:1.0,10,10, clock slew 14.144 ps, fall), 22 items, 0 misses | 31183 | 1361 | 52 | 579.6 |
| DFFHQNx1_ASAP7_75t_L | 3.01 | 196 | -0.75 % at delay/CLK-QN/rise/between (64.19 against 64.68 ps) | -0.75 ps at slew/CLK-QN/fall (279.91 against 280.66 ps) | -0.76 % at unseen slews, 104 items, 0 misses | +0.80 ps, 16 items, 0 misses | driver slew +3.06 ps, 54 % of its bound (case line:2.0,15,10, clock slew 56.568 ps, fall), 22 items, 0 misses | 30952 | 1353 | 55 | 611.8 |
| DFFHQNx3_ASAP7_75t_R | 3.96 | 196 | -0.79 % at slew/CLK-QN/fall (33.66 against 33.93 ps) | -1.21 ps at delay/CLK-QN/fall/between (170.53 against 171.74 ps) | -1.07 % at unseen slews, 104 items, 0 misses | -0.80 ps, 16 items, 0 misses | driver slew +2.42 ps, 56 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, rise), 22 items, 0 misses | 30959 | 1364 | 52 | 709.4 |
| DFFHQNx3_ASAP7_75t_L | 3.00 | 196 | -0.97 % at slew/CLK-QN/fall/between (25.64 against 25.89 ps) | -0.64 ps at slew/CLK-QN/rise/between (188.39 against 189.03 ps) | -0.76 % at unseen slews, 104 items, 0 misses | -0.60 ps, 16 items, 0 misses | driver slew +3.11 ps, 59 % of its bound (case line:1.0,30,10, clock slew 56.568 ps, rise), 22 items, 0 misses | 30777 | 1403 | 4 | 970.6 |
| DFFHQNx3_ASAP7_75t_SL | 2.21 | 196 | -0.75 % at delay/CLK-QN/fall/between (68.13 against 68.64 ps) | -0.51 ps at delay/CLK-QN/fall/between (68.13 against 68.64 ps) | -0.79 % at unseen slews, 104 items, 0 misses | +0.60 ps, 16 items, 0 misses | driver slew +2.82 ps, 67 % of its bound (case line:1.0,30,10, clock slew 56.568 ps, fall), 22 items, 0 misses | 30711 | 1453 | 5 | 928.1 |
| DFFLQNx2_ASAP7_75t_R | 3.68 | 196 | -0.95 % at delay/CLK-QN/rise/between (91.18 against 92.05 ps) | -0.87 ps at delay/CLK-QN/rise/between (91.18 against 92.05 ps) | -1.03 % at unseen slews, 104 items, 0 misses | +1.20 ps, 16 items, 0 misses | driver slew +2.52 ps, 53 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, fall), 22 items, 0 misses | 31042 | 1422 | 2 | 842.8 |
| DFFLQNx2_ASAP7_75t_L | 2.73 | 196 | -0.70 % at delay/CLK-QN/fall/between (104.10 against 104.83 ps) | -0.73 ps at delay/CLK-QN/fall/between (104.10 against 104.83 ps) | -0.73 % at unseen slews, 104 items, 0 misses | +0.60 ps, 16 items, 0 misses | driver slew +2.10 ps, 51 % of its bound (case line:0.5,20,10, clock slew 14.144 ps, fall), 22 items, 0 misses | 30789 | 1406 | 4 | 821.1 |
| DFFLQNx2_ASAP7_75t_SL | 1.61 | 196 | -0.47 % at delay/CLK-QN/rise/between (72.26 against 72.60 ps) | -0.34 ps at delay/CLK-QN/rise/between (72.26 against 72.60 ps) | -0.76 % at unseen slews, 104 items, 0 misses | +0.60 ps, 16 items, 0 misses | driver slew +3.23 ps, 60 % of its bound (case line:1.0,30,10, clock slew 56.568 ps, fall), 22 items, 0 misses | 30791 | 1418 | 4 | 748.5 |

These cells were built and judged but left out of the library, each under its pending row:

- DFFHQNx1_ASAP7_75t_SL: `release:liberty:DFFHQNx1_ASAP7_75t_SL/tt/present` its setup_rising fall_constraint table of D misses the setup and hold gate at D 56.568 ps, CLK 226.272 ps: the table reads 0.19 ps, and a 0.5 ps sweep from -15.8 to +16.2 ps found the first passing offset at -4.31 ps, 4.50 ps off against the 1.5 ps bound. The table rises from -5.6 to +8.1 ps between CLK 160 and 320 ps in its row D 40 ps, and a row or column at the missed interval is not built yet. Built and judged by make lib at fa90a1e and make release-gates at d387649, outside CI

The library's kit median in build/signoff/release/report.json is 3.10 % (kit_median_error_tt_plain_pct). signoff's reference item tt/plain reads "3.0957 % (at most 25), the median of 1568 entries; DFFHQNx1_ASAP7_75t_R is furthest, at 3.97%".

The gate record build/stats/gate.tt.tcl does not split the gates' runs or CPU time by cell, so they are given once for the corner: 0 runs, 3588 more taken from the cache, and 0.0 s CPU for DFFHQNx1_ASAP7_75t_R, DFFHQNx1_ASAP7_75t_L, DFFHQNx1_ASAP7_75t_SL, DFFHQNx3_ASAP7_75t_R, DFFHQNx3_ASAP7_75t_L, DFFHQNx3_ASAP7_75t_SL, DFFLQNx2_ASAP7_75t_R, DFFLQNx2_ASAP7_75t_L, DFFLQNx2_ASAP7_75t_SL ().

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
