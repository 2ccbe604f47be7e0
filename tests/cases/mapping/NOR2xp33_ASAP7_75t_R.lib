/* Test input of the Prinvo mapping tests, written for them and not a characterised library: every number in it is made up */

library (mapping_test_NOR2xp33_ASAP7_75t_R) {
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
  cell (NOR2xp33_ASAP7_75t_R) {
    area : 0.058;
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
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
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
            "18.0, 90.0", \
            "33.0, 105.0" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "14.4, 86.4", \
            "29.4, 101.4" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "21.6, 93.6", \
            "36.6, 108.6" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "18.0, 90.0", \
            "33.0, 105.0" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "18.0, 90.0", \
            "33.0, 105.0" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "14.4, 86.4", \
            "29.4, 101.4" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "21.6, 93.6", \
            "36.6, 108.6" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 80");
          index_2 ("1, 10");
          values ( \
            "18.0, 90.0", \
            "33.0, 105.0" \
          );
        }
      }
    }
  }
}
