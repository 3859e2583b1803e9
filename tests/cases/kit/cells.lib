library (case_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.5");
    index_2 ("0.002, 0.05");
  }
  lu_table_template (slew_only_3) {
    variable_1 : input_net_transition;
    index_1 ("0.03, 0.3, 3");
  }
  /* the x16 cell stands first so that a prefix match would find it */
  cell (sg13g2_inv_16) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.016, 0.16, 1.6");
          index_2 ("0.016, 0.16");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell ("sg13g2_inv_1") {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_3x2) {
          index_1 ("9, 99, 999");
          index_2 ("9, 99");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.011, 0.11, 1.1");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_rise (delay_3x2) {
          index_1 ("7, 77, 777");
          index_2 ("7, 77");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (case_template) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x2) {
          values ("not, read", "not, read", "not, read");
        }
      }
    }
  }
  cell (case_half_template) {
    pin (Y) {
      timing () {
        cell_fall (delay_3x2) {
          index_2 ("0.004, 0.04");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (case_template_lacks_index_2) {
    pin (Y) {
      timing () {
        cell_rise (slew_only_3) {
          values ("1, 2, 3");
        }
      }
    }
  }
  cell (case_missing_template) {
    pin (Y) {
      timing () {
        cell_rise (delay_9x9) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (case_garbled_index) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.2x, 1.5");
          index_2 ("0.002, 0.05");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (case_descending_index) {
    pin (Y) {
      timing () {
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.2, 1.5");
          index_2 ("0.05, 0.002");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (case_no_table) {
    area : 2.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
