library (tiny_mux_xor) {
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
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
    }
  }
  cell (tiny_buf) {
    area : 7.5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.5;
      max_transition : 0.5;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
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
      capacitance : 0.003;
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
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
    }
  }
  cell (tiny_xor2) {
    area : 12.5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.5;
      max_transition : 0.5;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
    }
  }
  cell (tiny_mux2) {
    area : 15;
    pin (A0) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (S) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.5;
      max_transition : 0.5;
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.04, 0.0598, 0.22", "0.06, 0.08024, 0.244", "0.09, 0.1109, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.03, 0.063, 0.33", "0.05, 0.083, 0.35", "0.08, 0.113, 0.38");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.045, 0.06205, 0.2", "0.067, 0.08427, 0.224", "0.1, 0.1176, 0.26");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 0.5");
          index_2 ("0.001, 0.05, 0.5");
          values ("0.025, 0.04865, 0.24", "0.039, 0.06331, 0.26", "0.06, 0.0853, 0.29");
        }
      }
    }
  }
}
