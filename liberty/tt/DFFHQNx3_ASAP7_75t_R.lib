/* DFFHQNx3_ASAP7_75t_R at tt, written by lib/liberty.tcl
   card 7nm_TT, VDD 0.7 V, 25 C
   run: make lib at commit fa90a1e
   measuring code 70e04de3ea9e9f6fdb1dfef93d814e2fb81a34b876c38f4fb9316f5a78f000ba
   CCS vectors: worst own slew +0.031 % of its run's (80 ps, 1.44 fF, fall)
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
      output_current_rise () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("44.74, 48.5, 53.32, 59, 65.68, 67.5, 73, 77.5, 81.5, 86.5, 92.5, 109"); values ("0.003986, 0.00911, 0.022496, 0.034052, 0.038584, 0.038856, 0.035496, 0.021509, 0.008631, 0.001969, 0.000321, 0.000158"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("45.75, 49.5, 55.55, 62.5, 70.7, 73, 79, 85.55, 92, 100, 111.5, 152.5"); values ("0.007169, 0.015305, 0.037396, 0.0553, 0.062816, 0.063176, 0.058502, 0.032024, 0.010042, 0.001832, 0.000227, 0.000046"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("48.54, 63.8, 75.5, 90.66, 91, 103, 120.82, 138, 148.5, 163, 201, 411.5"); values ("0.018138, 0.087549, 0.123745, 0.138726, 0.139465, 0.124178, 0.054997, 0.014397, 0.007531, 0.001524, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("50.89, 81.06, 97, 115.5, 143.32, 171.5, 236.23, 264.5, 296, 388.5, 528, 1448.5"); values ("0.029769, 0.184051, 0.204336, 0.219004, 0.20451, 0.170308, 0.065169, 0.038266, 0.016539, 0.001028, 0.000028, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("51.52, 74.5, 96.63, 130.5, 206.81, 257.5, 386.21, 441, 503.5, 687, 965, 2831"); values ("0.033249, 0.158274, 0.225888, 0.248713, 0.216951, 0.178834, 0.066269, 0.039287, 0.016744, 0.001018, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("49.34, 53.25, 57.92, 63.75, 70.28, 71.75, 77.25, 82.11, 86.25, 91.25, 97.25, 115.25"); values ("0.003984, 0.009404, 0.02255, 0.034227, 0.038574, 0.038794, 0.036146, 0.021569, 0.008256, 0.001892, 0.000312, 0.000146"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("50.35, 54.25, 60.15, 67.25, 75.3, 77.75, 83.75, 90.15, 96.75, 104.75, 116.25, 158.75"); values ("0.007166, 0.015732, 0.037453, 0.055556, 0.06276, 0.063218, 0.058112, 0.031915, 0.009725, 0.001789, 0.000223, 0.000043"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("53.14, 68.4, 80, 95.25, 95.5, 107.5, 125.42, 142.5, 153, 167.5, 206, 418"); values ("0.018148, 0.087538, 0.123584, 0.138854, 0.139457, 0.124406, 0.055018, 0.014547, 0.007584, 0.001534, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("55.49, 85.65, 101.25, 120.25, 147.92, 176.25, 240.83, 268.75, 300.75, 393.25, 532.75, 1454.75"); values ("0.029774, 0.184113, 0.203868, 0.219006, 0.204474, 0.17009, 0.065175, 0.038539, 0.016478, 0.001026, 0.000028, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("56.12, 79, 101.23, 135, 211.4, 262, 390.8, 445.5, 508, 691.5, 969.5, 2837"); values ("0.03326, 0.157832, 0.225909, 0.248741, 0.216974, 0.178906, 0.066266, 0.039329, 0.016761, 0.00102, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("58.6, 62.25, 67.18, 72.75, 79.54, 81.25, 86.75, 91.36, 95.75, 101.25, 107.25, 127.75"); values ("0.003985, 0.008889, 0.022459, 0.033906, 0.03862, 0.038845, 0.035738, 0.021471, 0.007653, 0.001427, 0.000288, 0.000124"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("59.6, 63.25, 69.4, 76.75, 84.56, 86.75, 92.75, 99.41, 106.25, 114.25, 125.75, 171.25"); values ("0.007169, 0.014976, 0.037453, 0.055927, 0.062697, 0.063194, 0.058864, 0.031939, 0.009172, 0.001729, 0.000204, 0.000037"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("62.4, 77.66, 89.5, 104.5, 104.51, 117, 134.68, 152, 162.5, 177, 215.5, 430.5"); values ("0.018157, 0.087525, 0.124097, 0.138757, 0.139837, 0.123772, 0.054888, 0.014204, 0.00746, 0.0015, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("64.75, 94.91, 110.75, 129.25, 157.18, 185.25, 250.09, 278.25, 310.25, 402.75, 542.75, 1467.25"); values ("0.02977, 0.184105, 0.204114, 0.218995, 0.204489, 0.170473, 0.065178, 0.038328, 0.016393, 0.001019, 0.000028, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("65.38, 88, 110.49, 144.5, 220.67, 271.5, 400.07, 455, 517.5, 701, 979, 2849.5"); values ("0.033266, 0.156672, 0.225989, 0.248678, 0.21694, 0.178722, 0.066266, 0.039222, 0.016718, 0.001017, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("76.77, 80.75, 85.35, 91.25, 97.71, 99.25, 104.75, 109.54, 114.25, 119.75, 126.25, 152.75"); values ("0.00398, 0.009545, 0.022571, 0.034316, 0.038558, 0.038803, 0.036074, 0.02143, 0.006957, 0.00129, 0.000247, 0.000089"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("77.78, 81.75, 87.58, 94.75, 102.73, 104.75, 110.75, 117.59, 124.25, 132.75, 145.25, 196.25"); values ("0.007165, 0.015937, 0.037474, 0.055653, 0.062777, 0.063087, 0.059249, 0.032057, 0.00947, 0.00153, 0.000181, 0.000027"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("80.58, 95.83, 107.5, 122.69, 123, 135, 152.85, 161.5, 170.5, 195.5, 234.5, 455.5"); values ("0.018169, 0.08756, 0.123677, 0.138738, 0.13945, 0.123444, 0.056401, 0.03161, 0.014368, 0.001152, 0.000015, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("82.92, 113.09, 128.75, 147.25, 175.36, 203.75, 268.27, 296.25, 328.25, 420.75, 560.75, 1492.25"); values ("0.029759, 0.184049, 0.203874, 0.219024, 0.204538, 0.169984, 0.06517, 0.038482, 0.016456, 0.001024, 0.000028, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("83.55, 106.5, 128.66, 162.5, 238.84, 289.5, 418.24, 473, 535.5, 719.5, 998, 2874.5"); values ("0.033252, 0.158153, 0.225884, 0.248715, 0.216955, 0.178858, 0.066269, 0.039305, 0.016737, 0.001004, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("110.57, 114.25, 119.16, 124.75, 131.53, 133.25, 138.75, 143.36, 148.75, 154.75, 162.25, 202.75"); values ("0.003977, 0.008937, 0.022433, 0.033892, 0.038607, 0.038818, 0.035812, 0.021187, 0.005582, 0.000853, 0.000186, 0.000041"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("111.58, 115.25, 121.39, 128.75, 136.55, 138.75, 144.75, 151.41, 158.25, 167.25, 181.25, 246.25"); values ("0.007161, 0.014981, 0.037443, 0.055954, 0.062686, 0.063136, 0.058799, 0.03195, 0.009043, 0.00127, 0.000137, 0.000013"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("114.38, 129.65, 141.5, 156.51, 169, 186.68, 195.5, 204.5, 215.5, 230, 270, 505.5"); values ("0.018136, 0.087468, 0.123783, 0.139233, 0.123169, 0.056344, 0.030772, 0.01573, 0.006541, 0.00156, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("116.71, 146.91, 162.75, 181.25, 209.18, 237.25, 302.09, 330.25, 362.25, 455.25, 595.75, 1542.25"); values ("0.029651, 0.183978, 0.204152, 0.219004, 0.204498, 0.170471, 0.065176, 0.038333, 0.016368, 0.00099, 0.000027, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("117.35, 140, 162.49, 196.5, 272.66, 323.5, 452.07, 507, 569.5, 754, 1033, 2924.5"); values ("0.033175, 0.156606, 0.225987, 0.248711, 0.216954, 0.178703, 0.066256, 0.039231, 0.016692, 0.000987, 0.000032, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("173.03, 176.75, 181.65, 187.25, 194.03, 195.75, 201.25, 205.86, 211.75, 218.75, 230.75, 302.75"); values ("0.003952, 0.008943, 0.022402, 0.033865, 0.038599, 0.038803, 0.035876, 0.021073, 0.004598, 0.000474, 0.000099, 0.000007"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("174.04, 177.75, 183.88, 191.25, 199.05, 201.25, 207.25, 213.91, 221.75, 231.75, 250.25, 346.25"); values ("0.007122, 0.014995, 0.037395, 0.05592, 0.062678, 0.063146, 0.058974, 0.031606, 0.007, 0.000821, 0.000057, 0.000002"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("176.84, 192.14, 204, 219, 219.01, 231.5, 249.18, 267, 278, 293.5, 335, 605.5"); values ("0.018043, 0.08738, 0.124048, 0.138678, 0.139831, 0.12385, 0.054759, 0.013446, 0.006857, 0.001169, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("179.17, 209.4, 225.25, 243.75, 271.67, 299.75, 364.59, 393.25, 425.25, 519.25, 661.25, 1642.25"); values ("0.029473, 0.183928, 0.204168, 0.219016, 0.204502, 0.170449, 0.065149, 0.037918, 0.016141, 0.00092, 0.000027, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("179.82, 202.5, 224.98, 259, 335.16, 386, 514.56, 569.5, 632.5, 818, 1098.5, 3024.5"); values ("0.033026, 0.156636, 0.22597, 0.24868, 0.216945, 0.178711, 0.066267, 0.039219, 0.016571, 0.000952, 0.000031, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("290.34, 294.25, 298.99, 304.75, 311.39, 313.25, 318.75, 323.23, 329.75, 337.75, 371.25, 502.75"); values ("0.003918, 0.009257, 0.022408, 0.033998, 0.038517, 0.038793, 0.035667, 0.020823, 0.003565, 0.00029, 0.00001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("291.35, 301.23, 308.25, 316.42, 318.75, 324.75, 331.28, 335.75, 339.75, 351.25, 381.75, 546.25"); values ("0.007066, 0.033756, 0.056857, 0.062689, 0.063092, 0.058284, 0.032294, 0.015958, 0.006548, 0.000393, 0.000026, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("294.15, 309.5, 321.5, 336.38, 336.5, 349, 366.55, 385, 397, 413.75, 459.25, 805.25"); values ("0.017887, 0.087153, 0.124384, 0.13857, 0.139778, 0.123553, 0.054576, 0.012556, 0.005975, 0.000809, 0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("296.47, 326.77, 342.75, 361.25, 389.05, 417.25, 481.96, 510.75, 543.25, 639.25, 784.25, 1842.25"); values ("0.029208, 0.183677, 0.204346, 0.21897, 0.204514, 0.170287, 0.065154, 0.037806, 0.015821, 0.000798, 0.000025, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("297.13, 320, 342.36, 376.5, 452.54, 503.5, 631.94, 687.5, 750.5, 938, 1221.5, 3224.5"); values ("0.032798, 0.156994, 0.225911, 0.24869, 0.216943, 0.178617, 0.066258, 0.038952, 0.016407, 0.000886, 0.000031, 0"); }
      }
      output_current_fall () {
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("1.44"); index_3 ("47.53, 53, 57.99, 65, 73.14, 77, 82.5, 86.42, 90.5, 94, 99, 109.45"); values ("-0.003765, -0.008887, -0.017651, -0.027911, -0.031918, -0.032219, -0.031183, -0.02242, -0.008611, -0.003128, -0.000517, -0.000177"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("2.88"); index_3 ("48.87, 54.5, 60.51, 68.5, 78.41, 83, 89.5, 94.17, 100.5, 107, 116.5, 152.65"); values ("-0.006898, -0.015511, -0.030602, -0.046422, -0.054221, -0.05563, -0.052087, -0.035368, -0.010297, -0.00201, -0.000188, -0.000067"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("11.52"); index_3 ("52.51, 69.79, 79, 99.18, 105, 114.5, 125.78, 140, 149, 161, 194, 411.85"); values ("-0.017942, -0.075409, -0.101295, -0.137741, -0.141986, -0.129958, -0.068598, -0.016988, -0.008263, -0.00152, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("46.08"); index_3 ("54.97, 88.79, 112, 140, 147.92, 175.5, 220.74, 243, 268.5, 345, 461, 1448.65"); values ("-0.027531, -0.163202, -0.223074, -0.241731, -0.241197, -0.208431, -0.087857, -0.04903, -0.019705, -0.00064, -0.000016, 0"); }
        vector (ccs_current) { reference_time : 3.12; index_1 ("5"); index_2 ("92.16"); index_3 ("55.52, 104.79, 130, 164.5, 202.73, 250.5, 340.08, 383.5, 433, 585, 815, 2831.05"); values ("-0.029909, -0.231944, -0.260997, -0.275035, -0.266149, -0.224524, -0.089945, -0.050347, -0.020051, -0.000579, -0.000023, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("1.44"); index_3 ("52.15, 57.25, 62.61, 69.75, 77.76, 81.75, 87.25, 91.04, 95.25, 99.25, 104.75, 115.7"); values ("-0.003765, -0.008402, -0.017637, -0.028053, -0.031895, -0.032243, -0.031042, -0.022367, -0.008245, -0.002508, -0.000383, -0.00016"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("2.88"); index_3 ("53.49, 58.75, 65.13, 73.25, 83.03, 87.75, 93.75, 98.79, 105.25, 111.75, 121.25, 158.9"); values ("-0.006898, -0.014764, -0.030587, -0.046592, -0.054237, -0.05553, -0.052774, -0.035494, -0.009894, -0.001963, -0.000171, -0.000064"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("11.52"); index_3 ("57.13, 74.41, 83.25, 103.8, 109.75, 118.75, 130.4, 144.75, 153.75, 165.75, 198.75, 418.1"); values ("-0.017944, -0.075405, -0.10046, -0.137815, -0.141735, -0.131304, -0.06874, -0.016599, -0.008173, -0.00147, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("46.08"); index_3 ("59.59, 93.41, 116.5, 144.5, 152.54, 180, 225.34, 247.5, 273, 350, 466, 1454.9"); values ("-0.027531, -0.163198, -0.222855, -0.241729, -0.241167, -0.208743, -0.08791, -0.049184, -0.019723, -0.000604, -0.000016, 0"); }
        vector (ccs_current) { reference_time : 6.25; index_1 ("10"); index_2 ("92.16"); index_3 ("60.14, 109.42, 134.75, 169.25, 207.35, 255.25, 344.7, 388.25, 437.75, 589.75, 819.75, 2837.3"); values ("-0.029911, -0.231888, -0.261177, -0.275044, -0.26618, -0.224354, -0.089934, -0.050247, -0.020013, -0.000578, -0.000023, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("1.44"); index_3 ("61.44, 66.75, 71.91, 78.75, 87.06, 91.25, 96.75, 100.34, 104.75, 108.75, 114.75, 128.2"); values ("-0.00376, -0.008676, -0.017606, -0.027764, -0.031932, -0.032253, -0.030824, -0.022251, -0.007785, -0.002341, -0.000301, -0.000134"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("2.88"); index_3 ("62.79, 68.25, 74.43, 82.75, 92.33, 96.75, 103.25, 108.09, 114.25, 121.25, 131.25, 171.4"); values ("-0.006884, -0.015132, -0.030645, -0.046868, -0.054165, -0.05561, -0.052392, -0.035537, -0.010653, -0.001743, -0.000174, -0.000057"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("11.52"); index_3 ("66.43, 83.71, 92.75, 113.1, 119.25, 128.25, 139.7, 146.75, 154.25, 175.25, 208.25, 430.6"); values ("-0.017929, -0.075384, -0.100969, -0.137703, -0.141637, -0.129467, -0.070822, -0.039194, -0.016852, -0.000982, -0.000036, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("46.08"); index_3 ("68.88, 102.71, 126, 154, 161.84, 189, 234.66, 257, 282.5, 359, 475, 1467.4"); values ("-0.027524, -0.163189, -0.223234, -0.241761, -0.241039, -0.209333, -0.087923, -0.048892, -0.019661, -0.000638, -0.000015, 0"); }
        vector (ccs_current) { reference_time : 12.5; index_1 ("20"); index_2 ("92.16"); index_3 ("69.43, 118.72, 144.25, 178.75, 216.65, 264.25, 354, 397.25, 446.75, 598.75, 828.75, 2849.8"); values ("-0.029904, -0.231881, -0.261374, -0.275039, -0.266136, -0.224737, -0.08996, -0.05048, -0.020102, -0.000581, -0.000023, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("1.44"); index_3 ("79.75, 85.25, 90.24, 97.25, 105.39, 109.75, 115.25, 118.67, 123.25, 127.75, 134.25, 153.2"); values ("-0.003738, -0.008867, -0.017642, -0.027924, -0.031902, -0.032276, -0.030625, -0.022189, -0.007343, -0.001842, -0.000228, -0.000097"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("2.88"); index_3 ("81.09, 86.75, 92.76, 100.75, 110.66, 115.25, 121.75, 126.43, 132.75, 140.25, 150.75, 196.4"); values ("-0.006852, -0.015476, -0.030587, -0.046434, -0.054213, -0.05559, -0.052043, -0.035391, -0.01014, -0.001397, -0.000168, -0.000046"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("11.52"); index_3 ("84.73, 102.04, 111.25, 131.43, 137.25, 146.75, 158.03, 165.25, 172.75, 193.75, 227.25, 455.6"); values ("-0.017855, -0.075326, -0.101382, -0.137652, -0.141833, -0.128971, -0.07067, -0.038599, -0.016579, -0.000963, -0.000033, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("46.08"); index_3 ("87.2, 121.04, 144, 172, 180.18, 207.5, 252.99, 275.5, 301, 378, 494.5, 1492.4"); values ("-0.027486, -0.163174, -0.222556, -0.241706, -0.24107, -0.209033, -0.087911, -0.048658, -0.019527, -0.000595, -0.000015, 0"); }
        vector (ccs_current) { reference_time : 25; index_1 ("40"); index_2 ("92.16"); index_3 ("87.76, 137.05, 162.25, 196.75, 234.98, 282.75, 372.34, 415.75, 465.25, 617.25, 847.75, 2874.8"); values ("-0.029867, -0.231879, -0.261052, -0.275074, -0.26616, -0.224507, -0.08993, -0.050354, -0.020053, -0.00058, -0.000023, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("1.44"); index_3 ("113.74, 119.25, 124.22, 131.25, 139.37, 143.25, 148.75, 152.66, 157.75, 163.25, 170.75, 203.2"); values ("-0.003742, -0.008903, -0.017649, -0.027931, -0.031918, -0.032197, -0.031215, -0.022203, -0.006031, -0.001069, -0.000151, -0.000052"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("2.88"); index_3 ("115.07, 120.75, 126.74, 134.75, 144.65, 149.25, 155.75, 160.41, 167.25, 174.75, 186.25, 246.4"); values ("-0.00684, -0.01553, -0.030577, -0.046408, -0.054213, -0.055655, -0.052124, -0.035181, -0.008828, -0.001252, -0.000125, -0.000027"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("11.52"); index_3 ("118.68, 136.01, 145.25, 165.41, 171.25, 180.75, 192.01, 199.25, 206.75, 228.25, 262.75, 505.6"); values ("-0.017748, -0.075316, -0.101384, -0.137628, -0.141848, -0.128901, -0.070651, -0.038553, -0.016434, -0.000841, -0.000031, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("46.08"); index_3 ("121.17, 155.02, 178, 206, 214.16, 241.5, 286.97, 309.5, 335, 412, 529, 1542.4"); values ("-0.027441, -0.16316, -0.222597, -0.241708, -0.241081, -0.208989, -0.087907, -0.04863, -0.019516, -0.000595, -0.000014, 0"); }
        vector (ccs_current) { reference_time : 50; index_1 ("80"); index_2 ("92.16"); index_3 ("121.74, 171.03, 196.25, 230.75, 268.96, 316.75, 406.32, 449.75, 499.25, 651.75, 882.75, 2924.8"); values ("-0.029856, -0.231883, -0.261068, -0.275072, -0.266163, -0.224482, -0.089928, -0.050345, -0.020026, -0.00056, -0.000023, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("1.44"); index_3 ("176.43, 181.75, 186.93, 193.75, 202.11, 206.25, 211.75, 215.42, 220.75, 227.75, 237.75, 303.2"); values ("-0.003731, -0.00864, -0.017569, -0.027689, -0.03185, -0.032141, -0.030924, -0.022106, -0.005383, -0.000476, -0.000099, -0.000015"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("2.88"); index_3 ("177.75, 183.25, 189.44, 197.75, 207.39, 211.75, 218.25, 223.16, 230.25, 239.25, 253.25, 346.4"); values ("-0.006793, -0.015111, -0.030548, -0.046679, -0.054052, -0.055572, -0.052622, -0.035276, -0.007975, -0.000645, -0.000082, -0.000008"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("11.52"); index_3 ("181.31, 198.72, 207.75, 228.16, 234.25, 243.25, 254.76, 269.75, 279.25, 292.25, 328.75, 605.6"); values ("-0.017514, -0.075096, -0.100595, -0.137755, -0.141794, -0.130926, -0.068401, -0.015169, -0.007248, -0.001045, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("46.08"); index_3 ("183.83, 217.76, 241, 269, 276.91, 304.5, 349.72, 372.5, 398, 476, 594, 1642.4"); values ("-0.027272, -0.16288, -0.223118, -0.241685, -0.241216, -0.208449, -0.087848, -0.04829, -0.019295, -0.000516, -0.000015, 0"); }
        vector (ccs_current) { reference_time : 100; index_1 ("160"); index_2 ("92.16"); index_3 ("184.41, 233.77, 259.25, 293.75, 331.71, 379.25, 469.07, 512.25, 562.25, 715.75, 947.75, 3024.8"); values ("-0.029752, -0.231657, -0.261339, -0.275044, -0.266127, -0.2248, -0.089952, -0.050522, -0.019904, -0.00052, -0.000023, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("1.44"); index_3 ("294.09, 299.25, 304.54, 311.75, 319.7, 323.75, 329.25, 333.01, 339.25, 347.25, 370.75, 503.2"); values ("-0.003745, -0.008506, -0.017666, -0.028085, -0.031856, -0.032192, -0.031114, -0.021763, -0.003721, -0.000261, -0.000026, -0.000001"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("2.88"); index_3 ("295.38, 307.05, 315.25, 324.98, 329.75, 335.75, 340.75, 348.25, 352.75, 358.75, 382.25, 546.4"); values ("-0.006776, -0.027777, -0.047855, -0.054161, -0.055543, -0.052831, -0.035023, -0.007412, -0.003164, -0.000498, -0.000016, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("11.52"); index_3 ("298.83, 316.3, 325.25, 345.74, 351.75, 360.75, 372.36, 387.75, 397.75, 411.75, 452.75, 805.6"); values ("-0.017216, -0.075103, -0.100497, -0.137648, -0.141643, -0.131284, -0.068227, -0.014305, -0.006567, -0.000737, -0.000001, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("46.08"); index_3 ("301.39, 335.34, 358.5, 386.5, 394.51, 421.75, 467.33, 490.25, 516.25, 595.75, 715.75, 1842.4"); values ("-0.027083, -0.162952, -0.222802, -0.241654, -0.240989, -0.209194, -0.087906, -0.048051, -0.018817, -0.000401, -0.000014, 0"); }
        vector (ccs_current) { reference_time : 200; index_1 ("320"); index_2 ("92.16"); index_3 ("302, 351.36, 376.75, 411.25, 449.32, 497.25, 586.67, 630.25, 680.25, 835.25, 1069.25, 3224.8"); values ("-0.029694, -0.231719, -0.261137, -0.274959, -0.266167, -0.22432, -0.089934, -0.050233, -0.019727, -0.00046, -0.000022, 0"); }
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
