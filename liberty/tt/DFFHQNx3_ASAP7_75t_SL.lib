/* DFFHQNx3_ASAP7_75t_SL at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew +0.038 % of its run's (80 ps, 2.88 fF, fall)
   driver capacitance: rise 1.4259 fF (rms 1.34 % of the peak current), fall 1.6360 fF (rms 1.56 % of the peak current), fitted at 40 ps on pi nets of 2.88 fF, 1.058 kOhm, 46.08 fF; 2.88 fF, 4.232 kOhm, 11.52 fF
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
      allcorner_driver_capacitance_rise : 1.4259;
      allcorner_driver_capacitance_fall : 1.636;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("25.36, 32, 35.14, 37, 42, 45.73, 46, 48, 50, 56.06, 58.5, 61, 65, 69.5, 79.5, 109"); values ("0.003745, 0.01218, 0.018362, 0.024613, 0.046617, 0.052663, 0.052038, 0.050722, 0.045831, 0.016793, 0.010784, 0.006951, 0.003646, 0.001425, 0.000196, 0.000041"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("25.9, 33, 36.23, 43.5, 46, 48.38, 49, 52.5, 54.5, 60.28, 63.5, 67, 71, 76, 90, 152.5"); values ("0.006937, 0.023636, 0.034021, 0.076133, 0.084423, 0.088093, 0.089301, 0.082527, 0.070103, 0.033039, 0.019636, 0.010495, 0.004933, 0.001553, 0.000147, 0.000009"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("27.54, 36, 41.11, 50, 54.5, 59.5, 60.76, 65, 69, 83.66, 90.5, 98, 107.5, 121, 158, 411.5"); values ("0.018729, 0.067222, 0.10607, 0.173898, 0.184017, 0.19044, 0.190017, 0.182511, 0.167072, 0.069856, 0.038848, 0.019197, 0.007531, 0.001519, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("28.97, 48.5, 52.81, 65, 78, 98.34, 113.5, 150, 169.77, 193, 220, 254, 302.5, 348.5, 427.5, 1448.5"); values ("0.031315, 0.203028, 0.231733, 0.286624, 0.302364, 0.279208, 0.242648, 0.131586, 0.082573, 0.04532, 0.021671, 0.008133, 0.001975, 0.000566, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("29.35, 49, 64.06, 75.5, 90, 113, 144.27, 175.5, 244, 282.83, 328, 381.5, 448.5, 544.5, 792, 2831"); values ("0.035012, 0.220543, 0.302763, 0.329724, 0.338449, 0.326763, 0.293179, 0.248201, 0.13443, 0.084269, 0.046245, 0.021931, 0.008365, 0.001511, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("29.44, 36.25, 39.22, 41.25, 45.75, 47.75, 49.81, 50.25, 53.75, 60.14, 62.25, 65.25, 69.25, 73.75, 83.75, 115.25"); values ("0.00375, 0.012427, 0.018362, 0.0253, 0.045203, 0.049992, 0.052004, 0.052679, 0.04737, 0.01682, 0.011422, 0.006715, 0.003553, 0.001378, 0.000193, 0.000037"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("29.98, 36.75, 40.31, 41.75, 47.75, 50.25, 52.45, 53.25, 56.75, 64.36, 67.25, 70.75, 74.75, 80.25, 94.75, 158.75"); values ("0.006951, 0.02262, 0.034417, 0.042135, 0.077307, 0.084853, 0.088106, 0.089232, 0.081677, 0.033007, 0.02082, 0.011131, 0.005218, 0.001479, 0.000143, 0.000008"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("31.62, 40, 45.18, 54, 59, 64, 64.83, 69, 73, 87.74, 94.5, 102.5, 112, 125, 162, 418"); values ("0.018755, 0.066849, 0.105971, 0.173517, 0.184971, 0.190587, 0.190008, 0.182615, 0.167423, 0.069836, 0.039063, 0.018351, 0.007295, 0.001555, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("33.04, 52.25, 56.88, 68.75, 82.25, 102.41, 117.75, 154.25, 173.85, 197.25, 224.25, 258.25, 306.75, 352.75, 431.75, 1454.75"); values ("0.031334, 0.200426, 0.231522, 0.285772, 0.302415, 0.279132, 0.24214, 0.131054, 0.082562, 0.045097, 0.021573, 0.008094, 0.001966, 0.000563, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("33.43, 53, 68.14, 79.5, 94, 117, 148.34, 180, 248, 286.91, 332, 385.5, 453, 549, 796.5, 2837"); values ("0.035021, 0.219882, 0.302809, 0.329628, 0.338499, 0.326872, 0.293222, 0.247513, 0.134512, 0.084254, 0.046302, 0.021943, 0.008309, 0.001505, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("37.45, 43.75, 47.23, 49.25, 54.25, 57.82, 58.25, 61.75, 63.25, 68.14, 70.25, 73.25, 77.25, 82.25, 92.75, 127.75"); values ("0.003761, 0.011691, 0.018275, 0.025361, 0.047165, 0.05245, 0.052733, 0.047268, 0.040406, 0.016784, 0.011448, 0.006724, 0.003536, 0.00123, 0.000167, 0.000029"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("37.99, 44.75, 48.31, 55.75, 58.25, 60.46, 61.25, 64.75, 72.37, 75.25, 78.75, 82.75, 88.25, 103.25, 125.75, 171.25"); values ("0.006971, 0.022775, 0.034034, 0.077021, 0.084804, 0.088042, 0.089248, 0.081731, 0.033008, 0.020853, 0.011149, 0.005239, 0.001458, 0.00017, 0.000071, 0.000006"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("39.62, 48, 53.19, 62, 67, 72, 72.84, 77, 81, 95.75, 102.5, 110.5, 120, 133, 170, 430.5"); values ("0.018743, 0.066775, 0.105967, 0.173471, 0.18496, 0.190546, 0.190005, 0.182642, 0.167489, 0.06983, 0.039092, 0.018374, 0.007304, 0.001557, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("41.05, 60.25, 64.89, 76.75, 90.25, 110.42, 125.75, 162.25, 181.86, 205.25, 232.25, 266.25, 314.75, 360.75, 439.75, 1467.25"); values ("0.031296, 0.200311, 0.231521, 0.285745, 0.302417, 0.279132, 0.242169, 0.131083, 0.082561, 0.045107, 0.021578, 0.008096, 0.001966, 0.000564, 0.000004, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("41.43, 61, 76.15, 87.5, 102, 125, 156.35, 188, 256, 294.92, 340, 393.5, 461, 557, 805, 2849.5"); values ("0.035, 0.219789, 0.30281, 0.329626, 0.338498, 0.326879, 0.293217, 0.247523, 0.134534, 0.084257, 0.046308, 0.021945, 0.00831, 0.001503, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("52.45, 58.75, 62.21, 64.25, 68.75, 70.75, 72.8, 73.25, 76.75, 83.13, 85.25, 88.25, 92.75, 97.75, 109.25, 152.75"); values ("0.003792, 0.011726, 0.018287, 0.025367, 0.045238, 0.050011, 0.052, 0.052673, 0.047331, 0.01682, 0.011406, 0.006682, 0.003217, 0.001094, 0.000135, 0.000017"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("52.99, 59.75, 63.3, 70.75, 73.25, 75.45, 76.25, 79.75, 87.35, 90.75, 94.25, 98.25, 103.75, 119.75, 143.75, 196.25"); values ("0.007014, 0.022785, 0.034048, 0.077077, 0.084795, 0.088039, 0.089322, 0.081741, 0.033021, 0.018991, 0.010174, 0.004735, 0.001306, 0.000147, 0.000054, 0.000004"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("54.6, 63, 68.17, 77, 82, 87, 87.82, 92, 96, 110.73, 117.5, 125.5, 135, 148.5, 186, 455.5"); values ("0.0187, 0.066902, 0.105972, 0.173578, 0.184996, 0.190569, 0.190005, 0.18258, 0.167371, 0.069831, 0.039024, 0.018352, 0.007254, 0.001462, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("56.02, 75.25, 79.87, 91.75, 105.25, 125.41, 140.75, 177.25, 196.84, 220.25, 247.25, 281.25, 329.75, 375.75, 455.25, 1492.25"); values ("0.031193, 0.200482, 0.231465, 0.285729, 0.302333, 0.2791, 0.242164, 0.131072, 0.082584, 0.045079, 0.021569, 0.008091, 0.001965, 0.000562, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("56.41, 76, 91.13, 102.5, 117, 140, 171.34, 203, 271, 309.9, 355, 408.5, 476, 572, 820, 2874.5"); values ("0.034957, 0.219952, 0.302779, 0.329604, 0.338459, 0.326814, 0.2932, 0.247519, 0.134528, 0.08427, 0.046293, 0.02194, 0.008307, 0.001501, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("80.62, 87.25, 90.42, 92.25, 97.25, 101.04, 101.75, 103.75, 105.25, 111.36, 113.75, 116.75, 121.75, 127.25, 140.75, 202.75"); values ("0.003736, 0.012123, 0.01832, 0.024351, 0.046364, 0.052511, 0.052016, 0.049923, 0.046064, 0.016838, 0.010828, 0.006386, 0.002765, 0.000825, 0.000087, 0.000005"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("81.16, 88.25, 91.51, 98.75, 101.25, 103.68, 104.25, 106.25, 108.25, 115.58, 118.75, 122.75, 127.25, 132.75, 151.25, 246.25"); values ("0.006917, 0.023546, 0.033918, 0.075738, 0.084196, 0.088253, 0.088381, 0.086874, 0.079884, 0.033089, 0.019713, 0.009544, 0.004056, 0.001112, 0.000072, 0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("82.76, 91, 96.39, 102, 105.5, 115, 116.05, 120, 124.5, 138.95, 146, 154, 163.5, 177.5, 216, 505.5"); values ("0.018344, 0.065835, 0.104655, 0.150693, 0.174362, 0.191987, 0.189618, 0.183507, 0.165862, 0.069791, 0.038006, 0.017897, 0.007023, 0.001321, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("84.18, 103.75, 108.09, 120.25, 133.25, 153.63, 168.75, 205.75, 225.06, 248.25, 275.75, 309.75, 358.75, 405.25, 484.75, 1542.25"); values ("0.030732, 0.202579, 0.231646, 0.286409, 0.302332, 0.279201, 0.242737, 0.130281, 0.082636, 0.045327, 0.021379, 0.008028, 0.00191, 0.000543, 0.000002, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("84.58, 104.5, 119.35, 130.5, 145, 168, 199.56, 231, 299.5, 338.12, 383.5, 437, 504.5, 601, 850, 2924.5"); values ("0.034595, 0.222061, 0.302557, 0.329282, 0.338483, 0.327037, 0.293212, 0.247853, 0.134112, 0.084271, 0.046106, 0.021861, 0.008267, 0.001477, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("134.33, 140.75, 144.27, 146.25, 151.25, 154.89, 155.25, 157.25, 159.25, 165.22, 167.75, 171.25, 176.75, 183.25, 200.35, 302.75"); values ("0.003561, 0.01153, 0.018211, 0.025052, 0.046832, 0.052431, 0.051977, 0.05055, 0.045442, 0.016832, 0.010497, 0.005736, 0.002195, 0.000529, 0.000041, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("134.87, 141.75, 145.35, 152.75, 155.25, 157.53, 158.25, 161.75, 169.45, 172.75, 176.75, 181.75, 188.25, 196.25, 213.75, 346.25"); values ("0.0066, 0.022495, 0.033874, 0.076536, 0.0845, 0.087948, 0.089142, 0.082094, 0.032966, 0.019255, 0.009298, 0.003429, 0.000979, 0.000374, 0.000044, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("136.43, 145, 150.22, 156, 159.5, 169, 169.9, 174, 178, 192.81, 200, 208, 218, 232.5, 273, 605.5"); values ("0.017437, 0.066561, 0.10455, 0.151765, 0.17477, 0.191899, 0.189737, 0.182829, 0.167907, 0.06982, 0.03746, 0.017617, 0.006527, 0.001154, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("137.87, 157.75, 161.92, 173.75, 187.25, 207.47, 222.75, 259.25, 278.9, 302.25, 329.75, 364.25, 413.75, 460.25, 541.25, 1642.25"); values ("0.029638, 0.203659, 0.231146, 0.285475, 0.302345, 0.279138, 0.242329, 0.131236, 0.082589, 0.045132, 0.021269, 0.007859, 0.001844, 0.000524, 0.000002, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("138.3, 158, 173.19, 184.5, 199, 222, 253.39, 285, 353, 391.96, 437.5, 491, 559, 656, 906.5, 3024.5"); values ("0.033662, 0.219014, 0.302718, 0.329507, 0.338518, 0.326946, 0.293223, 0.247587, 0.134602, 0.084232, 0.046007, 0.021803, 0.008179, 0.001448, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("237.49, 244.25, 247.89, 249.75, 254.75, 258.62, 259.25, 262.75, 269.03, 271.75, 275.75, 281.75, 289.25, 298.75, 321.75, 502.75"); values ("0.003098, 0.011074, 0.017986, 0.024061, 0.045813, 0.052072, 0.052112, 0.046411, 0.016637, 0.01005, 0.00512, 0.001707, 0.000397, 0.000158, 0.000011, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("238.03, 245.25, 248.97, 256.25, 258.75, 261.26, 262.25, 265.75, 273.23, 276.75, 281.25, 286.75, 294.25, 304.75, 330.75, 546.25"); values ("0.005773, 0.021706, 0.033328, 0.074906, 0.083476, 0.087403, 0.088719, 0.0804, 0.032771, 0.018454, 0.008067, 0.002656, 0.000672, 0.000243, 0.000013, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("239.59, 248, 253.85, 263, 268, 272.5, 273.61, 278, 282, 296.53, 304, 312, 322.5, 338, 382, 805.25"); values ("0.015449, 0.06109, 0.104541, 0.174185, 0.184615, 0.18993, 0.189718, 0.181878, 0.166177, 0.069727, 0.036488, 0.017117, 0.005955, 0.000914, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("241.08, 261.25, 265.57, 277.75, 290.75, 311.14, 326.25, 363.25, 382.57, 406.25, 434.25, 469.25, 520.25, 567.75, 650.25, 1842.25"); values ("0.027125, 0.200376, 0.230827, 0.286109, 0.302341, 0.279251, 0.242774, 0.130306, 0.082584, 0.044677, 0.020759, 0.007538, 0.001676, 0.00047, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("241.57, 262, 276.84, 288, 303, 326, 357.05, 388.5, 456.5, 495.62, 541.5, 595.5, 664, 762.5, 1015.5, 3224.5"); values ("0.031327, 0.220482, 0.302207, 0.329311, 0.338546, 0.326615, 0.2932, 0.247857, 0.134848, 0.084207, 0.045769, 0.021535, 0.008006, 0.001378, 0.000001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("24.82, 32.84, 36.5, 42.5, 45.41, 48, 51, 56.01, 58, 60, 63, 68, 74, 81.5, 91, 109.45"); values ("-0.0068, -0.018322, -0.024455, -0.041393, -0.046151, -0.048424, -0.042409, -0.015266, -0.010081, -0.00679, -0.004535, -0.002641, -0.001258, -0.00045, -0.00014, -0.000048"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("25.47, 34.16, 37.5, 44.5, 48.23, 50.5, 52.5, 54.5, 60.21, 63, 66, 70, 76, 83, 92.5, 152.65"); values ("-0.012177, -0.034214, -0.042599, -0.07072, -0.080221, -0.081811, -0.079856, -0.074223, -0.033219, -0.018916, -0.011116, -0.005916, -0.002574, -0.001011, -0.000172, -0.000016"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("27.08, 32, 39.85, 50, 61.35, 64.5, 68, 71, 74, 81.51, 87.5, 94, 102, 113.5, 148, 411.85"); values ("-0.02724, -0.056842, -0.095883, -0.152511, -0.193745, -0.195468, -0.19048, -0.175682, -0.153299, -0.084908, -0.045133, -0.021315, -0.008065, -0.001555, -0.000006, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("28.04, 39.5, 52.94, 70, 79.5, 89, 96.89, 114.5, 142.5, 154.54, 173.5, 195.5, 224, 265.5, 371.5, 1448.65"); values ("-0.037204, -0.128514, -0.210241, -0.299398, -0.31835, -0.32572, -0.323593, -0.278693, -0.152811, -0.106029, -0.056155, -0.025837, -0.009018, -0.001361, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("28.26, 43.5, 64.84, 83.5, 108, 137.55, 165.5, 220, 247.64, 284.5, 328, 383.5, 466, 541, 675, 2831.05"); values ("-0.039447, -0.165316, -0.293027, -0.356662, -0.375239, -0.354198, -0.303665, -0.166509, -0.108376, -0.057599, -0.026351, -0.009165, -0.001855, -0.000504, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("28.89, 36.91, 40.25, 46.75, 49.48, 51.75, 54.75, 60.09, 61.75, 64.25, 67.25, 72.75, 78.75, 86.25, 95.75, 115.7"); values ("-0.006797, -0.018328, -0.023723, -0.041807, -0.046109, -0.048291, -0.043807, -0.015335, -0.010743, -0.006547, -0.004452, -0.002438, -0.001157, -0.000415, -0.000135, -0.000043"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("29.54, 38.23, 41.75, 48.75, 52.3, 54.25, 56.75, 58.75, 64.28, 67.25, 70.25, 74.25, 80.25, 87.25, 96.75, 158.9"); values ("-0.012169, -0.034225, -0.043257, -0.071366, -0.0801, -0.081864, -0.079668, -0.073142, -0.0331, -0.018241, -0.010806, -0.005769, -0.002513, -0.000988, -0.000166, -0.000015"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("31.15, 35.75, 43.92, 53.75, 61.25, 65.42, 68.25, 71.75, 75.25, 85.58, 91.75, 98.25, 106.25, 117.75, 152.75, 418.1"); values ("-0.02724, -0.055093, -0.095941, -0.15043, -0.179829, -0.192456, -0.195946, -0.191202, -0.176652, -0.085643, -0.043954, -0.020921, -0.007869, -0.001496, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("32.12, 43.5, 57.01, 74.5, 84, 93.5, 100.97, 118.5, 146.5, 158.61, 177.5, 199.5, 228, 269.5, 375.5, 1454.9"); values ("-0.037214, -0.127934, -0.210431, -0.300938, -0.318868, -0.325661, -0.323574, -0.279014, -0.153196, -0.106059, -0.056301, -0.025898, -0.00904, -0.001362, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("32.33, 47.75, 68.91, 87.75, 111.75, 141.62, 169.25, 224.25, 251.71, 288.75, 332.25, 387.75, 469.75, 544.75, 678.75, 2837.3"); values ("-0.039453, -0.166527, -0.293104, -0.356952, -0.375246, -0.354243, -0.304356, -0.166109, -0.10836, -0.057407, -0.026268, -0.009142, -0.001875, -0.000505, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("36.93, 44.95, 48.25, 54.75, 57.51, 59.75, 62.75, 68.11, 69.75, 72.25, 75.75, 81.25, 87.75, 95.25, 105.75, 128.2"); values ("-0.006786, -0.018348, -0.023666, -0.041747, -0.04614, -0.048315, -0.04395, -0.015383, -0.010802, -0.006542, -0.004215, -0.002305, -0.00101, -0.000363, -0.000111, -0.000035"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("37.58, 46.27, 49.75, 56.75, 60.33, 62.75, 64.75, 66.75, 72.3, 75.25, 78.25, 82.75, 88.75, 95.75, 105.75, 171.4"); values ("-0.012136, -0.034252, -0.043177, -0.07126, -0.080219, -0.081911, -0.079634, -0.073379, -0.033167, -0.018337, -0.010786, -0.005361, -0.002371, -0.000918, -0.000147, -0.000012"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("39.18, 43.75, 51.95, 61.75, 69.25, 73.45, 76.75, 80.25, 83.25, 93.61, 99.75, 106.25, 114.25, 125.75, 160.75, 430.6"); values ("-0.027186, -0.054961, -0.095965, -0.150275, -0.179689, -0.192529, -0.19616, -0.189535, -0.176848, -0.085646, -0.044084, -0.020988, -0.007899, -0.001511, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("40.16, 51.5, 65.04, 82.5, 92, 101.5, 108.99, 126.5, 154.5, 166.63, 185.5, 207.5, 236, 277.5, 383.5, 1467.4"); values ("-0.037223, -0.127762, -0.210475, -0.300947, -0.318894, -0.325716, -0.323563, -0.279095, -0.153277, -0.106066, -0.056347, -0.025917, -0.009047, -0.001361, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("40.37, 55.75, 76.94, 95.75, 119.75, 149.64, 177.25, 232.25, 259.74, 296.75, 340.25, 395.75, 478.25, 553.25, 687.25, 2849.8"); values ("-0.039479, -0.166343, -0.293143, -0.356956, -0.37531, -0.35426, -0.304383, -0.166143, -0.10834, -0.057439, -0.026282, -0.009141, -0.001852, -0.000504, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("51.97, 54.75, 60, 63.25, 69.75, 72.52, 74.75, 77.75, 83.11, 85.25, 87.75, 91.75, 98.25, 104.75, 113.25, 153.2"); values ("-0.006589, -0.011253, -0.017702, -0.023911, -0.041811, -0.046263, -0.04835, -0.044018, -0.015368, -0.00965, -0.006067, -0.003756, -0.001795, -0.000784, -0.000164, -0.000023"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("52.61, 61.32, 64.75, 71.75, 75.34, 77.75, 79.75, 81.75, 87.31, 90.25, 93.25, 97.75, 104.25, 111.25, 121.75, 196.4"); values ("-0.011801, -0.034505, -0.043212, -0.071337, -0.080301, -0.081955, -0.07968, -0.073414, -0.033116, -0.01836, -0.010799, -0.005343, -0.002202, -0.000863, -0.00013, -0.000008"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("54.21, 59.25, 66.99, 76.75, 84.25, 88.46, 91.75, 95.25, 98.25, 108.61, 114.75, 121.25, 129.25, 141.25, 177.25, 455.6"); values ("-0.026732, -0.057406, -0.096232, -0.150405, -0.179762, -0.19263, -0.19625, -0.189629, -0.176965, -0.085721, -0.04409, -0.021005, -0.007846, -0.001387, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("55.21, 66.5, 80.06, 97.5, 107, 116.5, 124, 141.5, 169.5, 181.64, 200.5, 223, 251.5, 293, 399.5, 1492.4"); values ("-0.037008, -0.12785, -0.210661, -0.300949, -0.318909, -0.325722, -0.323567, -0.279134, -0.153312, -0.10608, -0.05631, -0.02543, -0.008903, -0.001333, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("55.43, 70.75, 91.96, 110.75, 134.75, 164.65, 192.25, 247.25, 274.75, 311.75, 355.25, 410.75, 493.25, 568.75, 702.75, 2874.8"); values ("-0.039338, -0.166434, -0.293261, -0.356988, -0.375343, -0.35427, -0.304403, -0.166167, -0.10834, -0.057451, -0.026287, -0.009143, -0.001851, -0.000499, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("80.16, 82.75, 88.23, 91.75, 97.75, 100.69, 103.25, 106.25, 111.27, 113.25, 116.25, 121.25, 128.75, 135.75, 145.25, 203.2"); values ("-0.006349, -0.010853, -0.0178, -0.024788, -0.041549, -0.046365, -0.04844, -0.042569, -0.015334, -0.009969, -0.005701, -0.003234, -0.001318, -0.000531, -0.000098, -0.000009"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("80.78, 89.53, 92.75, 100.15, 103.51, 105.75, 107.75, 109.75, 115.48, 118.25, 121.75, 126.75, 134.25, 141.75, 153.25, 246.4"); values ("-0.011341, -0.034755, -0.042755, -0.072256, -0.080166, -0.081963, -0.079987, -0.074423, -0.03324, -0.018915, -0.010108, -0.004713, -0.001683, -0.000639, -0.000092, -0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("82.37, 87.25, 95.18, 105.25, 116.63, 119.75, 123.25, 126.25, 129.25, 136.78, 142.75, 149.25, 157.75, 169.75, 206.75, 505.6"); values ("-0.025932, -0.056238, -0.096555, -0.152554, -0.193903, -0.19562, -0.190667, -0.175903, -0.153554, -0.084932, -0.045252, -0.02128, -0.007517, -0.00136, -0.000002, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("83.4, 94.5, 108.24, 125.5, 135, 144.5, 152.17, 169.5, 198, 209.81, 229, 251, 279.5, 321.5, 428.5, 1542.4"); values ("-0.036547, -0.126854, -0.210716, -0.300354, -0.318712, -0.325775, -0.323503, -0.279757, -0.151951, -0.106018, -0.055688, -0.025644, -0.008926, -0.001305, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("83.64, 98.75, 120.13, 138.75, 163.25, 192.82, 220.75, 275.75, 302.92, 339.75, 383.25, 439.25, 521.75, 596.75, 731.25, 2924.8"); values ("-0.039012, -0.165606, -0.293236, -0.356722, -0.375316, -0.354224, -0.303673, -0.165359, -0.108391, -0.05763, -0.026347, -0.009074, -0.001843, -0.000498, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("133.75, 142.06, 145.25, 151.25, 154.45, 156.75, 158.25, 159.75, 165.02, 167.25, 170.75, 177.25, 186.25, 204.75, 233.25, 303.2"); values ("-0.005652, -0.018601, -0.02398, -0.041027, -0.046638, -0.048065, -0.047025, -0.043437, -0.015435, -0.009308, -0.005106, -0.002515, -0.00068, -0.000052, -0.000023, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("134.36, 143.35, 146.75, 153.25, 157.27, 159.25, 163.25, 165.25, 169.22, 172.25, 176.25, 181.75, 190.25, 212.25, 249.25, 346.4"); values ("-0.010139, -0.034705, -0.043644, -0.070257, -0.080503, -0.08286, -0.07573, -0.062503, -0.032841, -0.017951, -0.008856, -0.004015, -0.001009, -0.000056, -0.00002, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("135.95, 141.25, 148.96, 158.75, 166.25, 170.38, 173.25, 176.75, 180.25, 190.54, 196.75, 203.25, 211.75, 224.25, 264.25, 605.6"); values ("-0.023868, -0.056835, -0.09682, -0.151122, -0.180147, -0.192574, -0.196033, -0.191104, -0.17633, -0.085565, -0.04374, -0.020738, -0.007234, -0.001166, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("137.07, 148.5, 162, 179, 188.5, 198, 205.93, 223.5, 251.5, 263.58, 282.5, 305, 334, 376.5, 484.5, 1642.4"); values ("-0.034928, -0.128588, -0.210808, -0.299282, -0.318302, -0.325702, -0.323499, -0.278846, -0.153011, -0.106061, -0.056195, -0.025356, -0.008673, -0.001241, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("137.33, 152.25, 173.89, 192.75, 216.75, 246.59, 274.25, 329.25, 356.69, 393.75, 437.25, 493.25, 576.75, 652.25, 787.25, 3024.8"); values ("-0.037665, -0.163899, -0.293388, -0.357039, -0.375234, -0.354256, -0.304268, -0.166026, -0.108341, -0.05739, -0.026246, -0.009023, -0.001786, -0.000483, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("236.68, 245.66, 248.75, 254.75, 258.13, 260.25, 263.25, 268.76, 271.25, 275.25, 283.75, 294.25, 303.75, 321.75, 368.75, 503.2"); values ("-0.004515, -0.017932, -0.023555, -0.040516, -0.0464, -0.048176, -0.044332, -0.015264, -0.008711, -0.004622, -0.001766, -0.000419, -0.000147, -0.000037, -0.000002, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("237.28, 246.95, 250.25, 256.75, 260.95, 263.25, 267.25, 272.98, 276.25, 280.25, 286.75, 297.25, 307.25, 328.25, 380.75, 546.4"); values ("-0.008175, -0.033537, -0.04306, -0.069445, -0.080256, -0.082356, -0.07423, -0.032655, -0.016996, -0.00853, -0.003257, -0.000748, -0.000253, -0.000053, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("238.9, 252.53, 262.25, 270.25, 274.08, 277.25, 280.75, 284.25, 294.32, 300.75, 307.75, 316.75, 330.25, 344.75, 376.25, 805.6"); values ("-0.020175, -0.098191, -0.148586, -0.180171, -0.191231, -0.195195, -0.189457, -0.173823, -0.085211, -0.042527, -0.018995, -0.006109, -0.001208, -0.000362, -0.000002, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("240.18, 252.5, 265.61, 283, 292.5, 302, 309.69, 327, 355.5, 367.37, 386.5, 409.25, 438.25, 481.75, 591.75, 1842.4"); values ("-0.03142, -0.130361, -0.209697, -0.299296, -0.3178, -0.3251, -0.322946, -0.279711, -0.152157, -0.106021, -0.055746, -0.024946, -0.008507, -0.001147, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("240.51, 255.75, 277.56, 296.25, 320.75, 350.38, 378.25, 433.25, 460.48, 497.75, 541.75, 598.25, 682.25, 758.25, 895.25, 3224.8"); values ("-0.034539, -0.162188, -0.291942, -0.355813, -0.374901, -0.35411, -0.303805, -0.165552, -0.108368, -0.057133, -0.025881, -0.008811, -0.001723, -0.000457, -0.000001, 0"); }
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
