/*
Made-up library header for the Liberty reader tests.
It belongs to no process, and its numbers mean nothing.
*/

library (nokit_header) {
  /* attributes */
  comment : "";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  revision : "2.0 with a \
continued line";
  voltage_map (VDD, 0.75);
  voltage_map (VSS, 0);
  default_max_transition : 256; /* ps */
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 0.75;
  operating_conditions (typical_0p75) {
    process : 1;
    temperature : 27;
    voltage : 0.75;
  }
  default_operating_conditions : typical_0p75;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("0.5, 2, 8");
  }
  power_lut_template (power_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 16, 64");
    index_2 ("0.5, 2, 8");
  }
  input_voltage (nokit_input) {
    vil : 0;
    vih : 0.75;
    vimin : 0;
    vimax : 0.75;
  }
  output_voltage (nokit_output) {
    vol : 0;
    voh : 0.75;
    vomin : 0;
    vomax : 0.75;
  }
  normalized_driver_waveform (delay_template_3x3) {
    driver_waveform_name : "ramp";
    index_1 ("4, 16, 64");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 2, 4", \
      "0, 8, 16", \
      "0, 32, 64" \
    );
  }
  cell (TIEHIx1_nokit) {
    area : 0.1
    pin (H) {
      direction : output;
      function : "1";
    }
  }
  cell (INVx1_nokit) {
    area : 0.1;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (delay_template_3x3) {
          index_1 ("1, 2, 3");
          index_2 ("1, 2, 3");
          values ("1, 2, 3", "2, 3, 4", "3, 4, 5");
        }
        cell_rise (delay_template_3x3) {
          index_1 ("4, 16, 64");
          index_2 ("0.5, 2, 8");
          values ( \
            "3, 5, 9", \
            "6, 8, 12", \
            "11, 13, 17" \
          );
        }
      }
    }
  }
}
