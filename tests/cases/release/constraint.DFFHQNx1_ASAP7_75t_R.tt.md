<!-- Cut from the output of a CI run at commit c6d612c (build/unseen/constraint.DFFHQNx1_ASAP7_75t_R.tt.md), with 3 of its 16 item rows -->
# Setup and hold against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/constraint_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit c6d612c.
Criterion: pushout. Each item sweeps the offset in 0.2 ps steps from 2.0 ps below to 2.0 ps above the table's value and passes when the first passing offset lies within 1.5 ps of that value. A sweep without a transition is a miss.

| pin | arc | table | constrained slew (ps) | related slew (ps) | table (ps) | first passing (ps) | error (ps) | reference (ps) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| D | setup_rising | rise_constraint | 7.072 | 7.072 | 10.08 | 10.08 | -0.00 | 48.78 | pass |
| D | setup_rising | rise_constraint | 28.288 | 226.272 | -4.79 | -4.99 | +0.20 | 88.28 | pass |
| D | setup_rising | rise_constraint | 226.272 | 56.568 | 23.49 | 23.30 | +0.20 | 62.47 | pass |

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
