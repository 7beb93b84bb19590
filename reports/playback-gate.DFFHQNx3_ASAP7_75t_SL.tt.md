# CCS playback against ngspice: DFFHQNx3_ASAP7_75t_SL at tt

Made by bin/allcorner unseen (lib/playback_gate.tcl) from allcorner_ccs_tt.lib; run: make release at commit 6015af9.
Each case drives its net from the transistor-level DFFHQNx3_ASAP7_75t_SL into the data pin of a second one held in the receiver state that the library records for that pin and edge, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1.59 | 7.072 | rise | 44.40 | 44.31 | -0.10 | 2.22 | 22.85 | 22.63 | -0.22 | 2.00 | 22.85 | 22.63 | -0.22 | 2.00 | pass |
| 1.59 | 7.072 | fall | 44.16 | 44.06 | -0.10 | 2.21 | 24.97 | 24.77 | -0.20 | 2.00 | 24.97 | 24.77 | -0.20 | 2.00 | pass |
| 22.59 | 14.144 | rise | 72.97 | 73.44 | +0.47 | 3.65 | 67.60 | 68.27 | +0.67 | 3.38 | 67.60 | 68.27 | +0.67 | 3.38 | pass |
| 22.59 | 14.144 | fall | 73.23 | 73.65 | +0.42 | 3.66 | 62.13 | 62.66 | +0.54 | 3.11 | 62.13 | 62.66 | +0.54 | 3.11 | pass |
| 64.72 | 28.288 | rise | 117.80 | 117.73 | -0.07 | 5.89 | 157.85 | 157.86 | +0.01 | 7.89 | 157.85 | 157.86 | +0.01 | 7.89 | pass |
| 64.72 | 28.288 | fall | 114.43 | 114.32 | -0.11 | 5.72 | 134.15 | 134.14 | -0.02 | 6.71 | 134.15 | 134.14 | -0.02 | 6.71 | pass |
| 5.31 | 56.568 | rise | 56.66 | 56.62 | -0.04 | 2.83 | 30.75 | 30.56 | -0.19 | 2.00 | 30.75 | 30.56 | -0.19 | 2.00 | pass |
| 5.31 | 56.568 | fall | 56.94 | 56.84 | -0.10 | 2.85 | 31.85 | 31.51 | -0.33 | 2.00 | 31.85 | 31.51 | -0.33 | 2.00 | pass |
| 22.59 | 113.136 | rise | 81.53 | 81.77 | +0.24 | 4.08 | 67.61 | 68.26 | +0.65 | 3.38 | 67.61 | 68.26 | +0.65 | 3.38 | pass |
| 22.59 | 113.136 | fall | 81.73 | 81.92 | +0.18 | 4.09 | 62.08 | 62.62 | +0.54 | 3.10 | 62.08 | 62.62 | +0.54 | 3.10 | pass |
| 1.59 | 226.272 | rise | 58.27 | 57.72 | -0.55 | 2.91 | 22.96 | 22.74 | -0.22 | 2.00 | 22.96 | 22.74 | -0.22 | 2.00 | pass |
| 1.59 | 226.272 | fall | 57.86 | 57.33 | -0.53 | 2.89 | 24.81 | 24.62 | -0.19 | 2.00 | 24.81 | 24.62 | -0.19 | 2.00 | pass |
| pi:4.0,0.15,5.0 | 28.288 | rise | 59.59 | 59.37 | -0.22 | 2.98 | 39.15 | 38.85 | -0.30 | 2.00 | 39.08 | 38.77 | -0.30 | 2.00 | pass |
| pi:4.0,0.15,5.0 | 28.288 | fall | 60.12 | 59.90 | -0.22 | 3.01 | 38.91 | 38.53 | -0.39 | 2.00 | 38.83 | 38.45 | -0.38 | 2.00 | pass |
| pi:10.0,0.5,24.0 | 113.136 | rise | 100.42 | 100.21 | -0.21 | 5.02 | 106.03 | 106.77 | +0.74 | 5.30 | 100.68 | 101.62 | +0.93 | 5.03 | pass |
| pi:10.0,0.5,24.0 | 113.136 | fall | 99.15 | 98.98 | -0.17 | 4.96 | 94.66 | 95.24 | +0.58 | 4.73 | 89.16 | 89.91 | +0.76 | 4.46 | pass |
| line:0.5,20,10 | 14.144 | rise | 73.52 | 73.60 | +0.08 | 3.68 | 67.51 | 68.55 | +1.05 | 3.38 | 66.31 | 67.41 | +1.10 | 3.32 | pass |
| line:0.5,20,10 | 14.144 | fall | 73.58 | 73.70 | +0.12 | 3.68 | 62.50 | 63.41 | +0.91 | 3.12 | 61.27 | 62.24 | +0.97 | 3.06 | pass |
| line:1.0,30,10 | 56.568 | rise | 95.67 | 95.49 | -0.18 | 4.78 | 102.06 | 103.19 | +1.13 | 5.10 | 94.69 | 96.21 | +1.52 | 4.73 | pass |
| line:1.0,30,10 | 56.568 | fall | 94.52 | 94.43 | -0.08 | 4.73 | 92.05 | 93.04 | +0.99 | 4.60 | 84.48 | 85.82 | +1.34 | 4.22 | pass |
| pi:4.0,2.0,40 | 14.144 | rise | 136.18 | 135.75 | -0.44 | 6.81 | 257.72 | 258.18 | +0.46 | 12.89 | 144.21 | 146.92 | +2.72 | 7.21 | pass |
| pi:4.0,2.0,40 | 14.144 | fall | 131.51 | 131.00 | -0.51 | 6.58 | 240.50 | 240.70 | +0.21 | 12.02 | 118.06 | 119.85 | +1.79 | 5.90 | pass |

The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated.

| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1.59 | 7.072 | rise | 44.31 | 22.64 | 22.64 | -0.00 | -0.01 | -0.01 | -0.10 | -0.21 | -0.21 |
| 1.59 | 7.072 | fall | 44.06 | 24.77 | 24.77 | -0.00 | -0.01 | -0.01 | -0.09 | -0.20 | -0.20 |
| 22.59 | 14.144 | rise | 73.44 | 68.27 | 68.27 | +0.00 | -0.00 | -0.00 | +0.47 | +0.67 | +0.67 |
| 22.59 | 14.144 | fall | 73.65 | 62.66 | 62.66 | +0.00 | -0.00 | -0.00 | +0.42 | +0.54 | +0.54 |
| 64.72 | 28.288 | rise | 117.73 | 157.86 | 157.86 | +0.00 | -0.00 | -0.00 | -0.07 | +0.01 | +0.01 |
| 64.72 | 28.288 | fall | 114.32 | 134.14 | 134.14 | +0.00 | -0.00 | -0.00 | -0.11 | -0.02 | -0.02 |
| 5.31 | 56.568 | rise | 56.62 | 30.56 | 30.56 | +0.00 | -0.00 | -0.00 | -0.04 | -0.19 | -0.19 |
| 5.31 | 56.568 | fall | 56.84 | 31.52 | 31.52 | +0.00 | -0.00 | -0.00 | -0.10 | -0.33 | -0.33 |
| 22.59 | 113.136 | rise | 81.77 | 68.26 | 68.26 | +0.00 | -0.00 | -0.00 | +0.24 | +0.65 | +0.65 |
| 22.59 | 113.136 | fall | 81.92 | 62.62 | 62.62 | +0.00 | -0.00 | -0.00 | +0.18 | +0.54 | +0.54 |
| 1.59 | 226.272 | rise | 57.72 | 22.75 | 22.75 | -0.00 | -0.01 | -0.01 | -0.55 | -0.21 | -0.21 |
| 1.59 | 226.272 | fall | 57.33 | 24.63 | 24.63 | -0.00 | -0.01 | -0.01 | -0.53 | -0.18 | -0.18 |
| pi:4.0,0.15,5.0 | 28.288 | rise | 59.37 | 38.85 | 38.77 | +0.00 | -0.00 | -0.00 | -0.22 | -0.30 | -0.30 |
| pi:4.0,0.15,5.0 | 28.288 | fall | 59.90 | 38.53 | 38.45 | +0.00 | -0.00 | -0.00 | -0.22 | -0.39 | -0.38 |
| pi:10.0,0.5,24.0 | 113.136 | rise | 100.21 | 106.77 | 101.62 | +0.00 | -0.00 | -0.00 | -0.21 | +0.74 | +0.93 |
| pi:10.0,0.5,24.0 | 113.136 | fall | 98.98 | 95.24 | 89.92 | +0.00 | -0.00 | -0.00 | -0.17 | +0.58 | +0.76 |
| line:0.5,20,10 | 14.144 | rise | 73.60 | 68.55 | 67.41 | +0.00 | -0.00 | -0.00 | +0.08 | +1.05 | +1.10 |
| line:0.5,20,10 | 14.144 | fall | 73.70 | 63.41 | 62.25 | +0.00 | -0.00 | -0.00 | +0.12 | +0.91 | +0.97 |
| line:1.0,30,10 | 56.568 | rise | 95.49 | 103.19 | 96.21 | +0.00 | -0.00 | +0.00 | -0.18 | +1.13 | +1.52 |
| line:1.0,30,10 | 56.568 | fall | 94.43 | 93.04 | 85.82 | -0.00 | -0.00 | -0.00 | -0.08 | +0.99 | +1.34 |
| pi:4.0,2.0,40 | 14.144 | rise | 135.75 | 258.18 | 146.92 | +0.00 | +0.00 | +0.00 | -0.44 | +0.46 | +2.72 |
| pi:4.0,2.0,40 | 14.144 | fall | 131.00 | 240.71 | 119.85 | +0.00 | -0.00 | -0.00 | -0.51 | +0.21 | +1.79 |

A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error.

| case | clock slew | edge | playback | result |
| --- | --- | --- | --- | --- |
| pi:0.01,20.0,10 | 28.288 | rise | out of range: at 30.05 ps the driver pin has moved 5.1 % of the swing, 2.45 ps ahead of the lightest stored load's curve (1.44 fF) | pass |
| pi:0.01,20.0,10 | 28.288 | fall | out of range: at 29.30 ps the driver pin has moved 5.0 % of the swing, 1.08 ps ahead of the lightest stored load's curve (1.44 fF) | pass |

| case | clock slew | playback CPU of both edges (s) |
| --- | --- | --- |
| 1.59 | 7.072 | 0.25 |
| 22.59 | 14.144 | 0.60 |
| 64.72 | 28.288 | 0.48 |
| 5.31 | 56.568 | 0.32 |
| 22.59 | 113.136 | 0.61 |
| 1.59 | 226.272 | 0.25 |
| pi:4.0,0.15,5.0 | 28.288 | 0.41 |
| pi:10.0,0.5,24.0 | 113.136 | 0.94 |
| line:0.5,20,10 | 14.144 | 0.76 |
| line:1.0,30,10 | 56.568 | 1.06 |
| pi:4.0,2.0,40 | 14.144 | 1.89 |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | -0.55 | 58.27 | -0.94 | 2.91 | 19 | 1.59 | 226.272 | rise |
| receiver slew | +1.05 | 67.51 | +1.55 | 3.38 | 31 | line:0.5,20,10 | 14.144 | rise |
| driver slew | +2.72 | 144.21 | +1.88 | 7.21 | 38 | pi:4.0,2.0,40 | 14.144 | rise |

24 items, 0 misses.
