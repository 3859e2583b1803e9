library (tiny_inv_nand2_nand3) {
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 0.5");
    index_2 ("0.001, 0.05, 0.5");
  }
  cell (tiny_inv) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.5;
      max_transition : 0.5;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.02, 0.0398, 0.2", "0.036, 0.05624, 0.22", "0.06, 0.0809, 0.25");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.0652, 0.35", "0.054, 0.08876, 0.37", "0.09, 0.1241, 0.4");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.015, 0.02985, 0.15", "0.029, 0.04451, 0.17", "0.05, 0.0665, 0.2");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.02, 0.0453, 0.25", "0.04, 0.0653, 0.27", "0.07, 0.0953, 0.3");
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
      max_capacitance : 0.5;
      max_transition : 0.5;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04645, 0.22", "0.043, 0.06467, 0.24", "0.07, 0.092, 0.27");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.035, 0.07185, 0.37", "0.061, 0.09719, 0.39", "0.1, 0.1352, 0.42");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.02, 0.0398, 0.2", "0.036, 0.05624, 0.22", "0.06, 0.0809, 0.25");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.05525, 0.3", "0.047, 0.07703, 0.32", "0.08, 0.1097, 0.35");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.027, 0.04933, 0.23", "0.045, 0.06755, 0.25", "0.072, 0.09488, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.036, 0.07384, 0.38", "0.0656, 0.1024, 0.4", "0.11, 0.1452, 0.43");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.022, 0.04268, 0.21", "0.0384, 0.05948, 0.23", "0.063, 0.08467, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.026, 0.05724, 0.31", "0.0484, 0.07938, 0.33", "0.082, 0.1126, 0.36");
        }
      }
    }
  }
  cell (tiny_nand3) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0034;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.5;
      max_transition : 0.5;
      function : "!(A*B*C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04645, 0.22", "0.043, 0.06467, 0.24", "0.07, 0.092, 0.27");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.035, 0.07185, 0.37", "0.061, 0.09719, 0.39", "0.1, 0.1352, 0.42");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.02, 0.0398, 0.2", "0.036, 0.05624, 0.22", "0.06, 0.0809, 0.25");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.05525, 0.3", "0.047, 0.07703, 0.32", "0.08, 0.1097, 0.35");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.027, 0.04933, 0.23", "0.045, 0.06755, 0.25", "0.072, 0.09488, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.036, 0.07384, 0.38", "0.0656, 0.1024, 0.4", "0.11, 0.1452, 0.43");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.022, 0.04268, 0.21", "0.0384, 0.05948, 0.23", "0.063, 0.08467, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.026, 0.05724, 0.31", "0.0484, 0.07938, 0.33", "0.082, 0.1126, 0.36");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.029, 0.05221, 0.24", "0.0462, 0.06928, 0.256", "0.072, 0.09488, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.036, 0.07384, 0.38", "0.0656, 0.1024, 0.4", "0.11, 0.1452, 0.43");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.024, 0.04446, 0.21", "0.0396, 0.06054, 0.23", "0.063, 0.08467, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.026, 0.05724, 0.31", "0.0484, 0.07938, 0.33", "0.082, 0.1126, 0.36");
        }
      }
    }
  }
}
