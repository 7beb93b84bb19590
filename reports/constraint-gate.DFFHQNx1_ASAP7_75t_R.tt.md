# Setup and hold against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/constraint_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit fd03deb.
Criterion: pushout. Each item sweeps the offset in 0.2 ps steps from 2.0 ps below to 2.0 ps above the table's value and passes when the first passing offset lies within 1.5 ps of that value. A sweep without a transition is a miss.

| pin | arc | table | constrained slew (ps) | related slew (ps) | table (ps) | first passing (ps) | error (ps) | reference (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| D | setup_rising | rise_constraint | 7.072 | 7.072 | 10.08 | 10.08 | -0.00 | 48.78 | pass |
| D | setup_rising | rise_constraint | 28.288 | 226.272 | -4.79 | -4.99 | +0.20 | 88.28 | pass |
| D | setup_rising | rise_constraint | 226.272 | 56.568 | 23.49 | 23.30 | +0.20 | 62.47 | pass |
| D | setup_rising | rise_constraint | 113.136 | 14.144 | 23.44 | 23.64 | -0.20 | 50.91 | pass |
| D | setup_rising | fall_constraint | 14.144 | 28.288 | -2.91 | -2.91 | +0.00 | 55.82 | pass |
| D | setup_rising | fall_constraint | 56.568 | 226.272 | -28.44 | -29.45 | +1.00 | 88.04 | pass |
| D | setup_rising | fall_constraint | 226.272 | 7.072 | 33.06 | 33.66 | -0.60 | 49.52 | pass |
| D | setup_rising | fall_constraint | 7.072 | 113.136 | -22.88 | -23.48 | +0.60 | 73.43 | pass |
| D | hold_rising | rise_constraint | 28.288 | 14.144 | -6.44 | -6.64 | +0.20 | 51.62 | pass |
| D | hold_rising | rise_constraint | 226.272 | 113.136 | -10.54 | -10.54 | -0.00 | 73.43 | pass |
| D | hold_rising | rise_constraint | 113.136 | 226.272 | 0.66 | 0.66 | -0.00 | 88.04 | pass |
| D | hold_rising | rise_constraint | 56.568 | 7.072 | -11.31 | -11.51 | +0.20 | 49.52 | pass |
| D | hold_rising | fall_constraint | 7.072 | 7.072 | 11.65 | 11.45 | +0.20 | 48.78 | pass |
| D | hold_rising | fall_constraint | 14.144 | 226.272 | 45.14 | 45.74 | -0.60 | 88.28 | pass |
| D | hold_rising | fall_constraint | 226.272 | 28.288 | 1.50 | 1.10 | +0.40 | 55.14 | pass |
| D | hold_rising | fall_constraint | 113.136 | 56.568 | 14.68 | 15.07 | -0.40 | 62.46 | pass |

Errors (table minus first passing offset, ps):

| error (ps) | count |
| --- | --- |
| below -1.5 | 0 |
| -1.5 to -1 | 0 |
| -1 to -0.5 | 2 |
| -0.5 to -0.2 | 1 |
| -0.2 to 0 | 4 |
| 0 to 0.2 | 4 |
| 0.2 to 0.5 | 3 |
| 0.5 to 1 | 1 |
| 1 to 1.5 | 1 |
| 1.5 and above | 0 |
| no transition in the sweep | 0 |

16 items, 0 misses, worst error +1.00 ps.
