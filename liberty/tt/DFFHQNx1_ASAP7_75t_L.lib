/* DFFHQNx1_ASAP7_75t_L at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew +0.063 % of its run's (20 ps, 0.72 fF, fall)
   driver capacitance: rise 0.4314 fF (rms 1.02 % of the peak current), fall 0.4969 fF (rms 1.48 % of the peak current), fitted at 40 ps on pi nets of 1.44 fF, 3.196 kOhm, 23.04 fF; 1.44 fF, 12.78 kOhm, 5.76 fF
   setup and hold: pushout criterion, output load 0.72 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_low, fall clk_low (the larger total charge)
   templates {delay_7x7_320_46p08 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFHQNx1_ASAP7_75t_L) {
  area : 0.2916;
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
    max_capacitance : 46.08;
    timing () {
      related_pin : "CLK";
      timing_sense : non_unate;
      timing_type : rising_edge;
      cell_rise (delay_7x7_320_46p08) {
        values ( \
          "38.096, 42.085, 48.769, 60.067, 80.179, 118.976, 196.101", \
          "39.277, 43.267, 49.951, 61.249, 81.359, 120.158, 197.283", \
          "41.625, 45.615, 52.299, 63.597, 83.709, 122.506, 199.632", \
          "45.379, 49.371, 56.056, 67.353, 87.466, 126.263, 203.389", \
          "50.365, 54.354, 61.035, 72.332, 92.444, 131.242, 208.369", \
          "56.776, 60.768, 67.453, 78.753, 98.867, 137.661, 214.79", \
          "64.493, 68.479, 75.156, 86.455, 106.566, 145.363, 222.492" \
        );
      }
      rise_transition (delay_7x7_320_46p08) {
        values ( \
          "15.358, 21.353, 32.04, 52.465, 93.819, 178.191, 349.555", \
          "15.358, 21.353, 32.04, 52.464, 93.812, 178.192, 349.555", \
          "15.355, 21.351, 32.039, 52.463, 93.819, 178.192, 349.555", \
          "15.358, 21.354, 32.041, 52.468, 93.821, 178.193, 349.556", \
          "15.358, 21.351, 32.038, 52.465, 93.822, 178.195, 349.555", \
          "15.362, 21.361, 32.05, 52.48, 93.831, 178.197, 349.553", \
          "15.371, 21.364, 32.057, 52.484, 93.837, 178.2, 349.553" \
        );
      }
      cell_fall (delay_7x7_320_46p08) {
        values ( \
          "36.557, 40.848, 47.892, 58.708, 76.784, 110.245, 175.92", \
          "37.743, 42.034, 49.078, 59.894, 77.97, 111.431, 177.107", \
          "40.098, 44.387, 51.431, 62.249, 80.325, 113.786, 179.461", \
          "43.958, 48.243, 55.285, 66.103, 84.181, 117.643, 183.319", \
          "49.113, 53.393, 60.437, 71.258, 89.339, 122.803, 188.481", \
          "55.787, 60.047, 67.073, 77.894, 95.98, 129.453, 195.133", \
          "64.034, 68.282, 75.306, 86.135, 104.233, 137.711, 203.394" \
        );
      }
      fall_transition (delay_7x7_320_46p08) {
        values ( \
          "16.074, 21.41, 30.376, 46.71, 78.836, 144.652, 279.912", \
          "16.073, 21.41, 30.379, 46.709, 78.836, 144.652, 279.91", \
          "16.071, 21.419, 30.384, 46.714, 78.837, 144.653, 279.912", \
          "16.079, 21.419, 30.387, 46.717, 78.839, 144.654, 279.913", \
          "16.121, 21.471, 30.431, 46.749, 78.856, 144.66, 279.915", \
          "16.165, 21.504, 30.451, 46.762, 78.871, 144.674, 279.925", \
          "16.413, 21.719, 30.627, 46.89, 78.953, 144.715, 279.944" \
        );
      }
      allcorner_driver_capacitance_rise : 0.4314;
      allcorner_driver_capacitance_fall : 0.4969;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("0.72"); index_3 ("28.61, 31.5, 33.79, 37.5, 41.22, 41.5, 45, 49.14, 52.5, 57.5, 64.5, 87.5"); values ("0.003757, 0.00931, 0.01821, 0.029101, 0.032103, 0.032328, 0.028261, 0.013549, 0.004633, 0.000907, 0.000155, 0.000023"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("29.21, 32, 35.29, 39.5, 45, 45.21, 49.5, 56.64, 62, 69, 79, 109"); values ("0.00637, 0.01442, 0.029228, 0.041709, 0.047007, 0.04737, 0.041547, 0.017968, 0.006162, 0.00139, 0.000125, 0.00001"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("5.76"); index_3 ("30.66, 37, 41.28, 46.5, 58, 63.19, 72.5, 93.75, 109, 129, 158.5, 239"); values ("0.013648, 0.044043, 0.05885, 0.071624, 0.07916, 0.07701, 0.065161, 0.024344, 0.008958, 0.002093, 0.000139, 0.000002"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("23.04"); index_3 ("31.61, 44, 55.92, 73, 122.1, 148.5, 205.5, 234.11, 290, 364.5, 473.5, 757"); values ("0.019079, 0.07615, 0.095479, 0.10448, 0.08874, 0.075251, 0.041268, 0.026242, 0.009694, 0.002351, 0.000156, 0.000003"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("31.83, 46.5, 71.2, 81, 199.23, 259.5, 371.5, 420.75, 530.5, 678, 894, 1448.5"); values ("0.020394, 0.087035, 0.110355, 0.110004, 0.089989, 0.073777, 0.039473, 0.026529, 0.009866, 0.002402, 0.000161, 0.000003"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("0.72"); index_3 ("32.92, 35.75, 38.09, 41.75, 45.53, 45.75, 49.25, 53.45, 57.25, 61.75, 69.25, 93.75"); values ("0.003764, 0.009218, 0.018145, 0.028952, 0.032113, 0.032345, 0.02849, 0.013438, 0.003986, 0.000978, 0.000126, 0.000019"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("33.52, 36.25, 39.6, 44.25, 49.52, 49.75, 53.75, 60.95, 66.25, 73.25, 83.75, 115.25"); values ("0.006379, 0.014106, 0.029376, 0.042585, 0.046937, 0.047199, 0.041646, 0.017989, 0.006245, 0.001392, 0.00011, 0.000008"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("5.76"); index_3 ("34.96, 41.25, 45.59, 51.25, 62.25, 67.5, 76.75, 98.05, 113.25, 133.75, 163.75, 245.25"); values ("0.013659, 0.043707, 0.059013, 0.07217, 0.079067, 0.077028, 0.065267, 0.024374, 0.008969, 0.002002, 0.000126, 0.000001"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("23.04"); index_3 ("35.92, 48.25, 60.23, 77.25, 126.41, 152.75, 209.75, 238.42, 294.25, 368.75, 478.75, 763.25"); values ("0.019086, 0.075949, 0.095479, 0.104484, 0.088744, 0.075284, 0.041303, 0.026242, 0.009708, 0.002349, 0.000151, 0.000003"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("36.14, 50.75, 75.5, 85.25, 203.53, 263.75, 375.75, 425.06, 534.75, 682.25, 898.25, 1454.75"); values ("0.020399, 0.086915, 0.110394, 0.110009, 0.08999, 0.07379, 0.039485, 0.026528, 0.009872, 0.002403, 0.000161, 0.000003"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("0.72"); index_3 ("41.52, 44.25, 46.69, 50.25, 54.13, 54.25, 57.75, 62.05, 65.75, 70.75, 78.75, 106.25"); values ("0.003782, 0.008966, 0.018094, 0.028758, 0.032171, 0.032354, 0.028739, 0.013502, 0.004082, 0.000827, 0.00011, 0.000014"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("42.13, 44.75, 48.2, 52.75, 58.12, 58.25, 62.25, 69.55, 75.25, 82.25, 93.25, 127.75"); values ("0.006406, 0.013764, 0.02933, 0.042399, 0.046993, 0.047236, 0.041975, 0.017931, 0.005681, 0.00129, 0.00008, 0.000006"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("5.76"); index_3 ("43.57, 49.75, 54.19, 59.75, 70.75, 76.1, 85.25, 106.65, 122.25, 142.75, 173.25, 257.75"); values ("0.013684, 0.04328, 0.059006, 0.072028, 0.079066, 0.077012, 0.065463, 0.024348, 0.008699, 0.001948, 0.00011, 0.000001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("23.04"); index_3 ("44.52, 56.75, 68.83, 85.75, 135.01, 161.25, 218.75, 247.02, 302.75, 377.75, 488.25, 775.75"); values ("0.019098, 0.075623, 0.095482, 0.104488, 0.08875, 0.075334, 0.041075, 0.026251, 0.009719, 0.002325, 0.000147, 0.000002"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("44.74, 59.25, 84.1, 93.75, 212.13, 272.25, 384.75, 433.66, 543.75, 691.25, 907.75, 1467.25"); values ("0.020408, 0.086652, 0.110441, 0.110019, 0.089992, 0.073817, 0.039372, 0.026521, 0.009833, 0.002395, 0.000158, 0.000003"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("0.72"); index_3 ("57.79, 60.25, 62.94, 66.25, 70.38, 70.75, 74.25, 78.3, 82.25, 87.25, 96.75, 131.25"); values ("0.003824, 0.008368, 0.017957, 0.02831, 0.032237, 0.032302, 0.028092, 0.013376, 0.003745, 0.000759, 0.00007, 0.000006"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("58.4, 61.25, 64.45, 68.75, 74.25, 74.37, 78.75, 85.8, 91.75, 99.25, 111.25, 152.75"); values ("0.00648, 0.014765, 0.029286, 0.041883, 0.047033, 0.047446, 0.04136, 0.01785, 0.005333, 0.00107, 0.000047, 0.000003"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("5.76"); index_3 ("59.82, 66.25, 70.44, 75.75, 87.25, 92.35, 101.25, 122.91, 138.75, 159.75, 191.25, 282.75"); values ("0.013705, 0.044423, 0.058847, 0.071762, 0.079185, 0.07693, 0.0659, 0.024331, 0.008519, 0.001825, 0.000088, 0.000001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("23.04"); index_3 ("60.77, 73.25, 85.08, 102.25, 151.26, 177.75, 234.75, 263.28, 319.75, 395.25, 506.75, 800.75"); values ("0.01909, 0.076419, 0.095467, 0.104477, 0.088736, 0.075198, 0.041218, 0.026222, 0.009572, 0.002267, 0.000137, 0.000002"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("60.99, 75.75, 100.36, 110.25, 228.39, 288.75, 400.75, 449.91, 560.25, 708.75, 926.25, 1492.25"); values ("0.020429, 0.087254, 0.110313, 0.109994, 0.089989, 0.073751, 0.039448, 0.026521, 0.009802, 0.00236, 0.000153, 0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("0.72"); index_3 ("87.77, 90.25, 92.92, 96.25, 100.36, 100.75, 103.75, 108.28, 112.25, 118.25, 129.75, 181.25"); values ("0.003843, 0.008421, 0.017963, 0.028345, 0.032237, 0.031986, 0.029325, 0.013549, 0.003586, 0.000512, 0.000033, 0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("88.38, 91.25, 94.43, 98.75, 104.25, 104.35, 108.25, 115.78, 121.75, 130.25, 144.25, 202.75"); values ("0.006506, 0.014846, 0.029286, 0.041899, 0.047093, 0.047172, 0.042624, 0.01796, 0.005207, 0.000788, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("5.76"); index_3 ("89.79, 96.25, 100.42, 105.75, 117.25, 122.33, 131.25, 152.89, 168.75, 191.25, 224.75, 332.75"); values ("0.013658, 0.04449, 0.058837, 0.071825, 0.079156, 0.076927, 0.065856, 0.024345, 0.008439, 0.001567, 0.000059, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("23.04"); index_3 ("90.74, 103.25, 115.06, 132.25, 181.24, 207.75, 264.75, 293.26, 350.25, 427.25, 540.75, 850.75"); values ("0.019027, 0.076479, 0.095457, 0.104476, 0.088737, 0.075187, 0.04121, 0.02621, 0.009455, 0.002165, 0.00012, 0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("90.97, 105.75, 130.34, 139.75, 258.37, 318.75, 430.75, 479.89, 590.75, 740.75, 960.75, 1542.25"); values ("0.020394, 0.087296, 0.110319, 0.11006, 0.089999, 0.073742, 0.039444, 0.026514, 0.009742, 0.002305, 0.000141, 0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("0.72"); index_3 ("144.19, 146.75, 149.34, 152.75, 156.75, 156.78, 160.25, 164.7, 169.25, 176.25, 200.15, 281.25"); values ("0.003856, 0.008591, 0.018031, 0.028467, 0.03221, 0.032293, 0.029249, 0.013368, 0.00277, 0.000246, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("144.8, 150.84, 155.25, 160.75, 160.77, 164.75, 172.2, 178.75, 182.75, 188.75, 207.25, 302.75"); values ("0.006513, 0.026854, 0.043141, 0.047012, 0.047223, 0.042512, 0.01779, 0.004593, 0.002464, 0.000471, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("5.76"); index_3 ("146.19, 152.75, 156.83, 162.25, 173.25, 178.75, 187.75, 209.31, 226.75, 251.25, 288.25, 432.75"); values ("0.013569, 0.044851, 0.058831, 0.071821, 0.079035, 0.076972, 0.065781, 0.024239, 0.007376, 0.001152, 0.000016, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("23.04"); index_3 ("147.13, 159.75, 171.48, 188.75, 237.66, 264.25, 321.25, 349.67, 407.75, 487.75, 606.25, 950.75"); values ("0.018937, 0.076713, 0.095398, 0.104482, 0.08874, 0.075145, 0.041174, 0.026189, 0.009216, 0.001967, 0.000086, 0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("147.37, 161.75, 186.76, 196.25, 314.79, 374.75, 487.25, 536.32, 648.75, 801.75, 1027.25, 1642.25"); values ("0.020342, 0.086206, 0.110491, 0.11004, 0.089993, 0.073865, 0.039427, 0.026488, 0.009572, 0.002188, 0.000119, 0.000001"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("0.72"); index_3 ("251.84, 254.75, 257.05, 260.75, 264.49, 264.75, 268.25, 272.42, 277.25, 286.25, 313.25, 481.25"); values ("0.003732, 0.009239, 0.018151, 0.029045, 0.032071, 0.032279, 0.028473, 0.013214, 0.002326, 0.000115, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("252.45, 258.55, 262.75, 268.25, 268.48, 272.75, 279.92, 287.25, 292.25, 299.25, 322.75, 502.75"); values ("0.006333, 0.026699, 0.042717, 0.046949, 0.047359, 0.041841, 0.017506, 0.003674, 0.001715, 0.00022, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("5.76"); index_3 ("253.83, 264.53, 270, 281, 286.45, 295.5, 317.01, 326, 336, 364, 400.5, 632.5"); values ("0.013194, 0.06215, 0.070971, 0.078909, 0.076827, 0.065533, 0.02453, 0.014755, 0.006714, 0.000664, 0.000026, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("23.04"); index_3 ("254.79, 267.25, 279.18, 296.25, 345.36, 371.75, 428.75, 457.38, 518.25, 603.75, 731.25, 1150.75"); values ("0.018574, 0.07612, 0.095364, 0.104497, 0.088758, 0.075254, 0.041311, 0.026099, 0.008647, 0.001623, 0.000043, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("255.05, 269.75, 294.46, 304.25, 422.49, 482.75, 594.75, 644.02, 759.75, 918.25, 1153.75, 1842.25"); values ("0.020062, 0.087033, 0.110316, 0.110004, 0.089995, 0.073781, 0.039498, 0.026435, 0.009227, 0.001981, 0.000084, 0.000001"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("0.72"); index_3 ("26.55, 31.24, 35.5, 39.68, 41.5, 44, 47.31, 50.5, 52.5, 55, 61.5, 87.85"); values ("-0.006202, -0.015295, -0.025457, -0.029471, -0.030157, -0.028863, -0.015587, -0.004938, -0.002695, -0.000903, -0.000113, -0.000027"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("27.28, 33.01, 38, 43.97, 45.5, 50, 54.42, 59, 62, 65.5, 74.5, 109.45"); values ("-0.009939, -0.025244, -0.037783, -0.044612, -0.044979, -0.0413, -0.022291, -0.00718, -0.003741, -0.001255, -0.000094, -0.000015"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("5.76"); index_3 ("28.58, 39.72, 54, 61.83, 62, 71, 86.43, 99, 107, 117, 144, 239.05"); values ("-0.017038, -0.05533, -0.079156, -0.087528, -0.088081, -0.078087, -0.032103, -0.010722, -0.005967, -0.001974, -0.000012, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("23.04"); index_3 ("29.12, 38.5, 55.3, 68, 85.5, 113.37, 140, 199.95, 247, 313, 413, 757.45"); values ("-0.020164, -0.054919, -0.095182, -0.111588, -0.11616, -0.109561, -0.091633, -0.034215, -0.011156, -0.001991, -0.000051, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("29.23, 53.5, 70.03, 98.5, 179.04, 231, 349.94, 442.5, 500, 573.5, 771, 1448.65"); values ("-0.020761, -0.098313, -0.11712, -0.12347, -0.111881, -0.093026, -0.034415, -0.011769, -0.006595, -0.002229, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("0.72"); index_3 ("30.86, 35.55, 39.75, 43.99, 46.25, 48.75, 51.62, 54.75, 56.75, 59.25, 66.25, 94.1"); values ("-0.0062, -0.015296, -0.025358, -0.029465, -0.030265, -0.027607, -0.015434, -0.005142, -0.002747, -0.000908, -0.000109, -0.000023"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("31.59, 37.32, 42.25, 48.28, 49.75, 54.25, 58.73, 61.25, 63.75, 69.75, 79.25, 115.7"); values ("-0.009933, -0.025245, -0.037675, -0.044615, -0.044938, -0.04127, -0.022752, -0.012983, -0.006569, -0.001109, -0.000113, -0.000013"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("5.76"); index_3 ("32.89, 44.03, 58.25, 66.14, 66.25, 75.25, 90.74, 96.75, 103.75, 121.75, 148.75, 245.3"); values ("-0.017036, -0.055333, -0.079053, -0.087567, -0.088086, -0.077899, -0.03265, -0.020592, -0.010383, -0.001655, -0.000063, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("23.04"); index_3 ("33.44, 42.75, 59.61, 72.25, 89.75, 117.68, 144.25, 204.27, 251.25, 317.25, 417.25, 763.7"); values ("-0.020163, -0.054751, -0.095179, -0.11154, -0.11617, -0.109558, -0.091676, -0.034209, -0.011176, -0.001994, -0.000052, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("33.54, 58, 74.34, 103, 183.36, 235.5, 354.25, 398, 447, 578, 776, 1454.9"); values ("-0.020759, -0.098771, -0.117102, -0.12345, -0.111873, -0.092646, -0.034858, -0.022662, -0.011681, -0.00196, -0.000084, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("0.72"); index_3 ("39.46, 44.15, 48.25, 52.6, 54.75, 57.25, 60.23, 61.75, 63.75, 68.25, 75.25, 106.6"); values ("-0.006179, -0.015292, -0.025133, -0.029455, -0.03023, -0.027789, -0.015777, -0.009767, -0.004422, -0.000687, -0.000123, -0.000018"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("40.18, 45.92, 50.75, 56.89, 58.25, 62.75, 67.34, 69.75, 72.25, 78.75, 88.75, 128.2"); values ("-0.009896, -0.025231, -0.037422, -0.044628, -0.044917, -0.041562, -0.022809, -0.013343, -0.006642, -0.00094, -0.000104, -0.00001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("5.76"); index_3 ("41.48, 52.63, 66.75, 74.75, 83.75, 99.34, 105.75, 112.25, 120.25, 130.25, 157.75, 257.8"); values ("-0.01701, -0.055332, -0.078718, -0.087884, -0.078269, -0.032715, -0.019723, -0.011282, -0.005625, -0.001949, -0.000029, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("23.04"); index_3 ("42.03, 51.25, 68.22, 80.75, 98.25, 126.29, 152.75, 212.87, 259.75, 326.25, 426.75, 776.2"); values ("-0.020152, -0.054418, -0.095165, -0.111457, -0.116182, -0.109557, -0.091774, -0.034227, -0.011195, -0.001962, -0.00005, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("42.14, 66.5, 82.94, 111.5, 191.96, 244, 362.86, 455.5, 513.5, 587, 785, 1467.4"); values ("-0.020751, -0.098538, -0.117106, -0.123453, -0.111874, -0.092994, -0.034412, -0.011754, -0.006549, -0.002212, -0.000032, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("0.72"); index_3 ("55.78, 60.51, 64.75, 68.96, 71.25, 73.75, 76.59, 78.25, 80.25, 85.25, 93.25, 131.6"); values ("-0.006023, -0.015266, -0.025392, -0.029433, -0.030267, -0.027384, -0.0157, -0.009338, -0.004108, -0.000503, -0.000099, -0.00001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("56.49, 62.28, 67.25, 73.24, 74.75, 79.25, 83.69, 86.25, 88.75, 95.25, 105.75, 153.2"); values ("-0.009664, -0.025156, -0.037792, -0.044604, -0.044947, -0.041163, -0.022729, -0.012887, -0.006406, -0.000901, -0.000083, -0.000005"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("5.76"); index_3 ("57.81, 68.98, 83.25, 91.1, 91.25, 100.25, 115.7, 128.75, 136.75, 147.25, 175.75, 282.8"); values ("-0.016819, -0.055372, -0.079041, -0.087523, -0.088077, -0.078182, -0.032041, -0.010148, -0.005727, -0.001746, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("23.04"); index_3 ("58.39, 67.75, 84.57, 97.25, 114.75, 142.64, 169.25, 229.23, 276.25, 343.25, 444.25, 801.2"); values ("-0.020068, -0.054877, -0.095169, -0.111571, -0.116167, -0.10956, -0.091638, -0.034212, -0.011143, -0.001922, -0.000048, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("58.49, 83, 99.3, 128, 208.32, 260, 379.22, 423.5, 472.5, 604, 802.5, 1492.4"); values ("-0.020688, -0.098898, -0.117089, -0.123459, -0.111862, -0.09285, -0.034857, -0.022521, -0.011602, -0.00193, -0.000082, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("0.72"); index_3 ("85.76, 90.63, 94.75, 99.11, 101.25, 103.75, 106.75, 110.25, 112.75, 115.75, 125.75, 181.6"); values ("-0.00567, -0.015027, -0.0251, -0.029459, -0.030189, -0.027992, -0.015374, -0.004319, -0.001993, -0.000536, -0.000043, -0.000002"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("86.47, 92.39, 97.25, 103.39, 105.25, 109.25, 113.86, 116.75, 119.25, 126.75, 139.25, 203.2"); values ("-0.009146, -0.024907, -0.037456, -0.044518, -0.044622, -0.041502, -0.022729, -0.011846, -0.005702, -0.000541, -0.000051, -0.000001"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("5.76"); index_3 ("87.83, 99.11, 113.25, 121.25, 121.26, 130.25, 145.86, 159.25, 167.75, 178.75, 208.25, 332.8"); values ("-0.016273, -0.0552, -0.078708, -0.087589, -0.088077, -0.078617, -0.032019, -0.009734, -0.005299, -0.001497, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("23.04"); index_3 ("88.45, 97.75, 114.73, 127.25, 144.75, 172.8, 199.25, 259.39, 307.25, 375.25, 477.75, 851.2"); values ("-0.019691, -0.054332, -0.095095, -0.111452, -0.116198, -0.109562, -0.091796, -0.034185, -0.010866, -0.001821, -0.000039, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("88.57, 113, 129.46, 158, 238.48, 290.5, 409.38, 454, 503, 635.5, 836, 1542.4"); values ("-0.020357, -0.098474, -0.117094, -0.123456, -0.111876, -0.092696, -0.034853, -0.022437, -0.011541, -0.001885, -0.000077, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("0.72"); index_3 ("142.12, 147.26, 151.75, 155.79, 157.75, 160.25, 163.43, 165.75, 167.75, 173.75, 191.25, 281.6"); values ("-0.005046, -0.014579, -0.025684, -0.02937, -0.030173, -0.02838, -0.01568, -0.007292, -0.003093, -0.000238, -0.000021, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("142.83, 149.01, 154.25, 160.05, 161.75, 165.75, 170.51, 173.25, 176.25, 184.75, 203.75, 303.2"); values ("-0.008242, -0.024394, -0.038077, -0.044519, -0.044689, -0.041919, -0.022854, -0.012265, -0.005035, -0.000303, -0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("5.76"); index_3 ("144.26, 155.74, 170.25, 177.89, 178.25, 187.25, 202.5, 209.25, 216.75, 237.75, 270.25, 432.8"); values ("-0.015271, -0.054958, -0.079499, -0.087338, -0.087967, -0.077288, -0.032561, -0.019336, -0.009043, -0.000926, -0.000017, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("23.04"); index_3 ("144.97, 154.75, 171.37, 183.75, 200.35, 229.45, 256.25, 316.04, 364.75, 434.75, 540.75, 951.2"); values ("-0.018972, -0.055294, -0.095073, -0.111261, -0.116209, -0.109633, -0.091492, -0.034152, -0.010574, -0.001659, -0.000026, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("145.11, 169.5, 186.1, 215, 295.13, 347, 466.03, 511, 560.5, 695.5, 899.5, 1642.4"); values ("-0.01972, -0.098223, -0.117106, -0.123421, -0.111867, -0.092765, -0.034854, -0.022347, -0.011388, -0.001779, -0.000069, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("0.72"); index_3 ("249.53, 255.3, 259.75, 264.03, 266.25, 268.75, 271.71, 273.75, 276.25, 283.75, 313.25, 481.6"); values ("-0.004006, -0.013476, -0.025028, -0.029144, -0.029998, -0.02759, -0.015632, -0.008135, -0.002635, -0.000119, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("250.27, 257.06, 262.25, 268.28, 269.75, 274.25, 278.78, 284.75, 288.75, 294.75, 320.75, 503.2"); values ("-0.00671, -0.022981, -0.037413, -0.044338, -0.044676, -0.041614, -0.021796, -0.004383, -0.001996, -0.000222, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("5.76"); index_3 ("251.84, 263.86, 278.25, 286.13, 286.25, 295.25, 310.75, 318.25, 326.25, 349.75, 386.75, 632.8"); values ("-0.013335, -0.053764, -0.079203, -0.08732, -0.087868, -0.077897, -0.032599, -0.018091, -0.007898, -0.00051, -0.000004, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("23.04"); index_3 ("252.71, 263.25, 279.59, 292.25, 309.75, 337.71, 364.25, 424.3, 474.75, 548.75, 661.25, 1151.2"); values ("-0.017349, -0.055561, -0.094824, -0.111401, -0.116122, -0.109556, -0.091779, -0.034099, -0.009989, -0.00137, -0.000008, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("252.9, 278, 294.35, 323, 403.39, 455.25, 574.29, 619.75, 670.75, 809.75, 1021.25, 1842.4"); values ("-0.018222, -0.098473, -0.116923, -0.123456, -0.111871, -0.092767, -0.034856, -0.022212, -0.011065, -0.001605, -0.000054, 0"); }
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
    fall_capacitance_range (0.4821, 0.485);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3338, 0.3427, 0.3529, 0.3645, 0.3772, 0.3912, 0.4072");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.3377, 0.3469, 0.3557, 0.3638, 0.371, 0.3775, 0.3832");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6304, 0.6247, 0.6157, 0.6051, 0.5929, 0.5788, 0.5629");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6264, 0.6201, 0.6123, 0.6052, 0.5988, 0.5925, 0.5869");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5767;
    rise_capacitance : 0.5767;
    fall_capacitance : 0.5761;
    rise_capacitance_range (0.5229, 0.5767);
    fall_capacitance_range (0.4628, 0.5761);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.4378, 0.4547, 0.476, 0.5042, 0.524, 0.536, 0.5457");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.4391, 0.4578, 0.4822, 0.5041, 0.5138, 0.5193, 0.5232");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6984, 0.6891, 0.6709, 0.6445, 0.626, 0.6157, 0.6078");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6981, 0.6839, 0.6615, 0.6415, 0.6336, 0.6305, 0.6289");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "-2.7, -2.1, -1.2, 0, 1.2, 2.1, 2.4", \
          "-3.4, -2.8, -1.7, -0.7, 0.4, 1.4, 1.6", \
          "-4.4, -3.8, -2.6, -1.7, -0.5, 0.7, 0.9", \
          "-5.6, -4.8, -3.6, -2.5, -1.3, -0.3, -0.1", \
          "-7.2, -6.1, -4.8, -3.6, -2.3, -1.1, -1.1", \
          "-9.3, -8.3, -7, -5.6, -4.1, -2.9, -2.7", \
          "-11.6, -10.4, -9.1, -7.7, -6.3, -5.4, -5.5" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "9, 10.1, 12.4, 15.8, 20.1, 25.6, 31.4", \
          "8.2, 9.3, 11.7, 15.1, 19.7, 24.9, 31", \
          "7.4, 8.6, 11, 14.4, 19, 24.4, 30.5", \
          "7.2, 8.3, 10.6, 14.4, 18.9, 24.4, 30.4", \
          "6.8, 7.9, 10.4, 14.4, 19.5, 25.2, 31.2", \
          "6, 7.1, 9.8, 14.4, 20.1, 26.6, 33", \
          "5, 6, 8.8, 14.4, 21.4, 29, 36.3" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "7.5, 6.2, 4.8, 3.1, 1.5, 0.1, -0.6", \
          "8.1, 7, 5.4, 3.8, 2.4, 0.7, 0", \
          "9.4, 8.2, 6.5, 4.9, 3.1, 1.7, 0.9", \
          "11.4, 10.2, 8.1, 6.1, 4.3, 2.7, 2", \
          "14.1, 12.8, 10.5, 8.1, 5.7, 3.9, 3.2", \
          "18, 16.7, 14.3, 11.4, 8.6, 6.2, 5.1", \
          "23.3, 21.8, 19.3, 16.3, 13.1, 10.3, 8.8" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "3, 1.6, -1.1, -5.7, -11.1, -17.8, -24.7", \
          "3.6, 2.4, -0.2, -4.8, -10.3, -16.9, -24.1", \
          "5.1, 4, 1.3, -3.1, -8.8, -15.6, -22.9", \
          "8.2, 7.1, 4.4, 0, -5.9, -13.1, -20.8", \
          "13.3, 11.9, 9.5, 5.1, -1, -8.6, -17.2", \
          "21.1, 19.7, 17.1, 12.7, 6.6, -1.6, -11.2", \
          "32.8, 31.4, 28.7, 24.3, 18.1, 9.2, -1.9" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "CLK";
    next_state : "!D";
  }
}
