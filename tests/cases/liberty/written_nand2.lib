/* A written library of one cell, in the form rovit characterize writes it, with one timing
   group that takes its index from the template */
library (rovit_tt_1p20V_25C) {
  comment : "hand-written case";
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
  lu_table_template (delay_sg13g2_nand2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.4, 2.5074");
    index_2 ("0.001, 0.004, 0.0234, 0.3");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 77.3712;
    leakage_power () {
      value : 47.1808;
      when : "!A&!B";
    }
    leakage_power () {
      value : 64.9355;
      when : "!A&B";
    }
    leakage_power () {
      value : 38.3106;
      when : "A&!B";
    }
    leakage_power () {
      value : 159.057;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      max_capacitance : 0.2;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          index_1 ("0.0186, 0.1, 0.4, 1.2, 2.5074");
          index_2 ("0.001, 0.004, 0.0234, 0.108, 0.3");
          values ( \
            "1, 2, 3, 4, 5", \
            "1, 2, 3, 4, 5", \
            "1, 2, 3, 4, 5", \
            "1, 2, 3, 4, 5", \
            "1, 2, 3, 4, 5" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand2_1) {
          values ("1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4");
        }
        cell_fall (delay_sg13g2_nand2_1) {
          index_1 ("0.0186, 0.3, 3.1");
          values ("1, 2, 3, 4", "1, 2, 3, 4", "1, 2, 3, 4");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00375023;
      rise_capacitance : 0.00374963;
      fall_capacitance : 0.00375083;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0039;
      rise_capacitance : 0.0038;
      fall_capacitance : 0.004;
      max_transition : 2.5074;
    }
  }
}
