library (kit_case_syntax) {
  delay_model : table_lookup;
  time_unit : "1ps;
  voltage_unit : "1V";
}
