# C1 and C2 against ngspice: DFFHQNx1_ASAP7_75t_R at ss_droop_hot

Made by bin/allcorner unseen (lib/receiver_gate.tcl) from allcorner_ccs_ss_droop_hot.lib; run: make unseen at commit fd03deb.
Unseen slews: within 10 % of the simulated value or 0.03 fF, whichever is larger.
Grid slews: within 1 % of the gate's own measurement of the run the table was built from.

| pin | edge | part | slew (ps) | kind | state | table (fF) | ngspice (fF) | error (fF) | error (%) | bound (fF) | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | rise | C1 | 5 | grid | stored_0 | 0.2967 | 0.2967 | +0.0000 | +0.01 | 0.0030 | pass |
| CLK | rise | C2 | 5 | grid | stored_0 | 0.5763 | 0.5763 | +0.0000 | +0.01 | 0.0058 | pass |
| CLK | rise | C1 | 7.072 | unseen | stored_0 | 0.2989 | 0.2989 | -0.0001 | -0.03 | 0.0300 | pass |
| CLK | rise | C2 | 7.072 | unseen | stored_0 | 0.5775 | 0.5747 | +0.0028 | +0.48 | 0.0575 | pass |
| CLK | rise | C1 | 10 | grid | stored_0 | 0.3019 | 0.3019 | -0.0000 | -0.02 | 0.0030 | pass |
| CLK | rise | C2 | 10 | grid | stored_0 | 0.5791 | 0.5791 | +0.0000 | +0.00 | 0.0058 | pass |
| CLK | rise | C1 | 14.144 | unseen | stored_0 | 0.3043 | 0.3048 | -0.0005 | -0.17 | 0.0305 | pass |
| CLK | rise | C2 | 14.144 | unseen | stored_0 | 0.5783 | 0.5793 | -0.0010 | -0.17 | 0.0579 | pass |
| CLK | rise | C1 | 20 | grid | stored_0 | 0.3077 | 0.3077 | -0.0000 | -0.02 | 0.0031 | pass |
| CLK | rise | C2 | 20 | grid | stored_0 | 0.5772 | 0.5772 | -0.0000 | -0.01 | 0.0058 | pass |
| CLK | rise | C1 | 28.288 | unseen | stored_0 | 0.3104 | 0.3109 | -0.0005 | -0.16 | 0.0311 | pass |
| CLK | rise | C2 | 28.288 | unseen | stored_0 | 0.5752 | 0.5751 | +0.0001 | +0.02 | 0.0575 | pass |
| CLK | rise | C1 | 40 | grid | stored_0 | 0.3142 | 0.3142 | -0.0000 | -0.00 | 0.0031 | pass |
| CLK | rise | C2 | 40 | grid | stored_0 | 0.5723 | 0.5723 | +0.0000 | +0.01 | 0.0057 | pass |
| CLK | rise | C1 | 56.568 | unseen | stored_0 | 0.3170 | 0.3176 | -0.0006 | -0.18 | 0.0318 | pass |
| CLK | rise | C2 | 56.568 | unseen | stored_0 | 0.5698 | 0.5692 | +0.0005 | +0.10 | 0.0569 | pass |
| CLK | rise | C1 | 80 | grid | stored_0 | 0.3210 | 0.3210 | -0.0000 | -0.01 | 0.0032 | pass |
| CLK | rise | C2 | 80 | grid | stored_0 | 0.5662 | 0.5662 | -0.0000 | -0.01 | 0.0057 | pass |
| CLK | rise | C1 | 113.136 | unseen | stored_0 | 0.3239 | 0.3245 | -0.0006 | -0.18 | 0.0324 | pass |
| CLK | rise | C2 | 113.136 | unseen | stored_0 | 0.5636 | 0.5630 | +0.0006 | +0.10 | 0.0563 | pass |
| CLK | rise | C1 | 160 | grid | stored_0 | 0.3279 | 0.3279 | +0.0000 | +0.00 | 0.0033 | pass |
| CLK | rise | C2 | 160 | grid | stored_0 | 0.5599 | 0.5599 | +0.0000 | +0.00 | 0.0056 | pass |
| CLK | rise | C1 | 226.272 | unseen | stored_0 | 0.3308 | 0.3314 | -0.0006 | -0.17 | 0.0331 | pass |
| CLK | rise | C2 | 226.272 | unseen | stored_0 | 0.5570 | 0.5564 | +0.0006 | +0.10 | 0.0556 | pass |
| CLK | rise | C1 | 320 | grid | stored_0 | 0.3349 | 0.3349 | +0.0000 | +0.00 | 0.0033 | pass |
| CLK | rise | C2 | 320 | grid | stored_0 | 0.5529 | 0.5529 | -0.0000 | -0.01 | 0.0055 | pass |
| CLK | fall | C1 | 5 | grid | stored_0 | 0.2982 | 0.2982 | +0.0000 | +0.02 | 0.0030 | pass |
| CLK | fall | C2 | 5 | grid | stored_0 | 0.5806 | 0.5806 | +0.0000 | +0.00 | 0.0058 | pass |
| CLK | fall | C1 | 7.072 | unseen | stored_0 | 0.3008 | 0.3009 | -0.0001 | -0.04 | 0.0301 | pass |
| CLK | fall | C2 | 7.072 | unseen | stored_0 | 0.5797 | 0.5804 | -0.0007 | -0.13 | 0.0580 | pass |
| CLK | fall | C1 | 10 | grid | stored_0 | 0.3044 | 0.3044 | +0.0000 | +0.01 | 0.0030 | pass |
| CLK | fall | C2 | 10 | grid | stored_0 | 0.5784 | 0.5784 | -0.0000 | -0.00 | 0.0058 | pass |
| CLK | fall | C1 | 14.144 | unseen | stored_0 | 0.3072 | 0.3078 | -0.0005 | -0.18 | 0.0308 | pass |
| CLK | fall | C2 | 14.144 | unseen | stored_0 | 0.5765 | 0.5764 | +0.0001 | +0.02 | 0.0576 | pass |
| CLK | fall | C1 | 20 | grid | stored_0 | 0.3112 | 0.3112 | +0.0000 | +0.02 | 0.0031 | pass |
| CLK | fall | C2 | 20 | grid | stored_0 | 0.5739 | 0.5739 | +0.0000 | +0.01 | 0.0057 | pass |
| CLK | fall | C1 | 28.288 | unseen | stored_0 | 0.3141 | 0.3146 | -0.0006 | -0.18 | 0.0315 | pass |
| CLK | fall | C2 | 28.288 | unseen | stored_0 | 0.5715 | 0.5710 | +0.0005 | +0.09 | 0.0571 | pass |
| CLK | fall | C1 | 40 | grid | stored_0 | 0.3181 | 0.3181 | +0.0000 | +0.01 | 0.0032 | pass |
| CLK | fall | C2 | 40 | grid | stored_0 | 0.5681 | 0.5681 | +0.0000 | +0.01 | 0.0057 | pass |
| CLK | fall | C1 | 56.568 | unseen | stored_0 | 0.3210 | 0.3215 | -0.0006 | -0.18 | 0.0322 | pass |
| CLK | fall | C2 | 56.568 | unseen | stored_0 | 0.5656 | 0.5651 | +0.0004 | +0.08 | 0.0565 | pass |
| CLK | fall | C1 | 80 | grid | stored_0 | 0.3250 | 0.3250 | -0.0000 | -0.00 | 0.0033 | pass |
| CLK | fall | C2 | 80 | grid | stored_0 | 0.5620 | 0.5620 | +0.0000 | +0.00 | 0.0056 | pass |
| CLK | fall | C1 | 113.136 | unseen | stored_0 | 0.3280 | 0.3286 | -0.0006 | -0.17 | 0.0329 | pass |
| CLK | fall | C2 | 113.136 | unseen | stored_0 | 0.5591 | 0.5586 | +0.0005 | +0.09 | 0.0559 | pass |
| CLK | fall | C1 | 160 | grid | stored_0 | 0.3323 | 0.3323 | -0.0000 | -0.01 | 0.0033 | pass |
| CLK | fall | C2 | 160 | grid | stored_0 | 0.5551 | 0.5551 | -0.0000 | -0.00 | 0.0056 | pass |
| CLK | fall | C1 | 226.272 | unseen | stored_0 | 0.3357 | 0.3363 | -0.0006 | -0.18 | 0.0336 | pass |
| CLK | fall | C2 | 226.272 | unseen | stored_0 | 0.5518 | 0.5513 | +0.0005 | +0.09 | 0.0551 | pass |
| CLK | fall | C1 | 320 | grid | stored_0 | 0.3404 | 0.3404 | -0.0000 | -0.01 | 0.0034 | pass |
| CLK | fall | C2 | 320 | grid | stored_0 | 0.5472 | 0.5472 | +0.0000 | +0.00 | 0.0055 | pass |
| D | rise | C1 | 5 | grid | clk_low | 0.3792 | 0.3792 | -0.0000 | -0.00 | 0.0038 | pass |
| D | rise | C2 | 5 | grid | clk_low | 0.6220 | 0.6220 | -0.0000 | -0.00 | 0.0062 | pass |
| D | rise | C1 | 7.072 | unseen | clk_low | 0.3833 | 0.3843 | -0.0009 | -0.24 | 0.0384 | pass |
| D | rise | C2 | 7.072 | unseen | clk_low | 0.6219 | 0.6195 | +0.0024 | +0.38 | 0.0620 | pass |
| D | rise | C1 | 10 | grid | clk_low | 0.3892 | 0.3892 | -0.0000 | -0.01 | 0.0039 | pass |
| D | rise | C2 | 10 | grid | clk_low | 0.6218 | 0.6218 | -0.0000 | -0.01 | 0.0062 | pass |
| D | rise | C1 | 14.144 | unseen | clk_low | 0.3928 | 0.3937 | -0.0008 | -0.21 | 0.0394 | pass |
| D | rise | C2 | 14.144 | unseen | clk_low | 0.6207 | 0.6184 | +0.0023 | +0.37 | 0.0618 | pass |
| D | rise | C1 | 20 | grid | clk_low | 0.3980 | 0.3980 | +0.0000 | +0.01 | 0.0040 | pass |
| D | rise | C2 | 20 | grid | clk_low | 0.6191 | 0.6191 | -0.0000 | -0.01 | 0.0062 | pass |
| D | rise | C1 | 28.288 | unseen | clk_low | 0.4019 | 0.4025 | -0.0005 | -0.14 | 0.0402 | pass |
| D | rise | C2 | 28.288 | unseen | clk_low | 0.6164 | 0.6166 | -0.0002 | -0.03 | 0.0617 | pass |
| D | rise | C1 | 40 | grid | clk_low | 0.4075 | 0.4075 | -0.0000 | -0.01 | 0.0041 | pass |
| D | rise | C2 | 40 | grid | clk_low | 0.6127 | 0.6127 | -0.0000 | -0.01 | 0.0061 | pass |
| D | rise | C1 | 56.568 | unseen | clk_low | 0.4132 | 0.4136 | -0.0004 | -0.10 | 0.0414 | pass |
| D | rise | C2 | 56.568 | unseen | clk_low | 0.6078 | 0.6077 | +0.0001 | +0.01 | 0.0608 | pass |
| D | rise | C1 | 80 | grid | clk_low | 0.4212 | 0.4212 | -0.0000 | -0.00 | 0.0042 | pass |
| D | rise | C2 | 80 | grid | clk_low | 0.6008 | 0.6008 | +0.0000 | +0.00 | 0.0060 | pass |
| D | rise | C1 | 113.136 | unseen | clk_low | 0.4299 | 0.4309 | -0.0010 | -0.23 | 0.0431 | pass |
| D | rise | C2 | 113.136 | unseen | clk_low | 0.5929 | 0.5919 | +0.0010 | +0.17 | 0.0592 | pass |
| D | rise | C1 | 160 | grid | clk_low | 0.4422 | 0.4422 | +0.0000 | +0.01 | 0.0044 | pass |
| D | rise | C2 | 160 | grid | clk_low | 0.5818 | 0.5818 | +0.0000 | +0.01 | 0.0058 | pass |
| D | rise | C1 | 226.272 | unseen | clk_low | 0.4487 | 0.4519 | -0.0032 | -0.72 | 0.0452 | pass |
| D | rise | C2 | 226.272 | unseen | clk_low | 0.5761 | 0.5730 | +0.0031 | +0.55 | 0.0573 | pass |
| D | rise | C1 | 320 | grid | clk_low | 0.4579 | 0.4579 | -0.0000 | -0.00 | 0.0046 | pass |
| D | rise | C2 | 320 | grid | clk_low | 0.5681 | 0.5681 | -0.0000 | -0.00 | 0.0057 | pass |
| D | fall | C1 | 5 | grid | clk_low | 0.3775 | 0.3775 | -0.0000 | -0.01 | 0.0038 | pass |
| D | fall | C2 | 5 | grid | clk_low | 0.6152 | 0.6152 | -0.0000 | -0.01 | 0.0062 | pass |
| D | fall | C1 | 7.072 | unseen | clk_low | 0.3826 | 0.3833 | -0.0008 | -0.20 | 0.0383 | pass |
| D | fall | C2 | 7.072 | unseen | clk_low | 0.6182 | 0.6138 | +0.0044 | +0.72 | 0.0614 | pass |
| D | fall | C1 | 10 | grid | clk_low | 0.3897 | 0.3897 | +0.0000 | +0.00 | 0.0039 | pass |
| D | fall | C2 | 10 | grid | clk_low | 0.6224 | 0.6224 | -0.0000 | -0.01 | 0.0062 | pass |
| D | fall | C1 | 14.144 | unseen | clk_low | 0.3956 | 0.3964 | -0.0007 | -0.19 | 0.0396 | pass |
| D | fall | C2 | 14.144 | unseen | clk_low | 0.6181 | 0.6180 | +0.0001 | +0.02 | 0.0618 | pass |
| D | fall | C1 | 20 | grid | clk_low | 0.4040 | 0.4040 | +0.0000 | +0.01 | 0.0040 | pass |
| D | fall | C2 | 20 | grid | clk_low | 0.6120 | 0.6120 | -0.0000 | -0.01 | 0.0061 | pass |
| D | fall | C1 | 28.288 | unseen | clk_low | 0.4124 | 0.4131 | -0.0007 | -0.17 | 0.0413 | pass |
| D | fall | C2 | 28.288 | unseen | clk_low | 0.6047 | 0.6046 | +0.0001 | +0.02 | 0.0605 | pass |
| D | fall | C1 | 40 | grid | clk_low | 0.4243 | 0.4243 | -0.0000 | -0.01 | 0.0042 | pass |
| D | fall | C2 | 40 | grid | clk_low | 0.5944 | 0.5944 | -0.0000 | -0.01 | 0.0059 | pass |
| D | fall | C1 | 56.568 | unseen | clk_low | 0.4338 | 0.4369 | -0.0031 | -0.71 | 0.0437 | pass |
| D | fall | C2 | 56.568 | unseen | clk_low | 0.5857 | 0.5829 | +0.0028 | +0.48 | 0.0583 | pass |
| D | fall | C1 | 80 | grid | clk_low | 0.4473 | 0.4473 | -0.0000 | -0.01 | 0.0045 | pass |
| D | fall | C2 | 80 | grid | clk_low | 0.5735 | 0.5735 | -0.0000 | -0.00 | 0.0057 | pass |
| D | fall | C1 | 113.136 | unseen | clk_low | 0.4519 | 0.4539 | -0.0019 | -0.43 | 0.0454 | pass |
| D | fall | C2 | 113.136 | unseen | clk_low | 0.5702 | 0.5685 | +0.0017 | +0.29 | 0.0569 | pass |
| D | fall | C1 | 160 | grid | clk_low | 0.4585 | 0.4585 | +0.0000 | +0.00 | 0.0046 | pass |
| D | fall | C2 | 160 | grid | clk_low | 0.5655 | 0.5655 | +0.0000 | +0.00 | 0.0057 | pass |
| D | fall | C1 | 226.272 | unseen | clk_low | 0.4615 | 0.4623 | -0.0008 | -0.17 | 0.0462 | pass |
| D | fall | C2 | 226.272 | unseen | clk_low | 0.5638 | 0.5634 | +0.0005 | +0.08 | 0.0563 | pass |
| D | fall | C1 | 320 | grid | clk_low | 0.4658 | 0.4658 | -0.0000 | -0.00 | 0.0047 | pass |
| D | fall | C2 | 320 | grid | clk_low | 0.5615 | 0.5615 | +0.0000 | +0.00 | 0.0056 | pass |

Errors at unseen slews (table minus ngspice, % of ngspice), C1 and C2 together:

| error (%) | count |
| --- | --- |
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to 0 | 27 |
| 0 to 1 | 21 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

unseen: 48 items, 0 misses, worst +0.72 %.

Errors at grid slews (table minus ngspice, % of ngspice), C1 and C2 together:

| error (%) | count |
| --- | --- |
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to 0 | 31 |
| 0 to 1 | 25 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

grid: 56 items, 0 misses, worst -0.02 %.
