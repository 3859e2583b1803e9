library (rovit_tt_1p20V_25C) {
  comment : "Test input of the chain timing check: the facts it reads, with the cell bodies left out";
  delay_model : table_lookup;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (sg13g2_nand3_1) {
    area : 9.072;
  }
  cell ("sg13g2_a21oi_1") {
    area : 9.072;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
  }
}
