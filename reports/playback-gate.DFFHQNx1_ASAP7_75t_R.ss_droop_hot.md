# CCS playback against ngspice: DFFHQNx1_ASAP7_75t_R at ss_droop_hot

Made by bin/allcorner unseen (lib/compare.tcl) from allcorner_ccs_ss_droop_hot.lib; run: make unseen at commit d895f4e.
Each case drives its net from the transistor-level DFFHQNx1_ASAP7_75t_R into the data pin of a second one whose clock is held low, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 76.77 | 76.80 | +0.04 | 3.84 | 37.17 | 37.22 | +0.06 | 2.00 | 37.17 | 37.22 | +0.06 | 2.00 | pass |
| 0.57 | 7.072 | fall | 79.26 | 79.36 | +0.10 | 3.96 | 39.51 | 39.99 | +0.48 | 2.00 | 39.51 | 39.99 | +0.48 | 2.00 | pass |
| 11.07 | 14.144 | rise | 159.98 | 162.11 | +2.13 | 8.00 | 187.20 | 189.29 | +2.10 | 9.36 | 187.20 | 189.29 | +2.10 | 9.36 | pass |
| 11.07 | 14.144 | fall | 155.79 | 157.89 | +2.10 | 7.79 | 146.50 | 149.06 | +2.56 | 7.32 | 146.50 | 149.06 | +2.56 | 7.32 | pass |
| 32.13 | 28.288 | rise | 304.07 | 304.34 | +0.26 | 15.20 | 488.53 | 487.50 | -1.03 | 24.43 | 488.53 | 487.50 | -1.03 | 24.43 | pass |
| 32.13 | 28.288 | fall | 270.84 | 271.04 | +0.20 | 13.54 | 357.79 | 358.03 | +0.24 | 17.89 | 357.79 | 358.03 | +0.24 | 17.89 | pass |
| 2.43 | 56.568 | rise | 110.06 | 110.07 | +0.00 | 5.50 | 64.60 | 64.70 | +0.09 | 3.23 | 64.60 | 64.70 | +0.09 | 3.23 | pass |
| 2.43 | 56.568 | fall | 113.97 | 113.29 | -0.68 | 5.70 | 61.11 | 61.00 | -0.11 | 3.06 | 61.11 | 61.00 | -0.11 | 3.06 | pass |
| 11.07 | 113.136 | rise | 186.73 | 188.03 | +1.30 | 9.34 | 187.19 | 189.04 | +1.86 | 9.36 | 187.19 | 189.04 | +1.86 | 9.36 | pass |
| 11.07 | 113.136 | fall | 182.54 | 184.00 | +1.46 | 9.13 | 146.52 | 149.23 | +2.71 | 7.33 | 146.52 | 149.23 | +2.71 | 7.33 | pass |
| 0.57 | 226.272 | rise | 125.80 | 124.90 | -0.90 | 6.29 | 37.23 | 37.33 | +0.10 | 2.00 | 37.23 | 37.33 | +0.10 | 2.00 | pass |
| 0.57 | 226.272 | fall | 128.45 | 127.58 | -0.87 | 6.42 | 39.68 | 40.09 | +0.41 | 2.00 | 39.68 | 40.09 | +0.41 | 2.00 | pass |
| pi:2.0,0.3,2.5 | 28.288 | rise | 118.56 | 118.41 | -0.15 | 5.93 | 94.24 | 93.25 | -0.99 | 4.71 | 94.19 | 93.16 | -1.02 | 4.71 | pass |
| pi:2.0,0.3,2.5 | 28.288 | fall | 121.36 | 120.91 | -0.46 | 6.07 | 82.46 | 81.14 | -1.32 | 4.12 | 82.39 | 81.07 | -1.32 | 4.12 | pass |
| pi:5.0,1.0,12.0 | 113.136 | rise | 233.07 | 233.67 | +0.60 | 11.65 | 285.95 | 287.30 | +1.35 | 14.30 | 284.31 | 285.54 | +1.23 | 14.22 | pass |
| pi:5.0,1.0,12.0 | 113.136 | fall | 220.12 | 221.03 | +0.92 | 11.01 | 217.18 | 219.70 | +2.52 | 10.86 | 214.67 | 217.10 | +2.43 | 10.73 | pass |
| line:1.0,10,10 | 14.144 | rise | 155.54 | 157.56 | +2.02 | 7.78 | 177.39 | 180.21 | +2.83 | 8.87 | 176.93 | 179.63 | +2.70 | 8.85 | pass |
| line:1.0,10,10 | 14.144 | fall | 152.35 | 154.40 | +2.05 | 7.62 | 140.75 | 143.81 | +3.06 | 7.04 | 140.21 | 143.15 | +2.94 | 7.01 | pass |
| line:2.0,15,10 | 56.568 | rise | 208.32 | 210.00 | +1.68 | 10.42 | 261.42 | 264.39 | +2.97 | 13.07 | 258.82 | 261.56 | +2.74 | 12.94 | pass |
| line:2.0,15,10 | 56.568 | fall | 197.84 | 199.93 | +2.10 | 9.89 | 201.00 | 205.00 | +4.00 | 10.05 | 197.60 | 201.31 | +3.71 | 9.88 | pass |

The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated.

| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 76.80 | 37.24 | 37.24 | -0.00 | -0.02 | -0.02 | +0.04 | +0.08 | +0.08 |
| 0.57 | 7.072 | fall | 79.36 | 40.00 | 40.00 | -0.00 | -0.01 | -0.01 | +0.10 | +0.49 | +0.49 |
| 11.07 | 14.144 | rise | 162.11 | 189.30 | 189.30 | +0.00 | -0.00 | -0.00 | +2.13 | +2.10 | +2.10 |
| 11.07 | 14.144 | fall | 157.89 | 149.06 | 149.06 | -0.00 | -0.00 | -0.00 | +2.10 | +2.56 | +2.56 |
| 32.13 | 28.288 | rise | 304.34 | 487.50 | 487.50 | +0.00 | -0.00 | -0.00 | +0.26 | -1.03 | -1.03 |
| 32.13 | 28.288 | fall | 271.04 | 358.03 | 358.03 | -0.00 | -0.00 | -0.00 | +0.20 | +0.24 | +0.24 |
| 2.43 | 56.568 | rise | 110.07 | 64.70 | 64.70 | -0.00 | -0.01 | -0.01 | +0.00 | +0.10 | +0.10 |
| 2.43 | 56.568 | fall | 113.29 | 61.00 | 61.00 | -0.00 | -0.00 | -0.00 | -0.68 | -0.11 | -0.11 |
| 11.07 | 113.136 | rise | 188.03 | 189.05 | 189.05 | +0.00 | -0.00 | -0.00 | +1.30 | +1.86 | +1.86 |
| 11.07 | 113.136 | fall | 184.00 | 149.23 | 149.23 | +0.00 | -0.00 | -0.00 | +1.46 | +2.71 | +2.71 |
| 0.57 | 226.272 | rise | 124.90 | 37.36 | 37.36 | -0.00 | -0.02 | -0.02 | -0.90 | +0.12 | +0.12 |
| 0.57 | 226.272 | fall | 127.58 | 40.10 | 40.10 | -0.00 | -0.01 | -0.01 | -0.87 | +0.41 | +0.41 |
| pi:2.0,0.3,2.5 | 28.288 | rise | 118.41 | 93.25 | 93.17 | +0.00 | -0.00 | -0.00 | -0.15 | -0.99 | -1.02 |
| pi:2.0,0.3,2.5 | 28.288 | fall | 120.91 | 81.14 | 81.07 | +0.00 | -0.00 | -0.00 | -0.46 | -1.32 | -1.32 |
| pi:5.0,1.0,12.0 | 113.136 | rise | 233.67 | 287.30 | 285.54 | -0.00 | -0.00 | -0.00 | +0.60 | +1.35 | +1.23 |
| pi:5.0,1.0,12.0 | 113.136 | fall | 221.03 | 219.70 | 217.11 | +0.00 | -0.00 | -0.00 | +0.92 | +2.52 | +2.43 |
| line:1.0,10,10 | 14.144 | rise | 157.56 | 180.21 | 179.63 | +0.00 | -0.00 | -0.00 | +2.02 | +2.83 | +2.71 |
| line:1.0,10,10 | 14.144 | fall | 154.40 | 143.81 | 143.15 | -0.00 | -0.00 | -0.00 | +2.05 | +3.06 | +2.94 |
| line:2.0,15,10 | 56.568 | rise | 210.00 | 264.39 | 261.56 | -0.00 | -0.00 | -0.00 | +1.68 | +2.97 | +2.74 |
| line:2.0,15,10 | 56.568 | fall | 199.94 | 205.00 | 201.31 | -0.00 | -0.00 | -0.00 | +2.10 | +4.00 | +3.71 |

A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error.

| case | clock slew | edge | playback | result |
| --- | --- | --- | --- | --- |
| pi:0.1,5.0,10 | 28.288 | rise | out of range: at 60.15 ps the driver pin has moved 5.0 % of the swing, 2.39 ps ahead of the lightest stored load's curve (0.72 fF) | pass |
| pi:0.1,5.0,10 | 28.288 | fall | out of range: at 58.10 ps the driver pin has moved 5.0 % of the swing, 2.16 ps ahead of the lightest stored load's curve (0.72 fF) | pass |

| case | clock slew | playback CPU of both edges (s) |
| --- | --- | --- |
| 0.57 | 7.072 | 1.01 |
| 11.07 | 14.144 | 1.89 |
| 32.13 | 28.288 | 1.60 |
| 2.43 | 56.568 | 1.66 |
| 11.07 | 113.136 | 2.19 |
| 0.57 | 226.272 | 1.62 |
| pi:2.0,0.3,2.5 | 28.288 | 1.40 |
| pi:5.0,1.0,12.0 | 113.136 | 3.03 |
| line:1.0,10,10 | 14.144 | 2.49 |
| line:2.0,15,10 | 56.568 | 3.51 |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | +2.10 | 155.79 | +1.35 | 7.79 | 27 | 11.07 | 14.144 | fall |
| receiver slew | +3.06 | 140.75 | +2.17 | 7.04 | 43 | line:1.0,10,10 | 14.144 | fall |
| driver slew | +2.94 | 140.21 | +2.10 | 7.01 | 42 | line:1.0,10,10 | 14.144 | fall |

22 items, 0 misses.
