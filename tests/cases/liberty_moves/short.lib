library (moves_case) {
  normalized_driver_waveform (driver_waveform) {
    driver_waveform_name : "driver_rise";
    index_1 ("0.1, 0.2");
    index_2 ("0, 0.5, 1");
    values ( \
      "0, 0.05, 0.1", \
      "0, 0.1005, 0.2");
  }
  cell (case_nand2_1) {
    pin (A) {
      internal_power () {
        rise_power (power_case) {
          index_1 ("0.1, 0.2");
          values ("0.001, 0.002");
        }
      }
    }
    pin (Y) {
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_case) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.02, 0.04", \
            "0.03, 0.0505");
        }
        rise_transition (delay_case) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0098, 0.03", \
            "0.02, 0.04");
        }
      }
      timing () {
        related_pin : "B";
        cell_fall (delay_case) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.01");
          values ( \
            "0.01, 0.02", \
            "0.015, 0.025", \
            "0.02");
        }
      }
    }
  }
}
