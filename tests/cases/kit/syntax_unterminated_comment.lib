library (kit_case_syntax) {
  delay_model : table_lookup;
  /* the comment below is never closed
  time_unit : "1ps";
}
