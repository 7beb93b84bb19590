# Writes constant.lib, the hand-check library of tests/playback.test:
#   tclsh tests/cases/playback/make_constant.tcl > tests/cases/playback/constant.lib

set current 0.01
set vdd 0.7

set template {/* Written by tests/cases/playback/make_constant.tcl. Hand-check library of
   the playback tests: every vector ramps to 0.01 mA over its first 1 ps and
   holds it until it has moved its load through the 0.7 V swing, on 2 slews
   by 3 loads; D has C1 0.4 fF and C2 0.6 fF. The driver capacitance of
   both edges is 0 fF, so the source current is the stored current and the
   hand figures hold as they are. */
library (playback_constant) {
  define (allcorner_driver_capacitance_rise, timing, float);
  define (allcorner_driver_capacitance_fall, timing, float);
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
  nom_voltage : 0.7;
  output_current_template (ccs_current) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  lu_table_template (receiver_3_400) {
    variable_1 : input_net_transition;
    index_1 ("5, 20, 400");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        allcorner_driver_capacitance_rise : 0;
        allcorner_driver_capacitance_fall : 0;
        output_current_rise () {
@rise@
        }
        output_current_fall () {
@fall@
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_3_400) {
          values ("0.4, 0.4, 0.4");
        }
        receiver_capacitance1_fall (receiver_3_400) {
          values ("0.4, 0.4, 0.4");
        }
        receiver_capacitance2_rise (receiver_3_400) {
          values ("0.6, 0.6, 0.6");
        }
        receiver_capacitance2_fall (receiver_3_400) {
          values ("0.6, 0.6, 0.6");
        }
      }
    }
  }
}}

# One vector: the current holds until the load has moved the whole swing
proc vector {slew reference load current} {
    global vdd
    set end [format %.2f [expr {0.5 + $load * $vdd / abs($current)}]]
    set times [list 0 1 $end [format %.2f [expr {$end + 0.01}]]]
    set values [list 0 $current $current 0]
    return [format {          vector (ccs_current) { reference_time : %s; index_1 ("%s"); index_2 ("%s"); index_3 ("%s"); values ("%s"); }} \
        $reference $slew $load [join $times {, }] [join $values {, }]]
}

set mapping {}
foreach edge {rise fall} sign {1 -1} {
    set lines {}
    foreach {slew reference} {10 5 20 10} {
        foreach load {1 4 16} {
            lappend lines [vector $slew $reference $load [expr {$sign * $current}]]
        }
    }
    lappend mapping @$edge@ [join $lines \n]
}
puts [string map $mapping $template]
