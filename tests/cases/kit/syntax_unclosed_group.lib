library (kit_case_syntax) {
  delay_model : table_lookup;
  lu_table_template (delay_1x1) {
    variable_1 : input_net_transition;
    index_1 ("10");
}
