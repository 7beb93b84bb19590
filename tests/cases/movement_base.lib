/* Case for lib/movement.tcl: the committed tt library with three values set to round numbers (cell_rise and rise_transition of QN at slew 5 and load 0.72, C1 rise of D at slew 5). */
library (allcorner_ccs_tt) {
  comment : "Re-characterised ASAP7 cells at corner tt: 7nm_TT, 0.7 V, 25 C";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tt;
  output_current_template (ccs_current) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  lu_table_template (constraint_7x7_320_320) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_7x7_320_46p08) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (receiver_7_320) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  /* card 7nm_TT, VDD 0.7 V, 25 C
     setup and hold: pushout criterion, output load 0.72 fF (the smallest of the kit index)
     receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
     receiver state of D: rise clk_low, fall clk_low (the larger total charge) */
  cell (DFFHQNx1_ASAP7_75t_R) {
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
            "100, 53.983, 62.216, 75.876, 100.159, 147.104, 240.451", \
            "50.383, 55.453, 63.687, 77.347, 101.627, 148.574, 241.921", \
            "53.376, 58.447, 66.68, 80.34, 104.622, 151.567, 244.914", \
            "59.022, 64.094, 72.327, 85.987, 110.268, 157.214, 250.561", \
            "67.771, 72.846, 81.081, 94.742, 119.023, 165.969, 259.317", \
            "80.137, 85.217, 93.454, 107.114, 131.393, 178.339, 271.688", \
            "97.277, 102.361, 110.6, 124.268, 148.553, 195.5, 288.848" \
          );
        }
        rise_transition (delay_7x7_320_46p08) {
          values ( \
            "10, 25.533, 38.118, 62.203, 110.983, 210.62, 413.037", \
            "18.443, 25.53, 38.116, 62.203, 110.973, 210.62, 413.038", \
            "18.445, 25.534, 38.119, 62.204, 110.983, 210.62, 413.038", \
            "18.448, 25.534, 38.118, 62.205, 110.983, 210.62, 413.038", \
            "18.451, 25.542, 38.127, 62.212, 110.988, 210.623, 413.039", \
            "18.462, 25.549, 38.134, 62.217, 110.99, 210.621, 413.038", \
            "18.478, 25.57, 38.161, 62.244, 111.01, 210.632, 413.038" \
          );
        }
        cell_fall (delay_7x7_320_46p08) {
          values ( \
            "48.189, 53.716, 62.44, 75.412, 97.01, 137.093, 215.884", \
            "49.679, 55.206, 63.93, 76.901, 98.5, 138.582, 217.371", \
            "52.691, 58.218, 66.941, 79.914, 101.513, 141.596, 220.387", \
            "58.428, 63.955, 72.681, 85.657, 107.257, 147.341, 226.133", \
            "67.383, 72.903, 81.626, 94.605, 116.209, 156.294, 235.088", \
            "80.101, 85.616, 94.341, 107.332, 128.947, 169.038, 247.835", \
            "97.937, 103.43, 112.141, 125.129, 146.749, 186.848, 265.657" \
          );
        }
        fall_transition (delay_7x7_320_46p08) {
          values ( \
            "19.637, 26.053, 36.393, 55.192, 92.323, 168.856, 326.345", \
            "19.635, 26.057, 36.392, 55.194, 92.323, 168.856, 326.343", \
            "19.649, 26.059, 36.399, 55.196, 92.325, 168.858, 326.345", \
            "19.671, 26.09, 36.42, 55.211, 92.332, 168.859, 326.345", \
            "19.685, 26.105, 36.433, 55.219, 92.334, 168.86, 326.346", \
            "19.741, 26.16, 36.496, 55.266, 92.367, 168.879, 326.352", \
            "19.792, 26.206, 36.521, 55.279, 92.367, 168.879, 326.36" \
          );
        }
        output_current_rise () {
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("0.72"); index_3 ("0, 6.4, 9, 34, 38, 46, 52, 56.5, 63.5, 67.5, 73.5, 87.5"); values ("0.000305, -0.000597, 0.000069, -0.000566, 0.004191, 0.022267, 0.026329, 0.02368, 0.007454, 0.002279, 0.000414, 0.000014"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("0, 6.4, 34, 38, 48, 57, 57.5, 62, 73, 79, 88.5, 109"); values ("0.000142, -0.0002, -0.000797, 0.005178, 0.032251, 0.038412, 0.038203, 0.035366, 0.010972, 0.003618, 0.000502, -0.00005"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("5.76"); index_3 ("0, 34, 38, 52.5, 59.5, 73, 79, 90.5, 117.5, 136, 167, 239"); values ("-0.000005, -0.001957, 0.00715, 0.050857, 0.058936, 0.065963, 0.064375, 0.05472, 0.01835, 0.006015, 0.000588, -0.00012"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("23.04"); index_3 ("0, 34, 59, 74, 90.5, 150, 189, 282, 356.5, 407, 474.5, 757"); values ("-0.000133, -0.002483, 0.069069, 0.080683, 0.085941, 0.07411, 0.060799, 0.022232, 0.007073, 0.003578, 0.000801, -0.000234"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("0, 34, 59, 76.5, 99.5, 243.5, 319.5, 502.5, 651.5, 752.5, 886.5, 1448.5"); values ("-0.000093, -0.002764, 0.070283, 0.085517, 0.090646, 0.075154, 0.061707, 0.022658, 0.007113, 0.003591, 0.000801, -0.000235"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("0.72"); index_3 ("0, 24.25, 34.75, 38.25, 42.25, 50.75, 56.75, 61.25, 68.25, 72.25, 78.75, 93.75"); values ("-0.00006, -0.000119, -0.000614, -0.00052, 0.003498, 0.022504, 0.026347, 0.023403, 0.007113, 0.00217, 0.000341, 0.000022"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("0, 35.25, 38.75, 42.75, 52.25, 61.75, 62.25, 66.75, 77.25, 83.75, 93.25, 115.25"); values ("0.000082, -0.000715, -0.000793, 0.005462, 0.031657, 0.038637, 0.038208, 0.035133, 0.011579, 0.003461, 0.000491, -0.000067"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("5.76"); index_3 ("0, 38.75, 42.75, 56.75, 63.75, 77.75, 83.75, 95.25, 122.25, 140.75, 171.75, 245.25"); values ("0.000184, -0.001911, 0.007531, 0.050079, 0.058696, 0.066027, 0.064299, 0.054511, 0.018176, 0.005967, 0.000578, -0.000121"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("23.04"); index_3 ("0, 38.25, 63.25, 78.75, 95.25, 154.75, 193.25, 286.75, 361.75, 412.25, 479.75, 763.25"); values ("0.000437, -0.002965, 0.06821, 0.080904, 0.085914, 0.074065, 0.060932, 0.022173, 0.006985, 0.003545, 0.00079, -0.000232"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("0, 38.25, 63.75, 81.25, 103.75, 248.25, 323.75, 507.25, 656.25, 757.25, 891.25, 1454.75"); values ("0.000447, -0.003132, 0.070415, 0.085582, 0.090665, 0.075139, 0.061773, 0.022632, 0.007104, 0.003587, 0.000799, -0.000235"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("0.72"); index_3 ("0, 44.25, 47.25, 51.75, 59.75, 65.75, 66.25, 70.25, 77.75, 81.75, 88.25, 106.25"); values ("0.000094, -0.000377, -0.000745, 0.003914, 0.022139, 0.026319, 0.026045, 0.023796, 0.00664, 0.002029, 0.000312, -0.000003"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("0, 44.25, 47.25, 51.75, 61.75, 70.75, 71.75, 75.75, 86.75, 93.25, 103.25, 127.75"); values ("0.00015, -0.000636, -0.001272, 0.004872, 0.032111, 0.038374, 0.037973, 0.035534, 0.011115, 0.003278, 0.000401, -0.000064"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("5.76"); index_3 ("0, 47.75, 51.75, 66.25, 73.25, 87.25, 92.75, 104.75, 131.75, 150.75, 182.25, 257.75"); values ("0.000404, -0.001817, 0.006815, 0.05067, 0.058926, 0.066035, 0.064486, 0.054194, 0.017861, 0.005674, 0.000522, -0.000111"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("23.04"); index_3 ("0, 47.25, 72.75, 87.75, 104.25, 164.25, 202.75, 295.75, 371.25, 422.25, 489.75, 775.75"); values ("0.000841, -0.003, 0.068512, 0.08073, 0.08595, 0.074004, 0.060836, 0.022246, 0.006939, 0.003505, 0.000777, -0.00023"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("0, 47.25, 72.75, 90.25, 113.25, 257.25, 333.25, 516.75, 665.75, 766.75, 901.25, 1467.25"); values ("0.000931, -0.003271, 0.069726, 0.085561, 0.090642, 0.075169, 0.06172, 0.022586, 0.007091, 0.003578, 0.000792, -0.000234"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("0.72"); index_3 ("0, 51.75, 62.25, 65.25, 69.75, 78.25, 84.25, 88.75, 95.75, 100.25, 107.75, 131.25"); values ("0.000038, -0.000128, -0.000598, -0.000743, 0.003699, 0.022705, 0.026338, 0.023213, 0.006824, 0.001751, 0.000219, -0.000008"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("0, 62.75, 65.25, 69.75, 80.25, 89.25, 89.75, 93.75, 105.25, 112.25, 123.25, 152.75"); values ("0.000188, -0.000549, -0.001358, 0.004641, 0.032733, 0.038377, 0.038022, 0.035777, 0.010416, 0.002723, 0.000264, -0.000047"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("5.76"); index_3 ("0, 65.25, 69.75, 84.75, 91.25, 105.25, 110.75, 122.75, 149.75, 169.25, 201.75, 282.75"); values ("0.000532, -0.001585, 0.006295, 0.051519, 0.058748, 0.066046, 0.06454, 0.054404, 0.018002, 0.005494, 0.000452, -0.000102"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("23.04"); index_3 ("0, 65.25, 90.75, 105.75, 122.25, 182.25, 220.75, 314.25, 390.25, 441.25, 509.75, 800.75"); values ("0.001041, -0.002741, 0.067987, 0.080711, 0.08595, 0.074048, 0.060888, 0.022118, 0.006835, 0.003457, 0.000746, -0.000225"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("0, 65.25, 91.25, 108.75, 131.25, 275.75, 351.25, 534.75, 684.75, 786.25, 921.25, 1492.25"); values ("0.001102, -0.002901, 0.070215, 0.085713, 0.090648, 0.075123, 0.061752, 0.022604, 0.007026, 0.003542, 0.000777, -0.000232"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("0.72"); index_3 ("0, 69.25, 98.25, 103.25, 109.25, 112.25, 117.75, 122.25, 129.75, 135.25, 144.25, 181.25"); values ("-0.000008, 0.000016, -0.000598, 0.002843, 0.017169, 0.022555, 0.026326, 0.023647, 0.006273, 0.001109, 0.000129, -0.000025"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("0, 69.75, 98.25, 103.25, 113.75, 122.75, 123.25, 128.75, 140.25, 147.25, 159.75, 202.75"); values ("-0.00001, 0.000018, -0.00103, 0.00381, 0.03231, 0.038346, 0.038778, 0.033302, 0.00805, 0.0022, 0.000115, -0.000026"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("5.76"); index_3 ("0, 69.75, 98.75, 103.25, 118.25, 138.75, 144.75, 156.25, 184.25, 204.75, 239.25, 332.75"); values ("-0.000015, -0.000026, -0.002168, 0.005073, 0.052101, 0.067004, 0.064198, 0.054674, 0.017164, 0.004863, 0.000311, -0.000072"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("23.04"); index_3 ("0, 98.75, 124.75, 139.75, 156.25, 215.75, 254.25, 348.75, 425.75, 477.75, 547.75, 850.75"); values ("0.000986, -0.002236, 0.068062, 0.080913, 0.085902, 0.07411, 0.060979, 0.02185, 0.006626, 0.003308, 0.000682, -0.000212"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("0, 98.75, 124.75, 142.25, 165.25, 309.25, 384.75, 569.25, 720.25, 822.25, 958.75, 1542.25"); values ("0.001075, -0.002422, 0.069285, 0.085721, 0.090621, 0.075154, 0.0618, 0.022465, 0.006918, 0.003479, 0.000745, -0.000226"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("0.72"); index_3 ("0, 126.75, 159.75, 165.25, 171.75, 174.75, 180.25, 184.75, 193.25, 199.25, 212.25, 281.25"); values ("-0.000013, 0.000026, -0.000571, 0.002148, 0.017424, 0.0227, 0.026375, 0.023214, 0.00427, 0.000694, 0.000042, -0.000013"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("0, 126.75, 160.25, 165.75, 176.25, 185.25, 185.75, 190.75, 202.75, 211.75, 227.25, 302.75"); values ("-0.000022, 0.000046, -0.001005, 0.004079, 0.032582, 0.038288, 0.038539, 0.034013, 0.00773, 0.001285, 0.000037, -0.000013"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("5.76"); index_3 ("0, 127.75, 160.25, 165.75, 181.75, 201.75, 207.25, 218.75, 247.25, 270.25, 308.25, 432.75"); values ("-0.000045, 0.00006, -0.002185, 0.005808, 0.054146, 0.066712, 0.064224, 0.054475, 0.016375, 0.003835, 0.000151, -0.000038"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("23.04"); index_3 ("0, 127.75, 160.25, 187.25, 202.75, 218.75, 278.25, 316.75, 412.25, 491.75, 618.25, 950.75"); values ("-0.000114, 0.000251, -0.004387, 0.068203, 0.08129, 0.085863, 0.074087, 0.06088, 0.021515, 0.005845, 0.000443, -0.000127"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("0, 127.75, 160.25, 187.25, 227.25, 371.75, 447.25, 632.75, 786.75, 890.75, 1030.25, 1642.25"); values ("-0.000178, 0.000342, -0.005455, 0.072603, 0.091482, 0.074839, 0.061822, 0.022233, 0.006663, 0.00332, 0.000679, -0.000208"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("0.72"); index_3 ("0, 236.25, 262.25, 276.25, 281.75, 290.75, 297.25, 302.25, 310.75, 318.75, 340.25, 481.25"); values ("0.000002, -0.000005, -0.000067, -0.000795, 0.001278, 0.021304, 0.026581, 0.022536, 0.003553, 0.000291, 0.00001, -0.000004"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("0, 236.25, 276.75, 282.75, 293.75, 302.25, 302.75, 307.75, 320.75, 331.75, 352.25, 502.75"); values ("-0.000022, 0.000045, -0.00091, 0.003771, 0.033213, 0.037986, 0.038564, 0.034145, 0.006273, 0.00062, 0.000007, -0.000003"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("5.76"); index_3 ("0, 237, 277, 282.5, 299, 318.5, 324.5, 336, 366, 393, 437.58, 632.58"); values ("-0.000042, 0.000068, -0.001869, 0.004699, 0.054268, 0.066494, 0.064201, 0.054227, 0.014574, 0.00246, 0.00003, -0.000002"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("23.04"); index_3 ("0, 237.25, 277.25, 304.25, 335.75, 395.25, 433.25, 531.25, 571.25, 616.75, 752.75, 1150.75"); values ("-0.000129, 0.000246, -0.004428, 0.069311, 0.08683, 0.07385, 0.061035, 0.021192, 0.012546, 0.005274, 0.00024, -0.000063"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("0, 237.25, 277.25, 304.25, 344.75, 488.75, 563.75, 752.25, 912.25, 1019.25, 1165.75, 1842.25"); values ("-0.000149, 0.000288, -0.00506, 0.072215, 0.091514, 0.074837, 0.061947, 0.021777, 0.006153, 0.003038, 0.000551, -0.00018"); }
        }
        output_current_fall () {
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("0.72"); index_3 ("0, 6.4, 16.5, 30.5, 44.5, 51.5, 54, 57.5, 63.5, 67, 72.5, 87.85"); values ("0.000358, -0.000679, 0.001259, 0.000674, -0.018409, -0.023759, -0.023862, -0.02237, -0.006078, -0.001711, -0.000227, -0.000024"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("0, 6.4, 17.5, 30.5, 46.5, 57, 60, 65, 73, 78.5, 87, 109.45"); values ("0.000607, -0.001099, 0.002109, 0.001287, -0.026926, -0.036042, -0.035989, -0.033039, -0.009472, -0.002468, -0.000254, 0.000018"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("5.76"); index_3 ("0, 19, 30.5, 51.5, 69, 78.5, 79.5, 90.5, 113.5, 129, 156.5, 239.05"); values ("-0.001807, 0.003103, 0.002708, -0.043799, -0.066428, -0.073177, -0.073893, -0.064557, -0.017114, -0.004789, -0.000206, 0.00006"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("23.04"); index_3 ("0, 30.5, 49, 71.5, 86, 107, 140, 174.5, 252.5, 315.5, 421.5, 757.45"); values ("-0.001297, 0.004881, -0.042357, -0.08093, -0.093022, -0.096447, -0.092304, -0.077237, -0.023213, -0.005567, -0.000231, 0.000065"); }
          vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("0, 30, 74.5, 121.5, 219, 286, 438.5, 496.5, 564, 651, 775, 1448.65"); values ("-0.000144, 0.002534, -0.09195, -0.102681, -0.094219, -0.078431, -0.024268, -0.014408, -0.006747, -0.002666, -0.000376, 0.000137"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("0.72"); index_3 ("0, 12.65, 21.25, 34.75, 39.75, 49.25, 55.75, 58.75, 62.25, 67.75, 71.75, 94.1"); values ("0.000154, -0.00043, 0.001445, 0.00013, -0.004424, -0.019199, -0.023309, -0.023972, -0.022123, -0.006966, -0.000971, 0.000277"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("0, 12.65, 21.75, 34.75, 51.25, 61.25, 64.75, 69.25, 77.75, 83.25, 91.75, 115.7"); values ("0.000261, -0.000692, 0.00201, 0.001605, -0.02698, -0.035856, -0.035812, -0.03375, -0.009257, -0.002384, -0.000249, 0.000021"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("5.76"); index_3 ("0, 23.75, 35.25, 56.25, 73.75, 83.25, 84.25, 95.25, 118.25, 133.75, 161.25, 245.3"); values ("-0.001531, 0.002741, 0.002565, -0.044087, -0.066561, -0.073196, -0.073927, -0.064278, -0.016895, -0.004747, -0.000201, 0.00006"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("23.04"); index_3 ("0, 34.75, 53.75, 76.25, 90.75, 111.75, 144.75, 179.25, 257.25, 320.25, 426.25, 763.7"); values ("-0.001629, 0.004937, -0.042436, -0.081179, -0.093057, -0.096446, -0.092273, -0.077142, -0.02314, -0.005554, -0.000229, 0.000065"); }
          vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("0, 34.5, 79, 126.5, 223.5, 290.5, 443.5, 501.5, 569, 656, 780, 1454.9"); values ("-0.0005, 0.002697, -0.091827, -0.102702, -0.094218, -0.078464, -0.024154, -0.014356, -0.006718, -0.002656, -0.000374, 0.000136"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("0.72"); index_3 ("0, 25.15, 30.75, 43.75, 48.75, 58.25, 65.25, 68.25, 71.75, 77.25, 81.25, 106.6"); values ("0.00001, -0.000115, 0.001498, 0.000149, -0.004006, -0.018891, -0.023452, -0.024015, -0.021595, -0.006377, -0.000844, 0.000253"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("0, 25.15, 31.25, 43.75, 60.25, 70.75, 73.75, 78.75, 86.75, 92.75, 101.75, 128.2"); values ("0.00002, -0.000207, 0.002009, 0.001834, -0.026518, -0.036084, -0.035911, -0.033362, -0.00974, -0.002157, -0.000209, 0.000024"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("5.76"); index_3 ("0, 33.25, 44.25, 65.25, 82.75, 92.25, 93.25, 104.25, 127.75, 143.25, 171.25, 257.8"); values ("-0.001145, 0.002134, 0.003052, -0.043582, -0.066273, -0.073162, -0.073903, -0.064717, -0.016549, -0.004647, -0.000173, 0.000051"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("23.04"); index_3 ("0, 43.75, 62.75, 85.75, 100.25, 121.25, 154.25, 188.75, 266.75, 329.75, 436.25, 776.2"); values ("-0.00179, 0.004618, -0.041653, -0.081628, -0.093113, -0.096446, -0.092219, -0.076973, -0.023015, -0.005523, -0.000221, 0.000062"); }
          vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("0, 43.5, 88.5, 135.5, 233, 300, 452.5, 510.5, 578.5, 665.5, 789.5, 1467.4"); values ("-0.000862, 0.002778, -0.091966, -0.102688, -0.094202, -0.078387, -0.024232, -0.014387, -0.006698, -0.00265, -0.000372, 0.000136"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("0.72"); index_3 ("0, 41.25, 49.25, 61.25, 66.75, 76.75, 83.25, 86.25, 89.75, 99.75, 106.25, 131.6"); values ("0.000028, -0.000093, 0.001236, 0.000421, -0.003691, -0.019177, -0.023195, -0.024378, -0.020554, 0.000161, -0.000331, 0.000086"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("0, 41.75, 50, 61.25, 78.75, 88.75, 92.25, 96.75, 105.25, 111.25, 120.75, 153.2"); values ("0.00002, -0.00011, 0.001615, 0.002491, -0.026643, -0.035928, -0.035755, -0.033773, -0.009217, -0.002013, -0.000165, 0.000024"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("5.76"); index_3 ("0, 42.25, 51.75, 61.75, 83.75, 110.75, 111.75, 122.75, 146.25, 162.25, 190.75, 282.8"); values ("0.000083, -0.000291, 0.003477, 0.003924, -0.044476, -0.075849, -0.073832, -0.064214, -0.016104, -0.004338, -0.000138, 0.000049"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("23.04"); index_3 ("0, 61.75, 81.25, 103.75, 118.25, 139.25, 172.25, 206.75, 284.75, 348.25, 455.25, 801.2"); values ("-0.00166, 0.003852, -0.041819, -0.081337, -0.093012, -0.096458, -0.092273, -0.077152, -0.023131, -0.005469, -0.000214, 0.000061"); }
          vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("0, 61.5, 106.5, 154, 251, 318, 471, 529, 597, 684, 809, 1492.4"); values ("-0.001078, 0.002721, -0.091537, -0.102756, -0.094205, -0.07847, -0.024158, -0.014353, -0.00668, -0.00264, -0.000365, 0.000133"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("0.72"); index_3 ("0, 72.25, 83.75, 94.75, 100.75, 110.75, 117.25, 120.25, 123.75, 129.75, 134.75, 181.6"); values ("0.000013, -0.000039, 0.00094, 0.000593, -0.003669, -0.019201, -0.023275, -0.023965, -0.021997, -0.005598, -0.000375, 0.000124"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("0, 72.25, 84.25, 94.75, 112.75, 122.75, 125.75, 130.75, 139.25, 146.25, 157.25, 203.2"); values ("0.000006, -0.000045, 0.001161, 0.002908, -0.026528, -0.03601, -0.035823, -0.033741, -0.008941, -0.001402, -0.000102, 0.000026"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("5.76"); index_3 ("0, 72.25, 95.25, 118.25, 135.25, 144.75, 145.75, 156.75, 180.25, 197.25, 227.25, 332.8"); values ("0.000038, -0.000117, 0.004328, -0.044558, -0.066664, -0.07314, -0.073957, -0.06411, -0.01598, -0.003879, -0.000089, 0.000028"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("23.04"); index_3 ("0, 72.75, 95.25, 115.25, 137.75, 173.25, 206.25, 240.75, 319.25, 383.75, 492.25, 851.2"); values ("0.000128, -0.000185, 0.005739, -0.041443, -0.083681, -0.09793, -0.091881, -0.077173, -0.022802, -0.005263, -0.000196, 0.000047"); }
          vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("0, 95, 140.5, 188, 285, 352, 505.5, 564, 632.5, 720, 846, 1542.4"); values ("-0.001089, 0.002468, -0.091286, -0.102806, -0.094188, -0.078444, -0.023999, -0.014199, -0.006566, -0.002581, -0.000349, 0.000127"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("0.72"); index_3 ("0, 127.75, 156.75, 162.25, 172.75, 180.25, 182.75, 186.75, 193.75, 198.75, 209.75, 281.6"); values ("-0.000001, -0.000007, 0.000778, -0.002046, -0.018189, -0.023514, -0.024132, -0.021135, -0.003106, -0.000563, -0.000045, 0.000015"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("0, 128.75, 156.75, 162.75, 175.75, 185.75, 188.75, 193.75, 203.25, 210.75, 224.25, 303.2"); values ("0.000004, -0.000019, 0.001441, -0.003362, -0.02802, -0.035563, -0.036067, -0.032768, -0.006229, -0.00093, -0.000044, 0.000015"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("5.76"); index_3 ("0, 129.75, 157.25, 162.75, 181.75, 207.25, 208.25, 219.25, 243.75, 262.25, 295.25, 432.8"); values ("0.000021, -0.00007, 0.003099, -0.004514, -0.0469, -0.075161, -0.073813, -0.064409, -0.014782, -0.003091, -0.000016, 0.000008"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("23.04"); index_3 ("0, 130.25, 157.25, 178.25, 200.35, 236.25, 269.25, 303.25, 382.75, 449.25, 560.75, 951.2"); values ("0.000158, -0.000247, 0.005577, -0.041493, -0.083608, -0.097954, -0.09179, -0.077291, -0.022356, -0.004881, -0.000154, 0.000036"); }
          vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("0, 130.5, 157.5, 203, 250.5, 348, 415, 569, 628, 698, 915, 1642.4"); values ("0.00006, -0.000056, 0.003945, -0.091201, -0.102806, -0.09417, -0.078349, -0.023746, -0.014239, -0.00554, -0.000148, 0.000033"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("0.72"); index_3 ("0, 236.75, 273.75, 280.25, 290.75, 297.75, 300.75, 304.25, 311.75, 318.25, 339.25, 481.6"); values ("0.000005, -0.000013, 0.00059, -0.002082, -0.018279, -0.023324, -0.023972, -0.021773, -0.002807, -0.000251, -0.000014, 0.000008"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("0, 237.25, 273.75, 279.75, 292.75, 303.25, 306.75, 311.75, 321.75, 330.75, 349.75, 503.2"); values ("0.000006, -0.00002, 0.000989, -0.00179, -0.026607, -0.035619, -0.036143, -0.032142, -0.004871, -0.00048, -0.000013, 0.00001"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("5.76"); index_3 ("0, 238.75, 274.25, 280.75, 301.25, 325.25, 326.25, 337.25, 362.25, 384.25, 421.75, 632.8"); values ("0.000025, -0.000063, 0.002399, -0.005057, -0.049506, -0.07497, -0.073915, -0.06394, -0.01356, -0.001942, 0.000009, 0"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("23.04"); index_3 ("0, 239.25, 274.75, 280.25, 318.75, 353.75, 386.75, 421.25, 501.75, 572.25, 690.75, 1151.2"); values ("0.000064, -0.000083, 0.00338, -0.006672, -0.08547, -0.097474, -0.092029, -0.077116, -0.021634, -0.004201, -0.000086, 0.000017"); }
          vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("0, 240, 274.5, 321.5, 368.5, 465.75, 532.25, 688.25, 749.25, 821.75, 1045.75, 1842.4"); values ("0.000093, -0.000134, 0.004186, -0.091663, -0.102757, -0.094185, -0.078494, -0.023343, -0.013728, -0.005141, -0.000101, 0.000019"); }
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.4697;
      rise_capacitance : 0.4697;
      fall_capacitance : 0.4697;
      rise_capacitance_range (0.4663, 0.4697);
      fall_capacitance_range (0.4663, 0.4697);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_7_320) {
          values ("0.3203, 0.3266, 0.3332, 0.3399, 0.3464, 0.3531, 0.3605");
        }
        receiver_capacitance1_fall (receiver_7_320) {
          values ("0.3225, 0.3295, 0.3363, 0.3422, 0.3476, 0.3527, 0.358");
        }
        receiver_capacitance2_rise (receiver_7_320) {
          values ("0.6122, 0.6097, 0.6045, 0.5986, 0.5928, 0.5862, 0.579");
        }
        receiver_capacitance2_fall (receiver_7_320) {
          values ("0.6101, 0.6059, 0.6011, 0.596, 0.5913, 0.5865, 0.5813");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.543;
      rise_capacitance : 0.543;
      fall_capacitance : 0.5423;
      rise_capacitance_range (0.4911, 0.543);
      fall_capacitance_range (0.433, 0.5423);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_7_320) {
          values ("0.4, 0.4248, 0.4335, 0.4435, 0.4583, 0.4797, 0.4917");
        }
        receiver_capacitance1_fall (receiver_7_320) {
          values ("0.4121, 0.4229, 0.434, 0.449, 0.4699, 0.4811, 0.4864");
        }
        receiver_capacitance2_rise (receiver_7_320) {
          values ("0.6507, 0.6483, 0.6466, 0.6381, 0.6246, 0.6046, 0.5943");
        }
        receiver_capacitance2_fall (receiver_7_320) {
          values ("0.6455, 0.6506, 0.6428, 0.6292, 0.6098, 0.601, 0.5982");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_7x7_320_320) {
          values ( \
            "-3.9, -2.9, -1.1, 1.4, 4.8, 9.5, 15.8", \
            "-5, -4, -2.3, 0.1, 3.6, 8.4, 14.6", \
            "-7, -6, -4.3, -1.8, 1.7, 6.5, 12.8", \
            "-10, -8.9, -7.1, -4.6, -1.2, 3.6, 9.8", \
            "-14.2, -13, -11, -8.3, -4.8, 0, 6.1", \
            "-20, -18.8, -16.5, -13.5, -9.7, -4.7, 1.6", \
            "-27.7, -26.5, -24.1, -21, -16.9, -11.6, -5" \
          );
        }
        fall_constraint (constraint_7x7_320_320) {
          values ( \
            "11.8, 13, 16, 21.5, 29.6, 40.9, 55.8", \
            "10.1, 11.5, 14.5, 20.1, 28.2, 39.6, 54.6", \
            "8.1, 9.5, 12.5, 18.1, 26.4, 37.7, 52.8", \
            "5.8, 7.1, 10.1, 15.7, 24.1, 35.6, 50.7", \
            "2.6, 4, 6.9, 12.9, 21.6, 33.4, 48.8", \
            "-2, -0.9, 1.9, 8.1, 17.8, 30.7, 46.9", \
            "-8.4, -7.4, -5.2, 0.7, 11.1, 25.7, 43.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_7x7_320_320) {
          values ( \
            "10.2, 8.7, 6.3, 3.2, -0.9, -6.2, -13.3", \
            "11.4, 9.8, 7.6, 4.4, 0.3, -5.1, -12.1", \
            "13.4, 11.9, 9.5, 6.4, 2.3, -3.1, -10.2", \
            "17.4, 15.8, 13.2, 9.7, 5.4, 0, -7.3", \
            "22.9, 21.3, 18.4, 14.4, 9.8, 4.1, -3.1", \
            "30.9, 29.3, 26.2, 21.5, 16, 9.7, 2.1", \
            "42.1, 40.4, 37, 31.9, 25.6, 18.4, 9.7" \
          );
        }
        fall_constraint (constraint_7x7_320_320) {
          values ( \
            "2.4, 0.8, -2.4, -8.8, -18.3, -30.9, -47.5", \
            "3.4, 1.9, -1.3, -7.5, -16.9, -29.7, -46.3", \
            "5.5, 4, 0.9, -5.1, -14.7, -27.4, -44.2", \
            "9.9, 8.4, 5.2, -0.9, -10.5, -23.8, -41.1", \
            "17.1, 15.5, 12.2, 6.1, -3.6, -17.6, -36", \
            "27.6, 26, 22.6, 16.3, 6.6, -7.7, -27.7", \
            "42.3, 40.6, 37.2, 30.7, 20.7, 6.3, -14.6" \
          );
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
