/* DFFHQNx3_ASAP7_75t_R at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit 6015af9
   measuring code 970af1bc595bbec5daf70455333a92dfb739fe91725723768a5e6c163e13192e
   CCS vectors: worst own slew +0.030 % of its run's (80 ps, 1.44 fF, fall)
   driver capacitance: rise 1.5303 fF (rms 2.15 % of the peak current), fall 1.8499 fF (rms 2.35 % of the peak current), fitted at 40 ps on pi nets of 2.88 fF, 1.467 kOhm, 46.08 fF; 2.88 fF, 5.869 kOhm, 11.52 fF
   setup and hold: pushout criterion, output load 1.44 fF (the smallest of the kit index)
   D/0/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/0/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/rise_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   D/1/fall_constraint: searched at a 1 ps maximum step, and a second simulation at 0.5 ps put the boundary within 0.1 ps of the final bracket at its 4 extreme points
   receiver state of CLK: rise stored_1, fall stored_0 (the larger total charge)
   receiver state of D: rise clk_low, fall clk_low (the larger total charge)
   templates {delay_7x7_320_92p16 {type lu_table_template variables {input_net_transition total_output_net_capacitance} index_1 {5 10 20 40 80 160 320} index_2 {1.44 2.88 5.76 11.52 23.04 46.08 92.16}} ccs_current {type output_current_template variables {input_net_transition total_output_net_capacitance time}} receiver_7_320 {type lu_table_template variables input_net_transition index_1 {5 10 20 40 80 160 320} index_2 {}} constraint_7x7_320_320 {type lu_table_template variables {constrained_pin_transition related_pin_transition} index_1 {5 10 20 40 80 160 320} index_2 {5 10 20 40 80 160 320}}}
*/
cell (DFFHQNx3_ASAP7_75t_R) {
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
          "62.553, 67.575, 75.378, 87.532, 106.724, 140.198, 203.685", \
          "64.028, 69.049, 76.852, 89.004, 108.198, 141.672, 205.155", \
          "67.036, 72.057, 79.86, 92.014, 111.206, 144.68, 208.166", \
          "72.712, 77.732, 85.535, 97.689, 116.882, 150.356, 213.843", \
          "81.531, 86.552, 94.356, 106.511, 125.704, 159.178, 222.665", \
          "94.031, 99.053, 106.855, 119.008, 138.2, 171.674, 235.163", \
          "111.394, 116.418, 124.223, 136.38, 155.575, 189.051, 252.538" \
        );
      }
      rise_transition (delay_7x7_320_92p16) {
        values ( \
          "24.185, 30.006, 39.921, 57.021, 89.57, 155.178, 289.578", \
          "24.19, 30.008, 39.923, 57.015, 89.57, 155.178, 289.572", \
          "24.188, 30.01, 39.92, 57.021, 89.569, 155.179, 289.578", \
          "24.192, 30.011, 39.923, 57.022, 89.571, 155.179, 289.578", \
          "24.2, 30.019, 39.927, 57.027, 89.574, 155.182, 289.579", \
          "24.213, 30.028, 39.934, 57.032, 89.576, 155.185, 289.58", \
          "24.24, 30.049, 39.959, 57.053, 89.594, 155.194, 289.581" \
        );
      }
      cell_fall (delay_7x7_320_92p16) {
        values ( \
          "70.011, 75.284, 83.632, 96.057, 114.461, 144.8, 199.602", \
          "71.506, 76.78, 85.127, 97.553, 115.956, 146.289, 201.098", \
          "74.557, 79.83, 88.177, 100.602, 119.006, 149.345, 204.148", \
          "80.391, 85.663, 94.009, 106.434, 124.839, 155.179, 209.982", \
          "89.374, 94.645, 102.988, 115.413, 133.818, 164.159, 218.963", \
          "102.114, 107.391, 115.734, 128.158, 146.564, 176.907, 231.712", \
          "119.705, 124.976, 133.317, 145.744, 164.157, 194.508, 249.32" \
        );
      }
      fall_transition (delay_7x7_320_92p16) {
        values ( \
          "28.425, 33.66, 42.097, 55.992, 81.621, 131.948, 235.286", \
          "28.429, 33.66, 42.099, 55.991, 81.621, 131.931, 235.285", \
          "28.429, 33.664, 42.097, 55.991, 81.623, 131.948, 235.286", \
          "28.432, 33.667, 42.104, 55.997, 81.625, 131.948, 235.286", \
          "28.432, 33.666, 42.106, 56.001, 81.627, 131.949, 235.287", \
          "28.493, 33.718, 42.152, 56.039, 81.654, 131.963, 235.292", \
          "28.463, 33.699, 42.156, 56.062, 81.684, 131.993, 235.311" \
        );
      }
      allcorner_driver_capacitance_rise : 1.5303;
      allcorner_driver_capacitance_fall : 1.8499;
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("44.74, 48.5, 53.32, 56, 59, 62, 65.68, 67.5, 70.5, 73, 75, 77.5, 81.5, 86.5, 92.5, 109"); values ("0.003986, 0.009289, 0.022177, 0.028555, 0.033358, 0.036473, 0.03831, 0.038507, 0.037663, 0.034646, 0.030001, 0.021208, 0.008719, 0.001963, 0.000342, 0.000158"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("45.75, 49.5, 55.55, 62.5, 66.5, 70.7, 73, 76.5, 79, 85.55, 89, 92, 95.5, 100, 111.5, 152.5"); values ("0.007169, 0.015259, 0.03747, 0.054968, 0.059574, 0.062376, 0.062819, 0.061091, 0.057948, 0.032673, 0.018951, 0.011309, 0.005737, 0.002048, 0.000232, 0.000046"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("48.54, 63.8, 75.5, 85, 90.66, 91, 97, 103, 108.5, 120.82, 129, 138, 148.5, 163, 201, 411.5"); values ("0.018138, 0.087549, 0.123436, 0.13401, 0.137533, 0.137363, 0.133472, 0.121411, 0.10352, 0.056082, 0.032417, 0.016542, 0.007213, 0.001773, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("50.89, 66.5, 81.06, 97, 115.5, 143.32, 171.5, 217, 236.23, 264.5, 296, 335, 388.5, 441, 528, 1448.5"); values ("0.029769, 0.115541, 0.171735, 0.208706, 0.219666, 0.205054, 0.170913, 0.095036, 0.066659, 0.037328, 0.018715, 0.007514, 0.002112, 0.000637, 0.000006, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("51.52, 74.5, 96.63, 111.5, 130.5, 162.5, 206.81, 257.5, 346, 386.21, 441, 503.5, 580.5, 687, 965, 2831"); values ("0.033249, 0.159319, 0.223759, 0.239394, 0.245153, 0.237403, 0.21564, 0.180279, 0.099806, 0.068134, 0.038198, 0.018909, 0.007702, 0.001639, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("49.34, 53.25, 57.92, 60.75, 63.75, 66.75, 70.28, 71.75, 74.75, 77.25, 79.25, 82.11, 86.25, 91.25, 97.25, 115.25"); values ("0.003984, 0.009588, 0.022212, 0.028851, 0.03355, 0.036579, 0.038294, 0.038487, 0.037864, 0.035202, 0.031039, 0.021174, 0.008374, 0.001884, 0.000339, 0.000146"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("50.35, 54.25, 60.15, 67.25, 71.25, 75.3, 77.75, 81.25, 83.75, 90.15, 93.75, 96.75, 100.25, 104.75, 116.25, 158.75"); values ("0.007166, 0.015692, 0.037519, 0.05525, 0.059697, 0.062366, 0.062818, 0.060961, 0.057511, 0.032597, 0.018468, 0.011002, 0.005569, 0.001993, 0.000229, 0.000043"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("53.14, 68.4, 80, 89.5, 95.25, 95.5, 101.5, 107.5, 113, 125.42, 133.5, 142.5, 153, 167.5, 206, 418"); values ("0.018148, 0.087538, 0.123268, 0.133997, 0.137627, 0.137354, 0.133562, 0.121632, 0.103823, 0.056063, 0.032661, 0.016657, 0.007273, 0.00178, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("55.49, 71.25, 85.65, 101.25, 120.25, 147.92, 176.25, 221.75, 240.83, 268.75, 300.75, 339.75, 393.25, 445.75, 532.75, 1454.75"); values ("0.029774, 0.116411, 0.17158, 0.208209, 0.219657, 0.205013, 0.170706, 0.094781, 0.066698, 0.037597, 0.018631, 0.007493, 0.002104, 0.000635, 0.000006, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("56.12, 79, 101.23, 116, 135, 167, 211.4, 262, 350.5, 390.8, 445.5, 508, 585, 691.5, 969.5, 2837"); values ("0.03326, 0.158865, 0.223813, 0.239338, 0.245176, 0.237469, 0.215649, 0.180355, 0.099881, 0.068132, 0.03824, 0.018928, 0.00771, 0.001641, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("58.6, 62.25, 67.18, 72.75, 76.25, 79.54, 81.25, 84.25, 86.75, 88.75, 91.36, 95.75, 98.25, 101.25, 107.25, 127.75"); values ("0.003985, 0.008864, 0.022502, 0.033701, 0.036708, 0.038343, 0.038514, 0.037751, 0.034831, 0.030394, 0.021052, 0.008007, 0.004427, 0.001595, 0.000291, 0.000124"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("59.6, 63.25, 69.4, 73.25, 76.75, 84.56, 86.75, 92.75, 95.25, 99.41, 102.75, 106.25, 109.75, 114.25, 125.75, 171.25"); values ("0.007169, 0.015229, 0.037049, 0.047927, 0.055499, 0.062767, 0.063243, 0.058145, 0.049418, 0.032217, 0.019394, 0.010431, 0.00534, 0.001913, 0.000234, 0.000037"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("62.4, 77.66, 89.5, 99, 104.5, 104.51, 111, 117, 122, 134.68, 143, 152, 162.5, 177, 215.5, 430.5"); values ("0.018157, 0.087525, 0.123848, 0.134144, 0.137648, 0.137519, 0.133301, 0.120929, 0.104793, 0.056059, 0.032072, 0.016367, 0.007134, 0.001744, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("64.75, 80.75, 94.91, 110.75, 129.25, 157.18, 185.25, 230.75, 250.09, 278.25, 310.25, 349.25, 402.75, 455.75, 542.75, 1467.25"); values ("0.02977, 0.117522, 0.171605, 0.20853, 0.219661, 0.205041, 0.171078, 0.095216, 0.066665, 0.037398, 0.018534, 0.007453, 0.002091, 0.000624, 0.000006, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("65.38, 88, 110.49, 125, 144.5, 176.5, 220.67, 271.5, 359.5, 400.07, 455, 517.5, 594.5, 701, 979, 2849.5"); values ("0.033266, 0.157735, 0.223857, 0.239134, 0.24518, 0.237323, 0.21564, 0.180168, 0.100117, 0.068123, 0.038137, 0.01888, 0.00769, 0.001637, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("76.77, 80.75, 85.35, 88.25, 91.25, 97.71, 99.25, 102.25, 104.75, 106.75, 109.54, 114.25, 116.75, 119.75, 126.25, 152.75"); values ("0.00398, 0.009718, 0.022247, 0.02892, 0.03398, 0.038669, 0.038406, 0.037843, 0.035071, 0.030905, 0.020966, 0.007281, 0.004068, 0.001419, 0.000257, 0.000089"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("77.78, 81.75, 87.58, 91.25, 94.75, 102.73, 104.75, 110.75, 113.25, 117.59, 121.25, 124.25, 128.25, 132.75, 145.25, 196.25"); values ("0.007165, 0.016162, 0.037096, 0.047506, 0.05528, 0.062836, 0.063182, 0.058471, 0.050099, 0.032137, 0.018404, 0.010788, 0.004961, 0.001772, 0.000199, 0.000027"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("80.58, 95.83, 107.5, 117, 122.69, 123, 129, 135, 140.5, 152.85, 161.5, 170.5, 181, 195.5, 234.5, 455.5"); values ("0.018169, 0.08756, 0.123359, 0.133989, 0.137535, 0.137366, 0.133515, 0.121493, 0.103664, 0.056036, 0.031289, 0.015968, 0.006947, 0.001678, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("82.92, 98.75, 113.09, 128.75, 147.25, 175.36, 203.75, 249.25, 268.27, 296.25, 328.25, 367.25, 420.75, 473.75, 560.75, 1492.25"); values ("0.029759, 0.116635, 0.171605, 0.208235, 0.219683, 0.205077, 0.170597, 0.09468, 0.06669, 0.037541, 0.018605, 0.007483, 0.0021, 0.000626, 0.000006, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("83.55, 106.5, 128.66, 143.5, 162.5, 194.5, 238.84, 289.5, 378, 418.24, 473, 535.5, 612.5, 719.5, 998, 2874.5"); values ("0.033252, 0.159192, 0.223768, 0.239363, 0.245155, 0.237419, 0.215639, 0.180304, 0.099833, 0.068135, 0.038212, 0.018917, 0.0077, 0.001627, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("110.57, 114.25, 119.16, 124.75, 128.25, 131.53, 133.25, 136.25, 138.75, 143.36, 146.25, 148.75, 151.25, 154.75, 162.25, 202.75"); values ("0.003977, 0.008912, 0.022477, 0.033692, 0.036699, 0.038314, 0.038534, 0.037586, 0.035371, 0.021781, 0.011666, 0.006588, 0.003192, 0.000982, 0.000198, 0.000041"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("111.58, 115.25, 121.39, 125.25, 128.75, 136.55, 138.75, 144.75, 147.25, 151.41, 154.75, 158.25, 162.25, 167.25, 181.25, 246.25"); values ("0.007161, 0.015237, 0.037033, 0.047959, 0.055517, 0.062761, 0.063186, 0.058105, 0.049373, 0.032184, 0.019404, 0.010381, 0.004778, 0.00151, 0.000153, 0.000013"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("114.38, 129.65, 141.5, 151, 156.51, 163, 169, 174, 186.68, 195.5, 204.5, 215.5, 230, 245, 270, 505.5"); values ("0.018136, 0.087468, 0.123817, 0.134125, 0.137567, 0.133292, 0.120931, 0.104819, 0.056004, 0.030883, 0.015764, 0.006453, 0.001967, 0.000621, 0.000019, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("116.71, 132.75, 146.91, 162.75, 181.25, 209.18, 237.25, 282.75, 302.09, 330.25, 362.25, 401.25, 455.25, 508.25, 595.75, 1542.25"); values ("0.029651, 0.117425, 0.171584, 0.20853, 0.219666, 0.205045, 0.171077, 0.095216, 0.066664, 0.037396, 0.018535, 0.007446, 0.002061, 0.000617, 0.000006, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("117.35, 140, 162.49, 177, 196.5, 228.5, 272.66, 323.5, 411.5, 452.07, 507, 569.5, 647, 754, 1033, 2924.5"); values ("0.033175, 0.157673, 0.223847, 0.23916, 0.245199, 0.237354, 0.21565, 0.180151, 0.100103, 0.068116, 0.03814, 0.018873, 0.007636, 0.001614, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("173.03, 176.75, 181.65, 187.25, 190.75, 194.03, 195.75, 198.75, 201.25, 205.86, 208.75, 211.75, 214.75, 218.75, 230.75, 302.75"); values ("0.003952, 0.008919, 0.022446, 0.033668, 0.036681, 0.038301, 0.038517, 0.037575, 0.03538, 0.021804, 0.011643, 0.005687, 0.002327, 0.0006, 0.000109, 0.000007"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("174.04, 177.75, 183.88, 187.75, 191.25, 199.05, 201.25, 207.25, 209.75, 213.91, 217.75, 221.75, 226.25, 231.75, 250.25, 346.25"); values ("0.007122, 0.015249, 0.036986, 0.047932, 0.055491, 0.062738, 0.063186, 0.058122, 0.049399, 0.032121, 0.017724, 0.008497, 0.003514, 0.000997, 0.000079, 0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("176.84, 192.14, 204, 213.5, 219, 219.01, 225.5, 231.5, 236.5, 249.18, 258, 267, 278, 293.5, 335, 605.5"); values ("0.018043, 0.08738, 0.123797, 0.134083, 0.137559, 0.137521, 0.133308, 0.120929, 0.10483, 0.055999, 0.030868, 0.01573, 0.006509, 0.001414, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("179.17, 195.25, 209.4, 225.25, 243.75, 271.67, 299.75, 345.25, 364.59, 393.25, 425.25, 464.75, 519.25, 572.75, 661.25, 1642.25"); values ("0.029473, 0.117397, 0.171611, 0.20852, 0.219673, 0.205045, 0.171052, 0.095199, 0.06662, 0.036983, 0.018324, 0.007261, 0.001987, 0.000587, 0.000005, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("179.82, 202.5, 224.98, 239.5, 259, 291, 335.16, 386, 474, 514.56, 569.5, 632.5, 710, 818, 1098.5, 3024.5"); values ("0.033026, 0.157697, 0.223837, 0.239127, 0.245179, 0.237327, 0.215644, 0.180159, 0.100108, 0.068127, 0.038125, 0.018759, 0.007585, 0.001576, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("290.34, 294.25, 298.99, 304.75, 311.39, 313.25, 316.25, 318.75, 323.23, 326.25, 329.75, 333.25, 337.75, 344.25, 371.25, 502.75"); values ("0.003918, 0.009257, 0.022408, 0.033991, 0.03853, 0.038395, 0.037473, 0.035051, 0.021735, 0.011269, 0.004709, 0.001605, 0.000456, 0.000239, 0.00002, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("291.35, 295.25, 301.23, 308.25, 312.25, 316.42, 318.75, 324.75, 331.28, 335.75, 339.75, 344.75, 351.25, 360.25, 381.75, 546.25"); values ("0.007066, 0.015428, 0.037337, 0.054911, 0.059513, 0.062194, 0.063196, 0.058269, 0.032368, 0.015704, 0.007552, 0.002685, 0.00081, 0.000301, 0.000024, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("294.15, 309.5, 321.5, 331, 336.38, 336.5, 343, 349, 354, 366.55, 375.5, 385, 397, 413.75, 459.25, 805.25"); values ("0.017887, 0.087153, 0.124156, 0.134136, 0.13756, 0.137458, 0.133119, 0.120576, 0.104363, 0.056002, 0.03053, 0.014876, 0.005616, 0.001054, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("296.47, 312.75, 326.77, 342.75, 361.25, 389.05, 417.25, 462.75, 481.96, 510.75, 543.25, 583.25, 639.25, 693.25, 784.25, 1842.25"); values ("0.029208, 0.117852, 0.171485, 0.20868, 0.219627, 0.205053, 0.170892, 0.095001, 0.066635, 0.036857, 0.018049, 0.007053, 0.001852, 0.000545, 0.000002, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("297.13, 320, 342.36, 357, 376.5, 408.5, 452.54, 503.5, 591.5, 631.94, 687.5, 750.5, 829, 938, 1221.5, 3224.5"); values ("0.032798, 0.158078, 0.223719, 0.239225, 0.245162, 0.237298, 0.21565, 0.180059, 0.100006, 0.068108, 0.037854, 0.018619, 0.007426, 0.001517, 0.000001, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("47.53, 53, 57.99, 61.5, 65, 69, 73.14, 77, 80, 82.5, 84.5, 86.42, 90.5, 94, 99, 109.45"); values ("-0.003765, -0.009023, -0.017366, -0.02329, -0.027351, -0.0302, -0.031697, -0.032171, -0.03189, -0.030553, -0.027597, -0.02203, -0.008752, -0.003124, -0.000554, -0.000177"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("48.87, 54.5, 60.51, 64.5, 68.5, 73, 78.41, 83, 89.5, 94.17, 97.5, 100.5, 103.5, 107, 116.5, 152.65"); values ("-0.006898, -0.015705, -0.030227, -0.039196, -0.0456, -0.050464, -0.05385, -0.055721, -0.051875, -0.036024, -0.020862, -0.011476, -0.005886, -0.002184, -0.000202, -0.000067"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("52.51, 69.79, 79, 94, 99.18, 105, 110, 114.5, 118.5, 125.78, 133, 140, 149, 161, 194, 411.85"); values ("-0.017942, -0.075409, -0.10101, -0.128863, -0.137213, -0.140715, -0.137646, -0.126414, -0.109632, -0.070231, -0.038254, -0.019683, -0.007806, -0.001769, -0.00001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("54.97, 73, 88.79, 112, 125.5, 140, 147.92, 162, 175.5, 220.74, 243, 268.5, 300, 345, 461, 1448.65"); values ("-0.027531, -0.101218, -0.160305, -0.223553, -0.235207, -0.24083, -0.238925, -0.227791, -0.207055, -0.088325, -0.048063, -0.022642, -0.008543, -0.0015, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("55.52, 77, 104.79, 130, 164.5, 202.73, 227, 250.5, 317, 340.08, 383.5, 433, 495.5, 585, 815, 2831.05"); values ("-0.029909, -0.122649, -0.223696, -0.263875, -0.27601, -0.265237, -0.247664, -0.223935, -0.123709, -0.091223, -0.04913, -0.02317, -0.008585, -0.001467, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("52.15, 57.25, 62.61, 66.25, 69.75, 73.25, 77.76, 81.75, 85.25, 87.25, 89.25, 91.04, 95.25, 99.25, 104.75, 115.7"); values ("-0.003765, -0.008557, -0.017334, -0.023502, -0.027446, -0.030007, -0.031712, -0.032189, -0.031696, -0.030389, -0.027306, -0.02201, -0.008369, -0.002504, -0.000415, -0.00016"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("53.49, 58.75, 65.13, 69.25, 73.25, 77.75, 83.03, 87.75, 93.75, 98.79, 102.25, 105.25, 108.25, 111.75, 121.25, 158.9"); values ("-0.006898, -0.014981, -0.030192, -0.039459, -0.04577, -0.050549, -0.053899, -0.055605, -0.052518, -0.036215, -0.020284, -0.011174, -0.005701, -0.002116, -0.000192, -0.000064"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("57.13, 74.41, 83.25, 98.25, 103.8, 109.75, 114.25, 118.75, 123.25, 130.4, 137.25, 144.75, 153.75, 165.75, 198.75, 418.1"); values ("-0.017944, -0.075405, -0.100196, -0.128182, -0.137263, -0.140652, -0.138047, -0.127764, -0.108987, -0.070303, -0.039546, -0.019345, -0.007726, -0.001746, -0.000012, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("59.59, 77.5, 93.41, 116.5, 130, 144.5, 152.54, 166.5, 180, 225.34, 247.5, 273, 304.5, 350, 466, 1454.9"); values ("-0.027531, -0.100764, -0.160262, -0.22333, -0.23513, -0.240816, -0.23894, -0.227967, -0.207383, -0.088373, -0.048202, -0.022712, -0.008555, -0.001476, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("60.14, 81.75, 109.42, 134.75, 169.25, 207.35, 231.25, 255.25, 321.75, 344.7, 388.25, 437.75, 500.25, 589.75, 819.75, 2837.3"); values ("-0.029911, -0.123075, -0.223721, -0.26404, -0.27603, -0.265235, -0.247992, -0.223764, -0.123506, -0.091217, -0.04903, -0.023126, -0.008567, -0.001463, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("61.44, 66.75, 71.91, 75.25, 78.75, 82.75, 87.06, 91.25, 94.75, 96.75, 98.75, 100.34, 104.75, 108.75, 114.75, 128.2"); values ("-0.00376, -0.008808, -0.017338, -0.023045, -0.027192, -0.030119, -0.031702, -0.032203, -0.031624, -0.030186, -0.026846, -0.021935, -0.007895, -0.002337, -0.000328, -0.000134"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("62.79, 68.25, 74.43, 78.75, 82.75, 87.25, 92.33, 96.75, 103.25, 108.09, 111.75, 114.25, 117.25, 121.25, 131.25, 171.4"); values ("-0.006884, -0.015354, -0.030225, -0.039847, -0.046029, -0.050725, -0.053841, -0.055689, -0.052222, -0.036053, -0.019584, -0.011997, -0.006053, -0.001977, -0.000177, -0.000057"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("66.43, 83.71, 92.75, 107.75, 113.1, 119.25, 123.75, 128.25, 132.25, 139.7, 146.75, 154.25, 163.25, 175.25, 208.25, 430.6"); values ("-0.017929, -0.075384, -0.100643, -0.128542, -0.137279, -0.1407, -0.137802, -0.127016, -0.110464, -0.07031, -0.038792, -0.018982, -0.007566, -0.001712, -0.000011, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("68.88, 87, 102.71, 114, 126, 154, 161.84, 175.5, 189, 234.66, 257, 282.5, 314, 359, 475, 1467.4"); values ("-0.027524, -0.102727, -0.15771, -0.195124, -0.22275, -0.242775, -0.238364, -0.228403, -0.208071, -0.088389, -0.047926, -0.022591, -0.008519, -0.001494, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("69.43, 90.75, 118.72, 144.25, 178.75, 216.65, 240.75, 264.25, 331.25, 354, 397.25, 446.75, 509.25, 598.75, 828.75, 2849.8"); values ("-0.029904, -0.121862, -0.223769, -0.26423, -0.276002, -0.265236, -0.247799, -0.224165, -0.123227, -0.091239, -0.049259, -0.023228, -0.008608, -0.00147, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("79.75, 85.25, 90.24, 93.75, 97.25, 101.25, 105.39, 109.75, 113.25, 115.25, 118.67, 123.25, 125.25, 127.75, 134.25, 153.2"); values ("-0.003738, -0.009003, -0.017355, -0.023288, -0.02735, -0.030199, -0.031712, -0.03227, -0.031502, -0.030493, -0.02221, -0.007439, -0.004663, -0.001918, -0.000214, -0.000097"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("81.09, 86.75, 92.76, 96.75, 100.75, 105.25, 110.66, 115.25, 121.75, 126.43, 129.75, 132.75, 136.25, 140.25, 150.75, 196.4"); values ("-0.006852, -0.01567, -0.030209, -0.039199, -0.045598, -0.050477, -0.053838, -0.055686, -0.051854, -0.035984, -0.020904, -0.011436, -0.005152, -0.001683, -0.000168, -0.000046"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("84.73, 102.04, 111.25, 126.25, 131.43, 137.25, 142.25, 146.75, 150.75, 158.03, 165.25, 172.75, 181.75, 193.75, 227.25, 455.6"); values ("-0.017855, -0.075326, -0.101038, -0.128868, -0.137213, -0.140698, -0.13764, -0.126416, -0.10963, -0.070264, -0.038184, -0.018679, -0.00744, -0.001674, -0.000008, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("87.2, 105, 121.04, 144, 157.5, 172, 180.18, 194, 207.5, 252.99, 275.5, 301, 332.5, 378, 494.5, 1492.4"); values ("-0.027486, -0.100263, -0.160196, -0.223024, -0.235006, -0.240776, -0.238908, -0.228088, -0.207699, -0.088362, -0.04769, -0.022486, -0.008462, -0.001453, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("87.76, 109.25, 137.05, 162.25, 196.75, 234.98, 259.25, 282.75, 349.25, 372.34, 415.75, 465.25, 527.75, 617.25, 847.75, 2874.8"); values ("-0.029867, -0.122561, -0.223705, -0.263904, -0.276043, -0.265252, -0.247646, -0.223928, -0.1237, -0.091212, -0.049136, -0.023172, -0.008587, -0.001466, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("113.74, 119.25, 124.22, 127.75, 131.25, 135.25, 139.37, 143.25, 148.75, 152.66, 155.75, 157.75, 160.25, 163.25, 170.75, 203.2"); values ("-0.003742, -0.009039, -0.017361, -0.02332, -0.027369, -0.030225, -0.031671, -0.032263, -0.0311, -0.022569, -0.011573, -0.006882, -0.003335, -0.001202, -0.000156, -0.000052"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("115.07, 120.75, 126.74, 130.75, 134.75, 139.25, 144.65, 149.25, 155.75, 160.41, 164.25, 167.25, 170.75, 174.75, 186.25, 246.4"); values ("-0.00684, -0.015722, -0.030202, -0.039195, -0.045594, -0.050447, -0.053844, -0.055739, -0.051881, -0.035925, -0.018879, -0.01023, -0.004563, -0.001453, -0.000135, -0.000027"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("118.68, 136.01, 145.25, 159.75, 165.41, 171.25, 176.25, 180.75, 184.75, 192.01, 199.25, 206.75, 215.75, 228.25, 262.75, 505.6"); values ("-0.017748, -0.075316, -0.101053, -0.127948, -0.137256, -0.140688, -0.137612, -0.126344, -0.109528, -0.070254, -0.038106, -0.018652, -0.007391, -0.001561, -0.000006, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("121.17, 139, 155.02, 178, 191.5, 206, 214.16, 228, 241.5, 286.97, 309.5, 335, 366.5, 412, 529, 1542.4"); values ("-0.027441, -0.100326, -0.160196, -0.223064, -0.23502, -0.24078, -0.23891, -0.228067, -0.207653, -0.088358, -0.047661, -0.022473, -0.008458, -0.001447, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("121.74, 143.25, 171.03, 196.25, 230.75, 268.96, 293.25, 316.75, 383.25, 406.32, 449.75, 499.25, 561.75, 651.75, 882.75, 2924.8"); values ("-0.029856, -0.122641, -0.223704, -0.263923, -0.276042, -0.265253, -0.247629, -0.223901, -0.123669, -0.091212, -0.049121, -0.023168, -0.008578, -0.00145, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("176.43, 181.75, 186.93, 190.25, 193.75, 197.75, 202.11, 206.25, 211.75, 215.42, 218.75, 220.75, 223.75, 227.75, 237.75, 303.2"); values ("-0.003731, -0.008772, -0.017303, -0.022978, -0.027105, -0.030057, -0.031577, -0.032221, -0.030825, -0.02245, -0.010897, -0.0064, -0.002598, -0.000675, -0.000096, -0.000015"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("177.75, 183.25, 189.44, 193.75, 197.75, 202.25, 207.39, 211.75, 218.25, 223.16, 227.25, 230.25, 234.25, 239.25, 253.25, 346.4"); values ("-0.006793, -0.015329, -0.030136, -0.039682, -0.045871, -0.050526, -0.053732, -0.055634, -0.052365, -0.036021, -0.017936, -0.009663, -0.003692, -0.000925, -0.000085, -0.000008"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("181.31, 198.72, 207.75, 222.75, 228.16, 234.25, 238.75, 243.25, 247.25, 254.76, 262.25, 269.75, 279.25, 292.25, 328.75, 605.6"); values ("-0.017514, -0.075096, -0.100347, -0.128337, -0.137224, -0.140693, -0.137894, -0.127222, -0.110834, -0.070231, -0.037203, -0.018162, -0.00677, -0.00135, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("183.83, 200.5, 217.76, 229, 241, 269, 276.91, 291, 304.5, 349.72, 372.5, 398, 430, 476, 594, 1642.4"); values ("-0.027272, -0.096514, -0.157721, -0.194803, -0.22259, -0.2427, -0.238408, -0.227988, -0.207092, -0.088346, -0.047302, -0.022293, -0.008236, -0.001382, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("184.41, 205.75, 233.77, 259.25, 293.75, 331.71, 355.75, 379.25, 446.25, 469.07, 512.25, 562.25, 625.25, 715.75, 947.75, 3024.8"); values ("-0.029752, -0.121546, -0.223712, -0.264134, -0.275996, -0.265226, -0.247835, -0.224241, -0.123309, -0.091238, -0.049294, -0.023051, -0.008468, -0.001417, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("294.09, 299.25, 304.54, 308.25, 311.75, 315.25, 319.7, 323.75, 329.25, 333.01, 336.25, 339.25, 342.75, 347.25, 370.75, 503.2"); values ("-0.003745, -0.008662, -0.017356, -0.0236, -0.027485, -0.030021, -0.031639, -0.032228, -0.03088, -0.022483, -0.011062, -0.004795, -0.00171, -0.000341, -0.000031, -0.000001"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("295.38, 300.75, 307.05, 311.25, 315.25, 324.98, 329.75, 335.75, 340.75, 344.75, 348.25, 352.75, 358.75, 382.25, 432.75, 546.4"); values ("-0.006776, -0.015123, -0.030213, -0.039454, -0.046256, -0.054192, -0.055457, -0.05242, -0.036083, -0.01823, -0.008713, -0.0029, -0.000526, -0.000068, -0.000005, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("298.83, 316.3, 325.25, 340.25, 345.74, 351.75, 356.25, 360.75, 365.25, 372.36, 379.75, 387.75, 397.75, 411.75, 452.75, 805.6"); values ("-0.017216, -0.075103, -0.100262, -0.128111, -0.137113, -0.140525, -0.137873, -0.127527, -0.108758, -0.070176, -0.037502, -0.017328, -0.006095, -0.001044, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("301.39, 319.5, 335.34, 358.5, 372, 386.5, 394.51, 408.25, 421.75, 467.33, 490.25, 516.25, 548.75, 595.75, 715.75, 1842.4"); values ("-0.027083, -0.100903, -0.160064, -0.223263, -0.235033, -0.240728, -0.238853, -0.228103, -0.207896, -0.08835, -0.047068, -0.021832, -0.007923, -0.001271, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("302, 323.75, 351.36, 376.75, 411.25, 449.32, 473.25, 497.25, 563.75, 586.67, 630.25, 680.25, 743.75, 835.25, 1069.25, 3224.8"); values ("-0.029694, -0.123266, -0.223568, -0.264, -0.275947, -0.265215, -0.247965, -0.223724, -0.123464, -0.091225, -0.048995, -0.022908, -0.008328, -0.00136, -0.000001, 0"); }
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
    rise_capacitance_range (0.4657, 0.4697);
    fall_capacitance_range (0.4662, 0.4697);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.3213, 0.3274, 0.3336, 0.3399, 0.3462, 0.3527, 0.3598");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.3225, 0.3295, 0.3363, 0.3422, 0.3476, 0.3527, 0.358");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6114, 0.6081, 0.6041, 0.5985, 0.593, 0.5867, 0.5797");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.6099, 0.6065, 0.601, 0.596, 0.5913, 0.5865, 0.5813");
      }
    }
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_transition : 320;
    capacitance : 0.5425;
    rise_capacitance : 0.5425;
    fall_capacitance : 0.5425;
    rise_capacitance_range (0.4912, 0.5425);
    fall_capacitance_range (0.4329, 0.5425);
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_7_320) {
        values ("0.4146, 0.4247, 0.4334, 0.4433, 0.458, 0.4788, 0.4904");
      }
      receiver_capacitance1_fall (receiver_7_320) {
        values ("0.412, 0.4228, 0.4339, 0.4489, 0.4699, 0.4811, 0.4864");
      }
      receiver_capacitance2_rise (receiver_7_320) {
        values ("0.6499, 0.6474, 0.6457, 0.6373, 0.6239, 0.6045, 0.5946");
      }
      receiver_capacitance2_fall (receiver_7_320) {
        values ("0.646, 0.6511, 0.6433, 0.6296, 0.6102, 0.6014, 0.5986");
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : hold_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "-3.7, -2.6, -0.7, 1.7, 5.1, 9.8, 16.1", \
          "-4.8, -3.7, -2, 0.6, 4, 8.7, 14.9", \
          "-6.7, -5.8, -3.9, -1.5, 2.1, 6.8, 13.2", \
          "-9.8, -8.6, -6.8, -4.2, -0.8, 3.9, 10.2", \
          "-13.9, -12.6, -10.6, -8, -4.4, 0.3, 6.4", \
          "-19.6, -18.3, -16, -13, -9.2, -4.3, 1.9", \
          "-27.1, -25.8, -23.3, -20.3, -16.3, -11, -4.6" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "11.8, 13.3, 16.1, 21.8, 30.2, 41.5, 56.2", \
          "10.3, 11.8, 14.6, 20.5, 28.7, 40.2, 55.1", \
          "8.2, 9.7, 12.6, 18.5, 26.8, 38.3, 53.5", \
          "5.8, 7.3, 10.3, 16.2, 24.8, 36.3, 51.4", \
          "2.5, 4, 7, 13.3, 22.3, 34.2, 49.5", \
          "-2.3, -1, 1.9, 8.8, 18.7, 31.8, 48", \
          "-9, -7.7, -5, 1.5, 12.4, 27.5, 45.5" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : setup_rising;
      rise_constraint (constraint_7x7_320_320) {
        values ( \
          "9.4, 7.9, 6.1, 3.1, -0.7, -5.9, -12.6", \
          "10.4, 9.1, 7.3, 4.3, 0.5, -4.7, -11.4", \
          "12.5, 11.2, 9.2, 6.4, 2.6, -2.6, -9.5", \
          "16.5, 15, 12.8, 9.6, 5.6, 0.4, -6.5", \
          "21.9, 20.4, 17.9, 14.4, 9.9, 4.6, -2.4", \
          "29.9, 28.2, 25.3, 21.4, 16.3, 10.4, 3", \
          "40.9, 39.2, 36.2, 31.6, 25.8, 19, 10.7" \
        );
      }
      fall_constraint (constraint_7x7_320_320) {
        values ( \
          "2.4, 0.9, -2.2, -8.4, -17.8, -30.5, -47.2", \
          "3.5, 2, -1.1, -7, -16.5, -29.1, -45.9", \
          "5.8, 4.3, 1.2, -4.8, -14.2, -27.1, -43.8", \
          "10, 8.5, 5.5, -0.5, -10.2, -23.4, -40.7", \
          "17.4, 15.7, 12.4, 6.4, -3.2, -17.1, -35.6", \
          "28, 26.3, 22.9, 16.7, 7, -7.4, -27.1", \
          "42.8, 41.1, 37.6, 31.2, 21.4, 6.7, -14" \
        );
      }
    }
  }
  ff (IQN,IQNN) {
    clocked_on : "CLK";
    next_state : "!D";
  }
}
