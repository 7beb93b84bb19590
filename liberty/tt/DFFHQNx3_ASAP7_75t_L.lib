/* DFFHQNx3_ASAP7_75t_L at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit fa90a1e
   measuring code 70e04de3ea9e9f6fdb1dfef93d814e2fb81a34b876c38f4fb9316f5a78f000ba
   CCS vectors: worst own slew -0.038 % of its run's (5 ps, 1.44 fF, rise)
   setup and hold: pushout criterion, output load 1.44 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_low, fall clk_low (the larger total charge)
   templates {delay_7x7_320_92p16 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {1.44 2.88 5.76 11.52 23.04 46.08 92.16}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFHQNx3_ASAP7_75t_L) {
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
          "49.478, 52.981, 58.843, 68.607, 84.463, 112.218, 164.778", \
          "50.665, 54.168, 60.03, 69.793, 85.65, 113.405, 165.962", \
          "53.025, 56.528, 62.39, 72.154, 88.01, 115.765, 168.325", \
          "56.794, 60.297, 66.159, 75.923, 91.779, 119.535, 172.095", \
          "61.83, 65.332, 71.194, 80.959, 96.814, 124.57, 177.13", \
          "68.315, 71.817, 77.678, 87.442, 103.296, 131.049, 183.609", \
          "76.245, 79.745, 85.599, 95.359, 111.211, 138.965, 191.525" \
        );
      }
      rise_transition (delay_7x7_320_92p16) {
        values ( \
          "20.369, 24.758, 32.997, 47.695, 75.517, 131.324, 245.467", \
          "20.371, 24.757, 32.999, 47.692, 75.517, 131.323, 245.461", \
          "20.372, 24.759, 33.003, 47.695, 75.516, 131.324, 245.467", \
          "20.371, 24.763, 33.004, 47.698, 75.521, 131.326, 245.468", \
          "20.377, 24.767, 33.008, 47.705, 75.527, 131.33, 245.47", \
          "20.41, 24.792, 33.029, 47.717, 75.533, 131.332, 245.469", \
          "20.445, 24.823, 33.057, 47.739, 75.55, 131.345, 245.475" \
        );
      }
      cell_fall (delay_7x7_320_92p16) {
        values ( \
          "51.904, 55.656, 61.963, 72.008, 87.372, 112.796, 158.622", \
          "53.099, 56.852, 63.158, 73.203, 88.567, 113.991, 159.817", \
          "55.49, 59.242, 65.548, 75.592, 90.957, 116.381, 162.207", \
          "59.365, 63.116, 69.421, 79.465, 94.83, 120.254, 166.08", \
          "64.49, 68.239, 74.539, 84.58, 99.944, 125.37, 171.196", \
          "70.991, 74.742, 81.045, 91.091, 106.464, 131.894, 177.723", \
          "78.992, 82.744, 89.046, 99.093, 114.466, 139.901, 185.735" \
        );
      }
      fall_transition (delay_7x7_320_92p16) {
        values ( \
          "23.652, 27.652, 34.556, 46.593, 68.929, 112.491, 201.492", \
          "23.651, 27.653, 34.556, 46.594, 68.93, 112.484, 201.492", \
          "23.65, 27.659, 34.555, 46.598, 68.931, 112.491, 201.493", \
          "23.652, 27.654, 34.559, 46.597, 68.932, 112.492, 201.492", \
          "23.643, 27.65, 34.55, 46.596, 68.93, 112.49, 201.492", \
          "23.627, 27.646, 34.561, 46.623, 68.96, 112.515, 201.508", \
          "23.65, 27.676, 34.602, 46.668, 69.001, 112.546, 201.527" \
        );
      }
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("32.86, 38.5, 42.21, 47.5, 52.6, 53.5, 58, 62.57, 67, 72.5, 80.5, 109"); values ("0.003804, 0.010533, 0.022026, 0.042618, 0.048448, 0.048571, 0.043725, 0.022741, 0.006839, 0.001437, 0.000249, 0.000067"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("33.57, 39.5, 43.64, 49.5, 56.11, 57, 62, 68.4, 74.5, 82.5, 95, 152.5"); values ("0.007033, 0.019655, 0.039495, 0.068612, 0.07954, 0.079962, 0.073738, 0.036004, 0.009907, 0.001482, 0.00017, 0.000017"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("35.69, 49.67, 59, 71, 71.73, 81.5, 97.37, 105, 113, 136.5, 174, 411.5"); values ("0.018793, 0.096552, 0.15449, 0.167482, 0.168552, 0.147842, 0.06388, 0.035794, 0.015788, 0.001013, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("37.59, 63.63, 77, 92, 115.34, 135.5, 194.95, 220, 249, 335.5, 466.5, 1448.5"); values ("0.031619, 0.216119, 0.247821, 0.26479, 0.245611, 0.207452, 0.07297, 0.043297, 0.017763, 0.000851, 0.000039, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("38.11, 58, 76.58, 105.5, 167.9, 322.05, 371, 428, 499, 599.5, 860, 2831"); values ("0.035486, 0.185811, 0.271759, 0.301044, 0.260561, 0.07424, 0.04353, 0.020539, 0.008189, 0.001647, 0.00001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("37.18, 42.75, 46.52, 51.75, 56.92, 57.75, 62.25, 66.89, 71.25, 76.75, 84.75, 115.25"); values ("0.003805, 0.010448, 0.021954, 0.042404, 0.048467, 0.048587, 0.043933, 0.022771, 0.006974, 0.00146, 0.000251, 0.000061"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("37.88, 43.75, 47.95, 53.75, 60.42, 61.75, 66.25, 72.71, 78.75, 86.75, 99.75, 158.75"); values ("0.007037, 0.019489, 0.039438, 0.068446, 0.079541, 0.079585, 0.073894, 0.036092, 0.01006, 0.001483, 0.000157, 0.000015"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("40, 53.99, 63.5, 75.5, 76.04, 86, 101.68, 109, 117.5, 141, 178.5, 418"); values ("0.018793, 0.096497, 0.155307, 0.1676, 0.168797, 0.146984, 0.06386, 0.036708, 0.015504, 0.001002, 0.000024, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("41.9, 67.94, 81.25, 96.25, 119.65, 139.75, 199.26, 224.25, 253.25, 339.75, 470.75, 1454.69"); values ("0.031626, 0.216132, 0.247677, 0.264817, 0.245613, 0.20758, 0.072972, 0.043365, 0.01779, 0.000853, 0.000039, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("42.43, 62.5, 80.89, 109.5, 172.21, 326.35, 375.5, 432.5, 503.5, 604, 864, 2837"); values ("0.03549, 0.187068, 0.271599, 0.301111, 0.260592, 0.074231, 0.043424, 0.020489, 0.008168, 0.001644, 0.00001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("45.79, 51.25, 55.13, 60.25, 65.52, 66.25, 70.75, 75.5, 79.75, 85.75, 94.25, 127.75"); values ("0.003807, 0.010251, 0.021908, 0.04218, 0.048573, 0.048504, 0.044185, 0.022853, 0.00714, 0.001238, 0.000233, 0.00005"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("46.49, 52.25, 56.56, 62.75, 69.03, 70.25, 74.75, 81.32, 87.75, 95.75, 109.25, 171.25"); values ("0.007047, 0.019056, 0.039612, 0.069723, 0.079323, 0.079599, 0.074466, 0.035978, 0.009054, 0.001399, 0.000131, 0.000012"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("48.61, 62.6, 72, 84, 84.65, 94.5, 110.29, 118, 126, 149.5, 187, 430.5"); values ("0.018818, 0.096487, 0.154908, 0.167556, 0.168646, 0.1475, 0.063846, 0.035557, 0.015683, 0.001006, 0.000021, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("50.51, 76.55, 89.75, 105.25, 128.26, 148.25, 207.87, 261.75, 297.75, 348.75, 479.75, 1467.25"); values ("0.031623, 0.216117, 0.247579, 0.264796, 0.245512, 0.209022, 0.071398, 0.017949, 0.008439, 0.00139, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("51.04, 71, 89.5, 118, 180.82, 334.97, 384, 441, 512, 612.5, 873, 2849.5"); values ("0.035489, 0.186398, 0.27158, 0.301133, 0.260587, 0.074214, 0.043493, 0.020518, 0.008181, 0.001645, 0.00001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("62.05, 67.75, 71.39, 76.75, 81.79, 82.75, 87.25, 91.76, 96.25, 102.25, 111.75, 152.75"); values ("0.003812, 0.010665, 0.02203, 0.042738, 0.048383, 0.048573, 0.043537, 0.022721, 0.006652, 0.001161, 0.000184, 0.000032"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("62.75, 68.75, 72.83, 78.75, 85.3, 86.25, 91.25, 97.59, 103.75, 112.25, 126.75, 196.25"); values ("0.007051, 0.019801, 0.039548, 0.068808, 0.079486, 0.079976, 0.073487, 0.035977, 0.009679, 0.001226, 0.000126, 0.000008"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("64.87, 78.86, 88.5, 100.5, 100.92, 110.5, 126.56, 134, 142.5, 166, 204, 455.5"); values ("0.018812, 0.096492, 0.155688, 0.167568, 0.168425, 0.14859, 0.064, 0.036288, 0.015358, 0.000986, 0.000018, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("66.76, 92.82, 106.25, 121.25, 144.53, 164.25, 224.14, 249.25, 278.25, 365.25, 496.75, 1492.25"); values ("0.031543, 0.216042, 0.247975, 0.264804, 0.245565, 0.208414, 0.072974, 0.043239, 0.017707, 0.000818, 0.000039, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("67.29, 87.5, 105.77, 134.5, 197.09, 351.24, 400.5, 457.5, 528.5, 629, 889.5, 2874.5"); values ("0.035446, 0.187754, 0.271588, 0.301112, 0.260575, 0.074226, 0.04336, 0.020461, 0.008157, 0.00164, 0.00001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("92.04, 97.75, 101.43, 106.75, 111.83, 112.75, 117.25, 121.81, 126.75, 133.25, 144.75, 202.75"); values ("0.00379, 0.010548, 0.021994, 0.042654, 0.048384, 0.048548, 0.043714, 0.022524, 0.005644, 0.000886, 0.000125, 0.000011"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("92.75, 98.75, 102.86, 108.75, 115.33, 116.25, 121.25, 127.63, 134.25, 143.25, 159.75, 246.25"); values ("0.007015, 0.019656, 0.039515, 0.06872, 0.079502, 0.079886, 0.073687, 0.035764, 0.008476, 0.000981, 0.000082, 0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("94.87, 108.89, 118.5, 130.5, 130.96, 141, 156.6, 172.5, 182.5, 197, 236, 505.5"); values ("0.018684, 0.096339, 0.155522, 0.167486, 0.168872, 0.14776, 0.061997, 0.014769, 0.007399, 0.001161, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("96.76, 122.85, 136.25, 151.25, 174.57, 194.75, 254.18, 308.25, 344.75, 395.75, 527.75, 1542.25"); values ("0.031321, 0.215926, 0.247845, 0.264748, 0.245603, 0.208603, 0.071373, 0.017823, 0.008292, 0.001356, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("97.3, 117.5, 135.8, 164.5, 227.13, 381.27, 430.5, 487.5, 559, 660, 921.5, 2924.5"); values ("0.035258, 0.187532, 0.271541, 0.301067, 0.260577, 0.074246, 0.043378, 0.020463, 0.008096, 0.001616, 0.00001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("148.48, 154.25, 157.89, 163.25, 168.31, 169.25, 173.75, 178.3, 183.75, 191.25, 210.75, 302.75"); values ("0.003768, 0.010622, 0.021967, 0.042622, 0.048328, 0.048474, 0.043722, 0.022326, 0.004619, 0.000556, 0.000042, 0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("149.19, 155.25, 159.33, 165.25, 171.82, 172.75, 177.75, 184.12, 191.25, 201.25, 224.75, 346.25"); values ("0.006981, 0.019732, 0.039438, 0.068651, 0.079433, 0.079883, 0.073775, 0.035541, 0.007207, 0.000664, 0.000025, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("151.3, 165.36, 175, 187, 187.44, 197, 213.08, 221, 229.5, 254.5, 295.5, 605.5"); values ("0.018537, 0.096164, 0.155577, 0.167478, 0.168353, 0.148722, 0.063963, 0.034848, 0.014484, 0.00066, 0.000012, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("153.18, 179.32, 192.75, 207.75, 231.05, 251.25, 310.66, 336.25, 365.25, 453.75, 587.25, 1642.25"); values ("0.031078, 0.215725, 0.247839, 0.264735, 0.245588, 0.207382, 0.072955, 0.04273, 0.017409, 0.000713, 0.000038, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("153.73, 174, 192.28, 221, 283.61, 437.75, 487, 544.5, 616, 717.5, 980.5, 3024.5"); values ("0.035069, 0.187496, 0.271517, 0.301076, 0.260572, 0.074251, 0.043347, 0.020316, 0.008041, 0.001588, 0.000009, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("256.26, 261.75, 265.79, 271.25, 276.24, 277.25, 281.75, 286.24, 291.75, 301.25, 335.25, 502.75"); values ("0.00364, 0.009825, 0.021788, 0.042776, 0.048182, 0.048397, 0.043461, 0.022351, 0.004288, 0.000284, 0.000006, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("256.97, 262.75, 267.23, 273.25, 279.74, 280.75, 285.75, 292.05, 299.25, 310.75, 345.75, 546.25"); values ("0.006762, 0.018375, 0.039201, 0.068915, 0.079304, 0.079789, 0.073404, 0.035508, 0.006864, 0.000395, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("259.07, 273.26, 283, 295, 295.36, 305, 321, 329, 338, 365, 400.35, 805.25"); values ("0.017986, 0.095658, 0.155932, 0.167386, 0.168415, 0.148389, 0.063936, 0.034605, 0.013435, 0.000321, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("260.96, 287.23, 300.75, 315.75, 338.97, 358.75, 418.57, 444.25, 473.75, 564.25, 700.75, 1842.25"); values ("0.030376, 0.215214, 0.248128, 0.264694, 0.24556, 0.20831, 0.072987, 0.042622, 0.017035, 0.000584, 0.000035, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("261.53, 282, 300.19, 329, 391.52, 545.67, 595.5, 653, 725.5, 828.5, 1094, 3224.5"); values ("0.034448, 0.18779, 0.271454, 0.301083, 0.260574, 0.074227, 0.043028, 0.020157, 0.00785, 0.001515, 0.00001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("32.82, 38.5, 42.18, 49.5, 55.03, 58, 62, 65.83, 69.5, 74.5, 86, 109.45"); values ("-0.004977, -0.011591, -0.017614, -0.03504, -0.041087, -0.041896, -0.039429, -0.021837, -0.007601, -0.002461, -0.000279, -0.000069"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("33.73, 43.9, 52, 58.78, 61.5, 66.5, 71.55, 77, 80.5, 85, 98, 152.65"); values ("-0.009111, -0.030536, -0.059912, -0.069907, -0.071634, -0.067382, -0.038109, -0.011297, -0.006233, -0.001934, -0.000112, -0.000029"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("36.16, 50.92, 59, 75.13, 79.5, 87, 97.51, 110.5, 119, 130.5, 164, 411.85"); values ("-0.022355, -0.08695, -0.125302, -0.168325, -0.172591, -0.158132, -0.077927, -0.017485, -0.008323, -0.001273, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("37.76, 66.45, 86, 108.5, 115.92, 137, 178.94, 199, 222.5, 295, 404.5, 1448.65"); values ("-0.03254, -0.192335, -0.26668, -0.290516, -0.288214, -0.248285, -0.097337, -0.054499, -0.020977, -0.000424, -0.000027, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("38.12, 79.97, 101.5, 129.5, 161.75, 197, 281.47, 320.5, 366.5, 509.5, 726, 2831.05"); values ("-0.034968, -0.273345, -0.313647, -0.331399, -0.316985, -0.267963, -0.098915, -0.056055, -0.021368, -0.000416, -0.000035, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("37.14, 42.75, 46.5, 53.75, 59.35, 62.25, 66.25, 70.15, 73.75, 79.25, 90.75, 115.7"); values ("-0.004975, -0.011501, -0.017598, -0.034911, -0.041108, -0.041862, -0.039596, -0.021931, -0.007665, -0.002255, -0.000265, -0.000064"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("38.05, 48.22, 56.25, 63.1, 65.75, 70.75, 75.87, 78.75, 81.75, 89.75, 102.75, 158.9"); values ("-0.009109, -0.030532, -0.059739, -0.069885, -0.071545, -0.0672, -0.039106, -0.021865, -0.010556, -0.001509, -0.000162, -0.000027"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("40.48, 55.24, 63.75, 79.45, 83.75, 91.25, 101.84, 114.75, 123.25, 134.75, 168.25, 418.1"); values ("-0.022353, -0.086942, -0.126814, -0.168226, -0.172542, -0.158457, -0.077936, -0.017704, -0.008389, -0.001307, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("42.08, 70.77, 90, 112.5, 120.24, 141.5, 183.25, 226.5, 256, 299, 409, 1454.9"); values ("-0.032536, -0.192333, -0.265753, -0.290507, -0.288298, -0.249746, -0.09435, -0.020747, -0.009573, -0.001067, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("42.44, 84.29, 105.75, 133.75, 166.07, 201.25, 285.79, 325.25, 370.75, 513.75, 730.25, 2837.3"); values ("-0.034969, -0.273339, -0.313543, -0.331418, -0.316979, -0.268101, -0.098902, -0.055672, -0.0214, -0.000415, -0.000035, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("45.77, 51.75, 55.14, 62.25, 67.99, 71.25, 75.25, 78.79, 82.75, 88.25, 100.25, 128.2"); values ("-0.004967, -0.011976, -0.017591, -0.034652, -0.041125, -0.041958, -0.03864, -0.021574, -0.006931, -0.002145, -0.000217, -0.000054"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("46.68, 56.86, 64.75, 71.74, 74.75, 79.75, 84.51, 87.25, 90.25, 98.25, 111.25, 171.4"); values ("-0.009092, -0.030506, -0.059369, -0.069913, -0.071666, -0.065914, -0.038864, -0.022631, -0.010863, -0.001556, -0.000164, -0.000023"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("49.11, 63.88, 72.25, 88.09, 92.25, 99.75, 110.48, 116.75, 123.75, 143.75, 177.75, 430.6"); values ("-0.022326, -0.086894, -0.126417, -0.16814, -0.172286, -0.157824, -0.080685, -0.043777, -0.017593, -0.000751, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("50.72, 79.41, 99, 121.5, 128.88, 150, 191.9, 212, 235.5, 308, 418, 1467.4"); values ("-0.032526, -0.192296, -0.266803, -0.29052, -0.288245, -0.24816, -0.097327, -0.054425, -0.020949, -0.000424, -0.000026, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("51.08, 92.93, 114.25, 142.25, 174.71, 210.25, 294.43, 333.75, 379.25, 522.75, 739.75, 2849.8"); values ("-0.034956, -0.273309, -0.313336, -0.331422, -0.317041, -0.267436, -0.098889, -0.055818, -0.021424, -0.000395, -0.000035, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("62.15, 67.75, 71.51, 78.75, 84.36, 87.25, 91.25, 95.16, 99.25, 105.25, 118.25, 153.2"); values ("-0.004965, -0.011499, -0.017595, -0.034889, -0.041122, -0.041851, -0.039714, -0.021757, -0.006564, -0.001899, -0.000144, -0.000039"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("63.05, 73.23, 81.25, 88.12, 90.75, 95.75, 100.89, 106.75, 110.25, 115.25, 129.25, 196.4"); values ("-0.009067, -0.030549, -0.059594, -0.069934, -0.071627, -0.067793, -0.037925, -0.009986, -0.005742, -0.001568, -0.000085, -0.000017"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("65.47, 80.25, 88.75, 104.46, 108.75, 116.25, 126.85, 133.25, 140.25, 160.25, 194.75, 455.6"); values ("-0.022228, -0.086913, -0.126869, -0.168106, -0.172329, -0.157128, -0.08059, -0.043177, -0.017348, -0.00074, -0.00003, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("67.09, 95.78, 115, 137.5, 145.25, 166.5, 208.27, 228.5, 252, 324.5, 434.5, 1492.4"); values ("-0.032499, -0.192339, -0.265722, -0.290517, -0.288252, -0.24778, -0.097303, -0.054196, -0.020863, -0.000421, -0.000026, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("67.45, 109.31, 130.75, 158.75, 191.08, 226.25, 310.8, 350.25, 395.75, 539.25, 756.25, 2874.8"); values ("-0.034957, -0.273278, -0.313598, -0.331471, -0.317, -0.268113, -0.098903, -0.055692, -0.02138, -0.000393, -0.000035, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("92.26, 98.25, 101.64, 109.25, 114.49, 117.75, 121.75, 125.28, 129.75, 136.75, 151.25, 203.2"); values ("-0.004906, -0.011981, -0.017632, -0.035574, -0.04105, -0.04205, -0.03874, -0.02141, -0.005789, -0.001484, -0.000085, -0.000018"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("93.15, 103.36, 111.25, 118.24, 121.25, 126.25, 131.01, 134.25, 137.25, 146.25, 161.75, 246.4"); values ("-0.008943, -0.030537, -0.059336, -0.069949, -0.07171, -0.065961, -0.038673, -0.020269, -0.009518, -0.001016, -0.000112, -0.000008"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("95.54, 110.37, 118.75, 134.58, 138.75, 146.25, 156.96, 163.25, 170.25, 190.75, 226.25, 505.6"); values ("-0.021945, -0.086841, -0.126472, -0.168136, -0.17235, -0.157818, -0.080754, -0.043747, -0.017433, -0.000627, -0.000026, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("97.19, 125.9, 145, 167.5, 175.37, 196.5, 238.39, 258.5, 282, 355, 465.5, 1542.4"); values ("-0.032365, -0.192312, -0.265403, -0.290514, -0.288181, -0.248155, -0.097322, -0.054418, -0.020894, -0.000383, -0.000026, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("97.56, 139.42, 160.75, 188.75, 221.2, 256.75, 340.91, 380.25, 425.75, 569.75, 787.25, 2924.8"); values ("-0.034882, -0.273349, -0.313342, -0.331412, -0.317044, -0.267434, -0.098909, -0.055811, -0.021395, -0.000373, -0.000035, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("148.8, 158.17, 165.25, 170.99, 174.25, 178.25, 181.8, 186.75, 190.25, 196.25, 213.25, 303.2"); values ("-0.004821, -0.016696, -0.035258, -0.041148, -0.041946, -0.038802, -0.021062, -0.005051, -0.003043, -0.000936, -0.000033, -0.000004"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("149.67, 159.88, 167.75, 174.74, 177.75, 182.75, 187.52, 190.75, 194.25, 204.25, 223.25, 346.4"); values ("-0.008758, -0.030735, -0.05938, -0.069891, -0.071641, -0.065918, -0.038693, -0.020271, -0.008349, -0.000661, -0.000066, -0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("152.02, 166.87, 175.25, 191.09, 195.25, 202.75, 213.49, 220.25, 227.25, 248.25, 286.25, 605.6"); values ("-0.021501, -0.087095, -0.126352, -0.167998, -0.172199, -0.15785, -0.080568, -0.041503, -0.016433, -0.000494, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("153.7, 182.4, 202, 224.5, 231.89, 253, 294.91, 315.5, 339, 412.5, 524, 1642.4"); values ("-0.03217, -0.192594, -0.266487, -0.290439, -0.288179, -0.248221, -0.097314, -0.053558, -0.020534, -0.000335, -0.000024, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("154.09, 195.93, 217.25, 245.75, 277.72, 313.25, 397.44, 436.75, 482.75, 627.25, 845.75, 3024.8"); values ("-0.03482, -0.273559, -0.313202, -0.331406, -0.316969, -0.26747, -0.098898, -0.055812, -0.021198, -0.000351, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("256.64, 266.16, 273.25, 278.99, 282.25, 286.25, 289.81, 292.75, 295.75, 308.25, 331.25, 503.2"); values ("-0.004505, -0.016667, -0.035278, -0.041049, -0.041848, -0.038499, -0.02183, -0.010015, -0.003994, -0.000331, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("257.48, 267.86, 275.75, 282.74, 285.75, 290.75, 295.54, 299.25, 302.75, 314.75, 343.75, 546.4"); values ("-0.008182, -0.030679, -0.059337, -0.069787, -0.07154, -0.065929, -0.038466, -0.018236, -0.007146, -0.00028, -0.000027, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("259.79, 274.83, 283.25, 299.09, 303.25, 310.75, 321.5, 328.25, 335.75, 358.25, 404.75, 805.6"); values ("-0.020328, -0.086926, -0.126186, -0.167803, -0.172049, -0.157848, -0.080588, -0.041517, -0.01518, -0.000229, -0.000011, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("261.55, 290.38, 310, 332.5, 339.9, 361, 402.93, 423.25, 447.25, 522.75, 636.75, 1842.4"); values ("-0.031305, -0.192491, -0.266263, -0.290342, -0.288095, -0.248226, -0.097312, -0.054024, -0.020181, -0.000185, -0.000025, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("261.99, 303.93, 325.25, 353.75, 385.73, 421.25, 505.46, 545.25, 591.25, 737.25, 958.25, 3224.8"); values ("-0.034195, -0.273425, -0.313166, -0.331383, -0.316954, -0.267478, -0.098875, -0.055363, -0.020958, -0.000287, -0.000034, 0"); }
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.4851;
    rise_capacitance : 0.4851;
    fall_capacitance : 0.485;
    rise_capacitance_range (0.4821, 0.4851);
    fall_capacitance_range (0.482, 0.485);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3338, 0.3427, 0.3529, 0.3644, 0.3772, 0.3912, 0.4072");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.3378, 0.3469, 0.3557, 0.3638, 0.371, 0.3775, 0.3832");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6303, 0.6246, 0.6156, 0.605, 0.5929, 0.5788, 0.5629");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6261, 0.62, 0.6127, 0.6052, 0.5988, 0.5925, 0.5869");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5766;
    rise_capacitance : 0.5766;
    fall_capacitance : 0.5763;
    rise_capacitance_range (0.5232, 0.5766);
    fall_capacitance_range (0.4627, 0.5763);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.4376, 0.4545, 0.4758, 0.5037, 0.5234, 0.5354, 0.5451");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.439, 0.4577, 0.4821, 0.5041, 0.5138, 0.5193, 0.5233");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6982, 0.6889, 0.6708, 0.6446, 0.6263, 0.616, 0.6081");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6985, 0.6844, 0.662, 0.6419, 0.634, 0.6309, 0.6293");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "-2.5, -1.9, -0.8, 0.1, 1.4, 2.4, 2.5", \
          "-3.3, -2.4, -1.5, -0.4, 0.7, 1.9, 1.9", \
          "-4.2, -3.4, -2.5, -1.4, -0.1, 0.9, 1.2", \
          "-5.4, -4.4, -3.2, -2.2, -1, -0.1, 0", \
          "-6.8, -5.8, -4.6, -3.2, -1.8, -0.9, -0.8", \
          "-8.8, -7.8, -6.5, -5, -3.7, -2.5, -2.5", \
          "-11, -10, -8.4, -7.2, -5.8, -5.1, -5.2" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "9.4, 10.5, 12.8, 16.5, 20.7, 25.9, 31.6", \
          "8.5, 9.9, 12.2, 15.6, 20, 25.4, 31.2", \
          "7.8, 9.2, 11.4, 15.1, 19.5, 24.9, 30.7", \
          "7.6, 8.9, 11.2, 15, 19.5, 24.8, 30.6", \
          "7.8, 8.9, 11.4, 15.4, 20.5, 26, 31.6", \
          "7.7, 8.8, 11.7, 16.3, 21.8, 28, 33.7", \
          "7.8, 8.9, 12.2, 18, 24.5, 31.4, 37.4" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "7.1, 6.1, 4.8, 3.3, 1.7, 0.5, -0.2", \
          "7.8, 6.8, 5.5, 4, 2.5, 1, 0.3", \
          "9.2, 8.2, 6.7, 4.9, 3.4, 2, 1.3", \
          "11.2, 10, 8.3, 6.3, 4.6, 3, 2.3", \
          "13.8, 12.6, 10.5, 8.3, 6, 4.2, 3.5", \
          "17.7, 16.5, 14.4, 11.6, 8.9, 6.7, 5.4", \
          "23.1, 21.9, 19.6, 16.9, 13.8, 11.1, 9.4" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "2.8, 1.5, -1.1, -5.5, -11.2, -17.8, -24.7", \
          "3.5, 2.3, -0.2, -4.6, -10.2, -17, -24.2", \
          "5.3, 4, 1.3, -3.1, -8.7, -15.7, -23", \
          "8.3, 7, 4.5, 0.1, -5.7, -13.1, -21", \
          "13.4, 12.1, 9.6, 5.2, -0.8, -8.8, -17.5", \
          "21.2, 20, 17.3, 13.1, 6.9, -1.5, -11.5", \
          "33.2, 31.9, 29.3, 24.7, 18.4, 9.6, -1.9" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "CLK";
    next_state : "!D";
  }
}
