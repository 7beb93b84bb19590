/* DFFLQNx2_ASAP7_75t_R at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew +0.034 % of its run's (40 ps, 1.44 fF, rise)
   driver capacitance: rise 0.9691 fF (rms 1.48 % of the peak current), fall 1.2414 fF (rms 1.82 % of the peak current), fitted at 40 ps on pi nets of 2.88 fF, 1.983 kOhm, 46.08 fF; 2.88 fF, 7.934 kOhm, 11.52 fF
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
      allcorner_driver_capacitance_rise : 0.9691;
      allcorner_driver_capacitance_fall : 1.2414;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("42.53, 45.5, 49.75, 52.5, 55.5, 58.5, 61.13, 62.5, 65, 67.5, 72.33, 75, 77, 82, 89, 109"); values ("0.005311, 0.011349, 0.024451, 0.031453, 0.036915, 0.040337, 0.041717, 0.041939, 0.040924, 0.037826, 0.021751, 0.012292, 0.007297, 0.001734, 0.000339, 0.000097"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("43.72, 46.5, 52.35, 59, 63, 67.14, 69, 71.5, 75, 82.54, 86, 89.5, 93.5, 98.5, 111.5, 152.5"); values ("0.009245, 0.017102, 0.039319, 0.05589, 0.06054, 0.0636, 0.063998, 0.062251, 0.056002, 0.029669, 0.018071, 0.010566, 0.005432, 0.002018, 0.000163, 0.00002"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("46.37, 55.5, 61.52, 69.5, 80, 87, 91.3, 104.5, 129.12, 139, 150, 163, 180, 197.5, 224.5, 411.5"); values ("0.020183, 0.061532, 0.082502, 0.102777, 0.116319, 0.11911, 0.119065, 0.101705, 0.041961, 0.025712, 0.013938, 0.006526, 0.002356, 0.000854, 0.000052, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("47.74, 67, 81.45, 93.5, 109, 132.5, 164.21, 202.5, 268, 298.05, 335.5, 377, 427, 492.5, 667, 1448.5"); values ("0.026983, 0.114111, 0.144294, 0.159093, 0.163203, 0.158293, 0.144394, 0.120446, 0.066971, 0.045781, 0.027093, 0.014575, 0.006788, 0.001985, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("48.01, 68.5, 84.5, 100.97, 121.5, 176.5, 258.17, 331, 461, 521.77, 595.5, 678.5, 778, 908.5, 1256.5, 2831"); values ("0.028405, 0.121363, 0.155904, 0.171822, 0.174962, 0.167036, 0.147403, 0.12342, 0.06831, 0.04623, 0.027408, 0.014649, 0.006814, 0.001985, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("47.17, 49.75, 54.39, 59.75, 62.75, 65.77, 66.75, 69.25, 71.75, 73.75, 76.97, 81.25, 83.75, 86.75, 93.75, 115.25"); values ("0.005314, 0.01015, 0.024704, 0.036728, 0.039967, 0.041836, 0.041871, 0.041334, 0.038152, 0.033172, 0.021174, 0.007987, 0.004527, 0.001825, 0.000314, 0.000088"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("48.36, 50.75, 56.99, 63.75, 67.75, 71.78, 73.75, 76.25, 79.75, 87.18, 90.75, 94.25, 98.25, 103.25, 116.25, 158.75"); values ("0.009241, 0.015746, 0.039313, 0.056117, 0.060637, 0.063599, 0.063996, 0.062104, 0.055689, 0.029629, 0.017771, 0.010382, 0.00533, 0.001983, 0.000159, 0.000018"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("51.01, 60, 66.16, 74, 84.5, 91.5, 95.94, 102.5, 109.5, 133.76, 144, 155, 168, 184.5, 229, 418"); values ("0.020175, 0.060949, 0.082523, 0.102569, 0.116188, 0.119408, 0.117971, 0.111853, 0.100459, 0.042054, 0.025184, 0.01364, 0.006512, 0.002038, 0.000012, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("52.38, 71.75, 86.09, 98.25, 113.75, 137.25, 168.85, 207.25, 272.75, 302.69, 340.25, 381.75, 431.75, 497.25, 671.75, 1454.75"); values ("0.026983, 0.114499, 0.14428, 0.159182, 0.163197, 0.158253, 0.144398, 0.120364, 0.066884, 0.045782, 0.027047, 0.014552, 0.006776, 0.001981, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("52.65, 73.5, 89.5, 105.6, 126, 181, 262.81, 336, 465.5, 526.41, 600.5, 683, 782.5, 913, 1261.5, 2837"); values ("0.028413, 0.122699, 0.156482, 0.171787, 0.174959, 0.16705, 0.147404, 0.123285, 0.068364, 0.046223, 0.027336, 0.014669, 0.00682, 0.001986, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("56.52, 59.25, 63.75, 69.25, 72.25, 75.13, 76.25, 78.75, 81.25, 83.25, 86.33, 90.75, 93.25, 96.25, 103.75, 127.75"); values ("0.005316, 0.010486, 0.024744, 0.03697, 0.040072, 0.041819, 0.041886, 0.041245, 0.037881, 0.03272, 0.021115, 0.007662, 0.004384, 0.001734, 0.000281, 0.000072"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("57.72, 60.25, 66.35, 73.25, 81.13, 82.75, 85.25, 88.75, 91.75, 96.54, 100.25, 103.75, 107.75, 112.75, 126.25, 171.25"); values ("0.00923, 0.016211, 0.039321, 0.056646, 0.063991, 0.063755, 0.062714, 0.055973, 0.047054, 0.029187, 0.017502, 0.010128, 0.005223, 0.001924, 0.000153, 0.000015"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("60.37, 69.5, 75.52, 83.5, 94, 101, 105.3, 118.5, 143.12, 153, 164, 177, 194, 212, 239, 430.5"); values ("0.020176, 0.061501, 0.0825, 0.102785, 0.116315, 0.119104, 0.119066, 0.101706, 0.041959, 0.025707, 0.013936, 0.006527, 0.002352, 0.000826, 0.00005, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("61.74, 81.25, 95.45, 107.75, 123.25, 146.75, 178.21, 216.25, 282.25, 312.05, 349.25, 391.25, 441.25, 506.75, 681.25, 1467.25"); values ("0.02698, 0.114979, 0.144263, 0.159301, 0.163189, 0.158208, 0.144384, 0.12063, 0.066779, 0.045793, 0.027184, 0.014511, 0.006764, 0.001978, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("62.01, 82.5, 98.5, 114.96, 135.5, 190.5, 272.17, 345, 475, 535.77, 609.5, 692.5, 792, 922.5, 1271, 2849.5"); values ("0.028413, 0.121408, 0.155936, 0.171822, 0.174949, 0.167021, 0.147397, 0.123423, 0.068309, 0.046229, 0.027407, 0.014649, 0.006814, 0.001984, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("75.27, 78.25, 82.5, 85.25, 88.25, 93.9, 95.25, 97.75, 100.25, 105.1, 107.75, 109.75, 112.25, 115.25, 123.75, 152.75"); values ("0.005288, 0.011349, 0.024428, 0.031302, 0.037144, 0.042113, 0.04185, 0.040947, 0.037846, 0.021758, 0.012266, 0.007688, 0.004039, 0.001605, 0.00023, 0.000049"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("76.46, 79.25, 85.11, 91.75, 95.75, 99.9, 101.75, 104.25, 107.75, 115.3, 119.25, 122.75, 126.75, 131.75, 145.75, 196.25"); values ("0.009206, 0.017029, 0.039298, 0.055877, 0.060536, 0.063605, 0.063988, 0.062268, 0.056063, 0.029627, 0.016737, 0.009781, 0.005007, 0.001826, 0.000116, 0.00001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("79.12, 88.5, 94.28, 102.5, 112.5, 119.5, 124.07, 130.5, 137.5, 161.88, 172, 183, 196.5, 213.5, 259, 455.5"); values ("0.020122, 0.062456, 0.082509, 0.103235, 0.11597, 0.119401, 0.117957, 0.112018, 0.100767, 0.042095, 0.025361, 0.013719, 0.006342, 0.001918, 0.000004, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("80.5, 99.75, 114.21, 126.25, 141.75, 165.25, 196.97, 235.25, 300.75, 330.82, 368.25, 409.75, 459.75, 525.75, 700.75, 1492.25"); values ("0.026969, 0.114063, 0.144293, 0.159077, 0.163205, 0.158301, 0.144393, 0.120449, 0.066975, 0.045775, 0.0271, 0.014579, 0.006786, 0.001966, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("80.77, 101.5, 117.5, 133.73, 154, 209, 290.94, 364, 494, 554.54, 628.5, 711, 810.5, 941.5, 1290.5, 2874.5"); values ("0.02841, 0.122211, 0.15627, 0.171785, 0.174961, 0.16708, 0.147403, 0.123333, 0.068215, 0.046228, 0.027362, 0.014684, 0.006825, 0.001978, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("111.3, 114.25, 118.56, 121.25, 124.25, 129.96, 131.25, 133.75, 136.25, 141.16, 143.75, 146.25, 148.75, 152.25, 161.75, 202.75"); values ("0.005216, 0.011162, 0.024401, 0.031162, 0.037067, 0.042135, 0.041837, 0.040984, 0.037992, 0.021801, 0.012412, 0.006851, 0.00358, 0.001242, 0.000168, 0.000021"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("112.47, 115.25, 121.16, 127.75, 131.75, 135.96, 137.75, 140.25, 143.75, 151.36, 155.25, 158.75, 163.25, 168.75, 184.25, 246.25"); values ("0.00904, 0.016829, 0.039227, 0.055729, 0.060459, 0.063601, 0.063985, 0.062353, 0.056232, 0.029646, 0.016907, 0.009835, 0.004591, 0.00152, 0.000076, 0.000005"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("115.1, 124.5, 130.33, 138.5, 148.5, 155.5, 160.12, 173.5, 197.94, 208, 219.5, 233, 250, 268.5, 296.5, 505.5"); values ("0.019795, 0.062148, 0.082434, 0.103068, 0.115924, 0.119107, 0.119098, 0.101339, 0.041941, 0.025435, 0.01337, 0.006088, 0.002197, 0.00074, 0.000039, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("116.53, 136.25, 150.27, 162.25, 178.25, 201.75, 233.03, 271.25, 336.75, 366.88, 404.25, 446.25, 496.75, 562.75, 738.75, 1542.25"); values ("0.02683, 0.115631, 0.144161, 0.159098, 0.163216, 0.158136, 0.144388, 0.120495, 0.067022, 0.045776, 0.027116, 0.014467, 0.006685, 0.001932, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("116.82, 137.5, 153.5, 169.79, 190.5, 245.5, 327, 400, 530, 590.6, 664.5, 747.5, 847.5, 978.5, 1328.5, 2924.5"); values ("0.028338, 0.121996, 0.156177, 0.171808, 0.174947, 0.166982, 0.147401, 0.123357, 0.06824, 0.046229, 0.02737, 0.014626, 0.006774, 0.00196, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("177.39, 180.25, 184.93, 187.75, 190.75, 196.39, 197.75, 200.35, 202.75, 207.62, 210.75, 213.25, 216.25, 220.25, 234.25, 302.75"); values ("0.004776, 0.009989, 0.024072, 0.031218, 0.037026, 0.042008, 0.041712, 0.040759, 0.037793, 0.02167, 0.010857, 0.005959, 0.002686, 0.000804, 0.000074, 0.000003"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("178.55, 181.25, 187.52, 194.25, 198.25, 202.39, 204.25, 206.75, 210.25, 217.82, 221.75, 225.75, 230.75, 236.75, 254.75, 346.25"); values ("0.008304, 0.015328, 0.038802, 0.055694, 0.060369, 0.063445, 0.06381, 0.062137, 0.055989, 0.029585, 0.016761, 0.008917, 0.003808, 0.001139, 0.000038, 0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("181.22, 191, 196.71, 205, 215, 222, 226.55, 233, 240, 264.38, 275, 286.5, 300.5, 318.5, 367, 605.5"); values ("0.018636, 0.062067, 0.082143, 0.103073, 0.115877, 0.119363, 0.117909, 0.111945, 0.100707, 0.042036, 0.02462, 0.012924, 0.005777, 0.001597, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("182.78, 202.25, 216.7, 228.75, 244.75, 268.25, 299.47, 337.75, 403.25, 433.32, 471.25, 513.25, 563.75, 630.75, 808.75, 1642.25"); values ("0.026016, 0.113825, 0.144159, 0.159081, 0.1632, 0.158101, 0.144387, 0.120451, 0.066978, 0.045762, 0.026882, 0.014348, 0.006618, 0.001869, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("183.1, 204, 220, 236.23, 257, 312, 393.44, 466.5, 596.5, 657.04, 731.5, 814.5, 915, 1047, 1399, 3024.5"); values ("0.027687, 0.122013, 0.156187, 0.171781, 0.174945, 0.166972, 0.147403, 0.123333, 0.068217, 0.046222, 0.027252, 0.014563, 0.006711, 0.00192, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("299.41, 302.75, 307.51, 313.25, 319.14, 320.75, 325.25, 327.25, 330.39, 333.25, 336.25, 339.75, 345.25, 353.25, 372.25, 502.75"); values ("0.004045, 0.009336, 0.023637, 0.036584, 0.041639, 0.041916, 0.038235, 0.032573, 0.021432, 0.011648, 0.005517, 0.00211, 0.000556, 0.000231, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("300.58, 303.75, 310.13, 313.75, 317.25, 325.13, 327.25, 329.75, 333.25, 340.56, 344.75, 349.25, 354.75, 362.25, 387.25, 546.25"); values ("0.007114, 0.014729, 0.037607, 0.047905, 0.055629, 0.063772, 0.063657, 0.061788, 0.055225, 0.02952, 0.016064, 0.007814, 0.003008, 0.000665, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("303.34, 313.5, 319.37, 327.5, 338, 345, 349.27, 355.5, 362.5, 387.1, 398, 410.25, 424.75, 444.75, 497.25, 805.25"); values ("0.016665, 0.06022, 0.081493, 0.10258, 0.116061, 0.11921, 0.117806, 0.112163, 0.101208, 0.04208, 0.024172, 0.012144, 0.005222, 0.001216, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("305.11, 325.25, 339.41, 351.75, 367.25, 390.75, 422.21, 460.25, 526.25, 556.06, 594.25, 637.25, 689.25, 757.75, 940.25, 1842.25"); values ("0.024431, 0.114293, 0.144004, 0.15916, 0.163124, 0.158179, 0.144356, 0.120632, 0.066786, 0.045762, 0.026754, 0.014043, 0.006319, 0.00172, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("305.51, 326.5, 342.5, 358.96, 379.5, 435, 516.19, 589.5, 719, 779.79, 854.5, 938.5, 1039.5, 1173.5, 1530, 3224.5"); values ("0.026328, 0.120821, 0.155716, 0.171673, 0.174929, 0.166903, 0.147405, 0.123238, 0.068316, 0.046218, 0.027187, 0.014414, 0.006611, 0.001848, 0.000001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("46.75, 50.5, 54.61, 57.5, 60.5, 64, 67.69, 71.5, 75.5, 77, 79.22, 81.5, 83.5, 87.5, 93.5, 109.45"); values ("-0.005988, -0.011849, -0.020919, -0.026753, -0.031205, -0.034735, -0.0368, -0.037927, -0.035882, -0.032109, -0.02396, -0.01467, -0.008284, -0.002114, -0.0003, -0.000112"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("48.02, 51.5, 57.46, 61, 65, 74.03, 78.5, 81.5, 84, 88.97, 92, 95, 98.5, 102.5, 113, 152.65"); values ("-0.00983, -0.017559, -0.034118, -0.042278, -0.049507, -0.05849, -0.058855, -0.058004, -0.055441, -0.035922, -0.021501, -0.012168, -0.00582, -0.002092, -0.000166, -0.000039"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("50.54, 61, 67.44, 87, 98.11, 100.5, 106.5, 112.5, 117.5, 129.11, 137.5, 146.5, 157, 171.5, 210, 411.85"); values ("-0.018858, -0.055491, -0.074212, -0.11621, -0.129204, -0.12856, -0.126122, -0.114819, -0.099082, -0.055258, -0.031523, -0.016315, -0.007309, -0.001871, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("51.91, 66, 88.62, 108.5, 135.5, 162.29, 180.5, 198.5, 264.22, 294, 327.5, 368.5, 424, 480, 571, 1448.65"); values ("-0.024479, -0.077581, -0.144067, -0.176025, -0.184505, -0.177834, -0.16629, -0.14956, -0.061228, -0.035174, -0.017711, -0.007383, -0.002222, -0.00069, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("52.21, 86.5, 107.64, 128, 156.5, 241.65, 310, 406, 440.91, 499.5, 565.5, 647, 758.5, 870.5, 1052, 2831.05"); values ("-0.025751, -0.147266, -0.182432, -0.193796, -0.198896, -0.185812, -0.155266, -0.085572, -0.062708, -0.035461, -0.018011, -0.007447, -0.002206, -0.000678, -0.000009, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("51.38, 54.75, 59.24, 62.25, 65.25, 68.75, 72.32, 76.25, 80.25, 81.75, 83.85, 87.75, 89.75, 92.25, 98.25, 115.7"); values ("-0.005987, -0.011143, -0.020893, -0.026977, -0.031353, -0.034823, -0.036805, -0.037968, -0.035713, -0.031831, -0.023648, -0.009178, -0.005407, -0.002139, -0.000268, -0.000103"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("52.65, 56.25, 62.09, 69.25, 73.75, 78.66, 82.75, 86.25, 88.75, 93.6, 96.75, 99.75, 103.25, 107.25, 117.75, 158.9"); values ("-0.009833, -0.017662, -0.034451, -0.049033, -0.054044, -0.058217, -0.058973, -0.057984, -0.055135, -0.035865, -0.021035, -0.011879, -0.00567, -0.00204, -0.000162, -0.000036"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("55.17, 65.75, 72.07, 91.75, 102.74, 105.25, 111.25, 117.25, 122.25, 133.74, 142.25, 151.25, 161.75, 176.25, 214.75, 418.1"); values ("-0.018859, -0.055883, -0.074218, -0.116439, -0.129155, -0.128567, -0.125988, -0.114509, -0.09865, -0.055242, -0.031244, -0.016174, -0.007241, -0.001853, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("56.55, 70.5, 93.25, 113, 140.5, 166.92, 185, 203, 268.84, 298.5, 332, 373, 428.5, 484.5, 575.5, 1454.9"); values ("-0.024479, -0.077171, -0.144048, -0.175945, -0.184517, -0.177792, -0.166412, -0.149737, -0.061243, -0.035258, -0.017753, -0.007401, -0.002227, -0.000692, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("56.84, 91.25, 112.27, 132.25, 160.75, 246.28, 314.75, 410.75, 445.54, 504.25, 570.25, 651.75, 762.75, 874.75, 1056.25, 2837.3"); values ("-0.025749, -0.147626, -0.182382, -0.193656, -0.198925, -0.185827, -0.15519, -0.085483, -0.062706, -0.035416, -0.017989, -0.00744, -0.002218, -0.00068, -0.000009, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("60.73, 64.25, 68.59, 71.75, 74.75, 78.25, 81.68, 85.75, 89.75, 93.2, 95.75, 97.75, 99.75, 102.25, 108.25, 128.2"); values ("-0.005984, -0.011435, -0.0209, -0.027193, -0.031506, -0.034882, -0.036829, -0.037963, -0.035781, -0.024227, -0.013544, -0.00796, -0.004352, -0.001757, -0.000233, -0.000089"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("62.01, 65.75, 71.45, 78.75, 83.25, 88.01, 92.25, 97.75, 100.25, 102.96, 106.25, 109.25, 112.75, 116.75, 127.75, 171.4"); values ("-0.009836, -0.017975, -0.03451, -0.049308, -0.054259, -0.058111, -0.059242, -0.0558, -0.0475, -0.035246, -0.02064, -0.011511, -0.005525, -0.001958, -0.000163, -0.000032"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("64.53, 75.25, 81.42, 101.25, 112.09, 114.75, 120.75, 126.25, 131.25, 143.09, 151.25, 160.25, 171.25, 185.75, 224.25, 430.6"); values ("-0.018863, -0.05639, -0.074225, -0.116724, -0.129095, -0.12858, -0.125736, -0.115319, -0.099929, -0.055295, -0.032083, -0.016553, -0.007131, -0.001834, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("65.9, 80, 102.61, 122.5, 149.5, 176.27, 194.5, 212.5, 278.2, 308, 341.5, 382.5, 438, 494, 585, 1467.4"); values ("-0.024478, -0.077587, -0.144084, -0.17607, -0.184528, -0.177847, -0.166271, -0.149534, -0.061227, -0.035161, -0.017704, -0.00738, -0.002221, -0.00069, -0.000018, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("66.2, 100.75, 121.63, 141.75, 170.25, 255.64, 324.25, 420.25, 454.9, 513.25, 579.75, 661.25, 772.25, 884.25, 1065.75, 2849.8"); values ("-0.025746, -0.148019, -0.182344, -0.193726, -0.198909, -0.185831, -0.155106, -0.085376, -0.062722, -0.035538, -0.017953, -0.007432, -0.002214, -0.00068, -0.00001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("79.48, 83.25, 87.35, 93.25, 96.75, 100.43, 104.25, 108.25, 109.75, 111.96, 114.25, 116.25, 118.75, 121.25, 128.25, 153.2"); values ("-0.005985, -0.011708, -0.021199, -0.031557, -0.034698, -0.036835, -0.037915, -0.035868, -0.032064, -0.023964, -0.014577, -0.008477, -0.004013, -0.001577, -0.000196, -0.000067"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("80.76, 84.25, 90.2, 93.75, 97.75, 106.76, 111.25, 114.25, 116.75, 121.71, 125.25, 128.25, 131.75, 135.75, 147.25, 196.4"); values ("-0.009835, -0.017566, -0.03413, -0.042346, -0.049564, -0.058502, -0.058816, -0.057962, -0.055404, -0.035785, -0.019509, -0.010982, -0.005221, -0.001825, -0.000129, -0.000024"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("83.28, 93.75, 100.17, 119.75, 130.84, 133.25, 139.25, 145.25, 150.25, 161.84, 170.25, 179.25, 190.25, 204.75, 243.75, 455.6"); values ("-0.018862, -0.055582, -0.074214, -0.116246, -0.1292, -0.128541, -0.126092, -0.114768, -0.099019, -0.055264, -0.031495, -0.016252, -0.006994, -0.001782, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("84.65, 98.5, 121.36, 141.5, 168.5, 195.03, 213, 231, 296.95, 326.5, 360, 401, 457, 513, 604.5, 1492.4"); values ("-0.024467, -0.076746, -0.144126, -0.176272, -0.184476, -0.177823, -0.166475, -0.149868, -0.061255, -0.03534, -0.017796, -0.007413, -0.002203, -0.000686, -0.000018, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("84.94, 119.25, 140.38, 160.25, 188.75, 274.39, 342.75, 438.75, 473.65, 532.25, 598.25, 679.75, 791.25, 903.25, 1085.25, 2874.8"); values ("-0.025738, -0.14729, -0.182407, -0.193608, -0.198935, -0.185824, -0.155256, -0.085564, -0.062706, -0.035456, -0.018009, -0.007446, -0.002206, -0.000678, -0.000009, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("115.36, 118.75, 123.22, 126.25, 129.25, 132.75, 136.31, 140.25, 144.25, 147.84, 150.75, 152.75, 155.25, 158.25, 166.25, 203.2"); values ("-0.005985, -0.011184, -0.020879, -0.026973, -0.031348, -0.034792, -0.036826, -0.037906, -0.036036, -0.024184, -0.01225, -0.007124, -0.003252, -0.001073, -0.000141, -0.000036"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("116.64, 120.25, 126.07, 133.25, 137.75, 142.64, 146.75, 152.25, 154.75, 157.59, 161.25, 164.25, 167.75, 172.75, 185.25, 246.4"); values ("-0.009844, -0.017714, -0.034459, -0.04907, -0.054107, -0.058115, -0.059226, -0.056022, -0.04806, -0.0352, -0.019217, -0.010714, -0.005013, -0.00139, -0.000114, -0.000013"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("119.15, 129.75, 136.05, 155.75, 166.72, 169.25, 175.25, 181.25, 186.25, 197.72, 206.25, 215.25, 226.25, 241.25, 280.75, 505.6"); values ("-0.018835, -0.055936, -0.074215, -0.116477, -0.129153, -0.128547, -0.125958, -0.114458, -0.098587, -0.055247, -0.031211, -0.016117, -0.006904, -0.001679, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("120.51, 134.5, 157.24, 177, 204.5, 230.91, 249, 267, 332.84, 362.5, 396, 437, 493.5, 550, 641.5, 1542.4"); values ("-0.02442, -0.077176, -0.144029, -0.175955, -0.184523, -0.177792, -0.166392, -0.149711, -0.061235, -0.035255, -0.017755, -0.00739, -0.002168, -0.000671, -0.000018, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("120.81, 155.25, 176.26, 196.25, 224.75, 310.27, 378.75, 474.75, 509.53, 568.25, 634.25, 715.75, 827.75, 939.75, 1122.25, 2924.8"); values ("-0.025706, -0.147631, -0.182375, -0.193662, -0.198924, -0.185828, -0.155184, -0.085476, -0.062706, -0.035411, -0.017989, -0.007434, -0.002189, -0.000674, -0.000009, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("181.12, 184.75, 188.99, 192.25, 195.25, 202.06, 205.75, 208.25, 210.25, 213.58, 216.25, 218.75, 221.75, 225.25, 236.25, 303.2"); values ("-0.005941, -0.011573, -0.020988, -0.027408, -0.031969, -0.03712, -0.0377, -0.037185, -0.035305, -0.024191, -0.013083, -0.006474, -0.002501, -0.000689, -0.000085, -0.000008"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("182.4, 185.75, 191.83, 199.25, 203.75, 208.38, 212.75, 218.25, 220.25, 223.32, 226.75, 230.25, 234.25, 239.75, 254.75, 346.4"); values ("-0.009781, -0.016998, -0.034541, -0.049524, -0.05442, -0.05817, -0.059324, -0.055544, -0.048903, -0.035358, -0.020035, -0.010016, -0.004183, -0.001008, -0.000065, -0.000003"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("184.89, 195.25, 201.8, 221.75, 232.46, 235.25, 241.25, 246.75, 251.75, 263.46, 271.75, 281.25, 292.75, 308.25, 349.75, 605.6"); values ("-0.018754, -0.055105, -0.074333, -0.116967, -0.129042, -0.128588, -0.125582, -0.114991, -0.099459, -0.05528, -0.031712, -0.015713, -0.006478, -0.00148, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("186.27, 200, 222.98, 243, 270, 296.65, 314.5, 332.5, 398.58, 428.5, 462, 503.5, 560.5, 617, 710, 1642.4"); values ("-0.024398, -0.076402, -0.144111, -0.176153, -0.184491, -0.177824, -0.16655, -0.150017, -0.061235, -0.035066, -0.017655, -0.007258, -0.002109, -0.000652, -0.000016, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("186.58, 220.75, 242, 262.25, 290.75, 376.01, 444.75, 540.25, 575.27, 633.75, 700.25, 782.25, 894.75, 1007.25, 1190.75, 3024.8"); values ("-0.025721, -0.147002, -0.182446, -0.193746, -0.198894, -0.185829, -0.155032, -0.085634, -0.062716, -0.035493, -0.017927, -0.00737, -0.002157, -0.00066, -0.000008, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("302.51, 306.25, 310.36, 316.25, 323.39, 327.25, 331.25, 334.92, 338.25, 340.75, 343.75, 348.25, 354.25, 371.25, 400.35, 503.2"); values ("-0.005857, -0.01173, -0.021321, -0.031908, -0.037122, -0.037777, -0.036198, -0.024125, -0.010814, -0.005354, -0.00194, -0.00049, -0.000192, -0.000072, -0.000007, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("303.77, 313.19, 320.25, 324.75, 329.71, 333.75, 337.25, 339.75, 344.66, 348.75, 352.25, 356.75, 363.25, 385.75, 429.75, 546.4"); values ("-0.009657, -0.033129, -0.049869, -0.054177, -0.058449, -0.058917, -0.057961, -0.055283, -0.035646, -0.017454, -0.008727, -0.003141, -0.000572, -0.000047, -0.000002, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("306.25, 316.75, 323.12, 342.75, 353.79, 356.25, 362.25, 368.25, 373.25, 384.79, 393.75, 403.25, 415.25, 432.25, 477.25, 805.6"); values ("-0.018646, -0.055937, -0.074317, -0.116284, -0.129159, -0.12854, -0.126039, -0.114641, -0.098877, -0.055207, -0.030167, -0.014939, -0.005825, -0.001125, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("307.65, 321.5, 344.31, 364.5, 391.5, 417.98, 436.25, 453.75, 519.91, 550.25, 584.25, 626.25, 684.75, 742.25, 837.25, 1842.4"); values ("-0.024422, -0.077106, -0.144074, -0.176311, -0.184475, -0.177874, -0.166216, -0.150113, -0.061232, -0.034747, -0.017311, -0.007026, -0.001966, -0.000598, -0.000013, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("307.97, 342.25, 363.34, 383.25, 411.75, 497.34, 565.75, 661.75, 696.61, 755.75, 822.75, 905.25, 1019.25, 1132.75, 1318.75, 3224.8"); values ("-0.025807, -0.147585, -0.182381, -0.193623, -0.198969, -0.185825, -0.155222, -0.085526, -0.062691, -0.035239, -0.017705, -0.007231, -0.002078, -0.00063, -0.000007, 0"); }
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
