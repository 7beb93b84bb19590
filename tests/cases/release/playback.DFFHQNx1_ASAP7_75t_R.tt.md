<!-- Cut from the output of a CI run at commit c6d612c (build/unseen/playback.DFFHQNx1_ASAP7_75t_R.tt.md), with 2 of its 22 item rows and without the replay and CPU tables -->
# CCS playback against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/playback_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit c6d612c.
Each case drives its net from the transistor-level DFFHQNx1_ASAP7_75t_R into the data pin of a second one held in the receiver state that the library records for that pin and edge, once in ngspice and once in the playback of the library's CCS vectors. A case marked 'no receiver' drives the net alone and is judged at the driver pin. Delay is taken from the clock's 50 % to the receiver pin's 50 %, and slews from 10 to 90 %, all in ps. A figure passes within 5 % of the ngspice value or 2 ps, whichever is larger, and an item passes when its delay, receiver slew and driver slew all pass.

| case | clock slew | edge | delay ngspice | delay playback | difference | bound | receiver slew ngspice | receiver slew playback | difference | bound | driver slew ngspice | driver slew playback | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.57 | 7.072 | rise | 51.65 | 51.69 | +0.04 | 2.58 | 22.89 | 23.04 | +0.15 | 2.00 | 22.89 | 23.04 | +0.15 | 2.00 | pass |
| 0.57 | 7.072 | fall | 51.17 | 51.22 | +0.05 | 2.56 | 23.48 | 23.82 | +0.35 | 2.00 | 23.48 | 23.82 | +0.35 | 2.00 | pass |

The worst figure of each kind is the one nearest its bound, or furthest past it.

| figure | error | ngspice | error (%) | bound | share of bound (%) | case | clock slew | edge |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| delay | +1.32 | 99.83 | +1.32 | 4.99 | 26 | 11.07 | 14.144 | fall |
| receiver slew | +2.28 | 91.40 | +2.49 | 4.57 | 50 | line:1.0,10,10 | 14.144 | fall |
| driver slew | +2.28 | 90.54 | +2.52 | 4.53 | 50 | line:1.0,10,10 | 14.144 | fall |

22 items, 0 misses.
