/* Small library header with every threshold distinct */
library (case_header) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 49;
  input_threshold_pct_rise : 51;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 52;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 19;
  slew_lower_threshold_pct_rise : 21;
  slew_upper_threshold_pct_fall : 79;
  slew_upper_threshold_pct_rise : 81;
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  wire_load ("wl_small") {
    area : 0.3;
    capacitance : 0.0002;
    fanout_length (4, 8.0);
    fanout_length (1, 2.0);
    fanout_length (10, 20.5);
    resistance : 0.004;
    slope : 3.5;
  }
  wire_load ("wl_flat") {
    capacitance : 0.0001;
    fanout_length (1, 0.01);
    slope : 1;
  }
  /* cell (commented_out) { */
  default_wire_load : "wl_small";
  cell (case_inv) {
    area : 1.0;
    time_unit : "this text lies past the header and is never parsed" ( } { ;
  }
}
