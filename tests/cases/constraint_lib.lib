/* Setup and hold tables of one cell for tests/constraint_gate.test. Every table
   takes index_2 from its template, and all but hold fall take index_1 too. */
library (compare_case_constraint) {
  delay_model : table_lookup;
  time_unit : "1ps";
  lu_table_template (constraint_3x4_80_320) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 20, 80");
    index_2 ("10, 40, 160, 320");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x4_80_320) {
          values ( \
            "-2.1, -1.5, 0.4, 3.8", \
            "-5.3, -4.7, -3.5, 1.2", \
            "-11.7, -11.1, -9.9, -4.1" \
          );
        }
        fall_constraint (constraint_3x4_80_320) {
          index_1 ("10, 40, 160");
          values ( \
            "11.1, 12.6, 15.5, 22.3", \
            "8.1, 9.6, 12.5, 17.9", \
            "2.0, 3.5, 10.4, 15.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x4_80_320) {
          values ( \
            "10.2, 9.3, 7.5, 5.2", \
            "16.7, 11.8, 10.0, 10.6", \
            "25.2, 20.3, 18.5, 15.1" \
          );
        }
        fall_constraint (constraint_3x4_80_320) {
          values ( \
            "3.3, 1.9, -0.8, -8.6", \
            "7.3, 5.9, 3.1, -6.1", \
            "16.9, 15.5, 12.7, 7.5" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
