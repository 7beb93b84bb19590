/* DFFLQNx2_ASAP7_75t_SL at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew -0.039 % of its run's (80 ps, 2.88 fF, fall)
   driver capacitance: rise 0.8591 fF (rms 1.14 % of the peak current), fall 1.0890 fF (rms 1.15 % of the peak current), fitted at 40 ps on pi nets of 2.88 fF, 1.449 kOhm, 46.08 fF; 2.88 fF, 5.798 kOhm, 11.52 fF
   setup and hold: pushout criterion, output load 1.44 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_1, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_high, fall clk_high (the larger total charge)
   templates {delay_7x7_320_92p16 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {1.44 2.88 5.76 11.52 23.04 46.08 92.16}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFLQNx2_ASAP7_75t_SL) {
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
          "38.063, 41.529, 47.522, 57.876, 76.11, 110.558, 178.613", \
          "39.116, 42.581, 48.574, 58.929, 77.163, 111.61, 179.666", \
          "41.33, 44.796, 50.787, 61.142, 79.376, 113.825, 181.878", \
          "45.34, 48.804, 54.791, 65.143, 83.377, 117.825, 185.88", \
          "51.629, 55.091, 61.072, 71.416, 89.644, 124.09, 192.144", \
          "61.463, 64.912, 70.877, 81.21, 99.433, 133.879, 201.931", \
          "76.871, 80.321, 86.285, 96.621, 114.849, 149.288, 217.332" \
        );
      }
      rise_transition (delay_7x7_320_92p16) {
        values ( \
          "18.032, 22.897, 32.291, 50.705, 87.81, 163.619, 318.218", \
          "18.036, 22.899, 32.291, 50.704, 87.811, 163.62, 318.216", \
          "18.038, 22.9, 32.291, 50.705, 87.81, 163.62, 318.217", \
          "18.017, 22.884, 32.281, 50.698, 87.805, 163.617, 318.216", \
          "18.075, 22.93, 32.33, 50.737, 87.829, 163.626, 318.218", \
          "18.21, 23.066, 32.445, 50.828, 87.892, 163.664, 318.236", \
          "18.772, 23.589, 32.908, 51.207, 88.16, 163.824, 318.305" \
        );
      }
      cell_fall (delay_7x7_320_92p16) {
        values ( \
          "38.824, 42.561, 48.917, 59.095, 76.052, 106.599, 165.423", \
          "39.887, 43.625, 49.98, 60.159, 77.116, 107.662, 166.487", \
          "42.128, 45.866, 52.221, 62.4, 79.357, 109.904, 168.728", \
          "46.086, 49.823, 56.179, 66.356, 83.314, 113.861, 172.686", \
          "52.298, 56.027, 62.372, 72.544, 89.499, 120.044, 178.87", \
          "61.957, 65.678, 72.014, 82.179, 99.127, 129.665, 188.487", \
          "77.104, 80.813, 87.132, 97.266, 114.171, 144.679, 203.482" \
        );
      }
      fall_transition (delay_7x7_320_92p16) {
        values ( \
          "18.907, 23.325, 31.269, 46.424, 76.155, 136.303, 259.886", \
          "18.907, 23.326, 31.271, 46.425, 76.156, 136.298, 259.886", \
          "18.906, 23.326, 31.27, 46.425, 76.156, 136.303, 259.886", \
          "18.884, 23.308, 31.258, 46.417, 76.152, 136.301, 259.885", \
          "18.867, 23.289, 31.242, 46.398, 76.138, 136.295, 259.883", \
          "18.87, 23.297, 31.247, 46.403, 76.137, 136.288, 259.875", \
          "19.305, 23.678, 31.531, 46.57, 76.209, 136.295, 259.861" \
        );
      }
      allcorner_driver_capacitance_rise : 0.8591;
      allcorner_driver_capacitance_fall : 1.089;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("24.65, 29.5, 31.99, 37.5, 39.5, 41.19, 41.5, 43.5, 45, 50.02, 52, 54.5, 57.5, 61, 71, 109"); values ("0.006667, 0.015504, 0.022265, 0.050368, 0.056098, 0.058259, 0.058695, 0.056706, 0.052513, 0.02229, 0.014048, 0.007706, 0.003773, 0.00138, 0.000162, 0.000017"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("25.33, 30.5, 33.43, 39.5, 42, 44.65, 45, 47, 49.5, 56.33, 59.5, 62.5, 66.5, 71.5, 86, 152.5"); values ("0.011557, 0.027522, 0.041171, 0.078618, 0.086862, 0.091242, 0.091123, 0.087714, 0.078107, 0.035619, 0.020435, 0.011444, 0.00506, 0.001575, 0.000092, 0.000002"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("26.81, 39.32, 45.5, 52, 57, 61, 69.5, 84, 90.03, 98.5, 108, 119.5, 135.5, 151.5, 177.5, 411.5"); values ("0.023613, 0.105356, 0.146173, 0.158939, 0.163675, 0.161439, 0.139509, 0.075585, 0.052816, 0.030353, 0.015785, 0.006821, 0.002099, 0.000682, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("27.59, 43.5, 53.36, 62.5, 74.5, 91, 113.68, 137.5, 188.5, 216.98, 248, 284, 328.5, 389, 548, 1448.5"); values ("0.03057, 0.15638, 0.196195, 0.218474, 0.224977, 0.21771, 0.196267, 0.165601, 0.089642, 0.056696, 0.032763, 0.01676, 0.007212, 0.00176, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("27.75, 45, 56.5, 67.55, 84.5, 121.5, 181.74, 228, 327.5, 385.77, 447.5, 519, 607, 727, 1044, 2831"); values ("0.032068, 0.170901, 0.213991, 0.236194, 0.242558, 0.231263, 0.199735, 0.16845, 0.091828, 0.057127, 0.032948, 0.016842, 0.007282, 0.001779, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("28.83, 33.75, 36.17, 41.75, 43.75, 45.37, 45.75, 47.75, 49.25, 54.2, 56.25, 58.75, 61.75, 65.25, 75.25, 115.25"); values ("0.006665, 0.015635, 0.022288, 0.050686, 0.056214, 0.058232, 0.058708, 0.056577, 0.052154, 0.022249, 0.013805, 0.007578, 0.003707, 0.001361, 0.000159, 0.000015"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("29.51, 34.75, 37.6, 43.75, 46.25, 48.83, 49.25, 51.25, 53.75, 60.5, 63.75, 66.75, 70.75, 75.75, 91.25, 158.75"); values ("0.011553, 0.027854, 0.041151, 0.078922, 0.086979, 0.09116, 0.091142, 0.087544, 0.077761, 0.035661, 0.020135, 0.011282, 0.004994, 0.001517, 0.000073, 0.000002"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("30.99, 43.5, 49.5, 56, 61, 65.18, 74, 88, 94.2, 103, 112.5, 124, 140, 156.5, 182.5, 418"); values ("0.023611, 0.105323, 0.145387, 0.15867, 0.163587, 0.161599, 0.138339, 0.076317, 0.052805, 0.02966, 0.015444, 0.006664, 0.002046, 0.000638, 0.000013, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("31.76, 47.75, 57.53, 66.75, 78.75, 95.25, 117.86, 141.75, 192.75, 221.15, 252.25, 288.25, 332.75, 393.25, 552.25, 1454.75"); values ("0.030571, 0.156959, 0.196162, 0.218546, 0.224935, 0.217608, 0.196255, 0.16551, 0.089555, 0.05671, 0.032712, 0.016737, 0.0072, 0.001755, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("31.93, 49, 60.5, 71.73, 88.5, 125.5, 185.92, 232, 332, 389.95, 451.5, 523, 611, 731, 1047.5, 2837"); values ("0.032072, 0.169717, 0.213501, 0.236185, 0.24256, 0.231351, 0.199737, 0.168578, 0.091603, 0.057139, 0.033003, 0.01687, 0.007295, 0.001784, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("37.29, 41.75, 44.63, 50.25, 52.25, 53.83, 54.25, 56.25, 57.75, 62.67, 64.75, 67.25, 70.25, 74.25, 84.75, 127.75"); values ("0.006647, 0.014685, 0.022256, 0.050888, 0.056299, 0.058231, 0.058655, 0.056463, 0.051916, 0.02217, 0.013695, 0.007526, 0.003641, 0.001189, 0.000145, 0.000011"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("37.97, 43.25, 46.07, 52.25, 54.75, 57.3, 57.75, 59.75, 62.25, 68.97, 72.25, 75.75, 79.75, 84.75, 100.75, 171.25"); values ("0.011507, 0.027925, 0.041177, 0.079087, 0.087019, 0.091139, 0.091155, 0.087467, 0.077586, 0.035642, 0.019919, 0.01008, 0.004508, 0.001369, 0.000069, 0.000002"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("39.45, 51.96, 58, 64.5, 69.5, 73.64, 82, 96.5, 102.67, 111.5, 121, 132.5, 148.5, 165, 191, 430.5"); values ("0.023553, 0.105358, 0.145575, 0.158722, 0.163668, 0.161377, 0.140039, 0.076217, 0.052738, 0.029595, 0.015407, 0.006649, 0.002043, 0.000638, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("40.23, 56.25, 66, 75.25, 87.25, 103.75, 126.32, 150.25, 201.25, 229.62, 260.75, 296.75, 341.25, 401.75, 561.75, 1467.25"); values ("0.030559, 0.15711, 0.196164, 0.21865, 0.224963, 0.217627, 0.196271, 0.165441, 0.089492, 0.056698, 0.032692, 0.016726, 0.007197, 0.001748, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("40.39, 57.5, 69, 80.19, 97, 134, 194.38, 240.5, 340, 398.41, 460, 531.5, 619.5, 739.5, 1056.5, 2849.5"); values ("0.032072, 0.17, 0.213621, 0.236192, 0.242559, 0.231333, 0.199733, 0.168557, 0.091926, 0.057125, 0.032994, 0.016864, 0.007292, 0.001782, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("53.73, 58.25, 61.15, 66.75, 68.75, 70.34, 70.75, 72.75, 74.25, 79.17, 81.25, 83.75, 87.25, 91.25, 103.25, 152.75"); values ("0.00632, 0.01461, 0.02227, 0.050889, 0.056337, 0.058289, 0.058722, 0.056533, 0.052, 0.02221, 0.013724, 0.007472, 0.003189, 0.001037, 0.000108, 0.000006"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("54.4, 59.75, 62.59, 68.75, 71.25, 73.8, 74.25, 76.25, 78.75, 85.47, 88.75, 92.25, 96.25, 101.25, 117.25, 196.25"); values ("0.01097, 0.02774, 0.041258, 0.079201, 0.087144, 0.091251, 0.091145, 0.087487, 0.077582, 0.03563, 0.01994, 0.010081, 0.004508, 0.00137, 0.000061, 0.000001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("55.89, 68.47, 74.5, 81, 86, 90.14, 98.5, 113, 119.17, 128, 137.5, 149.5, 165.5, 182, 208.5, 455.5"); values ("0.022868, 0.105323, 0.145685, 0.158778, 0.163734, 0.161399, 0.140037, 0.076212, 0.052733, 0.029607, 0.015372, 0.006392, 0.00198, 0.000612, 0.000013, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("56.7, 72.75, 82.5, 91.75, 103.75, 120.25, 142.82, 166.75, 217.75, 246.12, 277.25, 313.75, 358.25, 418.75, 578.75, 1492.25"); values ("0.030114, 0.157199, 0.196199, 0.218656, 0.224963, 0.217618, 0.196267, 0.165442, 0.089491, 0.056703, 0.032677, 0.016559, 0.007134, 0.001732, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("56.88, 74, 85.5, 96.7, 113.5, 150.5, 210.88, 257, 356.5, 414.91, 476.5, 548, 636.5, 756.5, 1073.5, 2874.5"); values ("0.031701, 0.169991, 0.21358, 0.236207, 0.242586, 0.231358, 0.199745, 0.168554, 0.091925, 0.057124, 0.032996, 0.016859, 0.007254, 0.001774, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("84.64, 89.75, 92.4, 98.25, 101.63, 102.25, 104.25, 105.75, 110.48, 112.75, 115.25, 118.75, 123.25, 137.25, 158.25, 202.75"); values ("0.005676, 0.01472, 0.021995, 0.051903, 0.058776, 0.058428, 0.055967, 0.050827, 0.02206, 0.013095, 0.007153, 0.003024, 0.00085, 0.000108, 0.000032, 0.000002"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("85.3, 90.75, 93.83, 100.15, 102.75, 105.09, 105.25, 107.25, 109.75, 116.76, 120.25, 123.75, 127.75, 133.25, 151.25, 246.25"); values ("0.009878, 0.026235, 0.040765, 0.079658, 0.087357, 0.091058, 0.091202, 0.08824, 0.079241, 0.035745, 0.019105, 0.009707, 0.004292, 0.001157, 0.000034, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("86.83, 99.7, 106, 112.5, 117.5, 121.42, 130, 144.5, 150.44, 159, 169, 181, 197.5, 214, 241, 505.5"); values ("0.021176, 0.104169, 0.14648, 0.158914, 0.163623, 0.161472, 0.139229, 0.075262, 0.052866, 0.03012, 0.015089, 0.006285, 0.00186, 0.000582, 0.000009, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("87.73, 104.25, 113.76, 123.25, 134.75, 151.25, 174.09, 197.75, 248.75, 277.38, 308.75, 345.25, 389.75, 450.75, 611.75, 1542.25"); values ("0.028655, 0.158037, 0.195972, 0.218915, 0.224889, 0.217857, 0.196262, 0.165841, 0.089873, 0.056687, 0.032531, 0.016489, 0.007095, 0.001698, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("87.92, 105, 117, 127.96, 145, 182, 242.14, 288.5, 388, 446.18, 508, 579.5, 668, 788.5, 1106.5, 2924.5"); values ("0.030362, 0.167768, 0.214218, 0.236051, 0.242607, 0.231248, 0.199756, 0.168367, 0.091753, 0.057121, 0.03292, 0.016824, 0.007235, 0.001757, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("143.67, 148.75, 152.12, 157.75, 161.46, 162.25, 165.25, 170.33, 172.75, 175.75, 179.25, 184.25, 190.25, 203.75, 231.25, 302.75"); values ("0.004672, 0.012609, 0.021166, 0.050239, 0.058762, 0.058579, 0.05275, 0.021997, 0.01253, 0.006105, 0.00254, 0.000778, 0.000313, 0.000085, 0.000007, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("144.33, 149.75, 153.54, 159.75, 162.25, 164.91, 165.25, 167.25, 169.75, 176.61, 180.25, 183.75, 188.25, 194.25, 216.25, 346.25"); values ("0.008198, 0.022708, 0.039463, 0.078072, 0.086391, 0.090959, 0.090895, 0.087554, 0.078134, 0.035546, 0.018541, 0.009363, 0.003707, 0.000895, 0.000014, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("145.93, 152, 159.42, 165.5, 172, 177, 181.21, 190, 204.5, 210.25, 219, 229, 241.5, 259, 304.5, 605.5"); values ("0.018373, 0.052994, 0.105969, 0.143753, 0.158145, 0.162938, 0.161323, 0.138397, 0.074383, 0.05281, 0.029693, 0.014814, 0.006, 0.00126, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("146.96, 163.75, 173.51, 182.75, 194.75, 211.75, 233.88, 257.75, 308.75, 337.17, 368.75, 405.25, 450.25, 512.25, 674.75, 1642.25"); values ("0.026063, 0.154623, 0.195603, 0.218238, 0.224877, 0.217176, 0.196227, 0.165545, 0.089591, 0.056693, 0.032396, 0.01642, 0.00698, 0.001631, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("147.2, 165, 176.5, 187.73, 205, 242, 301.93, 348, 448, 505.96, 568, 640, 729, 850, 1170.5, 3024.5"); values ("0.027951, 0.167855, 0.212859, 0.235899, 0.242499, 0.231138, 0.199749, 0.168582, 0.091613, 0.057129, 0.032841, 0.016701, 0.007146, 0.001718, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("257.25, 263.25, 267.13, 273.25, 276.87, 277.75, 279.75, 281.25, 285.9, 288.75, 291.75, 296.25, 302.25, 311.25, 332.25, 502.75"); values ("0.003306, 0.010777, 0.019418, 0.04927, 0.057368, 0.056941, 0.054411, 0.049046, 0.021474, 0.011238, 0.005505, 0.001751, 0.000496, 0.000181, 0.000009, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("257.91, 264.25, 268.56, 275.25, 277.75, 280.32, 280.75, 282.75, 285.25, 292.15, 295.75, 299.75, 304.75, 312.25, 342.75, 546.25"); values ("0.00592, 0.01951, 0.036653, 0.07691, 0.084969, 0.089492, 0.089497, 0.086156, 0.077144, 0.035361, 0.018595, 0.008463, 0.00299, 0.000532, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("259.64, 266.5, 274.52, 281, 288, 293, 296.62, 305.5, 319.5, 325.73, 335, 345.5, 358.5, 377, 425.25, 805.25"); values ("0.014277, 0.046743, 0.102126, 0.1425, 0.157731, 0.161801, 0.160505, 0.137858, 0.076308, 0.05265, 0.028573, 0.013745, 0.00534, 0.001005, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("260.92, 279.25, 288.77, 298.25, 310.75, 327.25, 349.29, 373.25, 424.25, 452.59, 484.75, 521.75, 567.75, 630.75, 797.25, 1842.25"); values ("0.021825, 0.151043, 0.193693, 0.217442, 0.224314, 0.216916, 0.196197, 0.165406, 0.089476, 0.056672, 0.032022, 0.016067, 0.006689, 0.001512, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("261.24, 280.5, 292, 303.06, 320.5, 357, 417.33, 464, 563, 621.37, 684, 756.5, 846, 969, 1292.5, 3224.5"); values ("0.023914, 0.16487, 0.211633, 0.234752, 0.242274, 0.231288, 0.199761, 0.16814, 0.09189, 0.057103, 0.032648, 0.016525, 0.007026, 0.001649, 0.000001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("25.56, 31.81, 34, 39, 41.95, 44, 46.5, 50.72, 52.5, 54.5, 57.5, 61.5, 66.5, 73.5, 84, 109.45"); values ("-0.008047, -0.024225, -0.029511, -0.047875, -0.054427, -0.056513, -0.051192, -0.022199, -0.013446, -0.008007, -0.004294, -0.002193, -0.00092, -0.000293, -0.000099, -0.000026"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("26.14, 33.44, 41.5, 45.69, 47.5, 49.5, 51.5, 53.5, 56.77, 59.5, 62.5, 66, 71, 85, 105, 152.65"); values ("-0.012974, -0.042264, -0.074357, -0.086224, -0.086453, -0.084963, -0.078136, -0.065606, -0.039513, -0.022586, -0.011802, -0.005583, -0.001656, -0.000148, -0.000068, -0.000006"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("27.35, 32.5, 39.9, 44.5, 54, 62.22, 63, 67, 71.5, 86.32, 93.5, 101.5, 111.5, 125, 162.5, 411.85"); values ("-0.024272, -0.060003, -0.099264, -0.121469, -0.159509, -0.177052, -0.175185, -0.171038, -0.156834, -0.066927, -0.036812, -0.017993, -0.007172, -0.001569, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("28.03, 38.5, 55.01, 69.5, 88.5, 109.72, 131, 171.5, 191.31, 217, 246.5, 283.5, 335, 385.5, 470.5, 1448.65"); values ("-0.030999, -0.110472, -0.190527, -0.237041, -0.250337, -0.237371, -0.203482, -0.1115, -0.073591, -0.040684, -0.019909, -0.007773, -0.002089, -0.000611, -0.000005, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("28.17, 42.5, 69.19, 84.5, 105, 135, 168.55, 208, 288.5, 329.08, 379.5, 438, 511.5, 614.5, 884, 2831.05"); values ("-0.032481, -0.142109, -0.247594, -0.26209, -0.269293, -0.262006, -0.243925, -0.209576, -0.114251, -0.074287, -0.041234, -0.0201, -0.007968, -0.001606, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("29.75, 36, 38.25, 43.25, 46.14, 48.25, 50.75, 54.9, 56.75, 58.75, 61.75, 65.75, 70.75, 77.75, 88.75, 115.7"); values ("-0.008055, -0.024209, -0.029722, -0.048055, -0.054426, -0.056573, -0.050899, -0.022237, -0.0132, -0.007897, -0.004244, -0.002167, -0.000907, -0.000286, -0.000088, -0.000023"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("30.33, 37.63, 45.75, 49.87, 51.75, 53.75, 55.75, 57.75, 60.96, 63.75, 66.75, 70.25, 75.25, 80.75, 89.75, 158.9"); values ("-0.012987, -0.042244, -0.074725, -0.086201, -0.086365, -0.084766, -0.077759, -0.065058, -0.039438, -0.022275, -0.011668, -0.005418, -0.001913, -0.000757, -0.000135, -0.000006"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("31.54, 36.75, 44.09, 48.75, 58.25, 66.41, 67.25, 71.25, 75.75, 90.51, 97.75, 105.75, 115.75, 129.25, 166.75, 418.1"); values ("-0.024275, -0.06035, -0.099257, -0.12174, -0.159712, -0.176999, -0.175168, -0.170923, -0.156513, -0.066898, -0.036609, -0.017899, -0.007133, -0.001562, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("32.21, 42.5, 59.2, 74, 93, 113.91, 135.5, 176, 195.49, 221, 250.5, 287.5, 339.5, 390, 475, 1454.9"); values ("-0.031002, -0.109255, -0.190659, -0.237634, -0.25024, -0.237397, -0.202877, -0.110809, -0.073644, -0.040861, -0.019998, -0.0078, -0.002064, -0.000607, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("32.36, 46.75, 73.38, 88.75, 109.25, 139.25, 172.74, 212.25, 292.75, 333.27, 383.75, 442.25, 515.75, 618.75, 888.25, 2837.3"); values ("-0.032482, -0.14243, -0.247569, -0.262144, -0.269289, -0.261979, -0.243929, -0.209511, -0.114183, -0.074288, -0.041201, -0.020086, -0.007962, -0.001605, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("38.25, 44.49, 46.75, 51.75, 54.63, 56.75, 59.25, 63.39, 65.25, 67.25, 70.25, 74.75, 80.25, 87.25, 99.25, 128.2"); values ("-0.008072, -0.024219, -0.029754, -0.048086, -0.054422, -0.056572, -0.050845, -0.022234, -0.013164, -0.007886, -0.004219, -0.001965, -0.000762, -0.000252, -0.000075, -0.000019"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("38.83, 46.12, 54.25, 58.37, 60.25, 62.25, 64.25, 66.25, 69.45, 72.25, 75.25, 78.75, 83.75, 98.25, 120.25, 171.4"); values ("-0.01301, -0.042261, -0.074623, -0.086187, -0.086475, -0.084823, -0.077794, -0.065083, -0.039484, -0.022233, -0.011628, -0.005507, -0.001617, -0.000135, -0.000059, -0.000004"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("40.03, 45.25, 52.58, 57.25, 66.75, 74.9, 75.75, 79.75, 84.25, 99, 106.25, 114.25, 124.25, 137.75, 175.25, 430.6"); values ("-0.024258, -0.060416, -0.099258, -0.121783, -0.159746, -0.176992, -0.175159, -0.1709, -0.15646, -0.066897, -0.036579, -0.017883, -0.007126, -0.001559, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("40.71, 51, 67.69, 82.5, 101.5, 122.4, 144, 184.5, 203.99, 229.5, 259, 296, 348, 398.5, 483.5, 1467.4"); values ("-0.030989, -0.109322, -0.19066, -0.237653, -0.250243, -0.237386, -0.202834, -0.110787, -0.073635, -0.040859, -0.019996, -0.0078, -0.002064, -0.000607, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("40.85, 55.25, 81.87, 97.25, 117.75, 147.75, 181.23, 220.75, 301.25, 341.76, 392.25, 450.75, 524.25, 627.25, 896.75, 2849.8"); values ("-0.032479, -0.142492, -0.247567, -0.262151, -0.269289, -0.261975, -0.243929, -0.209501, -0.114171, -0.074288, -0.041196, -0.020083, -0.00796, -0.001605, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("54.74, 60.96, 63.25, 68.25, 71.09, 73.25, 75.75, 79.85, 81.75, 83.75, 86.75, 91.75, 97.25, 104.75, 118.75, 153.2"); values ("-0.008103, -0.024305, -0.0299, -0.048236, -0.054438, -0.056617, -0.050616, -0.022173, -0.012997, -0.007815, -0.004163, -0.00178, -0.000699, -0.000218, -0.000063, -0.000012"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("55.31, 62.59, 70.75, 74.82, 76.75, 78.75, 80.75, 82.75, 85.9, 88.75, 91.75, 95.75, 100.75, 116.25, 140.75, 196.4"); values ("-0.013019, -0.042383, -0.074903, -0.086214, -0.086459, -0.084713, -0.077543, -0.064709, -0.039477, -0.022035, -0.011434, -0.004865, -0.00144, -0.000111, -0.000044, -0.000003"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("56.5, 61.75, 69.04, 73.75, 83.25, 91.36, 92.25, 96.25, 100.75, 115.46, 122.75, 130.75, 140.75, 154.25, 192.25, 455.6"); values ("-0.024167, -0.060732, -0.099334, -0.121968, -0.159868, -0.17693, -0.175174, -0.170832, -0.156244, -0.066867, -0.036435, -0.017816, -0.007102, -0.001545, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("57.18, 67.5, 84.15, 99, 118, 138.86, 160.5, 201, 220.45, 246, 275.5, 312.5, 364.5, 415, 500.5, 1492.4"); values ("-0.030958, -0.109639, -0.190699, -0.237734, -0.25022, -0.237384, -0.202755, -0.110699, -0.073635, -0.040815, -0.019977, -0.007792, -0.002062, -0.000606, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("57.33, 71.75, 98.33, 113.25, 134.25, 164.25, 197.69, 237.25, 317.75, 358.21, 408.75, 467.25, 540.75, 643.75, 913.75, 2874.8"); values ("-0.032492, -0.142799, -0.247551, -0.26185, -0.26933, -0.26194, -0.243935, -0.209462, -0.114132, -0.074297, -0.041171, -0.020072, -0.007955, -0.0016, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("85.86, 92.18, 94.25, 99.25, 102.3, 104.25, 106.75, 111.05, 112.75, 115.25, 118.75, 124.25, 130.25, 138.75, 157.25, 203.2"); values ("-0.007762, -0.024116, -0.029245, -0.047615, -0.054563, -0.056623, -0.051782, -0.022305, -0.013652, -0.007161, -0.003594, -0.001415, -0.000513, -0.000159, -0.00004, -0.000004"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("86.43, 93.81, 101.75, 106.03, 107.75, 109.75, 111.75, 113.75, 117.09, 120.25, 123.25, 127.25, 132.75, 149.75, 177.75, 246.4"); values ("-0.012523, -0.042118, -0.074305, -0.086537, -0.086625, -0.085294, -0.078623, -0.066337, -0.039463, -0.020519, -0.010741, -0.004524, -0.001199, -0.00009, -0.000026, -0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("87.62, 93.25, 100.25, 104.75, 114.25, 122.54, 123.25, 127.25, 131.75, 146.64, 153.75, 161.75, 171.75, 186.25, 224.75, 505.6"); values ("-0.023443, -0.062253, -0.099257, -0.121392, -0.159413, -0.177214, -0.175227, -0.171186, -0.157202, -0.066947, -0.037047, -0.018121, -0.007155, -0.001404, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("88.33, 98.5, 115.34, 130, 149, 170.04, 191.5, 232, 251.63, 277.5, 307, 344, 396.5, 447.5, 533, 1542.4"); values ("-0.030352, -0.108448, -0.190829, -0.237398, -0.250299, -0.23738, -0.203119, -0.111104, -0.073594, -0.040496, -0.019831, -0.007724, -0.002012, -0.000587, -0.000003, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("88.49, 103.25, 129.52, 144.75, 165.25, 195.25, 228.87, 268.75, 348.75, 389.4, 440.25, 498.75, 572.25, 675.75, 946.25, 2924.8"); values ("-0.031956, -0.144513, -0.247507, -0.262113, -0.269318, -0.262058, -0.243964, -0.209113, -0.114319, -0.074273, -0.041009, -0.02, -0.00792, -0.001582, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("145.24, 151.83, 154.25, 158.75, 161.96, 163.75, 165.25, 166.75, 170.7, 172.75, 175.75, 179.75, 186.25, 200.35, 229.75, 303.2"); values ("-0.007062, -0.023541, -0.030265, -0.047245, -0.054748, -0.056294, -0.054918, -0.049641, -0.022253, -0.012257, -0.005901, -0.002881, -0.000817, -0.00009, -0.000014, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("145.83, 153.45, 161.25, 165.68, 167.25, 171.25, 173.25, 176.75, 179.75, 183.25, 187.75, 193.75, 200.35, 215.25, 250.75, 346.4"); values ("-0.01149, -0.041399, -0.074155, -0.086451, -0.08761, -0.080212, -0.067164, -0.039546, -0.021154, -0.00984, -0.003691, -0.001145, -0.00041, -0.000104, -0.000005, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("147.05, 152.75, 159.88, 164.25, 173.75, 182.18, 182.75, 186.75, 191.25, 206.28, 213.75, 221.75, 232.25, 247.25, 287.75, 605.6"); values ("-0.021928, -0.060765, -0.09929, -0.120755, -0.158836, -0.177283, -0.175309, -0.171448, -0.157994, -0.066937, -0.035818, -0.01751, -0.006545, -0.0012, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("147.81, 158.5, 174.96, 189.5, 208.5, 229.66, 251, 291.5, 311.25, 337, 367, 404.5, 457.5, 508.5, 595.5, 1642.4"); values ("-0.028971, -0.110576, -0.190711, -0.237151, -0.250371, -0.237379, -0.203364, -0.111362, -0.073598, -0.040599, -0.019611, -0.007546, -0.00194, -0.000566, -0.000003, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("147.99, 162.75, 189.14, 204.25, 225.25, 255.25, 288.49, 328.25, 408.75, 449.02, 499.75, 558.75, 632.75, 736.75, 1008.75, 3024.8"); values ("-0.030682, -0.143787, -0.247537, -0.26209, -0.269349, -0.261855, -0.243944, -0.20924, -0.113898, -0.074292, -0.041055, -0.019888, -0.007827, -0.001549, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("259.39, 266.66, 269.25, 274.25, 277.1, 279.25, 281.75, 285.97, 288.25, 291.25, 296.25, 304.75, 313.25, 331.25, 400.15, 503.2"); values ("-0.005889, -0.021824, -0.029402, -0.047578, -0.053765, -0.05587, -0.050454, -0.021791, -0.011402, -0.005631, -0.002257, -0.000496, -0.000175, -0.000028, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("260, 268.3, 276.75, 280.81, 282.75, 284.75, 286.75, 291.98, 295.25, 298.75, 303.75, 310.75, 319.75, 340.75, 400.35, 546.4"); values ("-0.009738, -0.038824, -0.074954, -0.085485, -0.085884, -0.083851, -0.078232, -0.039685, -0.019712, -0.009299, -0.003075, -0.000806, -0.000251, -0.000035, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("261.29, 268.25, 274.8, 279.25, 289.25, 297.27, 298.25, 302.25, 306.75, 321.37, 328.75, 337.25, 348.25, 364.25, 400.35, 805.6"); values ("-0.019183, -0.062404, -0.097176, -0.119458, -0.159567, -0.176707, -0.174992, -0.170587, -0.155788, -0.066888, -0.036097, -0.016791, -0.005948, -0.001082, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("262.16, 273.5, 289.97, 304.5, 323.5, 344.68, 366, 406.75, 426.26, 452.25, 482.25, 520.25, 574.75, 626.75, 715.75, 1842.4"); values ("-0.026206, -0.108688, -0.190122, -0.237173, -0.250407, -0.23742, -0.203409, -0.110877, -0.073602, -0.040352, -0.019493, -0.007376, -0.001814, -0.000521, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("262.38, 277.75, 304.15, 319.25, 339.75, 369.75, 403.48, 443.25, 523.75, 564.01, 614.75, 674.25, 748.75, 854.25, 1129.25, 3224.8"); values ("-0.02803, -0.142042, -0.247648, -0.262089, -0.269401, -0.262129, -0.243983, -0.209224, -0.113879, -0.074293, -0.041039, -0.019749, -0.007713, -0.001486, -0.000001, 0"); }
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5032;
    rise_capacitance : 0.5032;
    fall_capacitance : 0.5031;
    rise_capacitance_range (0.5, 0.5032);
    fall_capacitance_range (0.4999, 0.5031);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3506, 0.3621, 0.3761, 0.3924, 0.4106, 0.4302, 0.4519");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.3552, 0.365, 0.3751, 0.385, 0.3942, 0.4022, 0.4088");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6494, 0.6413, 0.6287, 0.613, 0.5956, 0.5761, 0.5545");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6446, 0.6383, 0.6294, 0.6204, 0.6117, 0.6041, 0.5975");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.6069;
    rise_capacitance : 0.6069;
    fall_capacitance : 0.606;
    rise_capacitance_range (0.55, 0.6069);
    fall_capacitance_range (0.4849, 0.606);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.462, 0.4923, 0.5278, 0.5526, 0.5693, 0.5838, 0.6006");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.4665, 0.4975, 0.5231, 0.5368, 0.5449, 0.5505, 0.5546");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.7321, 0.7121, 0.6798, 0.6563, 0.6412, 0.6285, 0.6133");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.7288, 0.702, 0.6798, 0.6681, 0.6622, 0.6591, 0.6575");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_falling;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "7.7, 8.7, 11, 14.6, 20.3, 28.9, 42.1", \
          "7.5, 8.7, 10.8, 14.5, 20.2, 28.7, 41.9", \
          "7.9, 9.1, 11.3, 14.9, 20.6, 29.1, 42.3", \
          "9.2, 10.4, 12.7, 16.3, 22, 30.6, 43.8", \
          "11.2, 12.4, 14.9, 19.2, 25.1, 33.8, 47", \
          "15.4, 16.6, 19.4, 23.8, 30.1, 39, 52.6", \
          "24.8, 26, 29.3, 34.4, 41.1, 50.2, 63.4" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "-1.3, -0.7, 0.4, 2.3, 5.3, 10.6, 20", \
          "-1.7, -1.1, 0, 1.9, 4.9, 10.2, 19.6", \
          "-2.5, -1.7, -0.6, 1.1, 4.1, 9.5, 18.7", \
          "-4.1, -3.3, -2.1, -0.5, 2.6, 7.5, 16.3", \
          "-7.8, -6.8, -5.7, -4, -1.2, 3.5, 11.9", \
          "-14.3, -13.5, -12.1, -10.7, -8.4, -4.3, 3.1", \
          "-24.7, -23.9, -22.8, -21.7, -20.3, -17.4, -11.8" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_falling;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "0.2, -1, -3.5, -7.8, -14.1, -23.7, -37.7", \
          "0.6, -0.6, -3.1, -7.4, -13.7, -23.3, -37.6", \
          "1.4, 0.1, -2.4, -6.7, -13.2, -23.2, -37.6", \
          "2.7, 1.5, -1, -5.5, -12.2, -22.4, -37.7", \
          "4.3, 3.3, 0.8, -3.7, -11, -21.8, -37.7", \
          "5.5, 4.5, 2, -2.5, -10.4, -22.2, -39.2", \
          "5, 3.9, 1.4, -3.3, -12, -25.6, -45" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "5.7, 5, 3.6, 1.7, -1.5, -6.9, -15.7", \
          "6.3, 5.6, 4.1, 2.1, -1.3, -6.7, -15.5", \
          "7.5, 6.7, 5.2, 2.8, -0.4, -5.7, -14.6", \
          "10, 8.8, 7.1, 4.7, 1.4, -3.8, -12.2", \
          "14.3, 13.4, 11.5, 8.9, 5.3, 0.2, -8.1", \
          "22.5, 21.3, 19.4, 16.6, 13.1, 8.1, 0.5", \
          "36.1, 35.1, 33, 30.2, 26.5, 21.7, 15.1" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "!CLK";
    next_state : "!D";
  }
}
