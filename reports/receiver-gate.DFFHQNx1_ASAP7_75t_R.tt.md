# C1 and C2 against ngspice: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/receiver_gate.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit fd03deb.
Unseen slews: within 10 % of the simulated value or 0.03 fF, whichever is larger.
Grid slews: within 1 % of the gate's own measurement of the run the table was built from.

| pin | edge | part | slew (ps) | kind | state | table (fF) | ngspice (fF) | error (fF) | error (%) | bound (fF) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | rise | C1 | 5 | grid | stored_1 | 0.3203 | 0.3213 | -0.0010 | -0.31 | 0.0032 | pass |
| CLK | rise | C2 | 5 | grid | stored_1 | 0.6122 | 0.6116 | +0.0006 | +0.11 | 0.0061 | pass |
| CLK | rise | C1 | 7.072 | unseen | stored_1 | 0.3229 | 0.3241 | -0.0012 | -0.36 | 0.0324 | pass |
| CLK | rise | C2 | 7.072 | unseen | stored_1 | 0.6112 | 0.6107 | +0.0004 | +0.07 | 0.0611 | pass |
| CLK | rise | C1 | 10 | grid | stored_1 | 0.3266 | 0.3274 | -0.0008 | -0.26 | 0.0033 | pass |
| CLK | rise | C2 | 10 | grid | stored_1 | 0.6097 | 0.6091 | +0.0006 | +0.10 | 0.0061 | pass |
| CLK | rise | C1 | 14.144 | unseen | stored_1 | 0.3293 | 0.3306 | -0.0012 | -0.37 | 0.0331 | pass |
| CLK | rise | C2 | 14.144 | unseen | stored_1 | 0.6075 | 0.6062 | +0.0013 | +0.22 | 0.0606 | pass |
| CLK | rise | C1 | 20 | grid | stored_1 | 0.3332 | 0.3336 | -0.0004 | -0.12 | 0.0033 | pass |
| CLK | rise | C2 | 20 | grid | stored_1 | 0.6045 | 0.6037 | +0.0008 | +0.13 | 0.0060 | pass |
| CLK | rise | C1 | 28.288 | unseen | stored_1 | 0.3360 | 0.3368 | -0.0008 | -0.24 | 0.0337 | pass |
| CLK | rise | C2 | 28.288 | unseen | stored_1 | 0.6021 | 0.6014 | +0.0006 | +0.11 | 0.0601 | pass |
| CLK | rise | C1 | 40 | grid | stored_1 | 0.3399 | 0.3399 | -0.0000 | -0.01 | 0.0034 | pass |
| CLK | rise | C2 | 40 | grid | stored_1 | 0.5986 | 0.5987 | -0.0001 | -0.01 | 0.0060 | pass |
| CLK | rise | C1 | 56.568 | unseen | stored_1 | 0.3426 | 0.3431 | -0.0005 | -0.14 | 0.0343 | pass |
| CLK | rise | C2 | 56.568 | unseen | stored_1 | 0.5962 | 0.5959 | +0.0003 | +0.06 | 0.0596 | pass |
| CLK | rise | C1 | 80 | grid | stored_1 | 0.3464 | 0.3462 | +0.0002 | +0.06 | 0.0035 | pass |
| CLK | rise | C2 | 80 | grid | stored_1 | 0.5928 | 0.5929 | -0.0001 | -0.02 | 0.0059 | pass |
| CLK | rise | C1 | 113.136 | unseen | stored_1 | 0.3492 | 0.3494 | -0.0002 | -0.05 | 0.0349 | pass |
| CLK | rise | C2 | 113.136 | unseen | stored_1 | 0.5901 | 0.5901 | -0.0000 | -0.00 | 0.0590 | pass |
| CLK | rise | C1 | 160 | grid | stored_1 | 0.3531 | 0.3526 | +0.0005 | +0.13 | 0.0035 | pass |
| CLK | rise | C2 | 160 | grid | stored_1 | 0.5862 | 0.5867 | -0.0005 | -0.09 | 0.0059 | pass |
| CLK | rise | C1 | 226.272 | unseen | stored_1 | 0.3562 | 0.3561 | +0.0001 | +0.02 | 0.0356 | pass |
| CLK | rise | C2 | 226.272 | unseen | stored_1 | 0.5832 | 0.5833 | -0.0001 | -0.01 | 0.0583 | pass |
| CLK | rise | C1 | 320 | grid | stored_1 | 0.3605 | 0.3598 | +0.0007 | +0.21 | 0.0036 | pass |
| CLK | rise | C2 | 320 | grid | stored_1 | 0.5790 | 0.5797 | -0.0007 | -0.12 | 0.0058 | pass |
| CLK | fall | C1 | 5 | grid | stored_0 | 0.3225 | 0.3225 | +0.0000 | +0.01 | 0.0032 | pass |
| CLK | fall | C2 | 5 | grid | stored_0 | 0.6101 | 0.6101 | -0.0000 | -0.01 | 0.0061 | pass |
| CLK | fall | C1 | 7.072 | unseen | stored_0 | 0.3254 | 0.3257 | -0.0003 | -0.10 | 0.0326 | pass |
| CLK | fall | C2 | 7.072 | unseen | stored_0 | 0.6084 | 0.6088 | -0.0005 | -0.08 | 0.0609 | pass |
| CLK | fall | C1 | 10 | grid | stored_0 | 0.3295 | 0.3295 | -0.0000 | -0.01 | 0.0033 | pass |
| CLK | fall | C2 | 10 | grid | stored_0 | 0.6059 | 0.6059 | +0.0000 | +0.00 | 0.0061 | pass |
| CLK | fall | C1 | 14.144 | unseen | stored_0 | 0.3323 | 0.3330 | -0.0007 | -0.21 | 0.0333 | pass |
| CLK | fall | C2 | 14.144 | unseen | stored_0 | 0.6039 | 0.6034 | +0.0005 | +0.09 | 0.0603 | pass |
| CLK | fall | C1 | 20 | grid | stored_0 | 0.3363 | 0.3363 | +0.0000 | +0.01 | 0.0034 | pass |
| CLK | fall | C2 | 20 | grid | stored_0 | 0.6011 | 0.6011 | -0.0000 | -0.01 | 0.0060 | pass |
| CLK | fall | C1 | 28.288 | unseen | stored_0 | 0.3387 | 0.3393 | -0.0006 | -0.18 | 0.0339 | pass |
| CLK | fall | C2 | 28.288 | unseen | stored_0 | 0.5990 | 0.5983 | +0.0007 | +0.11 | 0.0598 | pass |
| CLK | fall | C1 | 40 | grid | stored_0 | 0.3422 | 0.3422 | -0.0000 | -0.01 | 0.0034 | pass |
| CLK | fall | C2 | 40 | grid | stored_0 | 0.5960 | 0.5960 | -0.0000 | -0.01 | 0.0060 | pass |
| CLK | fall | C1 | 56.568 | unseen | stored_0 | 0.3444 | 0.3449 | -0.0005 | -0.15 | 0.0345 | pass |
| CLK | fall | C2 | 56.568 | unseen | stored_0 | 0.5941 | 0.5937 | +0.0003 | +0.05 | 0.0594 | pass |
| CLK | fall | C1 | 80 | grid | stored_0 | 0.3476 | 0.3476 | +0.0000 | +0.01 | 0.0035 | pass |
| CLK | fall | C2 | 80 | grid | stored_0 | 0.5913 | 0.5913 | -0.0000 | -0.00 | 0.0059 | pass |
| CLK | fall | C1 | 113.136 | unseen | stored_0 | 0.3497 | 0.3502 | -0.0004 | -0.13 | 0.0350 | pass |
| CLK | fall | C2 | 113.136 | unseen | stored_0 | 0.5893 | 0.5890 | +0.0003 | +0.05 | 0.0589 | pass |
| CLK | fall | C1 | 160 | grid | stored_0 | 0.3527 | 0.3527 | -0.0000 | -0.01 | 0.0035 | pass |
| CLK | fall | C2 | 160 | grid | stored_0 | 0.5865 | 0.5865 | -0.0000 | -0.01 | 0.0059 | pass |
| CLK | fall | C1 | 226.272 | unseen | stored_0 | 0.3549 | 0.3554 | -0.0005 | -0.13 | 0.0355 | pass |
| CLK | fall | C2 | 226.272 | unseen | stored_0 | 0.5843 | 0.5840 | +0.0004 | +0.06 | 0.0584 | pass |
| CLK | fall | C1 | 320 | grid | stored_0 | 0.3580 | 0.3580 | -0.0000 | -0.01 | 0.0036 | pass |
| CLK | fall | C2 | 320 | grid | stored_0 | 0.5813 | 0.5813 | -0.0000 | -0.00 | 0.0058 | pass |
| D | rise | C1 | 5 | grid | clk_low | 0.4147 | 0.4147 | -0.0000 | -0.01 | 0.0041 | pass |
| D | rise | C2 | 5 | grid | clk_low | 0.6507 | 0.6507 | -0.0000 | -0.00 | 0.0065 | pass |
| D | rise | C1 | 7.072 | unseen | clk_low | 0.4189 | 0.4199 | -0.0010 | -0.23 | 0.0420 | pass |
| D | rise | C2 | 7.072 | unseen | clk_low | 0.6497 | 0.6530 | -0.0033 | -0.50 | 0.0653 | pass |
| D | rise | C1 | 10 | grid | clk_low | 0.4248 | 0.4248 | -0.0000 | -0.00 | 0.0042 | pass |
| D | rise | C2 | 10 | grid | clk_low | 0.6483 | 0.6483 | +0.0000 | +0.00 | 0.0065 | pass |
| D | rise | C1 | 14.144 | unseen | clk_low | 0.4284 | 0.4292 | -0.0008 | -0.19 | 0.0429 | pass |
| D | rise | C2 | 14.144 | unseen | clk_low | 0.6476 | 0.6492 | -0.0016 | -0.25 | 0.0649 | pass |
| D | rise | C1 | 20 | grid | clk_low | 0.4335 | 0.4335 | -0.0000 | -0.01 | 0.0043 | pass |
| D | rise | C2 | 20 | grid | clk_low | 0.6466 | 0.6466 | +0.0000 | +0.00 | 0.0065 | pass |
| D | rise | C1 | 28.288 | unseen | clk_low | 0.4376 | 0.4382 | -0.0005 | -0.12 | 0.0438 | pass |
| D | rise | C2 | 28.288 | unseen | clk_low | 0.6431 | 0.6430 | +0.0001 | +0.02 | 0.0643 | pass |
| D | rise | C1 | 40 | grid | clk_low | 0.4435 | 0.4435 | +0.0000 | +0.00 | 0.0044 | pass |
| D | rise | C2 | 40 | grid | clk_low | 0.6381 | 0.6381 | -0.0000 | -0.00 | 0.0064 | pass |
| D | rise | C1 | 56.568 | unseen | clk_low | 0.4496 | 0.4500 | -0.0004 | -0.08 | 0.0450 | pass |
| D | rise | C2 | 56.568 | unseen | clk_low | 0.6325 | 0.6321 | +0.0004 | +0.06 | 0.0632 | pass |
| D | rise | C1 | 80 | grid | clk_low | 0.4583 | 0.4583 | -0.0000 | -0.01 | 0.0046 | pass |
| D | rise | C2 | 80 | grid | clk_low | 0.6246 | 0.6244 | +0.0002 | +0.03 | 0.0062 | pass |
| D | rise | C1 | 113.136 | unseen | clk_low | 0.4672 | 0.4688 | -0.0017 | -0.36 | 0.0469 | pass |
| D | rise | C2 | 113.136 | unseen | clk_low | 0.6163 | 0.6148 | +0.0016 | +0.25 | 0.0615 | pass |
| D | rise | C1 | 160 | grid | clk_low | 0.4797 | 0.4797 | -0.0000 | -0.00 | 0.0048 | pass |
| D | rise | C2 | 160 | grid | clk_low | 0.6046 | 0.6046 | +0.0000 | +0.00 | 0.0060 | pass |
| D | rise | C1 | 226.272 | unseen | clk_low | 0.4847 | 0.4871 | -0.0025 | -0.50 | 0.0487 | pass |
| D | rise | C2 | 226.272 | unseen | clk_low | 0.6003 | 0.5981 | +0.0023 | +0.38 | 0.0598 | pass |
| D | rise | C1 | 320 | grid | clk_low | 0.4917 | 0.4917 | +0.0000 | +0.00 | 0.0049 | pass |
| D | rise | C2 | 320 | grid | clk_low | 0.5943 | 0.5943 | +0.0000 | +0.01 | 0.0059 | pass |
| D | fall | C1 | 5 | grid | clk_low | 0.4121 | 0.4121 | +0.0000 | +0.00 | 0.0041 | pass |
| D | fall | C2 | 5 | grid | clk_low | 0.6455 | 0.6455 | +0.0000 | +0.00 | 0.0065 | pass |
| D | fall | C1 | 7.072 | unseen | clk_low | 0.4166 | 0.4174 | -0.0009 | -0.21 | 0.0417 | pass |
| D | fall | C2 | 7.072 | unseen | clk_low | 0.6476 | 0.6547 | -0.0070 | -1.08 | 0.0655 | pass |
| D | fall | C1 | 10 | grid | clk_low | 0.4229 | 0.4229 | -0.0000 | -0.00 | 0.0042 | pass |
| D | fall | C2 | 10 | grid | clk_low | 0.6506 | 0.6506 | -0.0000 | -0.00 | 0.0065 | pass |
| D | fall | C1 | 14.144 | unseen | clk_low | 0.4275 | 0.4282 | -0.0007 | -0.17 | 0.0428 | pass |
| D | fall | C2 | 14.144 | unseen | clk_low | 0.6474 | 0.6469 | +0.0004 | +0.06 | 0.0647 | pass |
| D | fall | C1 | 20 | grid | clk_low | 0.4340 | 0.4340 | -0.0000 | -0.00 | 0.0043 | pass |
| D | fall | C2 | 20 | grid | clk_low | 0.6428 | 0.6428 | -0.0000 | -0.01 | 0.0064 | pass |
| D | fall | C1 | 28.288 | unseen | clk_low | 0.4402 | 0.4408 | -0.0005 | -0.12 | 0.0441 | pass |
| D | fall | C2 | 28.288 | unseen | clk_low | 0.6372 | 0.6368 | +0.0004 | +0.06 | 0.0637 | pass |
| D | fall | C1 | 40 | grid | clk_low | 0.4490 | 0.4490 | -0.0000 | -0.00 | 0.0045 | pass |
| D | fall | C2 | 40 | grid | clk_low | 0.6292 | 0.6292 | +0.0000 | +0.01 | 0.0063 | pass |
| D | fall | C1 | 56.568 | unseen | clk_low | 0.4577 | 0.4593 | -0.0016 | -0.35 | 0.0459 | pass |
| D | fall | C2 | 56.568 | unseen | clk_low | 0.6212 | 0.6194 | +0.0017 | +0.28 | 0.0619 | pass |
| D | fall | C1 | 80 | grid | clk_low | 0.4699 | 0.4699 | -0.0000 | -0.01 | 0.0047 | pass |
| D | fall | C2 | 80 | grid | clk_low | 0.6098 | 0.6098 | +0.0000 | +0.01 | 0.0061 | pass |
| D | fall | C1 | 113.136 | unseen | clk_low | 0.4745 | 0.4770 | -0.0025 | -0.52 | 0.0477 | pass |
| D | fall | C2 | 113.136 | unseen | clk_low | 0.6062 | 0.6039 | +0.0023 | +0.38 | 0.0604 | pass |
| D | fall | C1 | 160 | grid | clk_low | 0.4811 | 0.4811 | +0.0000 | +0.00 | 0.0048 | pass |
| D | fall | C2 | 160 | grid | clk_low | 0.6010 | 0.6010 | -0.0000 | -0.00 | 0.0060 | pass |
| D | fall | C1 | 226.272 | unseen | clk_low | 0.4833 | 0.4840 | -0.0007 | -0.15 | 0.0484 | pass |
| D | fall | C2 | 226.272 | unseen | clk_low | 0.5998 | 0.5992 | +0.0006 | +0.10 | 0.0599 | pass |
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
