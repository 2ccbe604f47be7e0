/* Made-up library header with a statement that lacks its colon */
library (nokit_garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage 0.75;
  nom_temperature : 27;
}
