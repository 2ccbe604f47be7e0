/* Test input of the Prinvo mapping tests, written for them and not a characterised library: every number in it is made up */

library (mapping_test_INVx1_ASAP7_75t_R) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80");
    index_2 ("1, 10");
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.044;
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      direction : input;
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 10;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "10.0, 50.0", \
            "25.0, 65.0" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "8.0, 48.0", \
            "23.0, 63.0" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "12.0, 52.0", \
            "27.0, 67.0" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "10.0, 50.0", \
            "25.0, 65.0" \
          );
        }
      }
    }
  }
}
