/* DFFHQNx3_ASAP7_75t_L at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew -0.038 % of its run's (5 ps, 1.44 fF, rise)
   driver capacitance: rise 1.3226 fF (rms 1.89 % of the peak current), fall 1.6476 fF (rms 1.97 % of the peak current), fitted at 40 ps on pi nets of 2.88 fF, 1.221 kOhm, 46.08 fF; 2.88 fF, 4.884 kOhm, 11.52 fF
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
      allcorner_driver_capacitance_rise : 1.3226;
      allcorner_driver_capacitance_fall : 1.6476;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("32.86, 38.5, 42.21, 45.5, 47.5, 50, 52.6, 53.5, 56, 58, 62.57, 65, 67, 72.5, 80.5, 109"); values ("0.003804, 0.010688, 0.021635, 0.035615, 0.041537, 0.046141, 0.047916, 0.048091, 0.046544, 0.043235, 0.023252, 0.01308, 0.007241, 0.001364, 0.000273, 0.000067"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("33.57, 39.5, 43.64, 49.5, 52.5, 56.11, 57, 59.5, 62, 68.4, 71.5, 74.5, 78, 82.5, 95, 152.5"); values ("0.007033, 0.01961, 0.039605, 0.068207, 0.074358, 0.078918, 0.079042, 0.077838, 0.072959, 0.036889, 0.020895, 0.011523, 0.005361, 0.001721, 0.000182, 0.000017"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("35.69, 41.5, 49.67, 59, 66, 71, 71.73, 76.5, 81.5, 97.37, 105, 113, 123, 136.5, 174, 411.5"); values ("0.018793, 0.046475, 0.104496, 0.150712, 0.16177, 0.166252, 0.166126, 0.160663, 0.147105, 0.064211, 0.035172, 0.017779, 0.007207, 0.001618, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("37.59, 56, 63.63, 77, 92, 115.34, 135.5, 175.5, 194.95, 220, 249, 285, 335.5, 384, 466.5, 1448.5"); values ("0.031619, 0.165206, 0.205381, 0.251701, 0.265443, 0.245974, 0.209047, 0.114358, 0.075636, 0.041962, 0.020353, 0.007861, 0.002033, 0.000595, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("38.11, 58, 76.58, 89, 105.5, 131.5, 167.9, 208, 285.5, 322.05, 371, 428, 499, 599.5, 860, 2831"); values ("0.035486, 0.187195, 0.268894, 0.289072, 0.296709, 0.286763, 0.258403, 0.215063, 0.115129, 0.077312, 0.042678, 0.020645, 0.008081, 0.001551, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("37.18, 42.75, 46.52, 49.75, 51.75, 54.25, 56.92, 57.75, 60.25, 62.25, 66.89, 71.25, 73.75, 76.75, 84.75, 115.25"); values ("0.003805, 0.010596, 0.021585, 0.035331, 0.041345, 0.046015, 0.047919, 0.048215, 0.046645, 0.043715, 0.022824, 0.007104, 0.004181, 0.001552, 0.000236, 0.000061"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("37.88, 43.75, 47.95, 51.25, 53.75, 56.75, 60.42, 61.75, 66.25, 72.71, 75.75, 78.75, 82.25, 86.75, 99.75, 158.75"); values ("0.007037, 0.019748, 0.038817, 0.057182, 0.066827, 0.074495, 0.078643, 0.079692, 0.073516, 0.036821, 0.021187, 0.011664, 0.005444, 0.00172, 0.000171, 0.000015"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("40, 46, 53.99, 63.5, 70.5, 75.5, 76.04, 81, 86, 101.68, 109, 117.5, 127.5, 141, 178.5, 418"); values ("0.018793, 0.047441, 0.10468, 0.151399, 0.162032, 0.16642, 0.166206, 0.160319, 0.146183, 0.06422, 0.03609, 0.017408, 0.00711, 0.0016, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("41.9, 60.75, 67.94, 81.25, 96.25, 119.65, 139.75, 179.75, 199.26, 224.25, 253.25, 289.25, 339.75, 388.25, 470.75, 1454.69"); values ("0.031626, 0.168196, 0.205227, 0.251604, 0.265475, 0.245985, 0.209173, 0.114494, 0.075636, 0.042031, 0.020383, 0.007874, 0.002036, 0.000596, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("42.43, 62.5, 80.89, 93.5, 109.5, 136, 172.21, 212, 290, 326.35, 375.5, 432.5, 503.5, 604, 864, 2837"); values ("0.03549, 0.188389, 0.268835, 0.289233, 0.29672, 0.286682, 0.258388, 0.21545, 0.114911, 0.077315, 0.042566, 0.020595, 0.008059, 0.001547, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("45.79, 51.25, 55.13, 60.25, 62.75, 65.52, 66.25, 68.75, 70.75, 72.75, 75.5, 79.75, 82.25, 85.75, 94.25, 127.75"); values ("0.003807, 0.01022, 0.021983, 0.041895, 0.045811, 0.04808, 0.047989, 0.046858, 0.043101, 0.036103, 0.022381, 0.007569, 0.004217, 0.001394, 0.000233, 0.00005"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("46.49, 52.25, 56.56, 59.75, 62.75, 69.03, 70.25, 74.75, 77.25, 81.32, 84.75, 87.75, 91.25, 95.75, 109.25, 171.25"); values ("0.007047, 0.019406, 0.038795, 0.056574, 0.068916, 0.079509, 0.079692, 0.073414, 0.06061, 0.036329, 0.019684, 0.010745, 0.00501, 0.001585, 0.000163, 0.000012"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("48.61, 54.5, 62.6, 72, 79, 84, 84.65, 89.5, 94.5, 110.29, 118, 126, 136, 149.5, 187, 430.5"); values ("0.018818, 0.046812, 0.104598, 0.151049, 0.161906, 0.166352, 0.16616, 0.160514, 0.146742, 0.064186, 0.034937, 0.017662, 0.007156, 0.001606, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("50.51, 69.25, 76.55, 89.75, 105.25, 128.26, 148.25, 188.25, 207.87, 232.75, 261.75, 297.75, 348.75, 397.25, 479.75, 1467.25"); values ("0.031623, 0.167468, 0.205161, 0.25146, 0.26544, 0.245879, 0.209441, 0.114748, 0.07564, 0.042149, 0.020439, 0.007889, 0.002007, 0.000592, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("51.04, 71, 89.5, 102, 118, 144.5, 180.82, 220.5, 298.5, 334.97, 384, 441, 512, 612.5, 873, 2849.5"); values ("0.035489, 0.1877, 0.268874, 0.289092, 0.296733, 0.286759, 0.258376, 0.215575, 0.115042, 0.07731, 0.042634, 0.020625, 0.008073, 0.001549, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("62.05, 67.75, 71.39, 74.75, 76.75, 79.25, 81.79, 82.75, 85.25, 87.25, 91.76, 96.25, 98.75, 102.25, 111.75, 152.75"); values ("0.003812, 0.010822, 0.021626, 0.035803, 0.041656, 0.046173, 0.047899, 0.048171, 0.046492, 0.043294, 0.022769, 0.006833, 0.004018, 0.001261, 0.00017, 0.000032"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("62.75, 68.75, 72.83, 76.25, 78.75, 81.75, 85.3, 86.25, 91.25, 97.59, 100.75, 103.75, 107.25, 112.25, 126.75, 196.25"); values ("0.007051, 0.02007, 0.038886, 0.057757, 0.067202, 0.074694, 0.0786, 0.080051, 0.073122, 0.036691, 0.020701, 0.011387, 0.00526, 0.001472, 0.000136, 0.000008"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("64.87, 71, 78.86, 88.5, 100.5, 100.92, 105.5, 110.5, 114.5, 126.56, 134, 142.5, 152.5, 166, 204, 455.5"); values ("0.018812, 0.048293, 0.104585, 0.152128, 0.167576, 0.165838, 0.161302, 0.146607, 0.128127, 0.063782, 0.035834, 0.017223, 0.007053, 0.001585, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("66.76, 85.25, 92.82, 106.25, 121.25, 144.53, 164.25, 204.25, 224.14, 249.25, 278.25, 314.25, 365.25, 414.25, 496.75, 1492.25"); values ("0.031543, 0.165539, 0.205377, 0.25184, 0.265451, 0.245932, 0.21001, 0.115373, 0.075593, 0.041909, 0.020324, 0.007843, 0.001994, 0.00058, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("67.29, 87.5, 105.77, 118.5, 134.5, 161, 197.09, 237, 315, 351.24, 400.5, 457.5, 528.5, 629, 889.5, 2874.5"); values ("0.035446, 0.189098, 0.268757, 0.289385, 0.296712, 0.28661, 0.258386, 0.21529, 0.114766, 0.077309, 0.042502, 0.020567, 0.008048, 0.001543, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("92.04, 97.75, 101.43, 104.75, 106.75, 111.83, 112.75, 115.25, 117.25, 121.81, 124.25, 126.75, 129.75, 133.25, 144.75, 202.75"); values ("0.00379, 0.010693, 0.021624, 0.035614, 0.042144, 0.048575, 0.04792, 0.046501, 0.043097, 0.023214, 0.012869, 0.006644, 0.002974, 0.001003, 0.000135, 0.000011"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("92.75, 98.75, 102.86, 106.25, 108.75, 111.75, 115.33, 116.25, 121.25, 127.63, 130.75, 134.25, 138.25, 143.25, 159.75, 246.25"); values ("0.007015, 0.019925, 0.038853, 0.057638, 0.067106, 0.074642, 0.078595, 0.079954, 0.07321, 0.036684, 0.020802, 0.010179, 0.004243, 0.001205, 0.000097, 0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("94.87, 100.5, 108.89, 118.5, 125.5, 130.5, 130.96, 136, 141, 156.6, 164, 172.5, 182.5, 197, 236, 505.5"); values ("0.018684, 0.044981, 0.104515, 0.151603, 0.162002, 0.166336, 0.16622, 0.160164, 0.145825, 0.064192, 0.035825, 0.017309, 0.007, 0.001408, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("96.76, 115.25, 122.85, 136.25, 151.25, 174.57, 194.75, 234.25, 254.18, 279.25, 308.25, 344.75, 395.75, 444.75, 527.75, 1542.25"); values ("0.031321, 0.165252, 0.205296, 0.251693, 0.2654, 0.245953, 0.209023, 0.115435, 0.0756, 0.04195, 0.020325, 0.007738, 0.001975, 0.000571, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("97.3, 117.5, 135.8, 148.5, 164.5, 191, 227.13, 267, 345, 381.27, 430.5, 487.5, 559, 660, 921.5, 2924.5"); values ("0.035258, 0.188867, 0.268732, 0.289296, 0.296686, 0.286598, 0.258375, 0.215349, 0.114822, 0.077318, 0.042522, 0.020567, 0.007987, 0.001518, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("148.48, 154.25, 157.89, 161.25, 163.25, 168.31, 169.25, 171.75, 173.75, 178.3, 181.25, 183.75, 186.75, 191.25, 210.75, 302.75"); values ("0.003768, 0.010762, 0.021606, 0.035623, 0.042123, 0.048512, 0.047854, 0.046432, 0.043061, 0.023118, 0.011178, 0.005844, 0.002554, 0.000632, 0.00005, 0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("149.19, 155.25, 159.33, 162.75, 165.25, 168.25, 171.82, 172.75, 177.75, 184.12, 187.75, 191.25, 195.25, 201.25, 224.75, 346.25"); values ("0.006981, 0.019996, 0.038781, 0.057614, 0.067056, 0.074568, 0.078535, 0.079945, 0.073227, 0.036594, 0.018718, 0.009181, 0.003737, 0.000832, 0.000039, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("151.3, 157.5, 165.36, 175, 187, 187.44, 192, 197, 201.5, 213.08, 221, 229.5, 240, 254.5, 295.5, 605.5"); values ("0.018537, 0.048199, 0.104343, 0.151981, 0.167485, 0.165795, 0.161306, 0.146754, 0.125702, 0.0637, 0.034368, 0.016496, 0.006368, 0.001263, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("153.18, 172.25, 179.32, 192.75, 207.75, 231.05, 251.25, 290.75, 310.66, 336.25, 365.25, 401.75, 453.75, 503.25, 587.25, 1642.25"); values ("0.031078, 0.16867, 0.20505, 0.251708, 0.26539, 0.245944, 0.208985, 0.1154, 0.075562, 0.041391, 0.020076, 0.007619, 0.001881, 0.000543, 0.000002, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("153.73, 174, 192.28, 204.5, 221, 247.5, 283.61, 323.5, 401.5, 437.75, 487, 544.5, 616, 717.5, 980.5, 3024.5"); values ("0.035069, 0.188872, 0.268615, 0.28884, 0.296745, 0.286563, 0.258375, 0.215324, 0.114796, 0.077322, 0.042495, 0.020421, 0.007932, 0.00149, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("256.26, 261.75, 265.79, 269.25, 271.25, 276.24, 277.25, 281.75, 286.24, 289.25, 291.75, 295.75, 301.25, 310.25, 335.25, 502.75"); values ("0.00364, 0.009989, 0.0214, 0.035899, 0.042222, 0.04834, 0.04835, 0.043173, 0.02295, 0.011071, 0.00565, 0.001791, 0.000519, 0.000216, 0.000013, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("256.97, 262.75, 267.23, 273.25, 276.25, 279.74, 280.75, 285.75, 292.05, 295.75, 299.25, 303.75, 310.75, 320.25, 345.75, 546.25"); values ("0.006762, 0.018332, 0.039297, 0.06858, 0.074445, 0.078651, 0.079828, 0.072889, 0.036499, 0.018482, 0.009016, 0.00315, 0.000764, 0.0003, 0.000013, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("259.07, 265, 273.26, 283, 295, 295.36, 300, 305, 309, 321, 329, 338, 349, 365, 400.35, 805.25"); values ("0.017986, 0.045579, 0.104029, 0.152222, 0.167392, 0.165799, 0.161158, 0.146372, 0.127874, 0.06375, 0.034079, 0.015633, 0.005676, 0.001091, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("260.96, 280.25, 287.23, 300.75, 315.75, 338.97, 358.75, 398.75, 418.57, 444.25, 473.75, 511.25, 564.25, 614.25, 700.75, 1842.25"); values ("0.030376, 0.168823, 0.204961, 0.251861, 0.265324, 0.245907, 0.209901, 0.115261, 0.075577, 0.041278, 0.019731, 0.007279, 0.001748, 0.000495, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("261.53, 282, 300.19, 312.5, 329, 355, 391.52, 431.5, 509.5, 545.67, 595.5, 653, 725.5, 828.5, 1094, 3224.5"); values ("0.034448, 0.189175, 0.26851, 0.288921, 0.296696, 0.286846, 0.258413, 0.215201, 0.114684, 0.077287, 0.042176, 0.020261, 0.007743, 0.00142, 0.000001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("32.82, 38.5, 42.18, 49.5, 55.03, 58, 62, 63.5, 65.83, 67.5, 69.5, 71.5, 74.5, 79, 86, 109.45"); values ("-0.004977, -0.011591, -0.017614, -0.035061, -0.041037, -0.041934, -0.038904, -0.033188, -0.021957, -0.0143, -0.008443, -0.005164, -0.002765, -0.001436, -0.000342, -0.000069"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("33.73, 40, 43.9, 52, 58.78, 61.5, 64.5, 66.5, 68.5, 71.55, 74.5, 77, 80.5, 85, 98, 152.65"); values ("-0.009111, -0.021611, -0.032385, -0.058908, -0.069901, -0.071151, -0.069613, -0.065313, -0.057329, -0.038315, -0.021595, -0.01267, -0.005964, -0.002004, -0.000156, -0.000029"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("36.16, 50.92, 59, 70.5, 75.13, 79.5, 83.5, 87, 90.5, 97.51, 104, 110.5, 119, 130.5, 164, 411.85"); values ("-0.022355, -0.08695, -0.12494, -0.156637, -0.167552, -0.171164, -0.166862, -0.153799, -0.132902, -0.0801, -0.042382, -0.020884, -0.007765, -0.001603, -0.000003, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("37.76, 56.5, 66.45, 76.5, 86, 97, 108.5, 115.92, 137, 178.94, 199, 222.5, 252, 295, 404.5, 1448.65"); values ("-0.03254, -0.139258, -0.185572, -0.234218, -0.263417, -0.283065, -0.288039, -0.288697, -0.248023, -0.097489, -0.053519, -0.024403, -0.008887, -0.00146, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("38.12, 57, 79.97, 101.5, 129.5, 161.75, 197, 255.5, 281.47, 320.5, 366.5, 424.5, 509.5, 588, 726, 2831.05"); values ("-0.034968, -0.14759, -0.264077, -0.316861, -0.331944, -0.317218, -0.269465, -0.148268, -0.101697, -0.054387, -0.025067, -0.008895, -0.001899, -0.000514, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("37.14, 42.75, 46.5, 53.75, 56.25, 59.35, 62.25, 66.25, 67.75, 70.15, 73.75, 76.25, 79.25, 83.75, 90.75, 115.7"); values ("-0.004975, -0.011476, -0.017659, -0.034696, -0.038166, -0.040762, -0.042071, -0.039051, -0.033762, -0.021437, -0.008057, -0.004755, -0.002555, -0.001349, -0.000299, -0.000064"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("38.05, 44.25, 48.22, 56.25, 63.1, 65.75, 68.75, 70.75, 72.75, 75.87, 78.75, 81.75, 85.25, 89.75, 102.75, 158.9"); values ("-0.009109, -0.021456, -0.032361, -0.058735, -0.069922, -0.071125, -0.069698, -0.065515, -0.057691, -0.038373, -0.021833, -0.011474, -0.005478, -0.001849, -0.000153, -0.000027"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("40.48, 55.24, 63.75, 74.75, 79.45, 83.75, 87.75, 91.25, 94.75, 101.84, 108.25, 114.75, 123.25, 134.75, 168.25, 418.1"); values ("-0.022353, -0.086942, -0.126508, -0.1564, -0.167587, -0.171076, -0.16699, -0.154097, -0.133338, -0.08004, -0.042723, -0.021042, -0.007832, -0.001617, -0.000008, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("42.08, 61, 70.77, 80.5, 90, 101, 112.5, 120.24, 141.5, 183.25, 203.5, 226.5, 256, 299, 409, 1454.9"); values ("-0.032536, -0.14025, -0.185473, -0.232878, -0.262646, -0.282703, -0.288019, -0.288806, -0.247509, -0.097468, -0.053231, -0.024696, -0.008967, -0.001468, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("42.44, 61.25, 84.29, 105.75, 133.75, 166.07, 201.25, 259.75, 285.79, 325.25, 370.75, 428.75, 513.75, 592.25, 730.25, 2837.3"); values ("-0.034969, -0.147211, -0.264064, -0.316752, -0.33196, -0.317214, -0.269592, -0.148423, -0.101648, -0.054008, -0.025124, -0.008899, -0.001902, -0.000514, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("45.77, 51.75, 55.14, 62.25, 64.75, 67.99, 71.25, 75.25, 78.79, 80.75, 82.75, 85.25, 88.25, 93.25, 100.25, 128.2"); values ("-0.004967, -0.01195, -0.017663, -0.034391, -0.038015, -0.040776, -0.042049, -0.038447, -0.022121, -0.013164, -0.007812, -0.004307, -0.002434, -0.001189, -0.000262, -0.000054"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("46.68, 52.75, 56.86, 64.75, 71.74, 74.75, 77.75, 79.75, 81.75, 84.51, 87.25, 90.25, 93.75, 98.25, 111.25, 171.4"); values ("-0.009092, -0.021134, -0.03231, -0.058384, -0.069975, -0.071159, -0.06921, -0.064406, -0.055679, -0.038334, -0.022527, -0.011812, -0.005642, -0.001899, -0.000152, -0.000023"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("49.11, 63.88, 72.25, 83.75, 88.09, 92.25, 96.25, 99.75, 103.25, 110.48, 116.75, 123.75, 132.25, 143.75, 177.75, 430.6"); values ("-0.022326, -0.086894, -0.126012, -0.157394, -0.167493, -0.171055, -0.167306, -0.154775, -0.134306, -0.080125, -0.043267, -0.020112, -0.007548, -0.001547, -0.000008, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("50.72, 69.5, 79.41, 89.5, 99, 110, 121.5, 128.88, 150, 191.9, 212, 235.5, 265, 308, 418, 1467.4"); values ("-0.032526, -0.139442, -0.185567, -0.23438, -0.263508, -0.283112, -0.288042, -0.288723, -0.247899, -0.097479, -0.053446, -0.02437, -0.008875, -0.001455, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("51.08, 69.75, 92.93, 114.25, 142.25, 174.71, 210.25, 268.75, 294.43, 333.75, 379.25, 437.75, 522.75, 601.25, 739.75, 2849.8"); values ("-0.034956, -0.146444, -0.264029, -0.316532, -0.331964, -0.317272, -0.268937, -0.14768, -0.101682, -0.054137, -0.025165, -0.008832, -0.001893, -0.000508, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("62.15, 67.75, 71.51, 78.75, 84.36, 87.25, 91.25, 92.75, 95.16, 97.25, 99.25, 101.75, 105.25, 110.75, 118.25, 153.2"); values ("-0.004965, -0.011499, -0.017595, -0.034915, -0.041062, -0.041899, -0.03907, -0.033592, -0.021916, -0.012762, -0.007574, -0.004173, -0.002191, -0.001004, -0.000196, -0.000039"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("63.05, 69.25, 73.23, 81.25, 88.12, 90.75, 93.75, 95.75, 97.75, 100.89, 103.75, 106.75, 110.25, 115.25, 129.25, 196.4"); values ("-0.009067, -0.021455, -0.032323, -0.05865, -0.06991, -0.071148, -0.069731, -0.065571, -0.057783, -0.038355, -0.021899, -0.011524, -0.005457, -0.001641, -0.000132, -0.000017"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("65.47, 80.25, 88.75, 99.75, 104.46, 108.75, 112.75, 116.25, 119.75, 126.85, 133.25, 140.25, 148.75, 160.25, 194.75, 455.6"); values ("-0.022228, -0.086913, -0.126484, -0.156378, -0.167582, -0.171054, -0.167006, -0.154147, -0.133402, -0.080084, -0.042669, -0.019836, -0.007441, -0.001517, -0.000006, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("67.09, 86, 95.78, 105.5, 115, 126, 137.5, 145.25, 166.5, 208.27, 228.5, 252, 281.5, 324.5, 434.5, 1492.4"); values ("-0.032499, -0.140199, -0.18547, -0.23285, -0.262619, -0.282685, -0.288035, -0.28876, -0.247508, -0.097454, -0.053222, -0.02427, -0.008836, -0.001447, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("67.45, 86.25, 109.31, 130.75, 158.75, 191.08, 226.25, 284.75, 310.8, 350.25, 395.75, 454.25, 539.25, 617.75, 756.25, 2874.8"); values ("-0.034957, -0.147055, -0.26408, -0.316778, -0.332009, -0.317232, -0.269603, -0.148444, -0.101647, -0.054025, -0.025112, -0.008813, -0.001889, -0.000507, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("92.26, 98.25, 101.64, 109.25, 114.49, 117.75, 120.25, 121.75, 125.28, 127.25, 129.75, 132.75, 136.75, 143.25, 151.25, 203.2"); values ("-0.004906, -0.011981, -0.017632, -0.035567, -0.041066, -0.041758, -0.040426, -0.038096, -0.022285, -0.013046, -0.006781, -0.003462, -0.001778, -0.000688, -0.000121, -0.000018"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("93.15, 99.25, 103.36, 111.25, 118.24, 121.25, 124.25, 126.25, 128.25, 131.01, 134.25, 137.25, 141.25, 146.25, 161.75, 246.4"); values ("-0.008943, -0.021162, -0.032238, -0.058407, -0.070007, -0.071204, -0.069232, -0.064394, -0.055699, -0.038144, -0.020172, -0.010561, -0.004511, -0.001365, -0.000101, -0.000008"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("95.54, 110.37, 118.75, 130.25, 134.58, 138.75, 142.75, 146.25, 149.75, 156.96, 163.25, 170.25, 178.75, 190.75, 226.25, 505.6"); values ("-0.021945, -0.086841, -0.126078, -0.157405, -0.167513, -0.171115, -0.167325, -0.154764, -0.13428, -0.0802, -0.043197, -0.020097, -0.007497, -0.001426, -0.000002, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("97.19, 116, 125.9, 135.5, 145, 156, 167.5, 175.37, 196.5, 238.39, 258.5, 282, 311.5, 355, 465.5, 1542.4"); values ("-0.032365, -0.139519, -0.185482, -0.232361, -0.262333, -0.282535, -0.288031, -0.288697, -0.24788, -0.097476, -0.053426, -0.024367, -0.008857, -0.001422, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("97.56, 116.25, 139.42, 160.75, 188.75, 221.2, 256.75, 315.25, 340.91, 380.25, 425.75, 484.25, 569.75, 648.25, 787.25, 2924.8"); values ("-0.034882, -0.146503, -0.264045, -0.316547, -0.331955, -0.317276, -0.26893, -0.147671, -0.101699, -0.054121, -0.025161, -0.008821, -0.001867, -0.000501, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("148.8, 154.75, 158.17, 165.25, 170.99, 174.25, 178.25, 181.8, 184.25, 186.75, 190.25, 196.25, 202.75, 213.25, 239.25, 303.2"); values ("-0.004821, -0.011994, -0.017704, -0.034723, -0.041099, -0.041897, -0.038442, -0.021975, -0.011396, -0.006026, -0.002811, -0.00116, -0.000419, -0.00011, -0.000026, -0.000004"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("149.67, 155.75, 159.88, 167.75, 174.74, 177.75, 180.75, 182.75, 187.52, 190.75, 194.25, 198.25, 204.25, 223.25, 261.25, 346.4"); values ("-0.008758, -0.021149, -0.032453, -0.05844, -0.069954, -0.071266, -0.068983, -0.065503, -0.038902, -0.019932, -0.009495, -0.004052, -0.000956, -0.000085, -0.00002, -0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("152.02, 166.87, 175.25, 186.25, 191.09, 195.25, 199.25, 202.75, 206.25, 213.49, 220.25, 227.25, 235.75, 248.25, 286.25, 605.6"); values ("-0.021501, -0.087095, -0.125967, -0.155912, -0.167453, -0.170939, -0.167256, -0.154704, -0.134384, -0.079987, -0.040976, -0.019108, -0.007065, -0.001237, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("153.7, 172.5, 182.4, 192, 202, 213, 224.5, 231.89, 253, 294.91, 315.5, 339, 369, 412.5, 524, 1642.4"); values ("-0.03217, -0.139763, -0.18534, -0.232312, -0.263453, -0.282946, -0.287991, -0.28867, -0.247956, -0.097466, -0.052578, -0.023971, -0.008548, -0.001363, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("154.09, 172.75, 195.93, 217.25, 245.75, 277.72, 313.25, 371.75, 397.44, 436.75, 482.75, 541.25, 627.25, 706.25, 845.75, 3024.8"); values ("-0.03482, -0.146657, -0.263876, -0.316515, -0.331959, -0.317216, -0.26897, -0.147702, -0.101698, -0.054124, -0.024943, -0.008751, -0.001828, -0.000488, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("256.64, 262.75, 266.16, 273.25, 278.99, 282.25, 286.25, 289.81, 292.75, 295.75, 300.25, 308.25, 316.25, 331.25, 379.25, 503.2"); values ("-0.004505, -0.011941, -0.017701, -0.034707, -0.041047, -0.041845, -0.038481, -0.021876, -0.009824, -0.004722, -0.002003, -0.000616, -0.00019, -0.000057, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("257.48, 263.75, 267.86, 275.75, 282.74, 285.75, 290.75, 295.54, 299.25, 302.75, 307.25, 314.75, 323.25, 343.75, 403.75, 546.4"); values ("-0.008182, -0.02108, -0.032414, -0.058419, -0.069783, -0.071536, -0.065894, -0.038549, -0.017867, -0.008588, -0.003143, -0.000724, -0.00026, -0.000063, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("259.79, 274.83, 283.25, 294.25, 299.09, 303.25, 307.25, 310.75, 314.25, 321.5, 328.25, 335.75, 344.75, 358.25, 404.75, 805.6"); values ("-0.020328, -0.086926, -0.125812, -0.155707, -0.167278, -0.170797, -0.167155, -0.154705, -0.134419, -0.080002, -0.040912, -0.017919, -0.00622, -0.000877, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("261.55, 280.5, 290.38, 300.5, 310, 321, 332.5, 339.9, 361, 402.93, 423.25, 447.25, 477.75, 522.75, 636.75, 1842.4"); values ("-0.031305, -0.13975, -0.185183, -0.234089, -0.263226, -0.282889, -0.287891, -0.288602, -0.24795, -0.097472, -0.053008, -0.023728, -0.008294, -0.001242, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("261.99, 280.75, 303.93, 325.25, 353.75, 385.73, 421.25, 479.75, 505.46, 545.25, 591.25, 650.25, 737.25, 816.75, 958.25, 3224.8"); values ("-0.034195, -0.146585, -0.263704, -0.316492, -0.331937, -0.317207, -0.268966, -0.147738, -0.101642, -0.053675, -0.024736, -0.00858, -0.001755, -0.000465, -0.000001, 0"); }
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
