/* DFFLQNx2_ASAP7_75t_SL at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit fa90a1e
   measuring code 70e04de3ea9e9f6fdb1dfef93d814e2fb81a34b876c38f4fb9316f5a78f000ba
   CCS vectors: worst own slew +0.041 % of its run's (320 ps, 1.44 fF, fall)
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
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("24.65, 29.5, 31.99, 37.5, 41.19, 41.5, 45, 50.02, 54.5, 61, 71, 109"); values ("0.006667, 0.015535, 0.022173, 0.05065, 0.059145, 0.059485, 0.053105, 0.021709, 0.006856, 0.001236, 0.000155, 0.000017"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("25.33, 30.5, 33.43, 39.5, 44.65, 45, 49.5, 56.33, 62.5, 71.5, 86, 152.5"); values ("0.011557, 0.027583, 0.041003, 0.07913, 0.092441, 0.092571, 0.078845, 0.034871, 0.00988, 0.001296, 0.00009, 0.000002"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("26.81, 39.32, 45.5, 57, 61, 69.5, 90.03, 108, 119.5, 135.5, 177.5, 411.5"); values ("0.023613, 0.105356, 0.146969, 0.164913, 0.161386, 0.139402, 0.050296, 0.01414, 0.007224, 0.001596, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("27.59, 43.5, 53.36, 74.5, 113.68, 188.5, 216.98, 284, 328.5, 389, 548, 1448.5"); values ("0.03057, 0.1548, 0.200326, 0.228698, 0.198439, 0.091129, 0.054212, 0.014949, 0.00754, 0.001618, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("27.75, 45, 67.55, 84.5, 181.74, 327.5, 385.77, 447.5, 519, 727, 1044, 2831"); values ("0.032068, 0.174818, 0.239073, 0.244561, 0.201881, 0.092494, 0.056837, 0.033507, 0.015131, 0.001246, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("28.83, 33.75, 36.17, 41.75, 45.37, 45.75, 49.25, 54.2, 58.75, 65.25, 75.25, 115.25"); values ("0.006665, 0.015662, 0.022204, 0.050951, 0.059048, 0.05951, 0.052771, 0.021645, 0.006721, 0.001222, 0.000152, 0.000015"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("29.51, 34.75, 37.6, 43.75, 48.83, 49.25, 53.75, 60.5, 66.75, 75.75, 91.25, 158.75"); values ("0.011553, 0.02791, 0.040991, 0.079414, 0.092302, 0.09254, 0.078515, 0.03488, 0.009709, 0.001263, 0.00007, 0.000002"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("30.99, 43.5, 49.5, 61, 65.18, 74, 94.2, 103, 112.5, 140, 182.5, 418"); values ("0.023611, 0.105323, 0.146234, 0.164854, 0.161546, 0.137512, 0.051275, 0.030471, 0.013808, 0.001193, 0.000031, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("31.76, 47.75, 57.53, 78.75, 117.86, 192.75, 221.15, 252.25, 288.25, 393.25, 552.25, 1454.75"); values ("0.030571, 0.155378, 0.200328, 0.228636, 0.198421, 0.090457, 0.056398, 0.033277, 0.015027, 0.00122, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("31.93, 49, 71.73, 88.5, 185.92, 332, 389.95, 451.5, 523, 731, 1047.5, 2837"); values ("0.032072, 0.173798, 0.239193, 0.244596, 0.201888, 0.092258, 0.05685, 0.033561, 0.015156, 0.001248, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("37.29, 41.75, 44.63, 50.25, 53.83, 54.25, 57.75, 62.67, 67.25, 74.25, 84.75, 127.75"); values ("0.006647, 0.014714, 0.022182, 0.05114, 0.059008, 0.059467, 0.052531, 0.021584, 0.006593, 0.001023, 0.000142, 0.000011"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("37.97, 46.07, 52.25, 57.3, 57.75, 62.25, 68.97, 72.25, 75.75, 84.75, 100.75, 171.25"); values ("0.011507, 0.038251, 0.081093, 0.092224, 0.092523, 0.07801, 0.035422, 0.020198, 0.00919, 0.001076, 0.000092, 0.000002"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("39.45, 51.96, 58, 69.5, 73.64, 82, 102.67, 111.5, 121, 148.5, 191, 430.5"); values ("0.023553, 0.105358, 0.146397, 0.164912, 0.161307, 0.139261, 0.051279, 0.030387, 0.013777, 0.001191, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("40.23, 56.25, 66, 87.25, 126.32, 201.25, 229.62, 260.75, 296.75, 401.75, 561.75, 1467.25"); values ("0.030559, 0.155521, 0.200364, 0.22869, 0.198426, 0.090387, 0.056388, 0.033256, 0.015019, 0.001218, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("40.39, 57.5, 80.19, 97, 194.38, 340, 398.41, 460, 531.5, 739.5, 1056.5, 2849.5"); values ("0.032072, 0.174045, 0.23917, 0.244585, 0.201889, 0.092588, 0.056834, 0.033553, 0.01515, 0.001248, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("53.73, 58.25, 61.15, 66.75, 70.34, 70.75, 74.25, 79.17, 83.75, 91.25, 103.25, 152.75"); values ("0.00632, 0.014639, 0.022195, 0.051145, 0.059078, 0.059533, 0.052604, 0.021641, 0.00652, 0.000841, 0.00011, 0.000006"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("54.4, 62.59, 68.75, 73.8, 74.25, 78.75, 85.47, 88.75, 92.25, 101.25, 117.25, 196.25"); values ("0.01097, 0.038239, 0.08126, 0.092342, 0.09253, 0.078011, 0.035407, 0.020219, 0.009191, 0.001077, 0.000082, 0.000001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("55.89, 68.47, 74.5, 86, 90.14, 98.5, 119.17, 128, 137.5, 165.5, 208.5, 455.5"); values ("0.022868, 0.105323, 0.146499, 0.164965, 0.161332, 0.139259, 0.051272, 0.030406, 0.013713, 0.001105, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("56.7, 72.75, 82.5, 103.75, 142.82, 217.75, 246.12, 277.25, 313.75, 418.75, 578.75, 1492.25"); values ("0.030114, 0.155613, 0.200394, 0.228681, 0.198423, 0.090388, 0.056393, 0.033235, 0.014878, 0.001207, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("56.88, 74, 96.7, 113.5, 210.88, 356.5, 414.91, 476.5, 548, 756.5, 1073.5, 2874.5"); values ("0.031701, 0.174023, 0.239175, 0.24462, 0.201897, 0.092583, 0.056834, 0.033556, 0.015141, 0.001235, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("84.64, 89.75, 92.4, 98.25, 101.63, 102.25, 105.75, 110.48, 115.25, 123.25, 137.25, 202.75"); values ("0.005676, 0.01472, 0.021995, 0.051925, 0.058715, 0.059364, 0.051505, 0.021465, 0.006114, 0.000671, 0.000076, 0.000002"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("85.3, 93.83, 100.15, 105.09, 105.25, 109.75, 116.76, 120.25, 123.75, 133.25, 151.25, 246.25"); values ("0.009878, 0.037386, 0.081834, 0.092118, 0.092736, 0.079646, 0.035547, 0.019397, 0.00872, 0.000872, 0.000052, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("86.83, 99.7, 106, 117.5, 121.42, 130, 150.44, 159, 169, 197.5, 241, 505.5"); values ("0.021176, 0.104169, 0.147231, 0.164813, 0.161432, 0.138429, 0.051316, 0.030942, 0.013424, 0.001008, 0.000029, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("87.73, 104.25, 113.76, 134.75, 174.09, 248.75, 277.38, 308.75, 345.25, 450.75, 611.75, 1542.25"); values ("0.028655, 0.156548, 0.200047, 0.228718, 0.198456, 0.090754, 0.056379, 0.033093, 0.014797, 0.001176, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("87.92, 105, 127.96, 145, 242.14, 388, 446.18, 508, 579.5, 788.5, 1106.5, 2924.5"); values ("0.030362, 0.172046, 0.239352, 0.244524, 0.201886, 0.092413, 0.056831, 0.033481, 0.015099, 0.00122, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("143.67, 148.75, 152.12, 157.75, 161.46, 162.25, 165.25, 170.33, 175.75, 184.25, 203.75, 302.75"); values ("0.004672, 0.012609, 0.021166, 0.050226, 0.058794, 0.058614, 0.053151, 0.021328, 0.004962, 0.000511, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("144.33, 149.75, 153.54, 159.75, 164.91, 165.25, 169.75, 176.61, 183.75, 194.25, 216.25, 346.25"); values ("0.008198, 0.02277, 0.039312, 0.078558, 0.092145, 0.092327, 0.079051, 0.034488, 0.007546, 0.0007, 0.000004, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("145.93, 159.42, 165.5, 177, 181.21, 190, 210.25, 229, 241.5, 259, 304.5, 605.5"); values ("0.018373, 0.101171, 0.146244, 0.164581, 0.161412, 0.13834, 0.050124, 0.013118, 0.006318, 0.001147, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("146.96, 163.75, 173.51, 194.75, 233.88, 308.75, 337.17, 368.75, 405.25, 512.25, 674.75, 1642.25"); values ("0.026063, 0.153082, 0.199796, 0.228543, 0.198416, 0.090494, 0.05638, 0.032971, 0.014687, 0.0011, 0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("147.2, 165, 187.73, 205, 301.93, 448, 505.96, 568, 640, 850, 1170.5, 3024.5"); values ("0.027951, 0.172031, 0.239031, 0.244421, 0.201885, 0.092269, 0.056842, 0.033404, 0.014981, 0.001185, 0.000018, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("257.25, 263.25, 267.13, 273.25, 276.87, 277.75, 281.25, 285.9, 291.75, 302.25, 332.25, 502.75"); values ("0.003306, 0.010777, 0.019418, 0.049295, 0.057302, 0.057872, 0.049872, 0.020654, 0.004259, 0.000248, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("257.91, 264.25, 268.56, 275.25, 280.32, 280.75, 285.25, 292.15, 299.75, 312.25, 342.75, 546.25"); values ("0.00592, 0.01956, 0.036529, 0.077323, 0.090552, 0.090787, 0.078131, 0.034143, 0.006449, 0.000309, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("259.64, 274.52, 281, 293, 296.62, 305.5, 325.73, 335, 345.5, 377, 425.25, 805.25"); values ("0.014277, 0.094077, 0.146126, 0.163855, 0.160709, 0.136991, 0.051226, 0.029429, 0.012005, 0.000525, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("260.92, 279.25, 288.77, 310.75, 349.29, 424.25, 452.59, 484.75, 521.75, 630.75, 797.25, 1842.25"); values ("0.021825, 0.149469, 0.198297, 0.228058, 0.198343, 0.090414, 0.05636, 0.032603, 0.014327, 0.000985, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("261.24, 280.5, 303.06, 320.5, 417.33, 563, 621.37, 684, 756.5, 969, 1292.5, 3224.5"); values ("0.023914, 0.169082, 0.238084, 0.244227, 0.201896, 0.092547, 0.056812, 0.033218, 0.014784, 0.001113, 0.000018, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("25.56, 31.81, 39, 41.95, 44, 46.5, 50.72, 54.5, 57.5, 61.5, 73.5, 109.45"); values ("-0.008047, -0.024225, -0.046464, -0.054602, -0.056518, -0.05151, -0.021602, -0.007248, -0.004509, -0.001909, -0.00014, -0.000026"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("26.14, 33.44, 41.5, 45.69, 47.5, 51.5, 56.77, 59.5, 62.5, 71, 85, 152.65"); values ("-0.012974, -0.042264, -0.074399, -0.086101, -0.087355, -0.079703, -0.039958, -0.02275, -0.010691, -0.001306, -0.000131, -0.000006"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("27.35, 39.9, 54, 62.22, 63, 71.5, 86.32, 93.5, 101.5, 125, 162.5, 411.85"); values ("-0.024272, -0.104213, -0.158128, -0.176689, -0.177952, -0.157625, -0.066544, -0.037486, -0.015928, -0.000948, -0.00002, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("28.03, 38.5, 55.01, 69.5, 88.5, 109.72, 131, 191.31, 246.5, 335, 470.5, 1448.65"); values ("-0.030999, -0.110487, -0.190503, -0.237024, -0.250205, -0.237664, -0.202745, -0.069729, -0.016405, -0.001079, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("28.17, 42.5, 69.19, 105, 168.55, 208, 329.08, 379.5, 438, 614.5, 884, 2831.05"); values ("-0.032481, -0.141025, -0.249261, -0.272515, -0.245578, -0.207273, -0.071424, -0.042646, -0.017631, -0.000928, -0.000042, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("29.75, 36, 43.25, 46.14, 48.25, 50.75, 54.9, 58.75, 61.75, 65.75, 77.75, 115.7"); values ("-0.008055, -0.024209, -0.046655, -0.054603, -0.056578, -0.051227, -0.021615, -0.0071, -0.004466, -0.001886, -0.00013, -0.000023"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("30.33, 37.63, 45.75, 49.87, 51.75, 55.75, 60.96, 63.75, 66.75, 75.25, 89.75, 158.9"); values ("-0.012987, -0.042244, -0.074769, -0.086069, -0.087285, -0.079284, -0.039837, -0.022459, -0.010558, -0.001285, -0.000124, -0.000006"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("31.54, 44.09, 58.25, 66.41, 67.25, 75.75, 90.51, 97.75, 105.75, 129.25, 166.75, 418.1"); values ("-0.024275, -0.104188, -0.158363, -0.176622, -0.177943, -0.157315, -0.06651, -0.037279, -0.015843, -0.000943, -0.00002, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("32.21, 42.5, 59.2, 74, 93, 113.91, 135.5, 195.49, 250.5, 339.5, 475, 1454.9"); values ("-0.031002, -0.10927, -0.190635, -0.237617, -0.250107, -0.237693, -0.202113, -0.069756, -0.016482, -0.001053, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("32.36, 46.75, 73.38, 109.25, 172.74, 212.25, 333.27, 383.75, 442.25, 618.75, 888.25, 2837.3"); values ("-0.032482, -0.141333, -0.249259, -0.272516, -0.245573, -0.20721, -0.071423, -0.042614, -0.017618, -0.000927, -0.000042, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("38.25, 44.49, 51.75, 54.63, 56.75, 59.25, 63.39, 67.25, 70.25, 74.75, 87.25, 128.2"); values ("-0.008072, -0.024219, -0.046679, -0.0546, -0.056577, -0.051175, -0.021608, -0.00709, -0.004429, -0.001705, -0.000109, -0.000019"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("38.83, 46.12, 54.25, 58.37, 60.25, 64.25, 69.45, 72.25, 75.25, 83.75, 98.25, 171.4"); values ("-0.01301, -0.042261, -0.074667, -0.086056, -0.087388, -0.079321, -0.039889, -0.022398, -0.010538, -0.001283, -0.000117, -0.000004"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("40.03, 52.58, 66.75, 74.9, 75.75, 84.25, 99, 106.25, 114.25, 137.75, 175.25, 430.6"); values ("-0.024258, -0.104205, -0.158388, -0.176612, -0.177935, -0.157264, -0.066508, -0.037249, -0.01583, -0.000943, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("40.71, 51, 67.69, 82.5, 101.5, 122.4, 144, 203.99, 259, 348, 483.5, 1467.4"); values ("-0.030989, -0.109337, -0.190636, -0.237636, -0.250111, -0.237683, -0.202068, -0.069747, -0.016483, -0.001055, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("40.85, 55.25, 81.87, 117.75, 181.23, 220.75, 341.76, 392.25, 450.75, 627.25, 896.75, 2849.8"); values ("-0.032479, -0.141394, -0.24926, -0.272516, -0.245573, -0.207199, -0.071423, -0.042609, -0.017616, -0.000927, -0.000042, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("54.74, 60.96, 68.25, 71.09, 73.25, 75.75, 79.85, 83.75, 86.75, 91.75, 104.75, 153.2"); values ("-0.008103, -0.024305, -0.046802, -0.054619, -0.056621, -0.050949, -0.021538, -0.007009, -0.004366, -0.001533, -0.000092, -0.000012"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("55.31, 62.59, 70.75, 74.82, 76.75, 80.75, 85.9, 88.75, 91.75, 100.75, 116.25, 196.4"); values ("-0.013019, -0.042383, -0.074948, -0.086078, -0.087383, -0.079046, -0.039848, -0.022219, -0.01029, -0.001071, -0.000098, -0.000003"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("56.5, 69.04, 83.25, 91.36, 92.25, 100.75, 115.46, 122.75, 130.75, 154.25, 192.25, 455.6"); values ("-0.024167, -0.104422, -0.158405, -0.176545, -0.177952, -0.157055, -0.066475, -0.037103, -0.015772, -0.000937, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("57.18, 67.5, 84.15, 99, 118, 138.86, 160.5, 220.45, 275.5, 364.5, 500.5, 1492.4"); values ("-0.030958, -0.109653, -0.190675, -0.237718, -0.250088, -0.237681, -0.201992, -0.069739, -0.016461, -0.001052, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("57.33, 71.75, 98.33, 134.25, 197.69, 237.25, 358.21, 408.75, 467.25, 643.75, 913.75, 2874.8"); values ("-0.032492, -0.141685, -0.249269, -0.272514, -0.245569, -0.207165, -0.071435, -0.042585, -0.017608, -0.000926, -0.000041, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("85.86, 92.18, 99.25, 102.3, 104.25, 106.75, 111.05, 115.25, 118.75, 124.25, 138.75, 203.2"); values ("-0.007762, -0.024116, -0.046338, -0.054742, -0.056652, -0.052231, -0.021484, -0.006346, -0.003799, -0.00118, -0.000053, -0.000004"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("86.43, 93.81, 101.75, 106.03, 107.75, 111.75, 117.09, 120.25, 123.25, 132.75, 149.75, 246.4"); values ("-0.012523, -0.042118, -0.074343, -0.086428, -0.087513, -0.080318, -0.039963, -0.020669, -0.009518, -0.000844, -0.000069, -0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("87.62, 100.25, 114.25, 122.54, 123.25, 131.75, 146.64, 161.75, 171.75, 186.25, 224.75, 505.6"); values ("-0.023443, -0.10428, -0.158137, -0.176888, -0.178033, -0.159189, -0.064641, -0.01547, -0.007574, -0.001149, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("88.33, 98.5, 115.34, 130, 149, 170.04, 191.5, 251.63, 307, 396.5, 533, 1542.4"); values ("-0.030352, -0.108463, -0.190805, -0.237382, -0.250167, -0.237674, -0.202384, -0.069713, -0.016276, -0.001014, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("88.49, 103.25, 129.52, 165.25, 228.87, 268.75, 389.4, 440.25, 498.75, 675.75, 946.25, 2924.8"); values ("-0.031956, -0.143415, -0.249222, -0.272562, -0.245612, -0.206802, -0.071419, -0.042422, -0.017527, -0.000906, -0.000041, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("145.24, 151.83, 158.75, 161.96, 163.75, 166.75, 170.7, 172.75, 175.75, 186.25, 200.35, 303.2"); values ("-0.007062, -0.023541, -0.046184, -0.054721, -0.057008, -0.050134, -0.022013, -0.012489, -0.005255, -0.000638, -0.000055, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("145.83, 153.45, 161.25, 165.68, 167.25, 171.25, 176.75, 179.75, 183.25, 193.75, 215.25, 346.4"); values ("-0.01149, -0.041399, -0.074136, -0.086503, -0.087409, -0.081023, -0.040073, -0.021351, -0.008594, -0.000551, -0.000038, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("147.05, 159.88, 173.75, 182.18, 182.75, 191.25, 206.28, 221.75, 232.25, 247.25, 287.75, 605.6"); values ("-0.021928, -0.103748, -0.157858, -0.176986, -0.17806, -0.160009, -0.064557, -0.014725, -0.006995, -0.000938, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("147.81, 158.5, 174.96, 189.5, 208.5, 229.66, 251, 311.25, 367, 457.5, 595.5, 1642.4"); values ("-0.028971, -0.110591, -0.190687, -0.237135, -0.250238, -0.237673, -0.202656, -0.069679, -0.016044, -0.000946, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("147.99, 162.75, 189.14, 225.25, 288.49, 328.25, 449.02, 499.75, 558.75, 736.75, 1008.75, 3024.8"); values ("-0.030682, -0.142633, -0.249337, -0.272548, -0.245547, -0.206947, -0.071421, -0.042472, -0.017414, -0.000871, -0.000041, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("259.39, 266.66, 274.25, 277.1, 279.25, 281.75, 285.97, 291.25, 296.25, 304.75, 331.25, 503.2"); values ("-0.005889, -0.021824, -0.046644, -0.053962, -0.055937, -0.051124, -0.020549, -0.004611, -0.002461, -0.000337, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("260, 268.3, 276.75, 280.81, 282.75, 286.75, 291.98, 298.75, 303.75, 310.75, 340.75, 546.4"); values ("-0.009738, -0.038824, -0.074958, -0.085471, -0.086726, -0.07955, -0.03778, -0.007418, -0.003479, -0.000475, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("261.29, 274.8, 289.25, 297.27, 298.25, 306.75, 321.37, 337.25, 348.25, 364.25, 400.35, 805.6"); values ("-0.019183, -0.100227, -0.159706, -0.176351, -0.177847, -0.157984, -0.064282, -0.014007, -0.006383, -0.000799, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("262.16, 289.97, 304.5, 323.5, 344.68, 366, 426.26, 452.25, 482.25, 574.75, 715.75, 1842.4"); values ("-0.026206, -0.205762, -0.231761, -0.249604, -0.236783, -0.20197, -0.071023, -0.041673, -0.016866, -0.000679, -0.000035, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("262.38, 277.75, 304.15, 339.75, 403.48, 443.25, 564.01, 614.75, 674.25, 854.25, 1129.25, 3224.8"); values ("-0.02803, -0.140984, -0.249322, -0.272622, -0.245633, -0.206917, -0.071417, -0.042463, -0.017247, -0.000805, -0.00004, 0"); }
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
