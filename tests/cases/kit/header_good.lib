/* Hand-written test library for lib/kit.tcl.  The comment holds "quotes",
   a semicolon; and a brace { so the tokenizer must skip it whole. */
library (kit_case_good) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  voltage_map (VDD, 0.75);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 48;
  output_threshold_pct_fall : 52;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.75
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.002, 0.004");
  }
  lu_table_template (hold_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (width_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
  }
  cell (TOYDFFx1_ASAP7_75t_R) {
    area : 1.5
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 12.5;
      when : "!D";
      related_pg_pin : VDD;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      power_down_function : "(!VDD) + (VSS)";
      max_capacitance : 0.004;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.004");
          values ( \
            "0.031, 0.032, 0.033", \
            "0.041, 0.042, 0.043" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.002, 0.004");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0011;
      rise_capacitance_range (0.0010, 0.0011);
      driver_waveform_rise : "toy_ramp:rise";
      internal_power () {
        rise_power (scalar) {
          values ("0.5");
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 0.1;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        when : "{odd} ; text";
        rise_constraint (hold_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.1");
          values ("0.005, 0.006", \
                  "0.007, 0.008");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
