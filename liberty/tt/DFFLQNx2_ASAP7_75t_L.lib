/* DFFLQNx2_ASAP7_75t_L at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit fa90a1e
   measuring code 70e04de3ea9e9f6fdb1dfef93d814e2fb81a34b876c38f4fb9316f5a78f000ba
   CCS vectors: worst own slew +0.039 % of its run's (80 ps, 1.44 fF, fall)
   setup and hold: pushout criterion, output load 1.44 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_high, fall clk_high (the larger total charge)
   templates {delay_7x7_320_92p16 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {1.44 2.88 5.76 11.52 23.04 46.08 92.16}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFLQNx2_ASAP7_75t_L) {
  area : 0.30618;
  pg_pin (VDD) {
    pg_type : primary_power;
    voltage_name : "VDD";
  }
  pg_pin (VSS) {
    pg_type : primary_ground;
    voltage_name : "VSS";
  }
  pin (QN) {
    direction : output;
    function : "IQN";
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_capacitance : 92.16;
    timing () {
      related_pin : "CLK";
      timing_sense : non_unate;
      timing_type : falling_edge;
      cell_rise (delay_7x7_320_92p16) {
        values ( \
          "45.164, 49.682, 57.146, 69.363, 90.343, 129.767, 207.511", \
          "46.431, 50.948, 58.413, 70.629, 91.61, 131.033, 208.776", \
          "49.069, 53.586, 61.05, 73.268, 94.248, 133.672, 211.415", \
          "54.105, 58.621, 66.083, 78.3, 99.281, 138.705, 216.449", \
          "62.032, 66.54, 73.992, 86.203, 107.182, 146.608, 224.353", \
          "73.374, 77.876, 85.32, 97.529, 118.515, 157.945, 235.692", \
          "90.164, 94.661, 102.097, 114.305, 135.288, 174.718, 252.47" \
        );
      }
      rise_transition (delay_7x7_320_92p16) {
        values ( \
          "18.675, 25.035, 36.206, 57.014, 98.609, 183.592, 356.96", \
          "18.676, 25.034, 36.208, 57.013, 98.608, 183.592, 356.958", \
          "18.678, 25.037, 36.209, 57.015, 98.608, 183.593, 356.959", \
          "18.68, 25.039, 36.212, 57.018, 98.61, 183.594, 356.958", \
          "18.706, 25.06, 36.23, 57.029, 98.615, 183.594, 356.959", \
          "18.802, 25.148, 36.313, 57.102, 98.663, 183.622, 356.972", \
          "19.073, 25.389, 36.519, 57.251, 98.754, 183.669, 356.99" \
        );
      }
      cell_fall (delay_7x7_320_92p16) {
        values ( \
          "47.842, 52.636, 60.467, 72.36, 91.635, 126.072, 192.279", \
          "49.107, 53.901, 61.731, 73.625, 92.9, 127.335, 193.544", \
          "51.761, 56.555, 64.386, 76.279, 95.554, 129.99, 196.199", \
          "56.764, 61.557, 69.388, 81.281, 100.556, 134.993, 201.202", \
          "64.465, 69.255, 77.082, 88.974, 108.248, 142.687, 208.895", \
          "75.465, 80.246, 88.062, 99.949, 119.215, 153.647, 219.855", \
          "91.627, 96.378, 104.164, 116.033, 135.295, 169.729, 235.933" \
        );
      }
      fall_transition (delay_7x7_320_92p16) {
        values ( \
          "20.223, 25.809, 35.159, 51.98, 84.431, 150.31, 285.961", \
          "20.219, 25.813, 35.16, 51.982, 84.432, 150.303, 285.961", \
          "20.223, 25.812, 35.16, 51.981, 84.432, 150.309, 285.962", \
          "20.225, 25.814, 35.162, 51.983, 84.434, 150.31, 285.962", \
          "20.204, 25.799, 35.153, 51.98, 84.433, 150.31, 285.962", \
          "20.233, 25.818, 35.161, 51.978, 84.428, 150.303, 285.955", \
          "20.264, 25.821, 35.148, 51.962, 84.422, 150.303, 285.954" \
        );
      }
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("31.35, 35.5, 38.86, 43.5, 48.29, 49, 53, 57.53, 62, 67.5, 76, 109"); values ("0.005397, 0.01229, 0.025869, 0.045989, 0.052754, 0.052995, 0.048066, 0.024135, 0.00658, 0.001285, 0.000192, 0.000034"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("32.26, 36.5, 40.68, 46, 52.81, 53.5, 58.5, 65.71, 72.5, 81, 95, 152.5"); values ("0.009631, 0.02121, 0.043942, 0.06876, 0.080025, 0.080361, 0.070656, 0.032957, 0.008975, 0.00159, 0.000082, 0.000005"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("34.34, 47.83, 54.5, 68.5, 72.49, 83, 104.84, 124, 136.5, 152.5, 196, 411.5"); values ("0.0213, 0.098259, 0.12655, 0.145196, 0.142346, 0.121885, 0.046344, 0.013471, 0.006879, 0.001702, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("35.48, 52.5, 64.25, 87.5, 132.89, 221, 247.84, 281.5, 320, 429, 595, 1448.5"); values ("0.028672, 0.135058, 0.176749, 0.200184, 0.175254, 0.078093, 0.051654, 0.030685, 0.014228, 0.001368, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("35.71, 53.5, 80.45, 98.5, 210.64, 382.5, 437.41, 504, 580, 797, 1127, 2831"); values ("0.030293, 0.149145, 0.211163, 0.213413, 0.178472, 0.079709, 0.052118, 0.030966, 0.014388, 0.001376, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("35.74, 40.25, 43.25, 47.75, 52.68, 53.25, 57.25, 61.93, 66.25, 71.75, 80.25, 115.25"); values ("0.005392, 0.013259, 0.025913, 0.045512, 0.052864, 0.052922, 0.048514, 0.024213, 0.006912, 0.001327, 0.000198, 0.00003"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("36.65, 41.25, 45.07, 50.75, 57.2, 57.75, 62.75, 70.1, 76.75, 85.75, 100.25, 158.75"); values ("0.009627, 0.022545, 0.044242, 0.069783, 0.079852, 0.08042, 0.071205, 0.033085, 0.009189, 0.001412, 0.000078, 0.000005"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("38.73, 52.22, 59, 72.5, 76.88, 87.5, 109.23, 118.5, 128.5, 157, 200.5, 418"); values ("0.0213, 0.09827, 0.126713, 0.144934, 0.142413, 0.120949, 0.047219, 0.028521, 0.013451, 0.00137, 0.000031, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("39.87, 56.75, 68.64, 92.25, 137.28, 225.75, 252.23, 285.75, 324.25, 433.25, 599.25, 1454.75"); values ("0.02868, 0.134274, 0.176914, 0.200137, 0.175227, 0.077722, 0.051673, 0.030757, 0.014262, 0.001371, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("40.1, 58, 84.84, 103, 215.03, 387, 441.8, 508.5, 584.5, 801.5, 1131.5, 2837"); values ("0.030294, 0.149635, 0.211101, 0.213396, 0.17847, 0.079649, 0.052118, 0.030935, 0.014374, 0.001375, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("44.62, 48.75, 52.14, 56.75, 61.57, 62.25, 66.25, 70.81, 75.25, 80.75, 90.25, 127.75"); values ("0.005391, 0.012207, 0.025846, 0.045904, 0.052776, 0.052986, 0.048172, 0.024165, 0.006659, 0.001266, 0.00016, 0.000024"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("45.53, 49.75, 53.95, 59.75, 66.09, 66.75, 71.75, 78.99, 85.75, 94.75, 109.25, 171.25"); values ("0.009619, 0.021059, 0.044117, 0.070134, 0.079731, 0.080398, 0.070769, 0.032999, 0.008963, 0.001394, 0.000073, 0.000004"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("47.62, 61.11, 67.5, 81.5, 85.77, 96, 118.12, 127.5, 137.5, 166, 209.5, 430.5"); values ("0.021286, 0.098227, 0.125769, 0.145149, 0.142208, 0.122132, 0.047262, 0.028306, 0.013361, 0.001359, 0.00003, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("48.75, 65.75, 77.53, 100.75, 146.17, 234.25, 261.12, 294.75, 333.25, 442.25, 608.25, 1467.25"); values ("0.028675, 0.134895, 0.17674, 0.200186, 0.175256, 0.078124, 0.051654, 0.030701, 0.014235, 0.001369, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("48.99, 67, 93.73, 112, 223.91, 395.5, 450.69, 517, 593, 810.5, 1141, 2849.5"); values ("0.030291, 0.150111, 0.21103, 0.213406, 0.178473, 0.079854, 0.052111, 0.031046, 0.014413, 0.001368, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("62.14, 66.25, 69.67, 74.25, 79.1, 79.75, 83.75, 88.35, 92.75, 98.75, 108.75, 152.75"); values ("0.005352, 0.012136, 0.025809, 0.045821, 0.052806, 0.052923, 0.048229, 0.024177, 0.006666, 0.00106, 0.000145, 0.000014"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("63.04, 67.25, 71.49, 77.25, 83.62, 84.25, 89.25, 96.52, 103.25, 112.75, 127.75, 196.25"); values ("0.009527, 0.020828, 0.044121, 0.070103, 0.079798, 0.080384, 0.070877, 0.033054, 0.008957, 0.001214, 0.000062, 0.000002"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("65.12, 78.64, 85.5, 99, 103.3, 113.5, 135.66, 155, 167.5, 184, 228, 455.5"); values ("0.021115, 0.098162, 0.126982, 0.144993, 0.14223, 0.122806, 0.046321, 0.013254, 0.006786, 0.001605, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("66.28, 83.25, 95.06, 118.75, 163.7, 252.25, 278.66, 312.25, 350.75, 460.25, 626.75, 1492.25"); values ("0.028604, 0.134662, 0.176927, 0.200135, 0.175219, 0.077633, 0.051663, 0.030721, 0.014228, 0.001346, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("66.52, 84.5, 111.26, 129.5, 241.45, 413, 468.22, 535, 611, 828.5, 1159.5, 2874.5"); values ("0.030254, 0.149983, 0.211051, 0.213383, 0.178469, 0.079886, 0.052107, 0.030918, 0.014357, 0.001362, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("94.81, 99.25, 102.57, 107.25, 112.03, 112.75, 116.75, 121.27, 126.25, 132.75, 145.75, 202.75"); values ("0.004945, 0.012196, 0.025625, 0.045916, 0.052742, 0.052977, 0.048139, 0.023943, 0.005347, 0.000785, 0.000074, 0.000005"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("95.7, 100, 104.38, 109.75, 116.54, 117.25, 122.25, 129.44, 136.25, 146.25, 162.75, 246.25"); values ("0.008837, 0.02013, 0.043499, 0.06875, 0.080002, 0.080336, 0.070549, 0.033003, 0.008728, 0.001025, 0.000042, 0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("97.81, 111.53, 118, 132, 136.2, 146.5, 168.56, 178, 188.5, 218, 263, 505.5"); values ("0.020089, 0.097476, 0.12607, 0.14519, 0.142244, 0.121891, 0.047221, 0.02817, 0.012777, 0.00115, 0.000027, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("99.05, 116.25, 127.96, 151.25, 196.61, 284.75, 311.56, 383.75, 430.75, 494.25, 661.75, 1542.25"); values ("0.027857, 0.134979, 0.176724, 0.200144, 0.175243, 0.078535, 0.049656, 0.014095, 0.00723, 0.001661, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("99.31, 117.5, 144.17, 162.5, 274.35, 446, 501.13, 568, 644, 862, 1193.5, 2924.5"); values ("0.029617, 0.150171, 0.210999, 0.213396, 0.178472, 0.079824, 0.052103, 0.030895, 0.014337, 0.001349, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("155.64, 160.25, 163.84, 168.75, 173.37, 174.25, 178.25, 182.64, 187.75, 195.25, 215.25, 302.75"); values ("0.004344, 0.011091, 0.02524, 0.04621, 0.052401, 0.052778, 0.047481, 0.023773, 0.004989, 0.00052, 0.000024, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("156.53, 161.25, 165.65, 171.25, 177.88, 178.75, 183.75, 190.79, 198.25, 209.25, 230.25, 346.25"); values ("0.007822, 0.019395, 0.043038, 0.068965, 0.07969, 0.080148, 0.069976, 0.03274, 0.007375, 0.000688, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("158.7, 172.8, 179.5, 193.5, 197.53, 208, 229.9, 250, 263, 281, 328, 605.5"); values ("0.018399, 0.096023, 0.126535, 0.145053, 0.14225, 0.122038, 0.046185, 0.012399, 0.006214, 0.001234, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("160.07, 177.25, 189.27, 212.75, 257.94, 346.25, 372.89, 406.75, 445.75, 557.25, 726.75, 1642.25"); values ("0.026433, 0.132658, 0.176637, 0.200059, 0.175244, 0.077885, 0.051655, 0.030584, 0.013983, 0.001237, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("160.37, 178.5, 205.49, 224, 335.69, 507.5, 562.46, 629.5, 706, 925.5, 1259, 3024.5"); values ("0.028351, 0.148315, 0.211064, 0.213286, 0.178467, 0.079743, 0.052109, 0.030848, 0.014232, 0.001306, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("271.34, 276.75, 280.42, 285.25, 290.16, 291.25, 295.25, 299.49, 305.25, 313.75, 343.75, 502.75"); values ("0.003588, 0.010347, 0.024027, 0.044693, 0.051943, 0.052251, 0.046735, 0.023285, 0.003778, 0.000337, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("272.24, 277.75, 282.24, 287.75, 294.66, 295.75, 300.75, 307.62, 315.75, 328.25, 356.75, 546.25"); values ("0.006491, 0.018157, 0.04141, 0.067353, 0.079321, 0.079541, 0.069058, 0.032347, 0.006061, 0.000352, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("274.54, 289.44, 296, 310, 314.31, 324.5, 346.69, 356.5, 367.5, 400, 450.25, 805.25"); values ("0.015853, 0.092399, 0.125672, 0.144693, 0.141978, 0.12217, 0.047254, 0.027512, 0.011787, 0.000685, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("276.11, 294.25, 306, 329.75, 374.72, 463.25, 489.67, 524.25, 563.75, 677.75, 851.25, 1842.25"); values ("0.023933, 0.132073, 0.176184, 0.199962, 0.175207, 0.07768, 0.051643, 0.030202, 0.013622, 0.001102, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("276.49, 295.5, 322.25, 340.5, 452.47, 624, 679.24, 746.5, 823.5, 1046, 1383.5, 3224.5"); values ("0.026019, 0.147882, 0.210844, 0.213319, 0.17847, 0.079899, 0.052099, 0.030794, 0.014097, 0.00123, 0.000018, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("33.17, 40.11, 46, 50.97, 53.5, 57, 60.33, 64, 66.5, 69.5, 78.5, 109.45"); values ("-0.007305, -0.021761, -0.040822, -0.047263, -0.048815, -0.045013, -0.025535, -0.008496, -0.004574, -0.001698, -0.000166, -0.000046"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("34.01, 42.19, 49, 55.76, 58.5, 63, 68, 71, 74, 81.5, 93.5, 152.65"); values ("-0.011897, -0.037401, -0.063185, -0.074065, -0.07454, -0.070129, -0.040793, -0.022417, -0.010548, -0.001246, -0.00014, -0.000013"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("35.73, 50.07, 66.5, 75.48, 77, 86.5, 102.05, 109.5, 118, 142, 180, 411.85"); values ("-0.022391, -0.090098, -0.140707, -0.155403, -0.156721, -0.140455, -0.062348, -0.035722, -0.015529, -0.001106, -0.000017, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("36.7, 67.66, 84.5, 106.5, 129.2, 156, 217.97, 245, 276, 367.5, 507.5, 1448.65"); values ("-0.028731, -0.179671, -0.207927, -0.2211, -0.212337, -0.179663, -0.067218, -0.039582, -0.016842, -0.001034, -0.00003, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("36.92, 66.5, 83.66, 124.5, 195.4, 246.5, 369.62, 423, 484.5, 667, 945.5, 2831.05"); values ("-0.030142, -0.176005, -0.220496, -0.241362, -0.220518, -0.183717, -0.06769, -0.040065, -0.016958, -0.001021, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("37.56, 44.5, 50.25, 55.36, 58.25, 61.25, 64.72, 66.75, 68.75, 73.75, 82.75, 115.7"); values ("-0.007306, -0.021759, -0.040464, -0.047327, -0.048628, -0.045194, -0.026168, -0.014969, -0.007773, -0.00161, -0.000193, -0.000042"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("38.4, 46.58, 53.25, 60.15, 62.75, 67.75, 72.39, 75.25, 78.25, 85.75, 97.75, 158.9"); values ("-0.0119, -0.037396, -0.062813, -0.074058, -0.074832, -0.068836, -0.040505, -0.02322, -0.010881, -0.001294, -0.000144, -0.000012"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("40.12, 54.46, 70.75, 79.87, 81.25, 91.25, 106.44, 113.75, 122.25, 146.25, 184.25, 418.1"); values ("-0.022391, -0.090095, -0.140324, -0.155473, -0.157184, -0.139065, -0.062201, -0.03619, -0.015703, -0.001123, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("41.09, 72.05, 89, 111, 133.59, 160.5, 222.35, 280, 318.5, 372, 512, 1454.9"); values ("-0.02873, -0.179673, -0.208086, -0.221064, -0.212357, -0.180593, -0.065656, -0.01687, -0.008206, -0.001474, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("41.31, 70.75, 88.05, 129.25, 199.79, 250.75, 374.01, 427.25, 488.75, 671.25, 949.75, 2837.3"); values ("-0.03014, -0.175399, -0.220589, -0.241349, -0.220485, -0.183847, -0.067694, -0.040131, -0.016985, -0.001023, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("46.47, 53.4, 59.25, 64.26, 67.25, 70.25, 73.63, 75.75, 77.75, 83.25, 92.75, 128.2"); values ("-0.007308, -0.021769, -0.040713, -0.047287, -0.048616, -0.0448, -0.026028, -0.014596, -0.007428, -0.001324, -0.000178, -0.000035"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("47.31, 55.48, 62.25, 69.06, 71.75, 76.75, 81.3, 84.25, 87.25, 95.25, 107.75, 171.4"); values ("-0.011908, -0.037414, -0.063003, -0.073997, -0.074899, -0.068484, -0.040385, -0.022793, -0.010485, -0.001038, -0.000141, -0.00001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("49.03, 63.36, 79.75, 88.78, 90.25, 99.75, 115.35, 122.75, 131.25, 155.25, 193.25, 430.6"); values ("-0.022392, -0.090117, -0.140476, -0.155403, -0.156746, -0.140656, -0.062359, -0.035852, -0.015587, -0.001112, -0.000018, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("50, 80.96, 98, 120, 142.49, 169.5, 231.27, 289, 327.5, 381, 521, 1467.4"); values ("-0.028721, -0.179626, -0.208279, -0.221093, -0.212376, -0.180391, -0.065621, -0.016832, -0.008193, -0.001475, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("50.21, 79.75, 96.95, 138.25, 208.7, 259.75, 382.91, 436.25, 497.75, 680.25, 959.25, 2849.8"); values ("-0.030133, -0.175823, -0.220581, -0.241319, -0.220472, -0.183781, -0.067701, -0.040084, -0.016967, -0.001021, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("63.97, 70.9, 76.75, 81.76, 84.75, 87.75, 91.13, 95.25, 97.75, 101.25, 111.25, 153.2"); values ("-0.007321, -0.021764, -0.040698, -0.047325, -0.048651, -0.045109, -0.025351, -0.007112, -0.004062, -0.001298, -0.000118, -0.000024"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("64.81, 72.98, 79.75, 86.56, 89.25, 94.25, 98.8, 101.75, 104.75, 112.75, 125.75, 196.4"); values ("-0.011931, -0.037414, -0.063003, -0.073999, -0.074889, -0.068485, -0.040399, -0.022805, -0.010493, -0.001032, -0.000125, -0.000007"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("66.52, 80.87, 97.25, 106.28, 107.75, 117.25, 132.85, 148.75, 159.25, 173.25, 211.75, 455.6"); values ("-0.022367, -0.09003, -0.140585, -0.155508, -0.156795, -0.141742, -0.060567, -0.014975, -0.00745, -0.00135, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("67.49, 98.46, 115, 137, 159.99, 187, 248.77, 276, 307, 399, 539.5, 1492.4"); values ("-0.028684, -0.179628, -0.207571, -0.221183, -0.212393, -0.179297, -0.067185, -0.039407, -0.01674, -0.000999, -0.00003, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("67.71, 97.25, 114.45, 155.75, 226.2, 277.25, 400.41, 453.75, 515.25, 698.25, 977.25, 2874.8"); values ("-0.03011, -0.175826, -0.220579, -0.241319, -0.220472, -0.183781, -0.067701, -0.040089, -0.016954, -0.001007, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("96.64, 103.62, 109.25, 114.47, 117.25, 120.25, 123.83, 126.25, 128.25, 134.75, 146.25, 203.2"); values ("-0.007199, -0.021694, -0.040266, -0.04739, -0.048595, -0.045646, -0.026097, -0.013295, -0.006579, -0.000845, -0.00011, -0.000011"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("97.48, 105.7, 112.25, 119.26, 121.75, 126.75, 131.5, 134.75, 137.75, 146.25, 160.75, 246.4"); values ("-0.011759, -0.037321, -0.062587, -0.074133, -0.074833, -0.069297, -0.040434, -0.021286, -0.009642, -0.000772, -0.000095, -0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("99.2, 113.56, 129.75, 138.97, 140.75, 150.25, 165.54, 173.25, 181.75, 206.75, 245.75, 505.6"); values ("-0.022092, -0.090193, -0.140014, -0.155446, -0.156689, -0.139401, -0.062217, -0.035005, -0.015028, -0.000883, -0.000016, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("100.18, 131.15, 148, 170, 192.69, 219.5, 281.46, 308.5, 339.5, 432, 573, 1542.4"); values ("-0.028441, -0.179875, -0.207869, -0.221089, -0.212328, -0.179651, -0.067215, -0.039587, -0.016787, -0.000974, -0.000029, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("100.4, 129.75, 147.15, 188.25, 258.89, 309.75, 433.11, 486.25, 547.75, 731.25, 1011.25, 2924.8"); values ("-0.029882, -0.175148, -0.220577, -0.241351, -0.220488, -0.183933, -0.067695, -0.040185, -0.016977, -0.000994, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("157.53, 164.6, 170.25, 175.47, 178.25, 181.25, 184.84, 187.25, 189.75, 197.25, 212.75, 303.2"); values ("-0.006931, -0.021587, -0.040233, -0.047338, -0.048531, -0.045622, -0.026084, -0.013281, -0.005506, -0.000517, -0.000058, -0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("158.38, 166.68, 173.25, 180.25, 182.75, 187.75, 192.49, 198.75, 202.75, 208.25, 226.25, 346.4"); values ("-0.01139, -0.037171, -0.062592, -0.074174, -0.074893, -0.069777, -0.039249, -0.009191, -0.00434, -0.000815, -0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("160.1, 174.54, 190.75, 199.95, 201.75, 211.25, 226.51, 242.75, 253.75, 268.75, 309.75, 605.6"); values ("-0.021637, -0.090059, -0.14013, -0.155503, -0.156836, -0.140462, -0.060366, -0.01442, -0.006883, -0.001062, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("161.11, 192.12, 209, 231, 253.65, 280.5, 342.42, 369.5, 401, 494.5, 637, 1642.4"); values ("-0.028117, -0.179929, -0.207972, -0.221103, -0.212336, -0.179584, -0.067215, -0.039532, -0.016529, -0.000904, -0.000029, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("161.34, 190.75, 208.11, 249.25, 319.86, 370.75, 494.07, 547.75, 609.25, 793.75, 1074.75, 3024.8"); values ("-0.029644, -0.175362, -0.220614, -0.241308, -0.22047, -0.183924, -0.067698, -0.039935, -0.016849, -0.000957, -0.000032, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("273.39, 280.73, 286.75, 291.63, 294.25, 297.25, 301, 303.75, 306.25, 315.25, 340.75, 503.2"); values ("-0.006369, -0.021104, -0.041164, -0.047266, -0.048489, -0.046262, -0.026076, -0.01192, -0.00474, -0.000261, -0.000018, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("274.25, 282.8, 289.25, 296.38, 298.75, 303.75, 308.62, 312.25, 315.75, 326.25, 355.75, 546.4"); values ("-0.010591, -0.036593, -0.062383, -0.074279, -0.07483, -0.069758, -0.0404, -0.019486, -0.007353, -0.000252, -0.000018, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("276.03, 290.64, 306.75, 316.03, 317.75, 327.25, 342.6, 350.75, 359.75, 387.25, 431.25, 805.6"); values ("-0.020603, -0.089783, -0.140276, -0.155517, -0.156711, -0.139681, -0.062172, -0.033709, -0.013502, -0.000418, -0.00001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("277.1, 308.2, 325, 347, 369.73, 396.5, 458.5, 486.25, 517.75, 613.25, 758.75, 1842.4"); values ("-0.02722, -0.180204, -0.207761, -0.221111, -0.212315, -0.179733, -0.067198, -0.038943, -0.016185, -0.000778, -0.000027, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("277.35, 306.75, 324.19, 365.25, 435.93, 486.75, 610.15, 664.25, 726.25, 912.75, 1196.75, 3224.8"); values ("-0.028835, -0.175243, -0.22057, -0.241348, -0.220498, -0.183971, -0.067686, -0.039735, -0.016621, -0.000889, -0.000032, 0"); }
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.4878;
    rise_capacitance : 0.4878;
    fall_capacitance : 0.4878;
    rise_capacitance_range (0.4848, 0.4878);
    fall_capacitance_range (0.4845, 0.4878);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3353, 0.3432, 0.3523, 0.3629, 0.3748, 0.3882, 0.4035");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.34, 0.3475, 0.355, 0.3623, 0.3692, 0.3757, 0.3816");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6346, 0.6287, 0.6214, 0.6116, 0.6005, 0.5873, 0.5721");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.63, 0.6244, 0.6186, 0.6125, 0.606, 0.5998, 0.594");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5738;
    rise_capacitance : 0.5738;
    fall_capacitance : 0.5733;
    rise_capacitance_range (0.5182, 0.5738);
    fall_capacitance_range (0.4559, 0.5733);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.431, 0.4478, 0.4695, 0.4985, 0.5188, 0.5311, 0.5412");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.4331, 0.4514, 0.4756, 0.4977, 0.5079, 0.5136, 0.5177");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6994, 0.6903, 0.6717, 0.6443, 0.6254, 0.6147, 0.6064");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6973, 0.6838, 0.6624, 0.6421, 0.6339, 0.6306, 0.6289");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_falling;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "8.8, 10, 12.6, 17.5, 24.1, 33.9, 48", \
          "8.1, 9.4, 11.9, 16.7, 23.6, 33.1, 47.4", \
          "7.5, 8.7, 11.4, 16.2, 23, 32.8, 47.1", \
          "7.2, 8.5, 11, 16, 22.8, 32.6, 47.1", \
          "6.6, 7.9, 10.8, 16.2, 23.5, 33.6, 48.1", \
          "5.5, 6.8, 9.9, 15.9, 24.4, 35.3, 50.6", \
          "5.9, 7.2, 10.1, 16.7, 25.8, 37.7, 54" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "-2.7, -1.9, -0.4, 1.7, 5, 10.2, 18.7", \
          "-3.6, -2.6, -1.1, 1, 4.3, 9.5, 18", \
          "-4.7, -3.8, -2.2, -0.2, 3, 8.3, 17.1", \
          "-6.4, -5.5, -3.7, -1.7, 1.5, 6.4, 15", \
          "-9.5, -8.4, -6.7, -4.2, -1.1, 3.9, 12.1", \
          "-15.2, -14.1, -12.2, -9.7, -6.6, -1.6, 6.4", \
          "-24.8, -23.7, -21.8, -19.3, -16.4, -11.8, -4.4" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_falling;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "-1.3, -2.8, -5.7, -11.2, -19, -29.6, -44.6", \
          "-0.6, -1.9, -5, -10.2, -18.1, -28.8, -44", \
          "0.9, -0.6, -3.6, -8.9, -17, -27.9, -43.3", \
          "3, 1.7, -1.2, -6.8, -15.1, -26.6, -42.4", \
          "6.1, 4.8, 2, -3.7, -12.4, -24.3, -41.3", \
          "10, 8.7, 5.8, 0.6, -8.3, -21, -39", \
          "14.2, 12.7, 10.1, 4.8, -4.3, -17.6, -37.2" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "7.1, 6.2, 4.5, 2.1, -1.4, -7.2, -15.9", \
          "7.8, 7, 5.2, 2.9, -0.9, -6.4, -15.4", \
          "9.4, 8.5, 6.6, 4, 0.5, -5.3, -14.3", \
          "12.1, 10.8, 8.9, 6.1, 2.2, -3.4, -12.2", \
          "16.3, 15, 12.7, 9.6, 5.2, -0.5, -9.1", \
          "23.3, 22, 19.5, 15.9, 11.4, 5.3, -3.5", \
          "35, 33.7, 31, 27, 22.1, 15.9, 7.3" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "!CLK";
    next_state : "!D";
  }
}
