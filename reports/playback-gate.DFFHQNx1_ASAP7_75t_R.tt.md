# CCS playback against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/playback_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit fd03deb.
Each case drives its net from the transistor-level DFFHQNx1_ASAP7_75t_R into the data pin of a second one held in the receiver state that the library records for that pin and edge, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 51.65 | 51.69 | +0.04 | 2.58 | 22.89 | 23.04 | +0.15 | 2.00 | 22.89 | 23.04 | +0.15 | 2.00 | pass |
| 0.57 | 7.072 | fall | 51.17 | 51.22 | +0.05 | 2.56 | 23.48 | 23.82 | +0.35 | 2.00 | 23.48 | 23.82 | +0.35 | 2.00 | pass |
| 11.07 | 14.144 | rise | 102.93 | 104.27 | +1.34 | 5.15 | 112.05 | 113.67 | +1.62 | 5.60 | 112.05 | 113.67 | +1.62 | 5.60 | pass |
| 11.07 | 14.144 | fall | 99.83 | 101.15 | +1.32 | 4.99 | 93.21 | 94.92 | +1.71 | 4.66 | 93.21 | 94.92 | +1.71 | 4.66 | pass |
| 32.13 | 28.288 | rise | 190.87 | 190.92 | +0.06 | 9.54 | 290.23 | 290.22 | -0.01 | 14.51 | 290.23 | 290.22 | -0.01 | 14.51 | pass |
| 32.13 | 28.288 | fall | 175.22 | 175.31 | +0.10 | 8.76 | 230.63 | 230.59 | -0.04 | 11.53 | 230.63 | 230.59 | -0.04 | 11.53 | pass |
| 2.43 | 56.568 | rise | 76.27 | 76.09 | -0.18 | 3.81 | 39.40 | 39.61 | +0.20 | 2.00 | 39.40 | 39.61 | +0.20 | 2.00 | pass |
| 2.43 | 56.568 | fall | 76.72 | 76.21 | -0.51 | 3.84 | 37.38 | 37.42 | +0.04 | 2.00 | 37.38 | 37.42 | +0.04 | 2.00 | pass |
| 11.07 | 113.136 | rise | 124.74 | 125.54 | +0.80 | 6.24 | 112.06 | 113.68 | +1.62 | 5.60 | 112.06 | 113.68 | +1.62 | 5.60 | pass |
| 11.07 | 113.136 | fall | 122.13 | 122.87 | +0.74 | 6.11 | 93.23 | 95.00 | +1.77 | 4.66 | 93.23 | 95.00 | +1.77 | 4.66 | pass |
| 0.57 | 226.272 | rise | 90.18 | 89.41 | -0.77 | 4.51 | 22.93 | 23.06 | +0.12 | 2.00 | 22.93 | 23.06 | +0.12 | 2.00 | pass |
| 0.57 | 226.272 | fall | 90.64 | 89.87 | -0.77 | 4.53 | 23.60 | 23.94 | +0.33 | 2.00 | 23.60 | 23.94 | +0.33 | 2.00 | pass |
| pi:2.0,0.3,2.5 | 28.288 | rise | 79.66 | 79.46 | -0.21 | 3.98 | 57.31 | 57.01 | -0.30 | 2.87 | 57.24 | 56.91 | -0.33 | 2.86 | pass |
| pi:2.0,0.3,2.5 | 28.288 | fall | 79.54 | 79.23 | -0.32 | 3.98 | 51.55 | 51.08 | -0.47 | 2.58 | 51.45 | 50.99 | -0.47 | 2.57 | pass |
| pi:5.0,1.0,12.0 | 113.136 | rise | 154.93 | 155.64 | +0.71 | 7.75 | 175.89 | 177.80 | +1.91 | 8.79 | 172.87 | 174.87 | +2.00 | 8.64 | pass |
| pi:5.0,1.0,12.0 | 113.136 | fall | 148.08 | 148.80 | +0.72 | 7.40 | 144.03 | 146.22 | +2.19 | 7.20 | 140.34 | 142.63 | +2.29 | 7.02 | pass |
| line:1.0,10,10 | 14.144 | rise | 101.43 | 102.70 | +1.27 | 5.07 | 108.58 | 110.83 | +2.25 | 5.43 | 107.85 | 110.07 | +2.23 | 5.39 | pass |
| line:1.0,10,10 | 14.144 | fall | 98.58 | 99.85 | +1.27 | 4.93 | 91.40 | 93.68 | +2.28 | 4.57 | 90.54 | 92.82 | +2.28 | 4.53 | pass |
| line:2.0,15,10 | 56.568 | rise | 139.05 | 140.34 | +1.29 | 6.95 | 163.40 | 166.14 | +2.74 | 8.17 | 158.89 | 161.89 | +3.01 | 7.94 | pass |
| line:2.0,15,10 | 56.568 | fall | 132.81 | 134.22 | +1.40 | 6.64 | 135.25 | 138.18 | +2.93 | 6.76 | 130.10 | 133.28 | +3.18 | 6.51 | pass |

The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated.

| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 51.69 | 23.05 | 23.05 | -0.00 | -0.01 | -0.01 | +0.04 | +0.16 | +0.16 |
| 0.57 | 7.072 | fall | 51.22 | 23.83 | 23.83 | -0.00 | -0.01 | -0.01 | +0.05 | +0.36 | +0.36 |
| 11.07 | 14.144 | rise | 104.27 | 113.68 | 113.68 | +0.00 | -0.00 | -0.00 | +1.34 | +1.62 | +1.62 |
| 11.07 | 14.144 | fall | 101.15 | 94.92 | 94.92 | +0.00 | -0.00 | -0.00 | +1.32 | +1.71 | +1.71 |
| 32.13 | 28.288 | rise | 190.92 | 290.22 | 290.22 | +0.00 | -0.00 | -0.00 | +0.06 | -0.01 | -0.01 |
| 32.13 | 28.288 | fall | 175.31 | 230.59 | 230.59 | +0.00 | +0.00 | +0.00 | +0.09 | -0.04 | -0.04 |
| 2.43 | 56.568 | rise | 76.09 | 39.61 | 39.61 | -0.00 | -0.00 | -0.00 | -0.18 | +0.21 | +0.21 |
| 2.43 | 56.568 | fall | 76.21 | 37.42 | 37.42 | +0.00 | -0.01 | -0.01 | -0.51 | +0.05 | +0.05 |
| 11.07 | 113.136 | rise | 125.54 | 113.68 | 113.68 | +0.00 | -0.00 | -0.00 | +0.80 | +1.62 | +1.62 |
| 11.07 | 113.136 | fall | 122.87 | 95.00 | 95.00 | +0.00 | -0.00 | -0.00 | +0.74 | +1.77 | +1.77 |
| 0.57 | 226.272 | rise | 89.41 | 23.08 | 23.08 | -0.00 | -0.02 | -0.02 | -0.77 | +0.14 | +0.14 |
| 0.57 | 226.272 | fall | 89.87 | 23.95 | 23.95 | -0.00 | -0.01 | -0.01 | -0.77 | +0.35 | +0.35 |
| pi:2.0,0.3,2.5 | 28.288 | rise | 79.46 | 57.01 | 56.92 | +0.00 | -0.00 | -0.01 | -0.21 | -0.30 | -0.32 |
| pi:2.0,0.3,2.5 | 28.288 | fall | 79.23 | 51.08 | 50.99 | +0.00 | -0.00 | -0.00 | -0.32 | -0.47 | -0.46 |
| pi:5.0,1.0,12.0 | 113.136 | rise | 155.64 | 177.80 | 174.87 | +0.00 | -0.00 | -0.00 | +0.71 | +1.91 | +2.00 |
| pi:5.0,1.0,12.0 | 113.136 | fall | 148.80 | 146.22 | 142.63 | +0.00 | -0.00 | -0.00 | +0.72 | +2.19 | +2.29 |
| line:1.0,10,10 | 14.144 | rise | 102.70 | 110.83 | 110.08 | +0.00 | -0.00 | -0.00 | +1.27 | +2.25 | +2.23 |
| line:1.0,10,10 | 14.144 | fall | 99.85 | 93.68 | 92.82 | +0.00 | -0.00 | -0.00 | +1.27 | +2.28 | +2.28 |
| line:2.0,15,10 | 56.568 | rise | 140.34 | 166.14 | 161.89 | -0.00 | -0.00 | -0.00 | +1.29 | +2.74 | +3.01 |
| line:2.0,15,10 | 56.568 | fall | 134.22 | 138.18 | 133.28 | -0.00 | -0.00 | -0.00 | +1.40 | +2.93 | +3.18 |

A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error.

| case | clock slew | edge | playback | result |
| --- | --- | --- | --- | --- |
| pi:0.1,5.0,10 | 28.288 | rise | out of range: at 44.75 ps the driver pin has moved 5.1 % of the swing, 0.27 ps ahead of the lightest stored load's curve (0.72 fF) | pass |
| pi:0.1,5.0,10 | 28.288 | fall | out of range: at 42.95 ps the driver pin has moved 5.9 % of the swing, 0.12 ps ahead of the lightest stored load's curve (0.72 fF) | pass |

| case | clock slew | playback CPU of both edges (s) |
| --- | --- | --- |
| 0.57 | 7.072 | 0.52 |
| 11.07 | 14.144 | 0.98 |
| 32.13 | 28.288 | 0.64 |
| 2.43 | 56.568 | 0.39 |
| 11.07 | 113.136 | 1.14 |
| 0.57 | 226.272 | 0.48 |
| pi:2.0,0.3,2.5 | 28.288 | 0.75 |
| pi:5.0,1.0,12.0 | 113.136 | 1.98 |
| line:1.0,10,10 | 14.144 | 1.39 |
| line:2.0,15,10 | 56.568 | 2.09 |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | +1.32 | 99.83 | +1.32 | 4.99 | 26 | 11.07 | 14.144 | fall |
| receiver slew | +2.28 | 91.40 | +2.49 | 4.57 | 50 | line:1.0,10,10 | 14.144 | fall |
| driver slew | +2.28 | 90.54 | +2.52 | 4.53 | 50 | line:1.0,10,10 | 14.144 | fall |

22 items, 0 misses.
