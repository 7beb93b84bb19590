/* DFFLQNx2_ASAP7_75t_L at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew -0.037 % of its run's (20 ps, 1.44 fF, rise)
   driver capacitance: rise 0.8469 fF (rms 1.43 % of the peak current), fall 1.0740 fF (rms 1.54 % of the peak current), fitted at 40 ps on pi nets of 2.88 fF, 1.651 kOhm, 46.08 fF; 2.88 fF, 6.604 kOhm, 11.52 fF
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
      allcorner_driver_capacitance_rise : 0.8469;
      allcorner_driver_capacitance_fall : 1.074;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("31.35, 35.5, 38.86, 43.5, 46, 48.29, 49, 51, 53, 57.53, 59.5, 62, 64.5, 67.5, 76, 109"); values ("0.005397, 0.012261, 0.025932, 0.045743, 0.050052, 0.052281, 0.052363, 0.051184, 0.047441, 0.024912, 0.014917, 0.007615, 0.003751, 0.001406, 0.000213, 0.000034"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("32.26, 36.5, 40.68, 46, 49.5, 52.81, 53.5, 55.5, 58.5, 65.71, 69, 72.5, 76, 81, 95, 152.5"); values ("0.009631, 0.021155, 0.044052, 0.068336, 0.07539, 0.07925, 0.079187, 0.077453, 0.069901, 0.033863, 0.019435, 0.010434, 0.005379, 0.001737, 0.000105, 0.000005"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("34.34, 47.83, 54.5, 62.5, 68.5, 72.49, 83, 98.5, 104.84, 114, 124, 136.5, 152.5, 169.5, 196, 411.5"); values ("0.0213, 0.098259, 0.125497, 0.139488, 0.143481, 0.142498, 0.121747, 0.067799, 0.048293, 0.028083, 0.014963, 0.006502, 0.002217, 0.000719, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("35.48, 52.5, 64.25, 74.5, 87.5, 106.5, 132.89, 163, 221, 247.84, 281.5, 320, 366.5, 429, 595, 1448.5"); values ("0.028672, 0.136402, 0.173457, 0.192126, 0.197323, 0.191235, 0.172999, 0.14392, 0.076843, 0.051998, 0.030182, 0.015706, 0.007013, 0.001837, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("35.71, 53.5, 67, 80.45, 98.5, 142, 210.64, 269, 382.5, 437.41, 504, 580, 672.5, 797, 1127, 2831"); values ("0.030293, 0.144378, 0.187623, 0.207404, 0.212271, 0.202436, 0.176275, 0.146638, 0.078625, 0.052446, 0.03046, 0.015894, 0.007086, 0.001855, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("35.74, 40.25, 43.25, 47.75, 50.25, 52.68, 53.25, 57.25, 59.25, 61.93, 64.25, 66.25, 68.75, 71.75, 80.25, 115.25"); values ("0.005392, 0.013224, 0.026001, 0.045221, 0.049899, 0.0522, 0.053102, 0.047833, 0.03885, 0.024311, 0.01372, 0.007996, 0.003901, 0.001467, 0.000223, 0.00003"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("36.65, 41.25, 45.07, 47.75, 50.75, 57.2, 57.75, 59.75, 62.75, 70.1, 73.25, 76.75, 80.75, 85.75, 100.25, 158.75"); values ("0.009627, 0.022912, 0.043433, 0.057593, 0.06906, 0.080101, 0.079071, 0.077697, 0.070461, 0.033926, 0.019949, 0.010649, 0.004986, 0.001621, 0.000093, 0.000005"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("38.73, 52.22, 59, 67, 72.5, 76.88, 87.5, 103.5, 109.23, 118.5, 128.5, 141, 157, 174, 200.5, 418"); values ("0.0213, 0.09827, 0.125809, 0.139576, 0.143397, 0.142565, 0.121401, 0.065742, 0.048322, 0.027874, 0.014862, 0.006453, 0.002201, 0.000713, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("39.87, 56.75, 68.64, 78.75, 92.25, 111.25, 137.28, 167.25, 225.75, 252.23, 285.75, 324.25, 370.75, 433.25, 599.25, 1454.75"); values ("0.02868, 0.135694, 0.173477, 0.192003, 0.197352, 0.191004, 0.172988, 0.144066, 0.076458, 0.052015, 0.030253, 0.015743, 0.00703, 0.001841, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("40.1, 58, 71.5, 84.84, 103, 146.5, 215.03, 273.5, 387, 441.8, 508.5, 584.5, 677, 801.5, 1131.5, 2837"); values ("0.030294, 0.144952, 0.187868, 0.207404, 0.212268, 0.202396, 0.176278, 0.146575, 0.078562, 0.052446, 0.03043, 0.015879, 0.007079, 0.001853, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("44.62, 48.75, 52.14, 56.75, 59.25, 61.57, 62.25, 64.25, 66.25, 70.81, 72.75, 75.25, 77.75, 80.75, 90.25, 127.75"); values ("0.005391, 0.012178, 0.025911, 0.045651, 0.050013, 0.052287, 0.052361, 0.051216, 0.047554, 0.024934, 0.015037, 0.007677, 0.003797, 0.001374, 0.000179, 0.000024"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("45.53, 49.75, 53.95, 56.75, 59.75, 66.09, 66.75, 68.75, 71.75, 78.99, 82.25, 85.75, 89.75, 94.75, 109.25, 171.25"); values ("0.009619, 0.021481, 0.04327, 0.058109, 0.069307, 0.080013, 0.079069, 0.077518, 0.070008, 0.033867, 0.019556, 0.010434, 0.00488, 0.001592, 0.00009, 0.000004"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("47.62, 61.11, 67.5, 75.5, 81.5, 85.77, 96, 112, 118.12, 127.5, 137.5, 150, 166, 183, 209.5, 430.5"); values ("0.021286, 0.098227, 0.124703, 0.139099, 0.143494, 0.142386, 0.122552, 0.067119, 0.048265, 0.027688, 0.014761, 0.006408, 0.002185, 0.000709, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("48.75, 65.75, 77.53, 87.75, 100.75, 119.75, 146.17, 176.25, 234.25, 261.12, 294.75, 333.25, 379.75, 442.25, 608.25, 1467.25"); values ("0.028675, 0.136237, 0.173461, 0.19209, 0.197326, 0.191252, 0.172998, 0.143954, 0.076875, 0.051997, 0.030198, 0.015713, 0.007017, 0.001838, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("48.99, 67, 80.5, 93.73, 112, 155.5, 223.91, 282.5, 395.5, 450.69, 517, 593, 686, 810.5, 1141, 2849.5"); values ("0.030291, 0.145524, 0.18808, 0.207406, 0.212282, 0.202376, 0.176286, 0.146507, 0.078766, 0.052441, 0.030538, 0.015926, 0.00707, 0.001851, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("62.14, 66.25, 69.67, 74.25, 76.75, 79.1, 79.75, 81.75, 83.75, 88.35, 90.75, 92.75, 95.25, 98.75, 108.75, 152.75"); values ("0.005352, 0.012105, 0.025877, 0.045558, 0.049987, 0.052298, 0.052328, 0.051213, 0.047698, 0.024799, 0.013279, 0.007868, 0.003764, 0.001207, 0.000154, 0.000014"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("63.04, 67.25, 71.49, 74.25, 77.25, 83.62, 84.25, 86.25, 89.25, 96.52, 99.75, 103.25, 107.25, 112.75, 127.75, 196.25"); values ("0.009527, 0.021256, 0.043268, 0.058019, 0.069272, 0.08008, 0.07904, 0.077564, 0.070131, 0.033894, 0.019674, 0.01051, 0.004871, 0.001444, 0.000074, 0.000002"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("65.12, 78.64, 85.5, 93.5, 99, 103.3, 113.5, 129.5, 135.66, 145, 155, 167.5, 184, 201, 228, 455.5"); values ("0.021115, 0.098162, 0.126105, 0.139669, 0.143479, 0.142384, 0.122613, 0.067206, 0.048237, 0.027752, 0.014796, 0.006409, 0.002107, 0.000689, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("66.28, 83.25, 95.06, 105.25, 118.75, 137.75, 163.7, 193.75, 252.25, 278.66, 312.25, 350.75, 397.75, 460.25, 626.75, 1492.25"); values ("0.028604, 0.136087, 0.173453, 0.192096, 0.197344, 0.190963, 0.17299, 0.143972, 0.076366, 0.052005, 0.030215, 0.015714, 0.006955, 0.001821, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("66.52, 84.5, 98, 111.26, 129.5, 173, 241.45, 300, 413, 468.22, 535, 611, 704, 828.5, 1159.5, 2874.5"); values ("0.030254, 0.145365, 0.188033, 0.207402, 0.212265, 0.202369, 0.176278, 0.146535, 0.078795, 0.052436, 0.030412, 0.015864, 0.007041, 0.001841, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("94.81, 99.25, 102.57, 107.25, 109.75, 112.03, 112.75, 114.75, 116.75, 121.27, 123.75, 126.25, 129.25, 132.75, 145.75, 202.75"); values ("0.004945, 0.012169, 0.025688, 0.045672, 0.05002, 0.052262, 0.052357, 0.051173, 0.047471, 0.024814, 0.012971, 0.00657, 0.002752, 0.000893, 0.000089, 0.000005"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("95.7, 100, 104.38, 109.75, 113.25, 116.54, 117.25, 119.25, 122.25, 129.44, 132.75, 136.25, 140.75, 146.25, 162.75, 246.25"); values ("0.008837, 0.020077, 0.043605, 0.068334, 0.075376, 0.079245, 0.079158, 0.077423, 0.069824, 0.033852, 0.019408, 0.010289, 0.004325, 0.001279, 0.000049, 0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("97.81, 111.53, 118, 126, 132, 136.2, 146.5, 162.5, 168.56, 178, 188.5, 201, 218, 235.5, 263, 505.5"); values ("0.020089, 0.097476, 0.125042, 0.139186, 0.143574, 0.142408, 0.122325, 0.066856, 0.048252, 0.027534, 0.014217, 0.006159, 0.00194, 0.000618, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("99.05, 116.25, 127.96, 138.25, 151.25, 170.25, 196.61, 226.75, 284.75, 311.56, 345.25, 383.75, 430.75, 494.25, 661.75, 1542.25"); values ("0.027857, 0.136316, 0.173424, 0.192126, 0.197298, 0.191185, 0.172989, 0.14389, 0.076812, 0.051996, 0.030164, 0.015691, 0.006932, 0.001777, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("99.31, 117.5, 131, 144.17, 162.5, 206, 274.35, 332.5, 446, 501.13, 568, 644, 737, 862, 1193.5, 2924.5"); values ("0.029617, 0.14561, 0.188169, 0.207377, 0.212288, 0.202359, 0.176281, 0.146755, 0.07874, 0.05243, 0.030387, 0.015852, 0.007033, 0.001829, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("155.64, 160.25, 163.84, 166.75, 168.75, 173.37, 174.25, 176.25, 178.25, 182.64, 185.25, 187.75, 190.75, 195.25, 215.25, 302.75"); values ("0.004344, 0.0113, 0.024761, 0.0386, 0.045569, 0.052631, 0.052001, 0.050837, 0.046767, 0.024632, 0.012492, 0.006349, 0.002608, 0.000626, 0.000031, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("156.53, 161.25, 165.65, 168.75, 171.25, 174.75, 177.88, 178.75, 183.75, 190.79, 194.25, 198.25, 202.75, 209.25, 230.25, 346.25"); values ("0.007822, 0.019732, 0.04234, 0.058804, 0.067435, 0.075617, 0.078688, 0.080218, 0.069463, 0.033684, 0.018853, 0.009076, 0.003802, 0.000885, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("158.7, 162.5, 172.8, 179.5, 187.5, 193.5, 197.53, 208, 224, 229.9, 239.5, 250, 263, 281, 328, 605.5"); values ("0.018399, 0.037198, 0.0989, 0.124544, 0.139183, 0.14313, 0.142338, 0.121794, 0.066321, 0.048235, 0.027233, 0.014005, 0.005926, 0.001359, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("160.07, 177.25, 189.27, 199.75, 212.75, 231.75, 257.94, 287.75, 346.25, 372.89, 406.75, 445.75, 493.25, 557.25, 726.75, 1642.25"); values ("0.026433, 0.134001, 0.173375, 0.192157, 0.19719, 0.191096, 0.172978, 0.144245, 0.076636, 0.051997, 0.030065, 0.015495, 0.006784, 0.00171, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("160.37, 178.5, 192, 205.49, 224, 267.5, 335.69, 394, 507.5, 562.46, 629.5, 706, 799.5, 925.5, 1259, 3024.5"); values ("0.028351, 0.143446, 0.187323, 0.207232, 0.212226, 0.202286, 0.176277, 0.146667, 0.078654, 0.052437, 0.030335, 0.015754, 0.006954, 0.001786, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("271.34, 276.75, 280.42, 285.25, 290.16, 291.25, 293.25, 295.25, 299.49, 302.25, 305.25, 308.75, 313.75, 321.75, 343.75, 502.75"); values ("0.003588, 0.010347, 0.024027, 0.044676, 0.051977, 0.051474, 0.05022, 0.045855, 0.024452, 0.011907, 0.005182, 0.001838, 0.000569, 0.000228, 0.000008, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("272.24, 277.75, 282.24, 287.75, 291.25, 294.66, 295.75, 297.75, 300.75, 307.62, 311.75, 315.75, 320.75, 328.25, 356.75, 546.25"); values ("0.006491, 0.018107, 0.041521, 0.066901, 0.07428, 0.078582, 0.078526, 0.076258, 0.068142, 0.033574, 0.016596, 0.007993, 0.002965, 0.000551, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("274.54, 279, 289.44, 296, 304, 310, 314.31, 324.5, 340.5, 346.69, 356.5, 367.5, 381, 400, 450.25, 805.25"); values ("0.015853, 0.035409, 0.097181, 0.123158, 0.13829, 0.142815, 0.142003, 0.122615, 0.067356, 0.048187, 0.026829, 0.013328, 0.005431, 0.001116, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("276.11, 294.25, 306, 316.25, 329.75, 348.75, 374.72, 404.25, 463.25, 489.67, 524.25, 563.75, 612.25, 677.75, 851.25, 1842.25"); values ("0.023933, 0.133443, 0.1727, 0.191646, 0.19715, 0.190885, 0.172951, 0.144541, 0.076423, 0.05198, 0.029674, 0.015156, 0.006501, 0.001575, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("276.49, 295.5, 309, 322.25, 340.5, 383.5, 452.47, 511, 624, 679.24, 746.5, 823.5, 918, 1046, 1383.5, 3224.5"); values ("0.026019, 0.143135, 0.187359, 0.206945, 0.212203, 0.202529, 0.176284, 0.146544, 0.078809, 0.052429, 0.030271, 0.015645, 0.006834, 0.001713, 0.000001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("33.17, 37.5, 40.11, 46, 50.97, 53.5, 55.5, 57, 60.33, 62, 64, 66.5, 69.5, 73, 78.5, 109.45"); values ("-0.007305, -0.015958, -0.022727, -0.040275, -0.047313, -0.048369, -0.047412, -0.044321, -0.026297, -0.016517, -0.00919, -0.004357, -0.001964, -0.000881, -0.000213, -0.000046"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("34.01, 42.19, 46, 49, 53, 55.76, 58.5, 63, 65, 68, 71, 74, 77.5, 81.5, 93.5, 152.65"); values ("-0.011897, -0.037401, -0.053119, -0.061567, -0.070276, -0.073378, -0.074881, -0.069368, -0.05963, -0.040187, -0.022365, -0.011446, -0.00503, -0.001613, -0.000129, -0.000013"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("35.73, 50.07, 54, 66.5, 75.48, 77, 82, 86.5, 90.5, 102.05, 109.5, 118, 128, 142, 180, 411.85"); values ("-0.022391, -0.090098, -0.102134, -0.140701, -0.155547, -0.154604, -0.150761, -0.138247, -0.120999, -0.062154, -0.035258, -0.017381, -0.007384, -0.001685, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("36.7, 49.5, 67.66, 84.5, 106.5, 129.2, 156, 199.5, 217.97, 245, 276, 314.5, 367.5, 420, 507.5, 1448.65"); values ("-0.028731, -0.096346, -0.170767, -0.21105, -0.221578, -0.212658, -0.180521, -0.099082, -0.06902, -0.038544, -0.019102, -0.007629, -0.002142, -0.000638, -0.000005, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("36.92, 66.5, 83.66, 101, 124.5, 158.5, 195.4, 246.5, 331, 369.62, 423, 484.5, 561, 667, 945.5, 2831.05"); values ("-0.030142, -0.177121, -0.217456, -0.233235, -0.238443, -0.232761, -0.219523, -0.18518, -0.102247, -0.069729, -0.038915, -0.019188, -0.007777, -0.001651, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("37.56, 41.75, 44.5, 50.25, 52.75, 55.36, 58.25, 61.25, 64.72, 66.75, 68.75, 70.75, 73.75, 77.25, 82.75, 115.7"); values ("-0.007306, -0.015641, -0.022736, -0.039764, -0.04399, -0.04706, -0.04873, -0.045193, -0.026219, -0.01481, -0.00835, -0.004587, -0.002015, -0.00091, -0.000207, -0.000042"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("38.4, 46.58, 53.25, 57.25, 60.15, 62.75, 65.75, 67.75, 69.75, 72.39, 75.25, 78.25, 81.75, 85.75, 97.75, 158.9"); values ("-0.0119, -0.037396, -0.062559, -0.069864, -0.073726, -0.074266, -0.072562, -0.067266, -0.057646, -0.040102, -0.023098, -0.011806, -0.005205, -0.001663, -0.00013, -0.000012"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("40.12, 54.46, 58.25, 70.75, 79.87, 81.25, 86.25, 91.25, 106.44, 113.75, 122.25, 132.25, 146.25, 160.25, 184.25, 418.1"); values ("-0.022391, -0.090095, -0.101683, -0.140331, -0.155634, -0.154728, -0.150829, -0.138161, -0.062639, -0.035564, -0.017656, -0.007349, -0.002137, -0.00068, -0.000012, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("41.09, 54, 72.05, 89, 111, 133.59, 160.5, 204, 222.35, 249, 280, 318.5, 372, 424.5, 512, 1454.9"); values ("-0.02873, -0.096838, -0.17079, -0.211216, -0.221545, -0.212676, -0.180362, -0.098869, -0.069063, -0.038884, -0.019265, -0.00769, -0.002128, -0.000638, -0.000005, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("41.31, 70.75, 88.05, 105.25, 129.25, 163.25, 199.79, 250.75, 335.75, 374.01, 427.25, 488.75, 565.25, 671.25, 949.75, 2837.3"); values ("-0.03014, -0.176547, -0.217486, -0.233169, -0.238459, -0.232643, -0.219513, -0.185298, -0.101914, -0.069741, -0.038977, -0.019218, -0.007789, -0.001653, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("46.47, 50.75, 53.4, 59.25, 61.75, 64.26, 67.25, 70.25, 73.63, 75.75, 77.75, 80.25, 83.25, 87.25, 92.75, 128.2"); values ("-0.007308, -0.015863, -0.02276, -0.040011, -0.044133, -0.047037, -0.048714, -0.044798, -0.026081, -0.01443, -0.008052, -0.003848, -0.001748, -0.000719, -0.000188, -0.000035"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("47.31, 55.48, 59.25, 62.25, 66.25, 69.06, 71.75, 74.75, 76.75, 81.3, 84.25, 87.25, 90.75, 95.25, 107.75, 171.4"); values ("-0.011908, -0.037414, -0.052871, -0.061412, -0.070097, -0.073514, -0.074482, -0.072281, -0.067885, -0.040702, -0.022436, -0.011607, -0.005022, -0.00143, -0.000114, -0.00001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("49.03, 63.36, 67.25, 79.75, 88.78, 90.25, 95.25, 99.75, 103.75, 115.35, 122.75, 131.25, 141.25, 155.25, 193.25, 430.6"); values ("-0.022392, -0.090117, -0.101924, -0.140531, -0.155535, -0.154634, -0.150858, -0.138427, -0.12124, -0.062151, -0.035393, -0.017449, -0.007416, -0.001698, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("50, 63, 80.96, 98, 120, 142.49, 169.5, 213, 231.27, 258, 289, 327.5, 381, 433.5, 521, 1467.4"); values ("-0.028721, -0.097201, -0.170824, -0.211393, -0.221573, -0.21269, -0.180167, -0.098675, -0.069039, -0.038806, -0.019228, -0.007675, -0.002124, -0.000637, -0.000006, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("50.21, 79.75, 96.95, 114.25, 138.25, 172.25, 208.7, 259.75, 344.25, 382.91, 436.25, 497.75, 574.25, 680.25, 959.25, 2849.8"); values ("-0.030133, -0.176975, -0.217451, -0.233208, -0.238435, -0.232588, -0.21951, -0.185233, -0.1023, -0.069736, -0.038933, -0.019197, -0.00778, -0.001649, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("63.97, 68.25, 70.9, 76.75, 79.25, 81.76, 84.75, 87.75, 91.13, 93.25, 95.25, 97.75, 101.25, 105.25, 111.25, 153.2"); values ("-0.007321, -0.015861, -0.022759, -0.04001, -0.044136, -0.047032, -0.048704, -0.044802, -0.026095, -0.014437, -0.008068, -0.003815, -0.001525, -0.000655, -0.000158, -0.000024"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("64.81, 72.98, 76.75, 79.75, 83.75, 86.56, 89.25, 92.25, 94.25, 98.8, 101.75, 104.75, 108.25, 112.75, 125.75, 196.4"); values ("-0.011931, -0.037414, -0.052869, -0.061411, -0.070099, -0.073514, -0.074472, -0.072277, -0.067887, -0.040715, -0.022449, -0.011611, -0.00503, -0.001411, -0.000099, -0.000007"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("66.52, 80.87, 84.75, 97.25, 106.28, 107.75, 112.75, 117.25, 121.25, 132.85, 140.25, 148.75, 159.25, 173.25, 211.75, 455.6"); values ("-0.022367, -0.09003, -0.101989, -0.140567, -0.15558, -0.154615, -0.150854, -0.138426, -0.121245, -0.062153, -0.03541, -0.0174, -0.007071, -0.001618, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("67.49, 80.5, 98.46, 115, 137, 159.99, 187, 230.5, 248.77, 276, 307, 345.5, 399, 452, 539.5, 1492.4"); values ("-0.028684, -0.097276, -0.170686, -0.210667, -0.221657, -0.21271, -0.180161, -0.098683, -0.069004, -0.03836, -0.019019, -0.007587, -0.002099, -0.000621, -0.000005, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("67.71, 97.25, 114.45, 131.75, 155.75, 189.75, 226.2, 277.25, 361.75, 400.41, 453.75, 515.25, 591.75, 698.25, 977.25, 2874.8"); values ("-0.03011, -0.176977, -0.217452, -0.233205, -0.238435, -0.232589, -0.21951, -0.185233, -0.1023, -0.069737, -0.038934, -0.019199, -0.007776, -0.001637, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("96.64, 100.75, 103.62, 109.25, 111.75, 114.47, 117.25, 120.25, 121.75, 123.83, 126.25, 128.25, 130.75, 134.75, 146.25, 203.2"); values ("-0.007199, -0.015308, -0.022726, -0.039531, -0.043889, -0.047048, -0.048783, -0.045168, -0.038224, -0.025743, -0.013221, -0.007387, -0.003543, -0.001066, -0.000103, -0.000011"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("97.48, 105.7, 112.25, 116.25, 119.26, 121.75, 124.75, 126.75, 128.75, 131.5, 134.75, 137.75, 141.25, 146.25, 160.75, 246.4"); values ("-0.011759, -0.037321, -0.062336, -0.069701, -0.073787, -0.074296, -0.072733, -0.067645, -0.058319, -0.039973, -0.021138, -0.010826, -0.004647, -0.001144, -0.000084, -0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("99.2, 113.56, 117.25, 129.75, 138.97, 140.75, 145.75, 150.25, 154.25, 165.54, 173.25, 181.75, 192.25, 206.75, 245.75, 505.6"); values ("-0.022092, -0.090193, -0.101388, -0.140066, -0.155605, -0.154554, -0.150287, -0.137298, -0.119713, -0.062105, -0.034499, -0.016977, -0.006856, -0.001489, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("100.18, 113, 131.15, 148, 170, 192.69, 219.5, 263, 281.46, 308.5, 339.5, 378, 432, 485, 573, 1542.4"); values ("-0.028441, -0.096468, -0.170754, -0.211069, -0.221577, -0.212661, -0.180505, -0.099063, -0.06902, -0.038534, -0.019102, -0.007614, -0.002077, -0.000617, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("100.4, 129.75, 147.15, 164.25, 188.25, 222.25, 258.89, 309.75, 394.75, 433.11, 486.25, 547.75, 624.25, 731.25, 1011.25, 2924.8"); values ("-0.029882, -0.176293, -0.217503, -0.233105, -0.238464, -0.232674, -0.219506, -0.185385, -0.10201, -0.069741, -0.039023, -0.019242, -0.00779, -0.001628, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("157.53, 161.75, 164.6, 170.25, 175.47, 178.25, 181.25, 184.84, 187.25, 189.75, 192.75, 197.25, 202.25, 212.75, 241.75, 303.2"); values ("-0.006931, -0.015285, -0.022563, -0.039727, -0.047336, -0.048528, -0.045601, -0.02613, -0.013077, -0.0063, -0.002639, -0.000885, -0.000344, -0.000113, -0.000015, -0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("158.38, 166.68, 173.25, 177.25, 180.25, 182.75, 185.75, 187.75, 192.49, 195.75, 198.75, 202.75, 208.25, 226.25, 262.25, 346.4"); values ("-0.01139, -0.037171, -0.062381, -0.069688, -0.0738, -0.074423, -0.072515, -0.068747, -0.040727, -0.020931, -0.010779, -0.004022, -0.000858, -0.000078, -0.000008, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("160.1, 174.54, 178.25, 190.75, 199.95, 201.75, 206.75, 211.25, 215.25, 226.51, 234.25, 242.75, 253.75, 268.75, 309.75, 605.6"); values ("-0.021637, -0.090059, -0.101509, -0.1401, -0.155593, -0.154613, -0.150318, -0.137258, -0.119632, -0.06212, -0.034413, -0.016886, -0.006491, -0.001319, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("161.11, 174, 192.12, 209, 231, 253.65, 280.5, 324, 342.42, 369.5, 401, 440, 494.5, 548, 637, 1642.4"); values ("-0.028117, -0.096577, -0.170755, -0.211195, -0.221594, -0.212672, -0.180439, -0.098987, -0.069025, -0.038479, -0.018839, -0.007422, -0.001998, -0.000587, -0.000003, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("161.34, 190.75, 208.11, 225.25, 249.25, 283.25, 319.86, 370.75, 455.75, 494.07, 547.75, 609.25, 686.25, 793.75, 1074.75, 3024.8"); values ("-0.029644, -0.176503, -0.21754, -0.233117, -0.238437, -0.23262, -0.2195, -0.185369, -0.101991, -0.069729, -0.038775, -0.01912, -0.007686, -0.001593, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("273.39, 277.75, 280.73, 286.75, 291.63, 294.25, 297.25, 301, 303.75, 306.25, 309.75, 315.25, 322.75, 340.75, 400.15, 503.2"); values ("-0.006369, -0.014609, -0.022363, -0.040471, -0.047263, -0.048486, -0.046238, -0.026127, -0.011681, -0.005683, -0.002047, -0.000568, -0.00019, -0.000039, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("274.25, 282.8, 289.25, 293.25, 296.38, 298.75, 303.75, 308.62, 312.25, 315.75, 320.25, 326.25, 334.25, 355.75, 400.35, 546.4"); values ("-0.010591, -0.036593, -0.062156, -0.069585, -0.073835, -0.074938, -0.069736, -0.040498, -0.019133, -0.008681, -0.002788, -0.000728, -0.000235, -0.000048, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("276.03, 290.64, 294.25, 306.75, 316.03, 317.75, 322.75, 327.25, 331.25, 342.6, 350.75, 359.75, 371.25, 387.25, 431.25, 805.6"); values ("-0.020603, -0.089783, -0.101449, -0.139936, -0.155705, -0.154576, -0.150418, -0.137518, -0.12004, -0.06204, -0.033163, -0.015567, -0.00569, -0.001023, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("277.1, 290.5, 308.2, 325, 347, 369.73, 396.5, 440.25, 458.5, 486.25, 517.75, 557.25, 613.25, 667.25, 758.75, 1842.4"); values ("-0.02722, -0.098476, -0.170828, -0.211043, -0.221608, -0.212667, -0.180567, -0.098698, -0.068978, -0.037884, -0.018556, -0.007193, -0.001861, -0.000543, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("277.35, 306.75, 324.19, 341.25, 365.25, 399.25, 435.93, 486.75, 571.75, 610.15, 664.25, 726.25, 803.75, 912.75, 1196.75, 3224.8"); values ("-0.028835, -0.176386, -0.217501, -0.233083, -0.238454, -0.232691, -0.219512, -0.185419, -0.102056, -0.069706, -0.038573, -0.018908, -0.007545, -0.001526, -0.000001, 0"); }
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
