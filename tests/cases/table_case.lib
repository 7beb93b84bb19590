/* Tables and CCS vectors of one flop for tests/table.test. No two corners
   of a table cell are alike, cell_fall brings its own index_1, and the
   vectors cover slews 5 and 40 ps by loads 2 and 10 fF out of order, so a
   sort by text instead of by number shows. */
library (table_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  output_current_template (ccs_current) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  lu_table_template (receiver_3) {
    variable_1 : input_net_transition;
    index_1 ("10, 20, 40");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "10, 14, 20", \
            "13, 18, 26", \
            "19, 25, 37" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("5, 50, 500");
          values ( \
            "11, 15, 21", \
            "14, 19, 27", \
            "20, 26, 38" \
          );
        }
        output_current_rise () {
          vector (ccs_current) { reference_time : 30; index_1 ("40"); index_2 ("10"); index_3 ("0, 20, 45, 90"); values ("0.001, 0.04, 0.03, 0.0002"); }
          vector (ccs_current) { reference_time : 4; index_1 ("5"); index_2 ("2"); index_3 ("0, 4, 9, 20"); values ("0.001, 0.02, 0.01, 0.0005"); }
          vector (ccs_current) { reference_time : 30; index_1 ("40"); index_2 ("2"); index_3 ("0, 16, 30, 50"); values ("0.002, 0.025, 0.012, 0.0003"); }
          vector (ccs_current) { reference_time : 4; index_1 ("5"); index_2 ("10"); index_3 ("0, 6, 25, 70"); values ("0.001, 0.035, 0.028, 0.0001"); }
        }
        output_current_fall () {
          vector (ccs_current) { reference_time : 4; index_1 ("5"); index_2 ("2"); index_3 ("0, 5, 10, 21"); values ("-0.001, -0.021, -0.011, -0.0004"); }
          vector (ccs_current) { reference_time : 4; index_1 ("5"); index_2 ("10"); index_3 ("0, 7, 26, 72"); values ("-0.001, -0.036, -0.027, -0.0002"); }
          vector (ccs_current) { reference_time : 30; index_1 ("40"); index_2 ("2"); index_3 ("0, 17, 31, 52"); values ("-0.002, -0.026, -0.013, -0.0002"); }
          vector (ccs_current) { reference_time : 30; index_1 ("40"); index_2 ("10"); index_3 ("0, 21, 46, 93"); values ("-0.001, -0.041, -0.031, -0.0001"); }
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_3) {
          values ("0.30, 0.34, 0.41");
        }
      }
    }
    pin (D) {
      direction : input;
    }
  }
}
