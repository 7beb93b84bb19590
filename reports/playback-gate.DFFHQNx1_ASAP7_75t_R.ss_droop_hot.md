# CCS playback against ngspice: DFFHQNx1_ASAP7_75t_R at ss_droop_hot

Made by bin/allcorner unseen (lib/playback_gate.tcl) from allcorner_ccs_ss_droop_hot.lib; run: make unseen at commit fd03deb.
Each case drives its net from the transistor-level DFFHQNx1_ASAP7_75t_R into the data pin of a second one held in the receiver state that the library records for that pin and edge, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 76.77 | 76.83 | +0.06 | 3.84 | 37.16 | 37.32 | +0.16 | 2.00 | 37.16 | 37.32 | +0.16 | 2.00 | pass |
| 0.57 | 7.072 | fall | 79.26 | 79.32 | +0.06 | 3.96 | 39.51 | 39.73 | +0.22 | 2.00 | 39.51 | 39.73 | +0.22 | 2.00 | pass |
| 11.07 | 14.144 | rise | 159.98 | 162.17 | +2.19 | 8.00 | 187.19 | 189.69 | +2.50 | 9.36 | 187.19 | 189.69 | +2.50 | 9.36 | pass |
| 11.07 | 14.144 | fall | 155.78 | 157.87 | +2.09 | 7.79 | 146.49 | 149.50 | +3.01 | 7.32 | 146.49 | 149.50 | +3.01 | 7.32 | pass |
| 32.13 | 28.288 | rise | 304.07 | 304.35 | +0.28 | 15.20 | 488.53 | 488.51 | -0.01 | 24.43 | 488.53 | 488.51 | -0.01 | 24.43 | pass |
| 32.13 | 28.288 | fall | 270.84 | 271.17 | +0.33 | 13.54 | 357.79 | 357.70 | -0.09 | 17.89 | 357.79 | 357.70 | -0.09 | 17.89 | pass |
| 2.43 | 56.568 | rise | 110.06 | 110.10 | +0.03 | 5.50 | 64.60 | 64.89 | +0.30 | 3.23 | 64.60 | 64.89 | +0.30 | 3.23 | pass |
| 2.43 | 56.568 | fall | 113.97 | 113.29 | -0.67 | 5.70 | 61.11 | 60.87 | -0.24 | 3.06 | 61.11 | 60.87 | -0.24 | 3.06 | pass |
| 11.07 | 113.136 | rise | 186.74 | 188.25 | +1.51 | 9.34 | 187.21 | 189.69 | +2.49 | 9.36 | 187.21 | 189.69 | +2.49 | 9.36 | pass |
| 11.07 | 113.136 | fall | 182.57 | 184.01 | +1.44 | 9.13 | 146.52 | 149.53 | +3.01 | 7.33 | 146.52 | 149.53 | +3.01 | 7.33 | pass |
| 0.57 | 226.272 | rise | 125.80 | 124.89 | -0.91 | 6.29 | 37.24 | 37.33 | +0.09 | 2.00 | 37.24 | 37.33 | +0.09 | 2.00 | pass |
| 0.57 | 226.272 | fall | 128.45 | 127.53 | -0.92 | 6.42 | 39.68 | 39.87 | +0.19 | 2.00 | 39.68 | 39.87 | +0.19 | 2.00 | pass |
| pi:2.0,0.3,2.5 | 28.288 | rise | 118.56 | 118.40 | -0.16 | 5.93 | 94.24 | 93.61 | -0.63 | 4.71 | 94.18 | 93.53 | -0.65 | 4.71 | pass |
| pi:2.0,0.3,2.5 | 28.288 | fall | 121.36 | 121.03 | -0.32 | 6.07 | 82.46 | 81.53 | -0.93 | 4.12 | 82.39 | 81.46 | -0.93 | 4.12 | pass |
| pi:5.0,1.0,12.0 | 113.136 | rise | 233.06 | 233.97 | +0.91 | 11.65 | 285.94 | 288.23 | +2.29 | 14.30 | 284.30 | 286.55 | +2.25 | 14.22 | pass |
| pi:5.0,1.0,12.0 | 113.136 | fall | 220.11 | 221.08 | +0.97 | 11.01 | 217.18 | 220.11 | +2.93 | 10.86 | 214.67 | 217.74 | +3.07 | 10.73 | pass |
| line:1.0,10,10 | 14.144 | rise | 155.54 | 157.62 | +2.08 | 7.78 | 177.38 | 180.57 | +3.19 | 8.87 | 176.92 | 180.08 | +3.16 | 8.85 | pass |
| line:1.0,10,10 | 14.144 | fall | 152.35 | 154.40 | +2.06 | 7.62 | 140.75 | 144.47 | +3.72 | 7.04 | 140.20 | 143.89 | +3.69 | 7.01 | pass |
| line:2.0,15,10 | 56.568 | rise | 208.31 | 210.22 | +1.91 | 10.42 | 261.41 | 264.92 | +3.51 | 13.07 | 258.81 | 262.46 | +3.65 | 12.94 | pass |
| line:2.0,15,10 | 56.568 | fall | 197.83 | 199.89 | +2.06 | 9.89 | 200.99 | 205.38 | +4.39 | 10.05 | 197.60 | 202.15 | +4.55 | 9.88 | pass |

The replay drives the same net in ngspice from the playback's own driver current, with the receiver as the C1 and C2 that the playback used. The playback minus the replay is the integrator's error, and the replay minus ngspice is the model's. Neither is gated.

| case | clock slew | edge | delay replay | receiver slew replay | driver slew replay | delay integrator | receiver slew integrator | driver slew integrator | delay model | receiver slew model | driver slew model |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 76.83 | 37.33 | 37.33 | -0.00 | -0.01 | -0.01 | +0.06 | +0.17 | +0.17 |
| 0.57 | 7.072 | fall | 79.32 | 39.74 | 39.74 | -0.00 | -0.01 | -0.01 | +0.06 | +0.22 | +0.22 |
| 11.07 | 14.144 | rise | 162.17 | 189.69 | 189.69 | +0.00 | -0.00 | -0.00 | +2.19 | +2.50 | +2.50 |
| 11.07 | 14.144 | fall | 157.87 | 149.50 | 149.50 | +0.00 | -0.00 | -0.00 | +2.09 | +3.01 | +3.01 |
| 32.13 | 28.288 | rise | 304.35 | 488.51 | 488.51 | +0.00 | +0.00 | +0.00 | +0.28 | -0.01 | -0.01 |
| 32.13 | 28.288 | fall | 271.17 | 357.70 | 357.70 | +0.00 | +0.00 | +0.00 | +0.33 | -0.09 | -0.09 |
| 2.43 | 56.568 | rise | 110.10 | 64.89 | 64.89 | -0.00 | -0.00 | -0.00 | +0.03 | +0.30 | +0.30 |
| 2.43 | 56.568 | fall | 113.29 | 60.87 | 60.87 | -0.00 | -0.00 | -0.00 | -0.67 | -0.24 | -0.24 |
| 11.07 | 113.136 | rise | 188.25 | 189.69 | 189.69 | +0.00 | -0.00 | -0.00 | +1.51 | +2.49 | +2.49 |
| 11.07 | 113.136 | fall | 184.01 | 149.53 | 149.53 | +0.00 | -0.00 | -0.00 | +1.44 | +3.01 | +3.01 |
| 0.57 | 226.272 | rise | 124.89 | 37.33 | 37.33 | -0.00 | -0.00 | -0.00 | -0.91 | +0.09 | +0.09 |
| 0.57 | 226.272 | fall | 127.53 | 39.88 | 39.88 | -0.00 | -0.01 | -0.01 | -0.92 | +0.19 | +0.19 |
| pi:2.0,0.3,2.5 | 28.288 | rise | 118.40 | 93.61 | 93.54 | +0.00 | -0.01 | -0.01 | -0.16 | -0.62 | -0.64 |
| pi:2.0,0.3,2.5 | 28.288 | fall | 121.03 | 81.53 | 81.46 | -0.00 | -0.00 | -0.00 | -0.32 | -0.93 | -0.93 |
| pi:5.0,1.0,12.0 | 113.136 | rise | 233.97 | 288.23 | 286.55 | +0.00 | -0.00 | -0.00 | +0.91 | +2.29 | +2.25 |
| pi:5.0,1.0,12.0 | 113.136 | fall | 221.08 | 220.11 | 217.74 | +0.00 | -0.00 | -0.00 | +0.97 | +2.93 | +3.07 |
| line:1.0,10,10 | 14.144 | rise | 157.62 | 180.57 | 180.08 | -0.00 | -0.00 | -0.00 | +2.08 | +3.20 | +3.16 |
| line:1.0,10,10 | 14.144 | fall | 154.40 | 144.47 | 143.89 | +0.00 | -0.00 | -0.00 | +2.06 | +3.72 | +3.69 |
| line:2.0,15,10 | 56.568 | rise | 210.22 | 264.92 | 262.46 | -0.00 | -0.00 | -0.00 | +1.91 | +3.51 | +3.65 |
| line:2.0,15,10 | 56.568 | fall | 199.89 | 205.38 | 202.15 | -0.00 | -0.00 | -0.00 | +2.06 | +4.39 | +4.55 |

A net that runs ahead of the lightest stored curve must stop the playback with its out-of-range error.

| case | clock slew | edge | playback | result |
| --- | --- | --- | --- | --- |
| pi:0.1,5.0,10 | 28.288 | rise | out of range: at 62.10 ps the driver pin has moved 5.1 % of the swing, 0.56 ps ahead of the lightest stored load's curve (0.72 fF) | pass |
| pi:0.1,5.0,10 | 28.288 | fall | out of range: at 60.85 ps the driver pin has moved 5.5 % of the swing, 0.11 ps ahead of the lightest stored load's curve (0.72 fF) | pass |

| case | clock slew | playback CPU of both edges (s) |
| --- | --- | --- |
| 0.57 | 7.072 | 0.57 |
| 11.07 | 14.144 | 1.44 |
| 32.13 | 28.288 | 1.19 |
| 2.43 | 56.568 | 1.01 |
| 11.07 | 113.136 | 1.34 |
| 0.57 | 226.272 | 0.58 |
| pi:2.0,0.3,2.5 | 28.288 | 0.85 |
| pi:5.0,1.0,12.0 | 113.136 | 1.80 |
| line:1.0,10,10 | 14.144 | 1.58 |
| line:2.0,15,10 | 56.568 | 2.44 |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | +2.19 | 159.98 | +1.37 | 8.00 | 27 | 11.07 | 14.144 | rise |
| receiver slew | +3.72 | 140.75 | +2.64 | 7.04 | 53 | line:1.0,10,10 | 14.144 | fall |
| driver slew | +3.69 | 140.20 | +2.63 | 7.01 | 53 | line:1.0,10,10 | 14.144 | fall |

22 items, 0 misses.
