/* DFFHQNx3_ASAP7_75t_SL at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit fa90a1e
   measuring code 70e04de3ea9e9f6fdb1dfef93d814e2fb81a34b876c38f4fb9316f5a78f000ba
   CCS vectors: worst own slew +0.038 % of its run's (80 ps, 2.88 fF, fall)
   setup and hold: pushout criterion, output load 1.44 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_low, fall clk_low (the larger total charge)
   templates {delay_7x7_320_92p16 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {1.44 2.88 5.76 11.52 23.04 46.08 92.16}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFHQNx3_ASAP7_75t_SL) {
  area : 0.32076;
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
      timing_type : rising_edge;
      cell_rise (delay_7x7_320_92p16) {
        values ( \
          "42.61, 45.254, 49.764, 57.632, 71.094, 95.214, 141.142", \
          "43.561, 46.205, 50.715, 58.583, 72.046, 96.165, 142.095", \
          "45.319, 47.962, 52.473, 60.342, 73.804, 97.923, 143.852", \
          "47.801, 50.445, 54.956, 62.824, 76.286, 100.406, 146.335", \
          "51.035, 53.677, 58.183, 66.049, 79.509, 103.631, 149.561", \
          "54.886, 57.528, 62.035, 69.898, 83.354, 107.469, 153.395", \
          "58.615, 61.257, 65.757, 73.61, 87.046, 111.14, 157.054" \
        );
      }
      rise_transition (delay_7x7_320_92p16) {
        values ( \
          "20.916, 24.056, 30.221, 42.557, 67.167, 116.964, 218.77", \
          "20.916, 24.052, 30.22, 42.557, 67.167, 116.963, 218.766", \
          "20.916, 24.052, 30.22, 42.558, 67.168, 116.964, 218.77", \
          "20.919, 24.053, 30.222, 42.56, 67.169, 116.965, 218.77", \
          "20.933, 24.069, 30.232, 42.565, 67.172, 116.969, 218.772", \
          "20.957, 24.094, 30.255, 42.587, 67.188, 116.976, 218.773", \
          "21.144, 24.256, 30.394, 42.685, 67.245, 116.999, 218.774" \
        );
      }
      cell_fall (delay_7x7_320_92p16) {
        values ( \
          "42.285, 45.107, 50.025, 58.227, 71.394, 93.766, 134.421", \
          "43.23, 46.053, 50.97, 59.172, 72.34, 94.716, 135.367", \
          "45.006, 47.828, 52.745, 60.947, 74.114, 96.487, 137.142", \
          "47.517, 50.339, 55.255, 63.456, 76.623, 98.996, 139.652", \
          "50.685, 53.51, 58.428, 66.628, 79.795, 102.168, 142.824", \
          "54.448, 57.269, 62.181, 70.379, 83.55, 105.93, 146.593", \
          "58.127, 60.949, 65.867, 74.083, 87.282, 109.694, 150.378" \
        );
      }
      fall_transition (delay_7x7_320_92p16) {
        values ( \
          "23.169, 26.051, 31.435, 41.656, 61.737, 101.598, 182.798", \
          "23.175, 26.044, 31.435, 41.658, 61.737, 101.601, 182.798", \
          "23.164, 26.036, 31.428, 41.653, 61.733, 101.597, 182.796", \
          "23.108, 25.987, 31.388, 41.623, 61.712, 101.584, 182.79", \
          "23.044, 25.942, 31.349, 41.597, 61.7, 101.574, 182.785", \
          "22.962, 25.865, 31.303, 41.578, 61.695, 101.585, 182.797", \
          "23.1, 26.035, 31.493, 41.784, 61.902, 101.768, 182.928" \
        );
      }
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("25.36, 32, 35.14, 42, 45.73, 46, 50, 56.06, 61, 69.5, 79.5, 109"); values ("0.003745, 0.012421, 0.017611, 0.046161, 0.052745, 0.053113, 0.046309, 0.016418, 0.006388, 0.001302, 0.000197, 0.000041"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("25.9, 33, 36.23, 43.5, 48.38, 49, 52.5, 60.28, 67, 76, 90, 152.5"); values ("0.006937, 0.023681, 0.033874, 0.07657, 0.089386, 0.08914, 0.083113, 0.032469, 0.009111, 0.001344, 0.000129, 0.000009"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("27.54, 41.11, 50, 59.5, 60.76, 69, 83.66, 98, 107.5, 121, 158, 411.5"); values ("0.018729, 0.100109, 0.177147, 0.191534, 0.192527, 0.169137, 0.067636, 0.016542, 0.007956, 0.001265, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("28.97, 52.81, 65, 78, 98.34, 169.77, 193, 220, 254, 302.5, 427.5, 1448.5"); values ("0.031315, 0.239258, 0.283568, 0.300632, 0.281324, 0.079936, 0.046009, 0.021501, 0.008318, 0.001579, 0.000007, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("29.35, 49, 64.06, 90, 144.27, 244, 282.83, 328, 381.5, 544.5, 792, 2831"); values ("0.035012, 0.218762, 0.306866, 0.343576, 0.296503, 0.135574, 0.083805, 0.047186, 0.019098, 0.000686, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("29.44, 36.25, 39.22, 45.75, 49.81, 50.25, 53.75, 60.14, 65.25, 73.75, 83.75, 115.25"); values ("0.00375, 0.012676, 0.017542, 0.045019, 0.052979, 0.052615, 0.047564, 0.016491, 0.006153, 0.001267, 0.000183, 0.000037"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("29.98, 36.75, 40.31, 47.75, 52.45, 53.25, 56.75, 64.36, 70.75, 80.25, 94.75, 158.75"); values ("0.006951, 0.022773, 0.033974, 0.077495, 0.089202, 0.089124, 0.082001, 0.032481, 0.009747, 0.001205, 0.000139, 0.000008"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("31.62, 45.18, 54, 64, 64.83, 73, 87.74, 94.5, 102.5, 125, 162, 418"); values ("0.018755, 0.10016, 0.176776, 0.19216, 0.192496, 0.168242, 0.069476, 0.039739, 0.016211, 0.000899, 0.000027, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("33.04, 56.88, 68.75, 82.25, 102.41, 173.85, 197.25, 224.25, 258.25, 306.75, 431.75, 1454.75"); values ("0.031334, 0.239311, 0.282712, 0.300686, 0.281285, 0.079925, 0.045788, 0.021403, 0.008278, 0.001572, 0.000008, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("33.43, 53, 68.14, 94, 148.34, 248, 286.91, 332, 385.5, 549, 796.5, 2837"); values ("0.035021, 0.218113, 0.306866, 0.343647, 0.296533, 0.13565, 0.083786, 0.047245, 0.019098, 0.00067, 0.000018, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("37.45, 43.75, 47.23, 54.25, 57.82, 58.25, 61.75, 68.14, 73.25, 82.25, 92.75, 127.75"); values ("0.003761, 0.011913, 0.017651, 0.046725, 0.052569, 0.052672, 0.047627, 0.016552, 0.00611, 0.001102, 0.000158, 0.000029"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("37.99, 44.75, 48.31, 55.75, 60.46, 61.25, 64.75, 72.37, 78.75, 88.25, 103.25, 171.25"); values ("0.006971, 0.022816, 0.033915, 0.0774, 0.089184, 0.089136, 0.082055, 0.032481, 0.009767, 0.0012, 0.000129, 0.000006"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("39.62, 53.19, 62, 72, 72.84, 81, 95.75, 102.5, 110.5, 133, 170, 430.5"); values ("0.018743, 0.100146, 0.17674, 0.192136, 0.19248, 0.168304, 0.069472, 0.039769, 0.01623, 0.0009, 0.000027, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("41.05, 64.89, 76.75, 90.25, 110.42, 181.86, 205.25, 232.25, 266.25, 314.75, 439.75, 1467.25"); values ("0.031296, 0.239277, 0.282698, 0.30069, 0.281286, 0.079924, 0.045798, 0.021407, 0.00828, 0.001573, 0.000008, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("41.43, 61, 76.15, 102, 156.35, 256, 294.92, 340, 393.5, 557, 805, 2849.5"); values ("0.035, 0.218019, 0.306868, 0.343652, 0.296526, 0.135669, 0.08379, 0.047252, 0.019101, 0.00067, 0.000018, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("52.45, 58.75, 62.21, 68.75, 72.8, 73.25, 76.75, 83.13, 88.25, 97.75, 109.25, 152.75"); values ("0.003792, 0.011988, 0.017548, 0.045055, 0.052964, 0.052608, 0.047514, 0.016509, 0.00606, 0.000944, 0.000132, 0.000017"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("52.99, 59.75, 63.3, 70.75, 75.45, 76.25, 79.75, 87.35, 94.25, 103.75, 119.75, 196.25"); values ("0.007014, 0.022825, 0.033933, 0.077444, 0.089161, 0.08922, 0.082163, 0.032345, 0.008686, 0.001112, 0.000093, 0.000004"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("54.6, 68.17, 77, 87, 87.82, 96, 110.73, 117.5, 125.5, 148.5, 186, 455.5"); values ("0.0187, 0.100152, 0.176844, 0.192147, 0.192497, 0.168195, 0.069465, 0.039734, 0.016098, 0.000791, 0.000026, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("56.02, 79.87, 91.75, 105.25, 125.41, 196.84, 220.25, 247.25, 281.25, 329.75, 455.25, 1492.25"); values ("0.031193, 0.239273, 0.282657, 0.300583, 0.281289, 0.079971, 0.045765, 0.021399, 0.008276, 0.001568, 0.000007, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("56.41, 76, 91.13, 117, 171.34, 271, 309.9, 355, 408.5, 572, 820, 2874.5"); values ("0.034957, 0.218182, 0.306841, 0.343587, 0.296512, 0.135676, 0.083802, 0.047238, 0.019097, 0.000669, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("80.62, 87.25, 90.42, 97.25, 101.04, 101.75, 105.25, 111.36, 116.75, 127.25, 140.75, 202.75"); values ("0.003736, 0.012378, 0.01753, 0.045895, 0.052578, 0.052663, 0.046524, 0.01641, 0.005675, 0.000652, 0.000089, 0.000005"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("81.16, 88.25, 91.51, 98.75, 103.68, 104.25, 108.25, 115.58, 122.75, 132.75, 151.25, 246.25"); values ("0.006917, 0.023592, 0.033773, 0.076203, 0.089431, 0.089857, 0.080818, 0.032129, 0.00812, 0.000908, 0.000062, 0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("82.76, 96.39, 105.5, 115, 116.05, 124.5, 138.95, 146, 154, 177.5, 216, 505.5"); values ("0.018344, 0.09996, 0.178292, 0.191478, 0.192823, 0.166775, 0.069391, 0.038741, 0.015591, 0.000669, 0.000022, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("84.18, 108.09, 120.25, 133.25, 153.63, 225.06, 248.25, 275.75, 309.75, 358.75, 484.75, 1542.25"); values ("0.030732, 0.239043, 0.283405, 0.300609, 0.281316, 0.079943, 0.046023, 0.021206, 0.00821, 0.001527, 0.000007, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("84.58, 104.5, 119.35, 145, 199.56, 299.5, 338.12, 383.5, 437, 601, 850, 2924.5"); values ("0.034595, 0.220324, 0.306622, 0.343667, 0.296539, 0.135225, 0.083808, 0.047052, 0.019009, 0.000648, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("134.33, 140.75, 144.27, 151.25, 154.89, 155.25, 159.25, 165.22, 171.25, 183.25, 200.35, 302.75"); values ("0.003561, 0.01176, 0.017561, 0.046396, 0.052499, 0.05306, 0.046041, 0.01627, 0.004888, 0.000344, 0.000041, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("134.87, 145.35, 152.75, 157.53, 158.25, 161.75, 169.45, 176.75, 181.75, 188.25, 213.75, 346.25"); values ("0.0066, 0.031861, 0.078072, 0.089144, 0.089053, 0.082664, 0.032074, 0.008185, 0.003721, 0.000733, 0.000011, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("136.43, 150.22, 159.5, 169, 169.9, 178, 192.81, 200, 208, 232.5, 273, 605.5"); values ("0.017437, 0.099544, 0.17912, 0.191387, 0.192372, 0.168675, 0.069456, 0.038216, 0.015187, 0.000476, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("137.87, 161.92, 173.75, 187.25, 207.47, 278.9, 302.25, 329.75, 364.25, 413.75, 541.25, 1642.25"); values ("0.029638, 0.238598, 0.282542, 0.300634, 0.281307, 0.079953, 0.045815, 0.0211, 0.008036, 0.001468, 0.000007, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("138.3, 158, 173.19, 199, 253.39, 353, 391.96, 437.5, 491, 656, 906.5, 3024.5"); values ("0.033662, 0.217259, 0.306748, 0.343687, 0.296539, 0.135729, 0.083764, 0.046958, 0.01893, 0.000613, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("237.49, 247.89, 254.75, 258.62, 259.25, 262.75, 269.03, 275.75, 281.75, 289.25, 321.75, 502.75"); values ("0.003098, 0.016284, 0.045913, 0.052208, 0.052127, 0.046815, 0.015983, 0.00452, 0.001849, 0.000275, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("238.03, 248.97, 256.25, 261.26, 262.25, 265.75, 273.23, 281.25, 286.75, 294.25, 330.75, 546.25"); values ("0.005773, 0.031073, 0.076654, 0.088724, 0.088596, 0.081104, 0.031637, 0.006801, 0.002934, 0.000421, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("239.59, 253.85, 263, 272.5, 273.61, 282, 296.53, 312, 322.5, 338, 382, 805.25"); values ("0.015449, 0.097633, 0.177856, 0.191077, 0.192363, 0.168501, 0.067119, 0.014133, 0.006433, 0.000648, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("241.08, 265.57, 277.75, 290.75, 311.14, 382.57, 406.25, 434.25, 469.25, 520.25, 650.25, 1842.25"); values ("0.027125, 0.23631, 0.283819, 0.300764, 0.281387, 0.079873, 0.045376, 0.020588, 0.007707, 0.001333, 0.000008, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("241.57, 262, 276.84, 303, 357.05, 456.5, 495.62, 541.5, 595.5, 762.5, 1015.5, 3224.5"); values ("0.031327, 0.218631, 0.306606, 0.343637, 0.296497, 0.136012, 0.083737, 0.046724, 0.01864, 0.000538, 0.000017, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("24.82, 32.84, 36.5, 42.5, 45.41, 48, 51, 56.01, 60, 68, 81.5, 109.45"); values ("-0.0068, -0.018322, -0.024454, -0.041387, -0.046172, -0.04844, -0.042527, -0.015049, -0.006268, -0.002391, -0.000274, -0.000048"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("25.47, 34.16, 37.5, 44.5, 48.23, 50.5, 54.5, 60.21, 66, 76, 92.5, 152.65"); values ("-0.012177, -0.034214, -0.042602, -0.070743, -0.080146, -0.082602, -0.075164, -0.032069, -0.009548, -0.002125, -0.000111, -0.000016"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("27.08, 39.85, 50, 61.35, 64.5, 71, 81.51, 87.5, 94, 113.5, 148, 411.85"); values ("-0.02724, -0.09903, -0.151123, -0.193559, -0.197285, -0.178809, -0.085265, -0.045771, -0.018458, -0.000733, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("28.04, 52.94, 70, 89, 96.89, 114.5, 154.54, 173.5, 195.5, 265.5, 371.5, 1448.65"); values ("-0.037204, -0.221931, -0.295762, -0.327488, -0.322857, -0.277332, -0.103174, -0.057958, -0.021975, -0.000306, -0.000036, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("28.26, 64.84, 83.5, 108, 137.55, 165.5, 247.64, 284.5, 328, 466, 675, 2831.05"); values ("-0.039447, -0.313235, -0.349763, -0.374163, -0.35348, -0.301178, -0.104372, -0.059656, -0.022275, -0.000304, -0.000045, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("28.89, 36.91, 40.25, 46.75, 49.48, 51.75, 54.75, 60.09, 64.25, 72.75, 86.25, 115.7"); values ("-0.006797, -0.018328, -0.023721, -0.0418, -0.046137, -0.048313, -0.043967, -0.015051, -0.006038, -0.002212, -0.000246, -0.000043"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("29.54, 38.23, 48.75, 52.3, 54.25, 58.75, 64.28, 67.25, 70.25, 80.25, 96.75, 158.9"); values ("-0.012169, -0.034225, -0.068809, -0.080171, -0.082863, -0.073859, -0.032765, -0.018553, -0.009926, -0.001978, -0.000151, -0.000015"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("31.15, 43.92, 53.75, 65.42, 68.25, 75.25, 85.58, 91.75, 98.25, 117.75, 152.75, 418.1"); values ("-0.02724, -0.099041, -0.149673, -0.193631, -0.197811, -0.177758, -0.085015, -0.044845, -0.018079, -0.00072, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("32.12, 57.01, 74.5, 93.5, 100.97, 118.5, 158.61, 199.5, 228, 269.5, 375.5, 1454.9"); values ("-0.037214, -0.221941, -0.297202, -0.327398, -0.322882, -0.279781, -0.100178, -0.021794, -0.00976, -0.001054, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("32.33, 68.91, 87.75, 111.75, 141.62, 169.25, 251.71, 288.75, 332.25, 469.75, 678.75, 2837.3"); values ("-0.039453, -0.313245, -0.349981, -0.374159, -0.353498, -0.301895, -0.104377, -0.059448, -0.022232, -0.000325, -0.000045, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("36.93, 44.95, 48.25, 54.75, 57.51, 59.75, 62.75, 68.11, 72.25, 81.25, 95.25, 128.2"); values ("-0.006786, -0.018348, -0.023665, -0.04174, -0.046168, -0.048337, -0.044108, -0.015103, -0.006034, -0.002061, -0.000203, -0.000035"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("37.58, 46.27, 56.75, 60.33, 62.75, 66.75, 72.3, 75.25, 78.25, 88.75, 105.75, 171.4"); values ("-0.012136, -0.034252, -0.068731, -0.080301, -0.08261, -0.073867, -0.032917, -0.018635, -0.009871, -0.001796, -0.000134, -0.000012"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("39.18, 51.95, 61.75, 73.45, 76.75, 83.25, 93.61, 99.75, 106.25, 125.75, 160.75, 430.6"); values ("-0.027186, -0.099135, -0.149473, -0.193675, -0.197328, -0.177738, -0.085097, -0.044949, -0.018134, -0.000723, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("40.16, 65.04, 82.5, 101.5, 108.99, 126.5, 166.63, 207.5, 236, 277.5, 383.5, 1467.4"); values ("-0.037223, -0.222035, -0.297196, -0.327445, -0.322868, -0.279856, -0.100186, -0.021821, -0.009765, -0.001053, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("40.37, 76.94, 95.75, 119.75, 149.64, 177.25, 259.74, 296.75, 340.25, 478.25, 687.25, 2849.8"); values ("-0.039479, -0.313318, -0.349981, -0.374223, -0.353514, -0.301918, -0.104351, -0.059489, -0.022215, -0.000303, -0.000046, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("51.97, 60, 63.25, 69.75, 72.52, 74.75, 77.75, 83.11, 87.75, 98.25, 113.25, 153.2"); values ("-0.006589, -0.018519, -0.023669, -0.041785, -0.046244, -0.048398, -0.044238, -0.014986, -0.005484, -0.001581, -0.000122, -0.000023"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("52.61, 61.32, 71.75, 75.34, 77.75, 81.75, 87.31, 93.25, 97.75, 104.25, 121.75, 196.4"); values ("-0.011801, -0.034505, -0.068761, -0.080469, -0.082722, -0.074432, -0.031843, -0.009486, -0.005692, -0.001856, -0.000073, -0.000008"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("54.21, 66.99, 76.75, 88.46, 91.75, 98.25, 108.61, 114.75, 121.25, 141.25, 177.25, 455.6"); values ("-0.026732, -0.099513, -0.149554, -0.193768, -0.197418, -0.177855, -0.085168, -0.04501, -0.017995, -0.000599, -0.000031, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("55.21, 80.06, 97.5, 116.5, 124, 141.5, 181.64, 200.5, 223, 293, 399.5, 1492.4"); values ("-0.037008, -0.222614, -0.297034, -0.327438, -0.32285, -0.277769, -0.103247, -0.058087, -0.021663, -0.000303, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("55.43, 91.96, 110.75, 134.75, 164.65, 192.25, 274.75, 311.75, 355.25, 493.25, 702.75, 2874.8"); values ("-0.039338, -0.313869, -0.34987, -0.374238, -0.353499, -0.301944, -0.104351, -0.0595, -0.022219, -0.000303, -0.000045, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("80.16, 88.23, 91.75, 97.75, 100.69, 103.25, 106.25, 111.27, 116.25, 128.75, 145.25, 203.2"); values ("-0.006349, -0.018627, -0.024519, -0.041515, -0.046351, -0.048497, -0.042832, -0.014857, -0.00512, -0.001105, -0.000068, -0.000009"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("80.78, 89.53, 100.15, 103.51, 105.75, 109.75, 115.48, 121.75, 126.75, 134.25, 153.25, 246.4"); values ("-0.011341, -0.034755, -0.06965, -0.080354, -0.082697, -0.075515, -0.031765, -0.008772, -0.005042, -0.001388, -0.000042, -0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("82.37, 95.18, 105.25, 116.63, 119.75, 126.25, 136.78, 149.25, 157.75, 169.75, 206.75, 505.6"); values ("-0.025932, -0.09995, -0.150977, -0.193871, -0.197653, -0.180746, -0.082317, -0.017615, -0.008102, -0.001013, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("83.4, 108.24, 125.5, 144.5, 152.17, 169.5, 209.81, 229, 251, 321.5, 428.5, 1542.4"); values ("-0.036547, -0.223212, -0.296276, -0.327484, -0.322712, -0.278466, -0.103235, -0.057484, -0.021755, -0.000259, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("83.64, 120.13, 138.75, 163.25, 192.82, 220.75, 302.92, 339.75, 383.25, 521.75, 731.25, 2924.8"); values ("-0.039012, -0.314547, -0.34946, -0.374199, -0.353436, -0.301217, -0.104347, -0.0597, -0.022257, -0.000282, -0.000045, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("133.75, 142.06, 145.25, 151.25, 154.45, 156.75, 159.75, 165.02, 170.75, 186.25, 204.75, 303.2"); values ("-0.005652, -0.018601, -0.023982, -0.041041, -0.046592, -0.048577, -0.044092, -0.014636, -0.00441, -0.000589, -0.000031, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("134.36, 143.35, 153.25, 157.27, 159.25, 163.25, 169.22, 172.25, 176.25, 190.25, 212.25, 346.4"); values ("-0.010139, -0.034705, -0.06784, -0.080816, -0.082662, -0.076286, -0.033148, -0.018164, -0.007833, -0.000722, -0.000049, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("135.95, 148.96, 158.75, 170.38, 173.25, 180.25, 190.54, 203.25, 211.75, 224.25, 264.25, 605.6"); values ("-0.023868, -0.100052, -0.150209, -0.193827, -0.198101, -0.179115, -0.081901, -0.01696, -0.007865, -0.000869, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("137.07, 162, 179, 198, 205.93, 223.5, 263.58, 282.5, 305, 376.5, 484.5, 1642.4"); values ("-0.034928, -0.223821, -0.295102, -0.327416, -0.322684, -0.277512, -0.103211, -0.058007, -0.021461, -0.000177, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("137.33, 173.89, 192.75, 216.75, 246.59, 274.25, 356.69, 393.75, 437.25, 576.75, 787.25, 3024.8"); values ("-0.037665, -0.315275, -0.349462, -0.37407, -0.353406, -0.301833, -0.104349, -0.059458, -0.022114, -0.000236, -0.000045, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("236.68, 245.66, 254.75, 258.13, 260.25, 263.25, 268.76, 275.25, 283.75, 294.25, 321.75, 503.2"); values ("-0.004515, -0.017932, -0.038954, -0.046642, -0.048204, -0.044869, -0.014317, -0.00402, -0.001905, -0.000302, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("237.28, 246.95, 256.75, 260.95, 263.25, 267.25, 272.98, 280.25, 286.75, 297.25, 328.25, 546.4"); values ("-0.008175, -0.033537, -0.067549, -0.080584, -0.082414, -0.075124, -0.03094, -0.007004, -0.00356, -0.000492, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("238.9, 252.53, 262.25, 274.08, 277.25, 284.25, 294.32, 300.75, 307.75, 330.25, 376.25, 805.6"); values ("-0.020175, -0.098191, -0.149328, -0.192626, -0.196914, -0.174972, -0.084528, -0.04353, -0.015758, -0.000139, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("240.18, 265.61, 283, 302, 309.69, 327, 367.37, 386.5, 409.25, 481.75, 591.75, 1842.4"); values ("-0.03142, -0.22227, -0.295146, -0.326783, -0.322147, -0.278434, -0.103254, -0.057548, -0.021021, -0.000097, -0.000031, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("240.51, 277.56, 296.25, 320.75, 350.38, 378.25, 460.48, 497.75, 541.75, 682.25, 895.25, 3224.8"); values ("-0.034539, -0.313718, -0.348379, -0.373764, -0.353286, -0.30137, -0.104373, -0.059198, -0.021781, -0.000192, -0.000043, 0"); }
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5004;
    rise_capacitance : 0.5004;
    fall_capacitance : 0.5004;
    rise_capacitance_range (0.4973, 0.5004);
    fall_capacitance_range (0.4975, 0.5004);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3497, 0.3625, 0.3779, 0.3954, 0.4143, 0.4344, 0.4567");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.3537, 0.3654, 0.377, 0.3875, 0.3966, 0.4042, 0.4104");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6448, 0.6357, 0.6213, 0.6048, 0.5865, 0.5664, 0.5442");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6414, 0.632, 0.6223, 0.6125, 0.604, 0.5966, 0.5903");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.6096;
    rise_capacitance : 0.6096;
    fall_capacitance : 0.6088;
    rise_capacitance_range (0.5545, 0.6096);
    fall_capacitance_range (0.4914, 0.6088);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.468, 0.4981, 0.5323, 0.5567, 0.573, 0.5869, 0.603");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.4723, 0.504, 0.5294, 0.5424, 0.5503, 0.5558, 0.5597");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.7313, 0.7114, 0.6805, 0.6574, 0.6429, 0.6307, 0.6162");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.7276, 0.702, 0.6798, 0.6682, 0.6625, 0.6594, 0.658");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "-1.7, -1.2, -0.7, -0.3, -0.1, -0.5, -3", \
          "-2, -1.5, -0.9, -0.5, -0.3, -0.8, -3.1", \
          "-2.2, -1.7, -1.1, -0.7, -0.5, -1.2, -3.5", \
          "-2.6, -2.1, -1.4, -1, -0.8, -1.4, -4.1", \
          "-3.5, -2.8, -2.1, -1.7, -1.5, -2.3, -5.4", \
          "-4.1, -3.4, -2.7, -2.5, -2.6, -3.9, -7.6", \
          "-2.5, -1.8, -1.1, -1.1, -1.9, -3.9, -8.8" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "8.6, 9.4, 11.1, 13.3, 16, 18.6, 20.5", \
          "8.4, 9.3, 11.1, 13.2, 15.9, 18.5, 20.2", \
          "9, 10, 11.7, 13.9, 16.3, 18.7, 20.4", \
          "10.6, 11.5, 13.4, 15.4, 17.9, 20.1, 21.2", \
          "14.1, 15, 17, 19.1, 21.4, 23.2, 23.7", \
          "20.6, 21.7, 23.6, 25.8, 27.9, 29.1, 28.4", \
          "33.7, 34.8, 37, 39.1, 40.8, 40.2, 37.3" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "6.3, 5.4, 4.5, 3.7, 3.2, 3.6, 5.7", \
          "6.6, 5.9, 4.8, 4, 3.4, 3.6, 5.8", \
          "7.3, 6.5, 5.3, 4.4, 3.8, 4, 6.2", \
          "8.5, 7.6, 6.3, 4.9, 4.2, 4.4, 6.7", \
          "11.1, 10, 8.5, 6.9, 5.5, 5.5, 7.9", \
          "15.3, 14.4, 12.9, 10.9, 9, 8.3, 10.5", \
          "23.4, 22.3, 21, 18.9, 16.1, 13.5, 14" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "3.2, 2.2, 0.1, -2.9, -6.5, -9.9, -7", \
          "3.7, 2.7, 0.6, -2.4, -6, -9.6, -6.7", \
          "5, 4, 1.9, -1, -4.8, -8.4, -7.2", \
          "7.7, 6.7, 4.8, 1.6, -2.4, -6.4, -6.9", \
          "12.2, 11.2, 9.3, 6.2, 2, -2.6, -5.2", \
          "19.7, 18.7, 16.8, 13.6, 9.2, 3.6, -0.9", \
          "31.4, 30.4, 28.5, 25.4, 20.4, 13.2, 6.2" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "CLK";
    next_state : "!D";
  }
}
