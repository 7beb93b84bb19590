# CCS playback against ngspice: DFFHQNx1_ASAP7_75t_R at ss_droop_hot

Made by bin/allcorner unseen (lib/compare.tcl) from allcorner_ccs_ss_droop_hot.lib; run: make unseen at commit 9567d15.
Each case drives its net from the transistor-level DFFHQNx1_ASAP7_75t_R into the data pin of a second one whose clock is held low, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 76.77 | 76.80 | +0.04 | 3.84 | 37.17 | 37.27 | +0.10 | 2.00 | 37.17 | 37.27 | +0.10 | 2.00 | pass |
| 0.57 | 7.072 | fall | 79.26 | 79.36 | +0.10 | 3.96 | 39.51 | 40.01 | +0.49 | 2.00 | 39.51 | 40.01 | +0.49 | 2.00 | pass |
| 11.07 | 14.144 | rise | 159.98 | 162.18 | +2.20 | 8.00 | 187.20 | 189.73 | +2.53 | 9.36 | 187.20 | 189.73 | +2.53 | 9.36 | pass |
| 11.07 | 14.144 | fall | 155.79 | 157.87 | +2.08 | 7.79 | 146.50 | 149.11 | +2.62 | 7.32 | 146.50 | 149.11 | +2.62 | 7.32 | pass |
| 32.13 | 28.288 | rise | 304.07 | 304.27 | +0.19 | 15.20 | 488.53 | 489.30 | +0.77 | 24.43 | 488.53 | 489.30 | +0.77 | 24.43 | pass |
| 32.13 | 28.288 | fall | 270.84 | 271.05 | +0.21 | 13.54 | 357.79 | 358.04 | +0.26 | 17.89 | 357.79 | 358.04 | +0.26 | 17.89 | pass |
| 2.43 | 56.568 | rise | 110.06 | 110.07 | +0.00 | 5.50 | 64.60 | 64.74 | +0.14 | 3.23 | 64.60 | 64.74 | +0.14 | 3.23 | pass |
| 2.43 | 56.568 | fall | 113.97 | 113.31 | -0.66 | 5.70 | 61.11 | 61.00 | -0.11 | 3.06 | 61.11 | 61.00 | -0.11 | 3.06 | pass |
| 11.07 | 113.136 | rise | 186.73 | 188.09 | +1.36 | 9.34 | 187.19 | 189.37 | +2.19 | 9.36 | 187.19 | 189.37 | +2.19 | 9.36 | pass |
| 11.07 | 113.136 | fall | 182.54 | 184.01 | +1.47 | 9.13 | 146.52 | 149.03 | +2.51 | 7.33 | 146.52 | 149.03 | +2.51 | 7.33 | pass |
| 0.57 | 226.272 | rise | 125.80 | 124.90 | -0.90 | 6.29 | 37.23 | 37.29 | +0.06 | 2.00 | 37.23 | 37.29 | +0.06 | 2.00 | pass |
| 0.57 | 226.272 | fall | 128.45 | 127.46 | -0.99 | 6.42 | 39.68 | 39.98 | +0.30 | 2.00 | 39.68 | 39.98 | +0.30 | 2.00 | pass |
| pi:2.0,0.3,2.5 | 28.288 | rise | 118.56 | 118.41 | -0.15 | 5.93 | 94.24 | 93.31 | -0.93 | 4.71 | 94.19 | 93.22 | -0.96 | 4.71 | pass |
| pi:2.0,0.3,2.5 | 28.288 | fall | 121.36 | 120.92 | -0.45 | 6.07 | 82.46 | 81.15 | -1.31 | 4.12 | 82.39 | 81.08 | -1.31 | 4.12 | pass |
| pi:5.0,1.0,12.0 | 113.136 | rise | 233.07 | 233.79 | +0.72 | 11.65 | 285.95 | 288.25 | +2.29 | 14.30 | 284.31 | 286.64 | +2.33 | 14.22 | pass |
| pi:5.0,1.0,12.0 | 113.136 | fall | 220.12 | 221.05 | +0.93 | 11.01 | 217.18 | 219.30 | +2.12 | 10.86 | 214.67 | 216.59 | +1.92 | 10.73 | pass |
| line:1.0,10,10 | 14.144 | rise | 155.54 | 157.62 | +2.08 | 7.78 | 177.39 | 180.62 | +3.23 | 8.87 | 176.93 | 180.07 | +3.14 | 8.85 | pass |
| line:1.0,10,10 | 14.144 | fall | 152.35 | 154.38 | +2.02 | 7.62 | 140.75 | 143.87 | +3.11 | 7.04 | 140.21 | 143.19 | +2.99 | 7.01 | pass |
| line:2.0,15,10 | 56.568 | rise | 208.32 | 210.12 | +1.80 | 10.42 | 261.42 | 265.17 | +3.75 | 13.07 | 258.82 | 262.59 | +3.77 | 12.94 | pass |
| line:2.0,15,10 | 56.568 | fall | 197.84 | 199.95 | +2.11 | 9.89 | 201.00 | 205.03 | +4.04 | 10.05 | 197.60 | 201.32 | +3.71 | 9.88 | pass |

The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated.

| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 76.80 | 37.29 | 37.29 | +0.00 | -0.02 | -0.02 | +0.04 | +0.13 | +0.13 |
| 0.57 | 7.072 | fall | 79.36 | 40.02 | 40.02 | +0.00 | -0.01 | -0.01 | +0.10 | +0.50 | +0.50 |
| 11.07 | 14.144 | rise | 162.18 | 189.73 | 189.73 | +0.00 | -0.00 | -0.00 | +2.20 | +2.53 | +2.53 |
| 11.07 | 14.144 | fall | 157.87 | 149.11 | 149.11 | -0.00 | -0.00 | -0.00 | +2.08 | +2.62 | +2.62 |
| 32.13 | 28.288 | rise | 304.27 | 489.30 | 489.30 | -0.00 | -0.00 | -0.00 | +0.19 | +0.77 | +0.77 |
| 32.13 | 28.288 | fall | 271.05 | 358.05 | 358.05 | +0.00 | -0.00 | -0.00 | +0.21 | +0.26 | +0.26 |
| 2.43 | 56.568 | rise | 110.07 | 64.75 | 64.75 | -0.00 | -0.01 | -0.01 | +0.00 | +0.14 | +0.14 |
| 2.43 | 56.568 | fall | 113.31 | 61.01 | 61.01 | +0.00 | -0.00 | -0.00 | -0.66 | -0.11 | -0.11 |
| 11.07 | 113.136 | rise | 188.09 | 189.37 | 189.37 | +0.00 | -0.00 | -0.00 | +1.36 | +2.19 | +2.19 |
| 11.07 | 113.136 | fall | 184.01 | 149.03 | 149.03 | +0.00 | -0.00 | -0.00 | +1.47 | +2.51 | +2.51 |
| 0.57 | 226.272 | rise | 124.90 | 37.29 | 37.29 | +0.00 | -0.00 | -0.00 | -0.90 | +0.06 | +0.06 |
| 0.57 | 226.272 | fall | 127.46 | 39.99 | 39.99 | -0.00 | -0.01 | -0.01 | -0.99 | +0.31 | +0.31 |
| pi:2.0,0.3,2.5 | 28.288 | rise | 118.41 | 93.31 | 93.23 | +0.00 | -0.00 | -0.00 | -0.15 | -0.93 | -0.96 |
| pi:2.0,0.3,2.5 | 28.288 | fall | 120.92 | 81.15 | 81.08 | +0.00 | -0.00 | -0.00 | -0.45 | -1.31 | -1.31 |
| pi:5.0,1.0,12.0 | 113.136 | rise | 233.79 | 288.25 | 286.64 | -0.00 | -0.00 | -0.00 | +0.72 | +2.30 | +2.33 |
| pi:5.0,1.0,12.0 | 113.136 | fall | 221.05 | 219.30 | 216.59 | +0.00 | -0.00 | -0.00 | +0.93 | +2.12 | +1.92 |
| line:1.0,10,10 | 14.144 | rise | 157.62 | 180.62 | 180.07 | -0.00 | -0.00 | -0.00 | +2.08 | +3.23 | +3.14 |
| line:1.0,10,10 | 14.144 | fall | 154.38 | 143.87 | 143.19 | -0.00 | -0.00 | -0.00 | +2.02 | +3.11 | +2.99 |
| line:2.0,15,10 | 56.568 | rise | 210.12 | 265.17 | 262.59 | -0.00 | -0.00 | -0.00 | +1.80 | +3.75 | +3.77 |
| line:2.0,15,10 | 56.568 | fall | 199.95 | 205.03 | 201.32 | -0.00 | -0.00 | -0.00 | +2.11 | +4.04 | +3.71 |

A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error.

| case | clock slew | edge | playback | result |
| --- | --- | --- | --- | --- |
| pi:0.1,5.0,10 | 28.288 | rise | out of range: at 60.15 ps the driver pin has moved 5.0 % of the swing, 2.40 ps ahead of the lightest stored load's curve (0.72 fF) | pass |
| pi:0.1,5.0,10 | 28.288 | fall | out of range: at 58.15 ps the driver pin has moved 5.0 % of the swing, 2.48 ps ahead of the lightest stored load's curve (0.72 fF) | pass |

| case | clock slew | playback CPU of both edges (s) |
| --- | --- | --- |
| 0.57 | 7.072 | 1.15 |
| 11.07 | 14.144 | 2.16 |
| 32.13 | 28.288 | 1.80 |
| 2.43 | 56.568 | 1.69 |
| 11.07 | 113.136 | 3.40 |
| 0.57 | 226.272 | 2.13 |
| pi:2.0,0.3,2.5 | 28.288 | 2.10 |
| pi:5.0,1.0,12.0 | 113.136 | 3.73 |
| line:1.0,10,10 | 14.144 | 3.87 |
| line:2.0,15,10 | 56.568 | 5.21 |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | +2.20 | 159.98 | +1.37 | 8.00 | 27 | 11.07 | 14.144 | rise |
| receiver slew | +3.11 | 140.75 | +2.21 | 7.04 | 44 | line:1.0,10,10 | 14.144 | fall |
| driver slew | +2.99 | 140.21 | +2.13 | 7.01 | 43 | line:1.0,10,10 | 14.144 | fall |

22 items, 0 misses.
