# C1 and C2 at unseen slews: DFFHQNx1_ASAP7_75t_R at tt

Made by bin/allcorner unseen (lib/compare.tcl) from allcorner_ccs_tt.lib; run: make unseen at commit 3fb1d6d.
Bound: 10 % of the simulated value or 0.03 fF, whichever is larger.

| pin | edge | part | slew (ps) | state | table (fF) | ngspice (fF) | error (fF) | error (%) | bound (fF) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | rise | C1 | 7.072 | stored_1 | 0.3238 | 0.3241 | -0.0002 | -0.07 | 0.0324 | pass |
| CLK | rise | C2 | 7.072 | stored_1 | 0.6157 | 0.6154 | +0.0002 | +0.04 | 0.0615 | pass |
| CLK | fall | C1 | 7.072 | stored_1 | 0.3257 | 0.3260 | -0.0003 | -0.10 | 0.0326 | pass |
| CLK | fall | C2 | 7.072 | stored_1 | 0.6139 | 0.6136 | +0.0003 | +0.05 | 0.0614 | pass |
| CLK | rise | C1 | 14.144 | stored_1 | 0.3300 | 0.3306 | -0.0006 | -0.18 | 0.0331 | pass |
| CLK | rise | C2 | 14.144 | stored_1 | 0.6095 | 0.6090 | +0.0006 | +0.09 | 0.0609 | pass |
| CLK | fall | C1 | 14.144 | stored_1 | 0.3324 | 0.3331 | -0.0006 | -0.19 | 0.0333 | pass |
| CLK | fall | C2 | 14.144 | stored_1 | 0.6072 | 0.6065 | +0.0007 | +0.12 | 0.0606 | pass |
| CLK | rise | C1 | 28.288 | stored_1 | 0.3362 | 0.3368 | -0.0006 | -0.17 | 0.0337 | pass |
| CLK | rise | C2 | 28.288 | stored_1 | 0.6033 | 0.6028 | +0.0005 | +0.09 | 0.0603 | pass |
| CLK | fall | C1 | 28.288 | stored_1 | 0.3387 | 0.3393 | -0.0006 | -0.17 | 0.0339 | pass |
| CLK | fall | C2 | 28.288 | stored_1 | 0.6009 | 0.6002 | +0.0006 | +0.10 | 0.0600 | pass |
| CLK | rise | C1 | 56.568 | stored_1 | 0.3425 | 0.3431 | -0.0005 | -0.16 | 0.0343 | pass |
| CLK | rise | C2 | 56.568 | stored_1 | 0.5970 | 0.5965 | +0.0005 | +0.09 | 0.0596 | pass |
| CLK | fall | C1 | 56.568 | stored_1 | 0.3444 | 0.3449 | -0.0005 | -0.14 | 0.0345 | pass |
| CLK | fall | C2 | 56.568 | stored_1 | 0.5952 | 0.5947 | +0.0005 | +0.09 | 0.0595 | pass |
| CLK | rise | C1 | 113.136 | stored_0 | 0.3489 | 0.3497 | -0.0009 | -0.25 | 0.0350 | pass |
| CLK | rise | C2 | 113.136 | stored_0 | 0.5907 | 0.5898 | +0.0009 | +0.16 | 0.0590 | pass |
| CLK | fall | C1 | 113.136 | stored_1 | 0.3497 | 0.3501 | -0.0004 | -0.12 | 0.0350 | pass |
| CLK | fall | C2 | 113.136 | stored_1 | 0.5899 | 0.5895 | +0.0005 | +0.08 | 0.0589 | pass |
| CLK | rise | C1 | 226.272 | stored_0 | 0.3556 | 0.3567 | -0.0011 | -0.32 | 0.0357 | pass |
| CLK | rise | C2 | 226.272 | stored_0 | 0.5840 | 0.5828 | +0.0011 | +0.19 | 0.0583 | pass |
| CLK | fall | C1 | 226.272 | stored_1 | 0.3549 | 0.3553 | -0.0004 | -0.11 | 0.0355 | pass |
| CLK | fall | C2 | 226.272 | stored_1 | 0.5847 | 0.5842 | +0.0005 | +0.08 | 0.0584 | pass |
| D | rise | C1 | 7.072 | clk_low | 0.4189 | 0.4199 | -0.0010 | -0.23 | 0.0420 | pass |
| D | rise | C2 | 7.072 | clk_low | 0.6697 | 0.6687 | +0.0009 | +0.14 | 0.0669 | pass |
| D | fall | C1 | 7.072 | clk_low | 0.4166 | 0.4174 | -0.0009 | -0.21 | 0.0417 | pass |
| D | fall | C2 | 7.072 | clk_low | 0.6688 | 0.6679 | +0.0009 | +0.14 | 0.0668 | pass |
| D | rise | C1 | 14.144 | clk_low | 0.4284 | 0.4292 | -0.0008 | -0.19 | 0.0429 | pass |
| D | rise | C2 | 14.144 | clk_low | 0.6602 | 0.6595 | +0.0008 | +0.12 | 0.0659 | pass |
| D | fall | C1 | 14.144 | clk_low | 0.4275 | 0.4282 | -0.0007 | -0.17 | 0.0428 | pass |
| D | fall | C2 | 14.144 | clk_low | 0.6580 | 0.6573 | +0.0007 | +0.11 | 0.0657 | pass |
| D | rise | C1 | 28.288 | clk_low | 0.4376 | 0.4382 | -0.0005 | -0.12 | 0.0438 | pass |
| D | rise | C2 | 28.288 | clk_low | 0.6512 | 0.6507 | +0.0005 | +0.07 | 0.0651 | pass |
| D | fall | C1 | 28.288 | clk_low | 0.4402 | 0.4408 | -0.0005 | -0.12 | 0.0441 | pass |
| D | fall | C2 | 28.288 | clk_low | 0.6457 | 0.6453 | +0.0004 | +0.07 | 0.0645 | pass |
| D | rise | C1 | 56.568 | clk_low | 0.4496 | 0.4500 | -0.0004 | -0.08 | 0.0450 | pass |
| D | rise | C2 | 56.568 | clk_low | 0.6395 | 0.6391 | +0.0004 | +0.06 | 0.0639 | pass |
| D | fall | C1 | 56.568 | clk_low | 0.4577 | 0.4593 | -0.0016 | -0.35 | 0.0459 | pass |
| D | fall | C2 | 56.568 | clk_low | 0.6288 | 0.6272 | +0.0016 | +0.25 | 0.0627 | pass |
| D | rise | C1 | 113.136 | clk_low | 0.4672 | 0.4688 | -0.0017 | -0.36 | 0.0469 | pass |
| D | rise | C2 | 113.136 | clk_low | 0.6222 | 0.6205 | +0.0016 | +0.26 | 0.0621 | pass |
| D | fall | C1 | 113.136 | clk_low | 0.4745 | 0.4770 | -0.0025 | -0.52 | 0.0477 | pass |
| D | fall | C2 | 113.136 | clk_low | 0.6126 | 0.6102 | +0.0025 | +0.41 | 0.0610 | pass |
| D | rise | C1 | 226.272 | clk_low | 0.4847 | 0.4871 | -0.0025 | -0.50 | 0.0487 | pass |
| D | rise | C2 | 226.272 | clk_low | 0.6050 | 0.6026 | +0.0024 | +0.40 | 0.0603 | pass |
| D | fall | C1 | 226.272 | clk_low | 0.4833 | 0.4840 | -0.0007 | -0.15 | 0.0484 | pass |
| D | fall | C2 | 226.272 | clk_low | 0.6050 | 0.6043 | +0.0007 | +0.12 | 0.0604 | pass |

Error histogram (table minus ngspice, % of ngspice), C1 and C2 together:

| error (%) | count |
| --- | --- |
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to 0 | 24 |
| 0 to 1 | 24 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

48 items, 0 misses, worst -0.52 %.
