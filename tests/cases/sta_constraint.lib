/* Setup and hold tables of one flop for tests/sta.test. No two values are
   alike, and D's index differs from CLK's, so OpenSTA's figure at D 30 ps,
   CLK 20 ps moves if either reader swaps the variables or rise and fall. */
library (sta_constraint) {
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
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tt;
  lu_table_template (delay_2x2_320_46p08) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 320");
    index_2 ("0.72, 46.08");
  }
  lu_table_template (constraint_3x3_160_320) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40, 160");
    index_2 ("5, 40, 320");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2_320_46p08) {
          values ("50, 100", "150, 200");
        }
        rise_transition (delay_2x2_320_46p08) {
          values ("10, 50", "20, 60");
        }
        cell_fall (delay_2x2_320_46p08) {
          values ("55, 105", "155, 205");
        }
        fall_transition (delay_2x2_320_46p08) {
          values ("11, 51", "21, 61");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.47;
    }
    pin (D) {
      direction : input;
      capacitance : 0.54;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3_160_320) {
          values ("11, 12, 13", "14, 15, 16", "17, 18, 19");
        }
        fall_constraint (constraint_3x3_160_320) {
          values ("22, 24, 26", "28, 30, 32", "34, 36, 38");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3_160_320) {
          values ("-1, -3, -5", "-2, -4, -6", "-7, -8, -9");
        }
        fall_constraint (constraint_3x3_160_320) {
          values ("41, 43, 47", "53, 61, 67", "71, 73, 79");
        }
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
