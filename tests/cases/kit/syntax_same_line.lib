library (kit_case_syntax) {
  delay_model : table_lookup;
  nom_process : 1  nom_temperature : 25;
}
