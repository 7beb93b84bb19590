# CCS playback against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/compare.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit d895f4e.
Each case drives its net from the transistor-level DFFHQNx1_ASAP7_75t_R into the data pin of a second one whose clock is held low, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 51.65 | 51.68 | +0.03 | 2.58 | 22.89 | 23.02 | +0.13 | 2.00 | 22.89 | 23.02 | +0.13 | 2.00 | pass |
| 0.57 | 7.072 | fall | 51.17 | 51.24 | +0.07 | 2.56 | 23.48 | 23.94 | +0.47 | 2.00 | 23.48 | 23.94 | +0.47 | 2.00 | pass |
| 11.07 | 14.144 | rise | 102.93 | 104.25 | +1.32 | 5.15 | 112.05 | 113.56 | +1.51 | 5.60 | 112.05 | 113.56 | +1.51 | 5.60 | pass |
| 11.07 | 14.144 | fall | 99.83 | 101.07 | +1.24 | 4.99 | 93.21 | 94.62 | +1.42 | 4.66 | 93.21 | 94.62 | +1.42 | 4.66 | pass |
| 32.13 | 28.288 | rise | 190.87 | 190.88 | +0.01 | 9.54 | 290.23 | 290.19 | -0.03 | 14.51 | 290.23 | 290.19 | -0.03 | 14.51 | pass |
| 32.13 | 28.288 | fall | 175.22 | 175.19 | -0.03 | 8.76 | 230.63 | 229.88 | -0.75 | 11.53 | 230.63 | 229.88 | -0.75 | 11.53 | pass |
| 2.43 | 56.568 | rise | 76.27 | 76.03 | -0.24 | 3.81 | 39.40 | 39.41 | +0.01 | 2.00 | 39.40 | 39.41 | +0.01 | 2.00 | pass |
| 2.43 | 56.568 | fall | 76.72 | 76.26 | -0.46 | 3.84 | 37.38 | 37.46 | +0.08 | 2.00 | 37.38 | 37.46 | +0.08 | 2.00 | pass |
| 11.07 | 113.136 | rise | 124.74 | 125.48 | +0.73 | 6.24 | 112.06 | 113.45 | +1.38 | 5.60 | 112.06 | 113.45 | +1.38 | 5.60 | pass |
| 11.07 | 113.136 | fall | 122.13 | 122.92 | +0.79 | 6.11 | 93.23 | 94.81 | +1.58 | 4.66 | 93.23 | 94.81 | +1.58 | 4.66 | pass |
| 0.57 | 226.272 | rise | 90.18 | 89.42 | -0.76 | 4.51 | 22.93 | 23.05 | +0.12 | 2.00 | 22.93 | 23.05 | +0.12 | 2.00 | pass |
| 0.57 | 226.272 | fall | 90.64 | 89.89 | -0.75 | 4.53 | 23.60 | 24.01 | +0.40 | 2.00 | 23.60 | 24.01 | +0.40 | 2.00 | pass |
| pi:2.0,0.3,2.5 | 28.288 | rise | 79.66 | 79.43 | -0.23 | 3.98 | 57.31 | 56.75 | -0.56 | 2.87 | 57.24 | 56.64 | -0.60 | 2.86 | pass |
| pi:2.0,0.3,2.5 | 28.288 | fall | 79.54 | 79.16 | -0.38 | 3.98 | 51.55 | 50.85 | -0.70 | 2.58 | 51.45 | 50.75 | -0.71 | 2.57 | pass |
| pi:5.0,1.0,12.0 | 113.136 | rise | 154.93 | 155.50 | +0.58 | 7.75 | 175.89 | 177.65 | +1.76 | 8.79 | 172.87 | 174.32 | +1.45 | 8.64 | pass |
| pi:5.0,1.0,12.0 | 113.136 | fall | 148.08 | 148.89 | +0.80 | 7.40 | 144.03 | 146.20 | +2.17 | 7.20 | 140.34 | 142.01 | +1.67 | 7.02 | pass |
| line:1.0,10,10 | 14.144 | rise | 101.43 | 102.68 | +1.25 | 5.07 | 108.58 | 110.80 | +2.22 | 5.43 | 107.85 | 109.95 | +2.10 | 5.39 | pass |
| line:1.0,10,10 | 14.144 | fall | 98.58 | 99.76 | +1.18 | 4.93 | 91.40 | 93.29 | +1.89 | 4.57 | 90.54 | 92.29 | +1.75 | 4.53 | pass |
| line:2.0,15,10 | 56.568 | rise | 139.05 | 140.22 | +1.18 | 6.95 | 163.40 | 166.19 | +2.80 | 8.17 | 158.89 | 161.55 | +2.67 | 7.94 | pass |
| line:2.0,15,10 | 56.568 | fall | 132.81 | 134.12 | +1.31 | 6.64 | 135.25 | 138.05 | +2.80 | 6.76 | 130.10 | 132.19 | +2.08 | 6.51 | pass |

The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated.

| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 51.68 | 23.03 | 23.03 | -0.00 | -0.01 | -0.01 | +0.03 | +0.14 | +0.14 |
| 0.57 | 7.072 | fall | 51.24 | 23.95 | 23.95 | -0.00 | -0.00 | -0.00 | +0.07 | +0.47 | +0.47 |
| 11.07 | 14.144 | rise | 104.25 | 113.56 | 113.56 | +0.00 | -0.00 | -0.00 | +1.32 | +1.51 | +1.51 |
| 11.07 | 14.144 | fall | 101.07 | 94.63 | 94.63 | -0.00 | -0.00 | -0.00 | +1.24 | +1.42 | +1.42 |
| 32.13 | 28.288 | rise | 190.88 | 290.20 | 290.20 | +0.00 | -0.00 | -0.00 | +0.01 | -0.03 | -0.03 |
| 32.13 | 28.288 | fall | 175.19 | 229.88 | 229.88 | -0.00 | -0.00 | -0.00 | -0.03 | -0.75 | -0.75 |
| 2.43 | 56.568 | rise | 76.03 | 39.42 | 39.42 | +0.00 | -0.00 | -0.00 | -0.24 | +0.01 | +0.01 |
| 2.43 | 56.568 | fall | 76.26 | 37.46 | 37.46 | +0.00 | -0.01 | -0.01 | -0.46 | +0.08 | +0.08 |
| 11.07 | 113.136 | rise | 125.48 | 113.45 | 113.45 | +0.00 | -0.00 | -0.00 | +0.73 | +1.39 | +1.39 |
| 11.07 | 113.136 | fall | 122.92 | 94.81 | 94.81 | +0.00 | -0.00 | -0.00 | +0.79 | +1.58 | +1.58 |
| 0.57 | 226.272 | rise | 89.42 | 23.06 | 23.06 | -0.00 | -0.01 | -0.01 | -0.76 | +0.13 | +0.13 |
| 0.57 | 226.272 | fall | 89.89 | 24.01 | 24.01 | -0.00 | -0.00 | -0.00 | -0.75 | +0.41 | +0.41 |
| pi:2.0,0.3,2.5 | 28.288 | rise | 79.43 | 56.75 | 56.65 | +0.00 | -0.00 | -0.00 | -0.23 | -0.56 | -0.60 |
| pi:2.0,0.3,2.5 | 28.288 | fall | 79.16 | 50.85 | 50.75 | +0.00 | -0.00 | -0.00 | -0.38 | -0.70 | -0.70 |
| pi:5.0,1.0,12.0 | 113.136 | rise | 155.50 | 177.65 | 174.32 | +0.00 | -0.00 | -0.00 | +0.58 | +1.76 | +1.45 |
| pi:5.0,1.0,12.0 | 113.136 | fall | 148.89 | 146.20 | 142.01 | +0.00 | -0.00 | -0.00 | +0.80 | +2.17 | +1.67 |
| line:1.0,10,10 | 14.144 | rise | 102.68 | 110.80 | 109.95 | -0.00 | -0.00 | -0.00 | +1.25 | +2.22 | +2.11 |
| line:1.0,10,10 | 14.144 | fall | 99.76 | 93.29 | 92.29 | -0.00 | -0.00 | -0.00 | +1.18 | +1.89 | +1.75 |
| line:2.0,15,10 | 56.568 | rise | 140.22 | 166.19 | 161.55 | -0.00 | -0.00 | -0.00 | +1.18 | +2.80 | +2.67 |
| line:2.0,15,10 | 56.568 | fall | 134.12 | 138.05 | 132.19 | -0.00 | -0.00 | -0.00 | +1.31 | +2.80 | +2.08 |

A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error.

| case | clock slew | edge | playback | result |
| --- | --- | --- | --- | --- |
| pi:0.1,5.0,10 | 28.288 | rise | out of range: at 42.05 ps the driver pin has moved 5.1 % of the swing, 2.89 ps ahead of the lightest stored load's curve (0.72 fF) | pass |
| pi:0.1,5.0,10 | 28.288 | fall | out of range: at 39.30 ps the driver pin has moved 5.1 % of the swing, 3.38 ps ahead of the lightest stored load's curve (0.72 fF) | pass |

| case | clock slew | playback CPU of both edges (s) |
| --- | --- | --- |
| 0.57 | 7.072 | 0.57 |
| 11.07 | 14.144 | 1.22 |
| 32.13 | 28.288 | 0.91 |
| 2.43 | 56.568 | 0.68 |
| 11.07 | 113.136 | 1.44 |
| 0.57 | 226.272 | 1.20 |
| pi:2.0,0.3,2.5 | 28.288 | 0.91 |
| pi:5.0,1.0,12.0 | 113.136 | 2.84 |
| line:1.0,10,10 | 14.144 | 2.09 |
| line:2.0,15,10 | 56.568 | 3.21 |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | +1.32 | 102.93 | +1.28 | 5.15 | 26 | 11.07 | 14.144 | rise |
| receiver slew | +2.80 | 135.25 | +2.07 | 6.76 | 41 | line:2.0,15,10 | 56.568 | fall |
| driver slew | +2.10 | 107.85 | +1.95 | 5.39 | 39 | line:1.0,10,10 | 14.144 | rise |

22 items, 0 misses.
