<!-- Cut from the output of a CI run at commit c6d612c (build/unseen/receiver.DFFHQNx1_ASAP7_75t_R.tt.md), with 4 of its 104 item rows -->
# C1 and C2 against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/receiver_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit c6d612c.
Unseen slews: within 10 % of the simulated value or 0.03 fF, whichever is larger.
Grid slews: within 1 % of the gate's own measurement of the run the table was built from.

| pin | edge | part | slew (ps) | kind | state | table (fF) | ngspice (fF) | error (fF) | error (%) | bound (fF) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | rise | C1 | 5 | grid | stored_1 | 0.3203 | 0.3213 | -0.0010 | -0.31 | 0.0032 | pass |
| CLK | rise | C1 | 7.072 | unseen | stored_1 | 0.3229 | 0.3241 | -0.0012 | -0.36 | 0.0324 | pass |
| D | fall | C1 | 320 | grid | clk_low | 0.4864 | 0.4864 | +0.0000 | +0.00 | 0.0049 | pass |
| D | fall | C2 | 320 | grid | clk_low | 0.5982 | 0.5982 | -0.0000 | -0.01 | 0.0060 | pass |

Errors at unseen slews (table minus ngspice, % of ngspice), C1 and C2 together:

| error (%) | count |
| --- | --- |
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 1 |
| -1 to 0 | 28 |
| 0 to 1 | 19 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

unseen: 48 items, 0 misses, worst -1.08 %.

Errors at grid slews (table minus ngspice, % of ngspice), C1 and C2 together:

| error (%) | count |
| --- | --- |
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to 0 | 33 |
| 0 to 1 | 23 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

grid: 56 items, 0 misses, worst -0.31 %.
