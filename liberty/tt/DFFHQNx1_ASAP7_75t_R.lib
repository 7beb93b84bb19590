/* DFFHQNx1_ASAP7_75t_R at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew +0.051 % of its run's (10 ps, 0.72 fF, rise)
   driver capacitance: rise 0.4585 fF (rms 1.05 % of the peak current), fall 0.5311 fF (rms 1.69 % of the peak current), fitted at 40 ps on pi nets of 1.44 fF, 3.846 kOhm, 23.04 fF; 1.44 fF, 15.38 kOhm, 5.76 fF
   setup and hold: pushout criterion, output load 0.72 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_0, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_low, fall clk_low (the larger total charge)
   templates {delay_7x7_320_46p08 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {0.72 1.44 2.88 5.76 11.52 23.04 46.08}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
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
          "48.912, 53.983, 62.216, 75.876, 100.159, 147.104, 240.451", \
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
          "18.441, 25.533, 38.118, 62.203, 110.983, 210.62, 413.037", \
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
      allcorner_driver_capacitance_rise : 0.4585;
      allcorner_driver_capacitance_fall : 0.5311;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("0.72"); index_3 ("38.23, 43.1, 47.5, 52, 52.04, 54.5, 56.5, 61.54, 65, 69, 74.5, 87.5"); values ("0.004722, 0.015969, 0.023956, 0.026142, 0.026007, 0.025173, 0.023602, 0.012062, 0.004763, 0.001579, 0.000308, 0.000081"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("38.96, 45.09, 50.5, 57.11, 57.5, 60, 62.5, 70.63, 76, 82.5, 91, 109"); values ("0.007461, 0.025429, 0.034703, 0.038078, 0.037918, 0.03712, 0.034447, 0.016015, 0.00639, 0.001959, 0.00032, 0.000049"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("5.76"); index_3 ("40.55, 47, 52.5, 59.5, 73, 79, 91, 114.7, 130.5, 150, 178, 239"); values ("0.014108, 0.037455, 0.048695, 0.059308, 0.065766, 0.064413, 0.05435, 0.021619, 0.008836, 0.002615, 0.000307, 0.000014"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("23.04"); index_3 ("41.57, 53, 70.3, 90.5, 150.23, 189, 252.5, 280.92, 340, 415, 522, 757"); values ("0.018699, 0.056991, 0.079441, 0.086027, 0.074026, 0.060946, 0.034173, 0.023166, 0.009347, 0.002713, 0.000304, 0.000014"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("41.8, 59, 88.79, 99.5, 161.5, 243.58, 319.5, 501.82, 618.5, 768, 981.5, 1448.5"); values ("0.019784, 0.072144, 0.091342, 0.089444, 0.084596, 0.074737, 0.061683, 0.023046, 0.009552, 0.002719, 0.000327, 0.000014"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("0.72"); index_3 ("42.82, 47.69, 52.25, 56.63, 56.75, 59.25, 61.25, 66.14, 69.75, 73.75, 79.75, 93.75"); values ("0.004717, 0.016001, 0.024147, 0.02611, 0.025975, 0.025067, 0.023308, 0.011987, 0.004565, 0.001502, 0.000262, 0.00007"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("43.56, 49.69, 54.75, 61.7, 62.25, 64.75, 67.25, 75.22, 80.75, 87.25, 96.25, 115.25"); values ("0.007471, 0.025399, 0.034353, 0.038172, 0.037897, 0.036992, 0.034146, 0.015979, 0.00621, 0.001892, 0.000269, 0.000041"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("5.76"); index_3 ("45.15, 51.25, 57.1, 63.75, 77.75, 83.6, 95.25, 119.3, 135.25, 155.25, 183.25, 245.25"); values ("0.014113, 0.036425, 0.04869, 0.059004, 0.065842, 0.064345, 0.054784, 0.021629, 0.008724, 0.002502, 0.000294, 0.000013"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("23.04"); index_3 ("46.16, 57.25, 74.9, 95.25, 154.82, 193.75, 257.25, 285.52, 344.25, 419.75, 527.25, 763.25"); values ("0.018702, 0.056195, 0.079514, 0.086018, 0.074026, 0.060881, 0.0341, 0.023175, 0.009399, 0.002699, 0.000301, 0.000014"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("46.4, 63.75, 93.38, 103.75, 165.75, 248.17, 324.25, 506.42, 623.25, 772.75, 986.25, 1454.75"); values ("0.019786, 0.072412, 0.091322, 0.089466, 0.084636, 0.07474, 0.061649, 0.023043, 0.00954, 0.002716, 0.000326, 0.000014"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("0.72"); index_3 ("52.07, 56.93, 61.25, 65.88, 66.25, 70.25, 72.25, 75.38, 79.25, 83.75, 90.25, 106.25"); values ("0.004727, 0.01601, 0.023811, 0.026118, 0.026223, 0.023551, 0.019643, 0.01178, 0.00423, 0.001188, 0.000211, 0.000052"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("52.8, 58.93, 64.25, 70.95, 71.75, 74.25, 76.75, 84.47, 90.25, 96.75, 106.25, 127.75"); values ("0.007474, 0.025428, 0.034611, 0.038075, 0.037918, 0.036773, 0.033675, 0.015905, 0.005917, 0.001803, 0.000221, 0.00003"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("5.76"); index_3 ("54.39, 60.75, 66.34, 73.25, 87.25, 92.84, 104.75, 128.54, 144.75, 164.75, 193.75, 257.75"); values ("0.014126, 0.037199, 0.048678, 0.059273, 0.065847, 0.064382, 0.054477, 0.021605, 0.008586, 0.002452, 0.000259, 0.000011"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("23.04"); index_3 ("55.41, 66.75, 84.14, 104.25, 164.07, 202.75, 266.75, 294.76, 353.75, 429.75, 537.75, 775.75"); values ("0.018706, 0.056793, 0.079445, 0.08603, 0.074029, 0.060977, 0.034004, 0.023173, 0.009352, 0.002662, 0.000293, 0.000013"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("55.64, 72.75, 102.62, 113.25, 175.25, 257.41, 333.25, 515.66, 632.75, 782.75, 996.75, 1467.25"); values ("0.019791, 0.072014, 0.091381, 0.089444, 0.084606, 0.074735, 0.061699, 0.023042, 0.009515, 0.002697, 0.000321, 0.000013"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("0.72"); index_3 ("70.22, 75.08, 79.25, 84.02, 84.25, 86.75, 88.75, 93.53, 97.25, 102.25, 109.75, 131.25"); values ("0.004733, 0.016004, 0.023658, 0.026196, 0.025949, 0.025, 0.0231, 0.01197, 0.004344, 0.001023, 0.000149, 0.000029"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("70.96, 77.08, 82.25, 89.09, 89.75, 92.25, 94.75, 102.61, 108.75, 115.75, 126.25, 152.75"); values ("0.007511, 0.025409, 0.034486, 0.038138, 0.037911, 0.036904, 0.033979, 0.015889, 0.005477, 0.001503, 0.000135, 0.000016"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("5.76"); index_3 ("72.54, 78.75, 84.49, 91.25, 105.25, 110.99, 122.75, 146.69, 162.75, 183.75, 213.75, 282.75"); values ("0.014149, 0.036749, 0.04868, 0.059122, 0.065842, 0.06436, 0.05465, 0.021626, 0.008633, 0.002284, 0.00022, 0.000007"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("23.04"); index_3 ("73.55, 84.75, 102.29, 122.25, 182.21, 221.25, 284.75, 312.91, 372.25, 448.75, 557.75, 800.75"); values ("0.018701, 0.056454, 0.079453, 0.086046, 0.074045, 0.060833, 0.034056, 0.023163, 0.009293, 0.002619, 0.00028, 0.000012"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("73.79, 90.75, 120.77, 131.25, 193.25, 275.56, 351.25, 533.81, 651.25, 801.75, 1016.75, 1492.25"); values ("0.019789, 0.071744, 0.091428, 0.089448, 0.084624, 0.074734, 0.06173, 0.023041, 0.009484, 0.002675, 0.000314, 0.000013"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("0.72"); index_3 ("103.97, 108.83, 113.25, 117.75, 117.77, 122.25, 127.28, 129.75, 131.75, 137.25, 146.75, 181.25"); values ("0.00478, 0.015978, 0.023982, 0.026136, 0.026275, 0.023623, 0.012093, 0.006577, 0.003646, 0.00067, 0.000085, 0.000007"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("104.71, 110.82, 116.25, 122.85, 123.25, 128.25, 136.37, 142.75, 146.75, 151.25, 163.75, 202.75"); values ("0.007555, 0.025452, 0.034679, 0.038032, 0.038471, 0.034677, 0.015823, 0.005262, 0.002937, 0.001075, 0.000047, 0.000004"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("5.76"); index_3 ("106.28, 112.25, 118.23, 125.25, 138.75, 144.74, 156.75, 180.45, 197.25, 219.25, 251.25, 332.75"); values ("0.014152, 0.03603, 0.048744, 0.059273, 0.065745, 0.064399, 0.054352, 0.021572, 0.008194, 0.002012, 0.000148, 0.000003"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("23.04"); index_3 ("107.28, 118.25, 136.04, 156.25, 215.97, 254.75, 318.25, 346.66, 406.75, 484.75, 596.25, 850.75"); values ("0.018673, 0.055868, 0.079501, 0.086009, 0.074029, 0.060941, 0.034172, 0.02315, 0.00916, 0.002508, 0.000248, 0.000009"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("107.53, 124.75, 154.53, 165.25, 227.25, 309.32, 385.25, 567.56, 685.75, 837.75, 1055.25, 1542.25"); values ("0.019778, 0.072132, 0.091336, 0.089443, 0.084596, 0.074737, 0.061686, 0.023039, 0.009415, 0.002617, 0.000296, 0.000011"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("0.72"); index_3 ("166.34, 171.19, 175.75, 180.14, 180.25, 184.75, 189.65, 194.25, 197.25, 201.25, 215.75, 281.25"); values ("0.004779, 0.015991, 0.024118, 0.026065, 0.026284, 0.023546, 0.011803, 0.003299, 0.001711, 0.000447, 0.000012, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("167.08, 173.19, 178.25, 185.22, 185.75, 190.75, 198.74, 205.75, 210.25, 215.75, 231.75, 302.75"); values ("0.00758, 0.025414, 0.034268, 0.0381, 0.038454, 0.034487, 0.015717, 0.004581, 0.002393, 0.000669, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("5.76"); index_3 ("168.64, 174.75, 180.6, 187.75, 201.75, 207.11, 219.25, 242.82, 261.25, 285.75, 321.75, 432.75"); values ("0.014122, 0.036382, 0.048683, 0.059458, 0.06584, 0.064425, 0.054243, 0.021488, 0.007267, 0.00148, 0.000056, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("23.04"); index_3 ("169.63, 180.75, 198.41, 218.75, 278.34, 317.25, 380.75, 409.03, 470.75, 551.75, 668.25, 950.75"); values ("0.018612, 0.056119, 0.079486, 0.086008, 0.074024, 0.060895, 0.034127, 0.023118, 0.008878, 0.002292, 0.00019, 0.000005"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("169.88, 187.25, 216.9, 227.25, 289.25, 371.69, 447.75, 629.94, 749.75, 904.75, 1127.75, 1642.25"); values ("0.019739, 0.072313, 0.091337, 0.089465, 0.084638, 0.07474, 0.061663, 0.023028, 0.009268, 0.002501, 0.000261, 0.000008"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("0.72"); index_3 ("283.47, 288.32, 292.75, 297.25, 297.28, 301.75, 306.8, 312.25, 315.75, 321.25, 345.25, 481.25"); values ("0.004784, 0.015996, 0.023909, 0.026058, 0.026219, 0.023856, 0.011662, 0.00233, 0.00118, 0.000177, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("284.21, 290.32, 295.75, 302.36, 302.75, 307.75, 315.89, 319.75, 324.25, 336.25, 358.25, 502.75"); values ("0.007578, 0.025439, 0.034647, 0.037992, 0.038416, 0.034549, 0.016037, 0.008781, 0.003519, 0.000216, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("5.76"); index_3 ("285.75, 292, 297.73, 304.5, 318.5, 324.27, 336, 359.98, 380, 409, 452, 632.5"); values ("0.014053, 0.036774, 0.048513, 0.059038, 0.065748, 0.06432, 0.054801, 0.021442, 0.006364, 0.000886, 0.000003, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("23.04"); index_3 ("286.74, 297.75, 315.56, 335.75, 395.5, 434.25, 497.75, 526.19, 591.25, 677.75, 805.25, 1150.75"); values ("0.018523, 0.055773, 0.079424, 0.086001, 0.07404, 0.060955, 0.034211, 0.023041, 0.00833, 0.001924, 0.000106, 0.000001"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("287, 304.25, 334.06, 344.75, 404.75, 488.85, 564.75, 747.1, 870.25, 1031.75, 1266.25, 1842.25"); values ("0.019687, 0.072019, 0.091323, 0.089414, 0.084816, 0.074743, 0.061706, 0.023012, 0.008968, 0.002269, 0.000198, 0.000004"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("0.72"); index_3 ("35.74, 41.02, 46, 51.31, 54, 57.5, 60.65, 64, 66, 68, 73.5, 87.85"); values ("-0.00542, -0.013666, -0.020524, -0.023342, -0.023956, -0.022383, -0.013738, -0.005128, -0.002883, -0.001257, -0.00017, -0.000065"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("36.78, 43.38, 49, 56.84, 60, 64.5, 66.5, 69.43, 74.5, 80, 88, 109.45"); values ("-0.008579, -0.021948, -0.030048, -0.035537, -0.035988, -0.033639, -0.028996, -0.019394, -0.006694, -0.001789, -0.000206, -0.000043"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("5.76"); index_3 ("38.59, 45.5, 51.8, 69, 78.54, 79.5, 90.5, 106.99, 120.5, 138, 164, 239.05"); values ("-0.014653, -0.032706, -0.043324, -0.066695, -0.073059, -0.073635, -0.065426, -0.02888, -0.009933, -0.002257, -0.000094, -0.000001"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("23.04"); index_3 ("39.32, 49, 70.67, 85.5, 107, 140.22, 175.5, 239.53, 289.5, 357, 458, 757.45"); values ("-0.017309, -0.042439, -0.079723, -0.092932, -0.096503, -0.092211, -0.077178, -0.030995, -0.010713, -0.00226, -0.00009, -0.000001"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("39.46, 69, 88.26, 121.5, 219.01, 288, 414.6, 462, 513.5, 648, 848.5, 1448.65"); values ("-0.017818, -0.082839, -0.097721, -0.102181, -0.094313, -0.078191, -0.031634, -0.020581, -0.01117, -0.002203, -0.000122, -0.000001"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("0.72"); index_3 ("40.35, 45.63, 50.75, 55.93, 58.75, 60.75, 62.25, 65.26, 68.75, 72.75, 78.25, 94.1"); values ("-0.005417, -0.013679, -0.020602, -0.023353, -0.023873, -0.02331, -0.022003, -0.013774, -0.00476, -0.001131, -0.000165, -0.000059"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("41.39, 47.99, 53.75, 61.46, 64.75, 69.25, 74.05, 78.75, 81.25, 84.75, 93.25, 115.7"); values ("-0.008576, -0.021963, -0.030135, -0.035535, -0.035949, -0.033847, -0.019723, -0.007379, -0.004609, -0.00175, -0.000162, -0.000039"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("5.76"); index_3 ("43.2, 50.25, 56.42, 73.75, 83.15, 84.25, 95.25, 111.61, 125.25, 142.75, 169.25, 245.3"); values ("-0.01465, -0.032956, -0.043342, -0.066894, -0.073021, -0.07361, -0.06517, -0.028823, -0.009825, -0.002227, -0.000086, -0.000001"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("23.04"); index_3 ("43.93, 53.75, 75.28, 90.25, 111.75, 144.83, 180.25, 244.14, 294.25, 361.75, 462.75, 763.7"); values ("-0.017308, -0.042722, -0.079728, -0.093002, -0.096492, -0.092218, -0.077095, -0.030988, -0.010678, -0.002255, -0.000088, -0.000001"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("44.07, 73.5, 92.87, 126.5, 223.62, 292.5, 419.21, 518, 578, 653, 854, 1454.9"); values ("-0.01782, -0.082651, -0.097759, -0.102167, -0.094304, -0.078496, -0.031222, -0.011132, -0.006491, -0.00241, -0.000068, -0.000001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("0.72"); index_3 ("49.6, 54.89, 59.75, 65.19, 68.25, 71.25, 74.53, 76.25, 78.25, 82.25, 88.25, 106.6"); values ("-0.005408, -0.01365, -0.020369, -0.023356, -0.023881, -0.022463, -0.014006, -0.008863, -0.004588, -0.001003, -0.000155, -0.000048"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("50.64, 57.25, 63.25, 70.72, 73.75, 76.75, 78.75, 83.31, 88.25, 94.25, 102.75, 128.2"); values ("-0.008558, -0.021925, -0.030396, -0.035532, -0.035818, -0.035025, -0.033197, -0.019706, -0.006788, -0.001579, -0.000156, -0.000032"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("5.76"); index_3 ("52.45, 59.25, 65.68, 82.75, 92.41, 93.25, 104.25, 120.87, 134.75, 152.75, 179.25, 257.8"); values ("-0.014633, -0.032372, -0.043335, -0.06657, -0.073132, -0.073612, -0.065649, -0.028844, -0.009571, -0.00208, -0.000075, -0.000001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("23.04"); index_3 ("53.19, 63.25, 84.55, 99.75, 121.25, 154.1, 189.25, 253.4, 303.25, 371.25, 472.75, 776.2"); values ("-0.017296, -0.043148, -0.079734, -0.093127, -0.096482, -0.092203, -0.077261, -0.031012, -0.010735, -0.002231, -0.000086, -0.000001"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("53.33, 82.5, 102.13, 135.5, 232.89, 301.5, 428.48, 476, 527.5, 662.5, 863.5, 1467.4"); values ("-0.017812, -0.082213, -0.097775, -0.102159, -0.094299, -0.078314, -0.031638, -0.020554, -0.01115, -0.002183, -0.00012, -0.000001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("0.72"); index_3 ("67.79, 73.1, 77.75, 83.43, 86.25, 89.75, 92.77, 94.75, 96.75, 101.25, 107.75, 131.6"); values ("-0.005367, -0.013627, -0.020073, -0.023324, -0.023958, -0.022099, -0.013883, -0.008256, -0.004138, -0.000726, -0.000126, -0.000031"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("68.82, 75.46, 81.25, 88.96, 92.25, 96.75, 101.55, 106.75, 109.75, 113.25, 122.75, 153.2"); values ("-0.008487, -0.021886, -0.030069, -0.035506, -0.035945, -0.033901, -0.019643, -0.00645, -0.003701, -0.00135, -0.000092, -0.000021"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("5.76"); index_3 ("70.65, 77.75, 83.91, 101.25, 110.66, 111.75, 122.75, 139.12, 152.75, 171.25, 198.75, 282.8"); values ("-0.014556, -0.03291, -0.043267, -0.066856, -0.073004, -0.073611, -0.06518, -0.028839, -0.009775, -0.001991, -0.000064, -0.000001"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("23.04"); index_3 ("71.4, 81.25, 102.79, 117.75, 139.25, 172.34, 207.75, 271.65, 321.75, 390.25, 492.25, 801.2"); values ("-0.017249, -0.042645, -0.07971, -0.092998, -0.096496, -0.092219, -0.077097, -0.030992, -0.010663, -0.002187, -0.000082, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("71.54, 101, 120.38, 154, 251.13, 320, 446.73, 494.5, 546, 681.5, 883.5, 1492.4"); values ("-0.017776, -0.082581, -0.097754, -0.102169, -0.094304, -0.078229, -0.03163, -0.020503, -0.011114, -0.002159, -0.000117, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("0.72"); index_3 ("101.66, 107.04, 111.75, 117.38, 120.25, 123.75, 126.73, 130.75, 132.75, 135.75, 143.75, 181.6"); values ("-0.005192, -0.01353, -0.020131, -0.023325, -0.023956, -0.022117, -0.013538, -0.003939, -0.002288, -0.000646, -0.000072, -0.000011"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("102.67, 109.4, 115.25, 122.9, 125.75, 130.75, 135.5, 138.25, 141.25, 148.25, 159.25, 203.2"); values ("-0.008219, -0.021755, -0.030204, -0.035475, -0.035957, -0.033658, -0.019972, -0.01184, -0.005777, -0.000883, -0.000079, -0.000008"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("5.76"); index_3 ("104.53, 111.75, 117.85, 135.25, 144.6, 145.75, 156.75, 173.07, 187.25, 206.75, 235.75, 332.8"); values ("-0.014305, -0.032978, -0.043256, -0.066934, -0.072991, -0.073579, -0.065091, -0.028762, -0.009245, -0.0017, -0.000034, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("23.04"); index_3 ("105.33, 115.25, 136.74, 151.75, 173.25, 206.29, 241.75, 305.6, 356.25, 425.75, 529.25, 851.2"); values ("-0.017124, -0.042745, -0.079711, -0.093021, -0.096493, -0.092222, -0.077075, -0.030977, -0.010505, -0.002097, -0.000071, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("105.48, 135, 154.34, 188, 285.09, 354, 480.68, 528.5, 580.5, 716.5, 920, 1542.4"); values ("-0.017681, -0.082671, -0.097746, -0.102169, -0.094305, -0.078219, -0.031634, -0.020489, -0.011045, -0.002127, -0.000111, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("0.72"); index_3 ("164.23, 169.73, 174.75, 180.1, 182.75, 186.25, 189.47, 193.75, 196.25, 200, 212.25, 281.6"); values ("-0.004957, -0.013367, -0.020408, -0.023265, -0.023872, -0.022507, -0.013505, -0.003498, -0.001733, -0.000362, -0.000029, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("165.22, 172.07, 177.75, 185.62, 188.75, 193.25, 198.23, 204.25, 207.75, 212.75, 226.25, 303.2"); values ("-0.007859, -0.021579, -0.02986, -0.03548, -0.035852, -0.034257, -0.019487, -0.005076, -0.002706, -0.000628, -0.000011, -0.000001"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("5.76"); index_3 ("167.11, 180.54, 197.75, 207.33, 208.25, 219.25, 235.8, 250.75, 260.25, 272.25, 304.25, 432.8"); values ("-0.01392, -0.046119, -0.064675, -0.072992, -0.073539, -0.065611, -0.028658, -0.008778, -0.00476, -0.001371, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("23.04"); index_3 ("167.98, 177.75, 199.47, 214.75, 236.25, 269.04, 304.25, 368.35, 420.25, 491.75, 598.75, 951.2"); values ("-0.01693, -0.042222, -0.079684, -0.093097, -0.096471, -0.092202, -0.077255, -0.030948, -0.010152, -0.00192, -0.000049, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("168.16, 197.5, 217.08, 250.5, 347.83, 416.5, 543.43, 644, 705.5, 782.5, 990, 1642.4"); values ("-0.01756, -0.082231, -0.097727, -0.102179, -0.094306, -0.078574, -0.031197, -0.010874, -0.00627, -0.002251, -0.000046, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("0.72"); index_3 ("281.73, 287.5, 292.25, 297.94, 300.75, 304.25, 307.29, 312.25, 315.25, 319.75, 345.25, 481.6"); values ("-0.004423, -0.013048, -0.01999, -0.023291, -0.023949, -0.022346, -0.01332, -0.002535, -0.001179, -0.000172, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("282.71, 289.84, 295.75, 303.43, 306.75, 311.25, 316.04, 322.75, 327.25, 333.25, 355.25, 503.2"); values ("-0.007088, -0.02118, -0.030082, -0.03547, -0.035896, -0.033999, -0.019224, -0.004075, -0.001812, -0.00026, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("5.76"); index_3 ("284.68, 298.32, 315.75, 325.13, 326.25, 337.25, 353.6, 369.75, 380.25, 394.25, 431.25, 632.8"); values ("-0.013079, -0.046024, -0.064872, -0.072941, -0.073557, -0.06534, -0.028461, -0.007728, -0.003957, -0.000842, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("23.04"); index_3 ("285.69, 295.75, 317.28, 332.25, 353.75, 386.85, 422.25, 486.16, 539.75, 615.75, 730.25, 1151.2"); values ("-0.016415, -0.042571, -0.079677, -0.092955, -0.096473, -0.092209, -0.077163, -0.030905, -0.009664, -0.001601, -0.000019, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("285.91, 315.5, 334.89, 368.5, 465.66, 534.25, 661.25, 710.25, 764.25, 907.25, 1122.25, 1842.4"); values ("-0.017163, -0.082658, -0.097717, -0.102157, -0.094293, -0.078325, -0.031636, -0.020236, -0.010595, -0.00183, -0.000076, 0"); }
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
        values ("0.6101, 0.6059, 0.6011, 0.5961, 0.5913, 0.5865, 0.5813");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5428;
    rise_capacitance : 0.5428;
    fall_capacitance : 0.5423;
    rise_capacitance_range (0.4911, 0.5428);
    fall_capacitance_range (0.433, 0.5423);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.4147, 0.4248, 0.4335, 0.4434, 0.4583, 0.4795, 0.4913");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.4121, 0.4229, 0.434, 0.449, 0.4699, 0.4811, 0.4864");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6503, 0.6479, 0.6462, 0.6377, 0.6242, 0.6044, 0.5942");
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
          "-3.9, -2.9, -1, 1.5, 4.9, 9.7, 15.8", \
          "-5, -4, -2.3, 0.1, 3.6, 8.3, 14.7", \
          "-7.1, -5.9, -4.2, -1.8, 1.7, 6.4, 12.8", \
          "-10, -8.9, -7.2, -4.5, -1.1, 3.5, 9.8", \
          "-14.3, -13.1, -11, -8.4, -4.7, 0.1, 6.2", \
          "-20, -18.8, -16.5, -13.5, -9.7, -4.7, 1.5", \
          "-27.8, -26.4, -24.1, -20.9, -16.9, -11.5, -4.9" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "11.8, 13.1, 16, 21.5, 29.7, 40.9, 55.8", \
          "10.1, 11.5, 14.6, 20.1, 28.3, 39.7, 54.6", \
          "8.1, 9.5, 12.5, 18.2, 26.5, 37.8, 53", \
          "5.8, 7.2, 10.1, 15.8, 24.2, 35.8, 50.7", \
          "2.6, 4, 6.9, 12.8, 21.6, 33.6, 48.7", \
          "-1.9, -0.8, 1.9, 8.2, 17.8, 30.8, 46.9", \
          "-8.4, -7.4, -5.2, 0.7, 11, 25.7, 43.7" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "10.2, 8.7, 6.5, 3.1, -0.9, -6.2, -13.3", \
          "11.4, 9.9, 7.5, 4.3, 0.3, -5, -12", \
          "13.5, 12, 9.6, 6.4, 2.4, -3.1, -10.2", \
          "17.4, 15.9, 13.3, 9.7, 5.5, 0, -7.3", \
          "22.9, 21.4, 18.5, 14.4, 9.7, 4.1, -3", \
          "31.1, 29.4, 26.1, 21.6, 16.1, 9.9, 2.2", \
          "42.2, 40.5, 37, 31.9, 25.6, 18.4, 9.7" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "2.4, 0.9, -2.4, -8.7, -18.1, -30.8, -47.6", \
          "3.5, 2, -1.3, -7.3, -16.8, -29.5, -46.2", \
          "5.6, 4.1, 1, -5.1, -14.5, -27.4, -44.2", \
          "9.9, 8.4, 5.4, -0.7, -10.3, -23.7, -41", \
          "17.3, 15.5, 12.3, 6.2, -3.4, -17.4, -35.9", \
          "27.8, 26.1, 22.7, 16.4, 6.7, -7.6, -27.5", \
          "42.5, 40.8, 37.3, 30.8, 20.8, 6.4, -14.5" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "CLK";
    next_state : "!D";
  }
}
