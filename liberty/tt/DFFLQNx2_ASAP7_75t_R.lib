/* DFFLQNx2_ASAP7_75t_R at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit fa90a1e
   measuring code 70e04de3ea9e9f6fdb1dfef93d814e2fb81a34b876c38f4fb9316f5a78f000ba
   CCS vectors: worst own slew +0.034 % of its run's (40 ps, 1.44 fF, rise)
   setup and hold: pushout criterion, output load 1.44 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_1, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_high, fall clk_high (the larger total charge)
   templates {delay_7x7_320_92p16 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {1.44 2.88 5.76 11.52 23.04 46.08 92.16}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFLQNx2_ASAP7_75t_R) {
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
          "58.009, 64.011, 73.361, 88.176, 113.468, 161.085, 255.048", \
          "59.523, 65.526, 74.876, 89.689, 114.983, 162.6, 256.56", \
          "62.63, 68.632, 77.982, 92.798, 118.089, 165.706, 259.669", \
          "68.896, 74.899, 84.248, 99.065, 124.358, 171.975, 265.938", \
          "79.96, 85.959, 95.305, 110.12, 135.415, 183.035, 276.999", \
          "96.394, 102.392, 111.736, 126.551, 151.849, 199.474, 293.443", \
          "119.135, 125.126, 134.452, 149.267, 174.574, 222.211, 316.187" \
        );
      }
      rise_transition (delay_7x7_320_92p16) {
        values ( \
          "22.583, 30.186, 43.224, 67.595, 116.504, 216.601, 420.808", \
          "22.583, 30.187, 43.224, 67.592, 116.505, 216.601, 420.806", \
          "22.579, 30.189, 43.225, 67.597, 116.506, 216.602, 420.807", \
          "22.593, 30.194, 43.231, 67.601, 116.507, 216.602, 420.806", \
          "22.595, 30.2, 43.24, 67.608, 116.509, 216.603, 420.807", \
          "22.693, 30.29, 43.314, 67.66, 116.538, 216.612, 420.809", \
          "22.875, 30.439, 43.43, 67.737, 116.586, 216.643, 420.826" \
        );
      }
      cell_fall (delay_7x7_320_92p16) {
        values ( \
          "64.566, 70.901, 80.702, 94.982, 117.985, 159.168, 238.526", \
          "66.072, 72.407, 82.207, 96.488, 119.491, 160.668, 240.032", \
          "69.177, 75.511, 85.312, 99.592, 122.595, 163.775, 243.136", \
          "75.429, 81.764, 91.564, 105.844, 128.847, 170.027, 249.388", \
          "86.307, 92.642, 102.443, 116.723, 139.727, 180.907, 260.27", \
          "102.06, 108.384, 118.179, 132.459, 155.464, 196.648, 276.01", \
          "123.392, 129.712, 139.506, 153.792, 176.8, 217.984, 297.345" \
        );
      }
      fall_transition (delay_7x7_320_92p16) {
        values ( \
          "24.613, 31.507, 42.355, 61.67, 99.106, 175.599, 333.267", \
          "24.609, 31.511, 42.356, 61.67, 99.105, 175.587, 333.267", \
          "24.61, 31.512, 42.357, 61.671, 99.106, 175.596, 333.267", \
          "24.614, 31.508, 42.355, 61.67, 99.106, 175.596, 333.266", \
          "24.614, 31.515, 42.359, 61.674, 99.109, 175.597, 333.267", \
          "24.596, 31.493, 42.345, 61.666, 99.108, 175.598, 333.267", \
          "24.555, 31.47, 42.341, 61.673, 99.113, 175.598, 333.264" \
        );
      }
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("42.53, 45.5, 49.75, 55.5, 61.13, 62.5, 67.5, 72.33, 77, 82, 89, 109"); values ("0.005311, 0.011157, 0.024777, 0.037549, 0.042029, 0.042378, 0.038238, 0.021324, 0.006911, 0.001805, 0.000313, 0.000097"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("43.72, 52.35, 59, 67.14, 69, 75, 82.54, 89.5, 93.5, 98.5, 111.5, 152.5"); values ("0.009245, 0.037498, 0.056981, 0.063967, 0.064759, 0.056595, 0.028982, 0.009724, 0.005601, 0.001973, 0.000138, 0.00002"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("46.37, 61.52, 69.5, 87, 91.3, 104.5, 129.12, 150, 163, 180, 224.5, 411.5"); values ("0.020183, 0.086302, 0.102683, 0.120909, 0.118677, 0.102359, 0.041165, 0.012686, 0.006846, 0.001905, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("47.74, 67, 81.45, 109, 164.21, 202.5, 298.05, 335.5, 377, 492.5, 667, 1448.5"); values ("0.026983, 0.112977, 0.146939, 0.166043, 0.145172, 0.119508, 0.044492, 0.027752, 0.013312, 0.001577, 0.000046, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("48.01, 68.5, 100.97, 121.5, 258.17, 331, 521.77, 595.5, 678.5, 908.5, 1256.5, 2831"); values ("0.028405, 0.125344, 0.175006, 0.176418, 0.148414, 0.12234, 0.044827, 0.028099, 0.013374, 0.001577, 0.000047, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("47.17, 49.75, 54.39, 59.75, 65.77, 66.75, 71.75, 76.97, 81.25, 86.75, 93.75, 115.25"); values ("0.005314, 0.010182, 0.024654, 0.036938, 0.042176, 0.042309, 0.03908, 0.021582, 0.007635, 0.001673, 0.000314, 0.000088"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("48.36, 56.99, 63.75, 71.78, 73.75, 79.75, 87.18, 94.25, 98.25, 103.25, 116.25, 158.75"); values ("0.009241, 0.037499, 0.057197, 0.063931, 0.064739, 0.056287, 0.028931, 0.009516, 0.005505, 0.001938, 0.000135, 0.000018"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("51.01, 66.16, 74, 91.5, 95.94, 109.5, 133.76, 144, 155, 184.5, 229, 418"); values ("0.020175, 0.086306, 0.102419, 0.120867, 0.118794, 0.101131, 0.041862, 0.025496, 0.012586, 0.001653, 0.000042, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("52.38, 71.75, 86.09, 113.75, 168.85, 207.25, 302.69, 340.25, 381.75, 497.25, 671.75, 1454.75"); values ("0.026983, 0.11336, 0.146959, 0.166039, 0.145164, 0.119429, 0.04449, 0.027706, 0.01329, 0.001574, 0.000046, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("52.65, 73.5, 105.6, 126, 262.81, 336, 526.41, 600.5, 683, 913, 1261.5, 2837"); values ("0.028413, 0.126479, 0.174868, 0.176437, 0.148415, 0.122202, 0.044823, 0.028028, 0.013389, 0.001577, 0.000047, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("56.52, 59.25, 63.75, 69.25, 75.13, 76.25, 81.25, 86.33, 90.75, 96.25, 103.75, 127.75"); values ("0.005316, 0.010514, 0.0247, 0.037162, 0.042117, 0.042345, 0.038783, 0.021486, 0.007348, 0.001605, 0.00028, 0.000072"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("57.72, 66.35, 73.25, 81.13, 82.75, 88.75, 96.54, 100.25, 103.75, 112.75, 126.25, 171.25"); values ("0.00923, 0.037473, 0.057552, 0.06391, 0.06475, 0.057007, 0.029491, 0.017562, 0.009491, 0.001668, 0.000167, 0.000015"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("60.37, 75.52, 83.5, 101, 105.3, 118.5, 143.12, 164, 177, 194, 239, 430.5"); values ("0.020176, 0.086261, 0.102702, 0.120902, 0.118679, 0.10236, 0.041161, 0.012681, 0.006847, 0.001893, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("61.74, 81.25, 95.45, 123.25, 178.21, 216.25, 312.05, 349.25, 391.25, 506.75, 681.25, 1467.25"); values ("0.02698, 0.113832, 0.146986, 0.166041, 0.145142, 0.119702, 0.044496, 0.027841, 0.013259, 0.001572, 0.000046, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("62.01, 82.5, 114.96, 135.5, 272.17, 345, 535.77, 609.5, 692.5, 922.5, 1271, 2849.5"); values ("0.028413, 0.125388, 0.175007, 0.176401, 0.148408, 0.122343, 0.044826, 0.028098, 0.013374, 0.001576, 0.000047, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("75.27, 78.25, 82.5, 88.25, 93.9, 95.25, 100.25, 105.1, 109.75, 115.25, 123.75, 152.75"); values ("0.005288, 0.011178, 0.024719, 0.037456, 0.041993, 0.042389, 0.038278, 0.021341, 0.006896, 0.001492, 0.000225, 0.000049"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("76.46, 85.11, 91.75, 99.9, 101.75, 107.75, 115.3, 119.25, 122.75, 131.75, 145.75, 196.25"); values ("0.009206, 0.037422, 0.057004, 0.063953, 0.064723, 0.056389, 0.029448, 0.016932, 0.009142, 0.001591, 0.000139, 0.00001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("79.12, 94.28, 102.5, 119.5, 124.07, 137.5, 161.88, 183, 196.5, 213.5, 259, 455.5"); values ("0.020122, 0.086236, 0.102964, 0.120672, 0.118755, 0.101919, 0.04113, 0.012457, 0.006557, 0.00179, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("80.5, 99.75, 114.21, 141.75, 196.97, 235.25, 330.82, 409.75, 459.75, 525.75, 700.75, 1492.25"); values ("0.026969, 0.112932, 0.146931, 0.166045, 0.145173, 0.120014, 0.043776, 0.01335, 0.007029, 0.00189, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("80.77, 101.5, 133.73, 154, 290.94, 364, 554.54, 628.5, 711, 941.5, 1290.5, 2874.5"); values ("0.02841, 0.126056, 0.174916, 0.176449, 0.148419, 0.122251, 0.044823, 0.028057, 0.013396, 0.001568, 0.000047, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("111.3, 114.25, 118.56, 124.25, 129.96, 131.25, 136.25, 141.16, 146.25, 152.25, 161.75, 202.75"); values ("0.005216, 0.010993, 0.024685, 0.037366, 0.042026, 0.042373, 0.038474, 0.02126, 0.005966, 0.001141, 0.000158, 0.000021"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("112.47, 121.16, 127.75, 135.96, 137.75, 143.75, 151.36, 158.75, 163.25, 168.75, 184.25, 246.25"); values ("0.00904, 0.037359, 0.056842, 0.063989, 0.064763, 0.056852, 0.02891, 0.008905, 0.004787, 0.001476, 0.000055, 0.000005"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("115.1, 130.33, 138.5, 155.5, 160.12, 173.5, 197.94, 208, 219.5, 250, 296.5, 505.5"); values ("0.019795, 0.086134, 0.102896, 0.120679, 0.118724, 0.101499, 0.041897, 0.025737, 0.012275, 0.00146, 0.00003, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("116.53, 136.25, 150.27, 178.25, 233.03, 271.25, 366.88, 404.25, 446.25, 562.75, 738.75, 1542.25"); values ("0.02683, 0.114448, 0.147006, 0.166037, 0.145132, 0.119565, 0.044485, 0.027778, 0.013201, 0.001524, 0.000044, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("116.82, 137.5, 169.79, 190.5, 327, 400, 590.6, 664.5, 747.5, 978.5, 1328.5, 2924.5"); values ("0.028338, 0.125884, 0.174928, 0.176386, 0.148404, 0.122278, 0.044825, 0.028065, 0.013344, 0.001552, 0.000046, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("177.39, 180.25, 184.93, 190.75, 196.39, 197.75, 202.75, 207.62, 213.25, 220.25, 234.25, 302.75"); values ("0.004776, 0.0098, 0.024378, 0.037371, 0.041889, 0.042241, 0.038322, 0.021056, 0.004922, 0.000711, 0.000067, 0.000003"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("178.55, 187.52, 194.25, 202.39, 204.25, 210.25, 217.82, 225.75, 230.75, 236.75, 254.75, 346.25"); values ("0.008304, 0.036647, 0.056937, 0.063823, 0.06458, 0.056674, 0.028722, 0.007933, 0.00402, 0.001096, 0.000018, 0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("181.22, 196.71, 205, 222, 226.55, 240, 264.38, 275, 286.5, 318.5, 367, 605.5"); values ("0.018636, 0.085476, 0.102909, 0.120644, 0.118718, 0.101352, 0.041849, 0.024969, 0.01177, 0.001198, 0.000024, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("182.78, 202.25, 216.7, 244.75, 299.47, 337.75, 433.32, 471.25, 513.25, 630.75, 808.75, 1642.25"); values ("0.026016, 0.112633, 0.146958, 0.166018, 0.145127, 0.119524, 0.044481, 0.02755, 0.013067, 0.001466, 0.000041, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("183.1, 204, 236.23, 257, 393.44, 466.5, 657.04, 731.5, 814.5, 1047, 1399, 3024.5"); values ("0.027687, 0.125869, 0.174892, 0.17638, 0.148406, 0.122255, 0.044823, 0.027951, 0.01327, 0.001512, 0.000044, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("299.41, 302.75, 307.51, 313.25, 319.14, 320.75, 325.25, 330.39, 336.25, 345.25, 372.25, 502.75"); values ("0.004045, 0.009336, 0.023637, 0.036561, 0.041685, 0.041854, 0.038884, 0.021152, 0.004313, 0.000335, 0.000007, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("300.58, 310.13, 317.25, 325.13, 327.25, 333.25, 340.56, 349.25, 354.75, 362.25, 387.25, 546.25"); values ("0.007114, 0.035094, 0.057445, 0.063612, 0.064534, 0.056037, 0.028465, 0.006675, 0.003208, 0.000576, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("303.34, 319.37, 327.5, 345, 349.27, 362.5, 387.1, 398, 410.25, 444.75, 497.25, 805.25"); values ("0.016665, 0.083963, 0.102764, 0.120731, 0.1186, 0.101806, 0.041903, 0.024567, 0.010903, 0.000828, 0.000013, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("305.11, 325.25, 339.41, 367.25, 422.21, 460.25, 556.06, 594.25, 637.25, 757.75, 940.25, 1842.25"); values ("0.024431, 0.113167, 0.146733, 0.165991, 0.145119, 0.119704, 0.044485, 0.027433, 0.012746, 0.001317, 0.000036, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("305.51, 326.5, 358.96, 379.5, 516.19, 589.5, 779.79, 854.5, 938.5, 1173.5, 1530, 3224.5"); values ("0.026328, 0.124815, 0.174924, 0.176362, 0.148417, 0.122154, 0.044822, 0.027891, 0.013112, 0.001444, 0.000041, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("46.75, 50.5, 54.61, 60.5, 67.69, 71.5, 75.5, 79.22, 83.5, 87.5, 93.5, 109.45"); values ("-0.005988, -0.011728, -0.02115, -0.03173, -0.037107, -0.037785, -0.036385, -0.023932, -0.007866, -0.002172, -0.000253, -0.000112"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("48.02, 57.46, 65, 74.03, 78.5, 84, 88.97, 95, 98.5, 102.5, 113, 152.65"); values ("-0.00983, -0.0329, -0.050536, -0.058401, -0.059219, -0.056072, -0.035061, -0.011189, -0.00603, -0.002041, -0.00014, -0.000039"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("50.54, 67.44, 87, 98.11, 100.5, 112.5, 129.11, 137.5, 146.5, 171.5, 210, 411.85"); values ("-0.018858, -0.076588, -0.114756, -0.129034, -0.13053, -0.116838, -0.055493, -0.031869, -0.014752, -0.001349, -0.000021, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("51.91, 88.62, 108.5, 135.5, 162.29, 198.5, 264.22, 294, 327.5, 424, 571, 1448.65"); values ("-0.024479, -0.151278, -0.173473, -0.183741, -0.178481, -0.150442, -0.060977, -0.03573, -0.015828, -0.001196, -0.000022, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("52.21, 86.5, 107.64, 156.5, 241.65, 310, 440.91, 499.5, 565.5, 758.5, 1052, 2831.05"); values ("-0.025751, -0.146408, -0.184682, -0.199793, -0.185693, -0.154834, -0.061609, -0.036257, -0.016018, -0.001172, -0.000025, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("51.38, 54.75, 59.24, 65.25, 72.32, 76.25, 80.25, 83.85, 87.75, 92.25, 98.25, 115.7"); values ("-0.005987, -0.011003, -0.02114, -0.031898, -0.037076, -0.037809, -0.036102, -0.024025, -0.008843, -0.001993, -0.000268, -0.000103"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("52.65, 62.09, 69.25, 78.66, 82.75, 88.75, 93.6, 99.75, 103.25, 107.25, 117.75, 158.9"); values ("-0.009833, -0.032899, -0.049929, -0.05844, -0.059296, -0.055857, -0.034935, -0.010881, -0.005888, -0.00199, -0.000139, -0.000036"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("55.17, 72.07, 91.75, 102.74, 105.25, 117.25, 133.74, 142.25, 151.25, 176.25, 214.75, 418.1"); values ("-0.018859, -0.076588, -0.114982, -0.128975, -0.130541, -0.116497, -0.055448, -0.031593, -0.014623, -0.001337, -0.000021, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("56.55, 93.25, 113, 140.5, 166.92, 203, 268.84, 298.5, 332, 428.5, 575.5, 1454.9"); values ("-0.024479, -0.151281, -0.173414, -0.183763, -0.17845, -0.150615, -0.060992, -0.035815, -0.015866, -0.001199, -0.000022, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("56.84, 91.25, 112.27, 160.75, 246.28, 314.75, 445.54, 504.25, 570.25, 762.75, 1056.25, 2837.3"); values ("-0.025749, -0.146778, -0.184618, -0.1998, -0.185713, -0.154755, -0.061605, -0.036209, -0.01601, -0.001184, -0.000024, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("60.73, 64.25, 68.59, 74.75, 81.68, 85.75, 89.75, 93.2, 97.75, 102.25, 108.25, 128.2"); values ("-0.005984, -0.011292, -0.021159, -0.032029, -0.037057, -0.037898, -0.035929, -0.023789, -0.007128, -0.00165, -0.000221, -0.000089"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("62.01, 71.45, 78.75, 88.01, 92.25, 97.75, 102.96, 109.25, 112.75, 116.75, 127.75, 171.4"); values ("-0.009836, -0.032872, -0.050208, -0.058465, -0.059107, -0.056639, -0.035048, -0.010411, -0.005748, -0.001894, -0.000118, -0.000032"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("64.53, 81.42, 101.25, 112.09, 114.75, 126.25, 143.09, 160.25, 171.25, 185.75, 224.25, 430.6"); values ("-0.018863, -0.076611, -0.11521, -0.129014, -0.130293, -0.118248, -0.054152, -0.014491, -0.007448, -0.001595, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("65.9, 102.61, 122.5, 149.5, 176.27, 212.5, 278.2, 308, 341.5, 438, 585, 1467.4"); values ("-0.024478, -0.151253, -0.173532, -0.183767, -0.178495, -0.150415, -0.060976, -0.035717, -0.015822, -0.001196, -0.000022, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("66.2, 100.75, 121.63, 170.25, 255.64, 324.25, 454.9, 513.25, 579.75, 772.25, 1065.75, 2849.8"); values ("-0.025746, -0.147162, -0.184618, -0.199801, -0.185714, -0.154667, -0.061605, -0.036333, -0.015983, -0.001183, -0.000025, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("79.48, 83.25, 87.35, 93.25, 100.43, 104.25, 108.25, 111.96, 116.25, 121.25, 128.25, 153.2"); values ("-0.005985, -0.011733, -0.021152, -0.031744, -0.037102, -0.037788, -0.03635, -0.023963, -0.007688, -0.001396, -0.000185, -0.000067"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("80.76, 90.2, 97.75, 106.76, 111.25, 116.75, 121.71, 125.25, 128.25, 135.75, 147.25, 196.4"); values ("-0.009835, -0.032881, -0.050639, -0.058375, -0.059139, -0.055752, -0.035631, -0.019717, -0.010239, -0.001529, -0.000153, -0.000024"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("83.28, 100.17, 119.75, 130.84, 133.25, 145.25, 161.84, 179.25, 190.25, 204.75, 243.75, 455.6"); values ("-0.018862, -0.076621, -0.114747, -0.129097, -0.13057, -0.117616, -0.054005, -0.014148, -0.007326, -0.001548, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("84.65, 121.36, 141.5, 168.5, 195.03, 231, 296.95, 326.5, 360, 457, 604.5, 1492.4"); values ("-0.024467, -0.151255, -0.173726, -0.183723, -0.178454, -0.150729, -0.061008, -0.035904, -0.015881, -0.001174, -0.000022, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("84.94, 119.25, 140.38, 188.75, 274.39, 342.75, 473.65, 532.25, 598.25, 791.25, 1085.25, 2874.8"); values ("-0.025738, -0.146446, -0.184619, -0.1998, -0.185713, -0.154822, -0.061608, -0.036252, -0.016016, -0.001172, -0.000024, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("115.36, 118.75, 123.22, 129.25, 136.31, 140.25, 144.25, 147.84, 152.75, 158.25, 166.25, 203.2"); values ("-0.005985, -0.011044, -0.021125, -0.031876, -0.037076, -0.037838, -0.036204, -0.023703, -0.006113, -0.000929, -0.000134, -0.000036"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("116.64, 126.07, 133.25, 142.64, 146.75, 152.25, 157.59, 164.25, 167.75, 172.75, 185.25, 246.4"); values ("-0.009844, -0.032901, -0.04993, -0.058491, -0.059078, -0.057, -0.034978, -0.009415, -0.005253, -0.001324, -0.000073, -0.000013"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("119.15, 136.05, 155.75, 166.72, 169.25, 181.25, 197.72, 215.25, 226.25, 241.25, 280.75, 505.6"); values ("-0.018835, -0.076576, -0.115, -0.129043, -0.130583, -0.117279, -0.053942, -0.013988, -0.007236, -0.001449, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("120.51, 157.24, 177, 204.5, 230.91, 267, 332.84, 362.5, 396, 493.5, 641.5, 1542.4"); values ("-0.02442, -0.151235, -0.173433, -0.183771, -0.17845, -0.150588, -0.060982, -0.035825, -0.015822, -0.001144, -0.000022, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("120.81, 155.25, 176.26, 224.75, 310.27, 378.75, 509.53, 568.25, 634.25, 827.75, 1122.25, 2924.8"); values ("-0.025706, -0.146782, -0.184616, -0.199801, -0.185714, -0.15475, -0.061603, -0.03621, -0.015986, -0.001156, -0.000024, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("181.12, 188.99, 195.25, 202.06, 205.75, 210.25, 213.58, 218.75, 221.75, 225.25, 236.25, 303.2"); values ("-0.005941, -0.019681, -0.032971, -0.037043, -0.037981, -0.035828, -0.023458, -0.005722, -0.002669, -0.000659, -0.000074, -0.000008"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("182.4, 191.83, 199.25, 208.38, 212.75, 218.25, 223.32, 230.25, 234.25, 239.75, 254.75, 346.4"); values ("-0.009781, -0.032953, -0.050395, -0.058515, -0.059205, -0.05643, -0.034768, -0.008809, -0.00442, -0.000954, -0.000036, -0.000003"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("184.89, 201.8, 221.75, 232.46, 235.25, 246.75, 263.46, 281.25, 292.75, 308.25, 349.75, 605.6"); values ("-0.018754, -0.076637, -0.115496, -0.128963, -0.130317, -0.11796, -0.053952, -0.013571, -0.006806, -0.001239, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("186.27, 222.98, 243, 270, 296.65, 332.5, 398.58, 462, 503.5, 560.5, 710, 1642.4"); values ("-0.024398, -0.151345, -0.173583, -0.183742, -0.178431, -0.15185, -0.059473, -0.015395, -0.007717, -0.001453, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("186.58, 220.75, 242, 290.75, 376.01, 444.75, 575.27, 633.75, 700.25, 894.75, 1190.75, 3024.8"); values ("-0.025721, -0.146146, -0.184676, -0.19978, -0.185715, -0.15459, -0.0616, -0.036298, -0.015919, -0.001125, -0.000024, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("302.51, 310.36, 316.25, 323.39, 327.25, 331.25, 334.92, 338.25, 340.75, 348.25, 371.25, 503.2"); values ("-0.005857, -0.019828, -0.032582, -0.037125, -0.03778, -0.036216, -0.024078, -0.010995, -0.004544, -0.000222, -0.00003, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("303.77, 313.19, 320.25, 329.71, 333.75, 339.75, 344.66, 352.25, 356.75, 363.25, 385.75, 546.4"); values ("-0.009657, -0.033129, -0.049951, -0.058532, -0.059293, -0.056138, -0.034329, -0.007286, -0.003426, -0.000536, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("306.25, 323.12, 342.75, 353.79, 356.25, 368.25, 384.79, 403.25, 415.25, 432.25, 477.25, 805.6"); values ("-0.018646, -0.076959, -0.114628, -0.129065, -0.130574, -0.117626, -0.053721, -0.012658, -0.006178, -0.000888, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("307.65, 344.31, 364.5, 391.5, 417.98, 453.75, 519.91, 550.25, 584.25, 684.75, 837.25, 1842.4"); values ("-0.024422, -0.151555, -0.173642, -0.183727, -0.178437, -0.15096, -0.060985, -0.035328, -0.015323, -0.000957, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("307.97, 342.25, 363.34, 411.75, 497.34, 565.75, 696.61, 755.75, 822.75, 1019.25, 1318.75, 3224.8"); values ("-0.025807, -0.146741, -0.184597, -0.199837, -0.185713, -0.154788, -0.061595, -0.036041, -0.015687, -0.001056, -0.000023, 0"); }
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.4725;
    rise_capacitance : 0.4725;
    fall_capacitance : 0.4724;
    rise_capacitance_range (0.4689, 0.4725);
    fall_capacitance_range (0.469, 0.4724);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3223, 0.3279, 0.3337, 0.3397, 0.3457, 0.352, 0.3589");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.3252, 0.3311, 0.3366, 0.3417, 0.3466, 0.3514, 0.3565");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6156, 0.6136, 0.6091, 0.6041, 0.5986, 0.5928, 0.586");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6128, 0.6106, 0.6063, 0.602, 0.5978, 0.5934, 0.5884");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5395;
    rise_capacitance : 0.5395;
    fall_capacitance : 0.5393;
    rise_capacitance_range (0.4859, 0.5395);
    fall_capacitance_range (0.4259, 0.5393);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.4077, 0.4175, 0.4262, 0.4363, 0.4514, 0.4732, 0.4853");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.406, 0.4165, 0.4275, 0.4425, 0.4634, 0.475, 0.4805");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6509, 0.6495, 0.6471, 0.6384, 0.6244, 0.6042, 0.5937");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6445, 0.6512, 0.6427, 0.6295, 0.6102, 0.6011, 0.5982");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_falling;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "11.8, 13.1, 16.2, 22.4, 32.3, 45.9, 64.4", \
          "10.1, 11.7, 14.8, 21, 30.8, 44.7, 62.9", \
          "8.1, 9.7, 12.7, 18.9, 29, 42.8, 61.3", \
          "5.6, 7, 10.1, 16.3, 26.3, 40.4, 59", \
          "1.7, 3.1, 6.2, 12.6, 23.3, 37.5, 56.6", \
          "-4.9, -3.5, -0.5, 6.3, 18.2, 33.7, 53.5", \
          "-13.2, -11.7, -8.8, -2.6, 9.3, 26.5, 48.8" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "-4.3, -3.3, -1, 2.3, 6.7, 13, 21.8", \
          "-5.5, -4.3, -2.2, 1, 5.5, 11.7, 20.7", \
          "-7.6, -6.4, -4.3, -1.1, 3.6, 9.9, 19.1", \
          "-10.7, -9.5, -7.4, -4.2, 0.3, 6.6, 15.8", \
          "-14.7, -13.5, -11.2, -7.6, -3.2, 2.9, 11.7", \
          "-20.8, -19.4, -16.9, -12.9, -8, -2, 6.9", \
          "-29.7, -28.3, -25.6, -21.4, -16.3, -9.9, -0.9" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_falling;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "-3.1, -4.7, -8.2, -14.7, -25.6, -40.7, -60.2", \
          "-1.8, -3.5, -6.7, -13.3, -24.4, -39.3, -58.7", \
          "0.2, -1.4, -4.7, -11.2, -22.1, -37.2, -56.9", \
          "4.1, 2.7, -0.5, -7.3, -18.6, -34.1, -54.2", \
          "10.6, 9, 5.7, -1.1, -12.7, -29, -50.3", \
          "19.7, 18.1, 14.8, 8.2, -3.4, -21, -43.8", \
          "32.5, 30.7, 27.4, 20.9, 9.4, -8.1, -32.4" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "9.4, 8.2, 6.3, 3.1, -2.1, -9.1, -18.9", \
          "10.4, 9.4, 7.5, 4.3, -0.9, -7.9, -17.9", \
          "12.5, 11.5, 9.4, 6.2, 1.2, -6, -16", \
          "16.5, 15.3, 13, 9.6, 4.6, -2.7, -12.6", \
          "22.5, 21, 18.3, 14.3, 8.9, 1.7, -8.2", \
          "31, 29.3, 26.5, 21.7, 15.2, 7.2, -2.7", \
          "43.4, 41.7, 38.3, 32.8, 25.6, 16.6, 5.7" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "!CLK";
    next_state : "!D";
  }
}
