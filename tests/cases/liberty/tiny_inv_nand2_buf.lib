library (tiny_inv_nand2_buf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05");
  }
  cell (tiny_inv) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.02, 0.2", "0.06, 0.25");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.35", "0.09, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.015, 0.15", "0.05, 0.2");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.25", "0.07, 0.3");
        }
      }
    }
  }
  cell (tiny_buf) {
    area : 7.5;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.04, 0.22", "0.09, 0.28");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.33", "0.08, 0.38");
        }
        cell_fall (delay_2x2) {
          values ("0.045, 0.2", "0.1, 0.26");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.24", "0.06, 0.29");
        }
      }
    }
  }
  cell (tiny_nand2) {
    area : 7.5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.025, 0.22", "0.07, 0.27");
        }
        rise_transition (delay_2x2) {
          values ("0.035, 0.37", "0.1, 0.42");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.2", "0.06, 0.25");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.3", "0.08, 0.35");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.027, 0.23", "0.072, 0.28");
        }
        rise_transition (delay_2x2) {
          values ("0.036, 0.38", "0.11, 0.43");
        }
        cell_fall (delay_2x2) {
          values ("0.022, 0.21", "0.063, 0.26");
        }
        fall_transition (delay_2x2) {
          values ("0.026, 0.31", "0.082, 0.36");
        }
      }
    }
  }
}
