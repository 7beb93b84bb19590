library (kit_case_syntax) {
  delay_model : table_lookup;
}
}
