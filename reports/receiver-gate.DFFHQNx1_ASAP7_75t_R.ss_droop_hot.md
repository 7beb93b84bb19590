# C1 and C2 at unseen slews: DFFHQNx1_ASAP7_75t_R at ss_droop_hot

Made by bin/allcorner unseen (lib/compare.tcl) from allcorner_ccs_ss_droop_hot.lib; run: make unseen at commit 3fb1d6d.
Bound: 10 % of the simulated value or 0.03 fF, whichever is larger.

| pin | edge | part | slew (ps) | state | table (fF) | ngspice (fF) | error (fF) | error (%) | bound (fF) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | rise | C1 | 7.072 | stored_1 | 0.2996 | 0.2997 | -0.0001 | -0.04 | 0.0300 | pass |
| CLK | rise | C2 | 7.072 | stored_1 | 0.5883 | 0.5883 | +0.0000 | +0.00 | 0.0588 | pass |
| CLK | fall | C1 | 7.072 | stored_1 | 0.3011 | 0.3012 | -0.0002 | -0.05 | 0.0301 | pass |
| CLK | fall | C2 | 7.072 | stored_1 | 0.5868 | 0.5867 | +0.0001 | +0.02 | 0.0587 | pass |
| CLK | rise | C1 | 14.144 | stored_1 | 0.3050 | 0.3055 | -0.0005 | -0.16 | 0.0306 | pass |
| CLK | rise | C2 | 14.144 | stored_1 | 0.5829 | 0.5825 | +0.0004 | +0.07 | 0.0583 | pass |
| CLK | fall | C1 | 14.144 | stored_1 | 0.3073 | 0.3079 | -0.0006 | -0.18 | 0.0308 | pass |
| CLK | fall | C2 | 14.144 | stored_1 | 0.5806 | 0.5801 | +0.0005 | +0.09 | 0.0580 | pass |
| CLK | rise | C1 | 28.288 | stored_1 | 0.3108 | 0.3113 | -0.0004 | -0.14 | 0.0311 | pass |
| CLK | rise | C2 | 28.288 | stored_1 | 0.5772 | 0.5768 | +0.0004 | +0.07 | 0.0577 | pass |
| CLK | fall | C1 | 28.288 | stored_1 | 0.3140 | 0.3146 | -0.0006 | -0.18 | 0.0315 | pass |
| CLK | fall | C2 | 28.288 | stored_1 | 0.5739 | 0.5734 | +0.0005 | +0.09 | 0.0573 | pass |
| CLK | rise | C1 | 56.568 | stored_1 | 0.3171 | 0.3176 | -0.0005 | -0.17 | 0.0318 | pass |
| CLK | rise | C2 | 56.568 | stored_1 | 0.5709 | 0.5704 | +0.0005 | +0.09 | 0.0570 | pass |
| CLK | fall | C1 | 56.568 | stored_1 | 0.3209 | 0.3214 | -0.0006 | -0.17 | 0.0321 | pass |
| CLK | fall | C2 | 56.568 | stored_1 | 0.5670 | 0.5665 | +0.0005 | +0.09 | 0.0567 | pass |
| CLK | rise | C1 | 113.136 | stored_1 | 0.3237 | 0.3243 | -0.0006 | -0.18 | 0.0324 | pass |
| CLK | rise | C2 | 113.136 | stored_1 | 0.5643 | 0.5638 | +0.0006 | +0.10 | 0.0564 | pass |
| CLK | fall | C1 | 113.136 | stored_1 | 0.3279 | 0.3284 | -0.0005 | -0.16 | 0.0328 | pass |
| CLK | fall | C2 | 113.136 | stored_1 | 0.5600 | 0.5595 | +0.0005 | +0.09 | 0.0559 | pass |
| CLK | rise | C1 | 226.272 | stored_1 | 0.3305 | 0.3310 | -0.0006 | -0.17 | 0.0331 | pass |
| CLK | rise | C2 | 226.272 | stored_1 | 0.5575 | 0.5570 | +0.0006 | +0.10 | 0.0557 | pass |
| CLK | fall | C1 | 226.272 | stored_1 | 0.3356 | 0.3361 | -0.0005 | -0.16 | 0.0336 | pass |
| CLK | fall | C2 | 226.272 | stored_1 | 0.5523 | 0.5518 | +0.0005 | +0.10 | 0.0552 | pass |
| D | rise | C1 | 7.072 | clk_low | 0.3833 | 0.3843 | -0.0009 | -0.24 | 0.0384 | pass |
| D | rise | C2 | 7.072 | clk_low | 0.6475 | 0.6426 | +0.0049 | +0.76 | 0.0643 | pass |
| D | fall | C1 | 7.072 | clk_low | 0.3827 | 0.3833 | -0.0006 | -0.16 | 0.0383 | pass |
| D | fall | C2 | 7.072 | clk_low | 0.6498 | 0.6396 | +0.0102 | +1.60 | 0.0640 | pass |
| D | rise | C1 | 14.144 | clk_low | 0.3928 | 0.3937 | -0.0008 | -0.21 | 0.0394 | pass |
| D | rise | C2 | 14.144 | clk_low | 0.6380 | 0.6333 | +0.0047 | +0.75 | 0.0633 | pass |
| D | fall | C1 | 14.144 | clk_low | 0.3957 | 0.3962 | -0.0005 | -0.13 | 0.0396 | pass |
| D | fall | C2 | 14.144 | clk_low | 0.6369 | 0.6270 | +0.0099 | +1.57 | 0.0627 | pass |
| D | rise | C1 | 28.288 | clk_low | 0.4019 | 0.4025 | -0.0005 | -0.14 | 0.0402 | pass |
| D | rise | C2 | 28.288 | clk_low | 0.6291 | 0.6248 | +0.0043 | +0.68 | 0.0625 | pass |
| D | fall | C1 | 28.288 | clk_low | 0.4126 | 0.4128 | -0.0002 | -0.05 | 0.0413 | pass |
| D | fall | C2 | 28.288 | clk_low | 0.6204 | 0.6112 | +0.0091 | +1.49 | 0.0611 | pass |
| D | rise | C1 | 56.568 | clk_low | 0.4132 | 0.4136 | -0.0004 | -0.10 | 0.0414 | pass |
| D | rise | C2 | 56.568 | clk_low | 0.6180 | 0.6142 | +0.0038 | +0.62 | 0.0614 | pass |
| D | fall | C1 | 56.568 | clk_low | 0.4346 | 0.4361 | -0.0015 | -0.35 | 0.0436 | pass |
| D | fall | C2 | 56.568 | clk_low | 0.5990 | 0.5892 | +0.0098 | +1.66 | 0.0589 | pass |
| D | rise | C1 | 113.136 | clk_low | 0.4299 | 0.4309 | -0.0010 | -0.23 | 0.0431 | pass |
| D | rise | C2 | 113.136 | clk_low | 0.6016 | 0.5974 | +0.0041 | +0.69 | 0.0597 | pass |
| D | fall | C1 | 113.136 | clk_low | 0.4532 | 0.4523 | +0.0009 | +0.19 | 0.0452 | pass |
| D | fall | C2 | 113.136 | clk_low | 0.5810 | 0.5743 | +0.0067 | +1.16 | 0.0574 | pass |
| D | rise | C1 | 226.272 | clk_low | 0.4487 | 0.4519 | -0.0032 | -0.72 | 0.0452 | pass |
| D | rise | C2 | 226.272 | clk_low | 0.5842 | 0.5770 | +0.0072 | +1.25 | 0.0577 | pass |
| D | fall | C1 | 226.272 | clk_low | 0.4640 | 0.4609 | +0.0031 | +0.67 | 0.0461 | pass |
| D | fall | C2 | 226.272 | clk_low | 0.5740 | 0.5677 | +0.0063 | +1.11 | 0.0568 | pass |

Error histogram (table minus ngspice, % of ngspice), C1 and C2 together:

| error (%) | count |
| --- | --- |
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to 0 | 22 |
| 0 to 1 | 19 |
| 1 to 2 | 7 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

48 items, 0 misses, worst +1.66 %.
