library (rovit_ss_1p08V_m40C) {
  comment : "Test input of the chain timing check: the facts it reads, with the cell bodies left out";
  delay_model : table_lookup;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : -40;
  cell (sg13g2_nand3_1) {
    area : 9.072;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
  }
}
