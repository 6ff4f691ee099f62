
library (between_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_a21oi_1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!(A1&A2|B1)";
      timing () {
        related_pin : "B1";
        when : "!A1&!A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (T2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.002, 0.004");
          values ( \
            "0.01, 0.02, 0.04", \
            "0.03, 0.05, 0.09" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (T2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.002, 0.004");
          values ( \
            "0.011, 0.021, 0.041", \
            "0.031, 0.051, 0.091" \
          );
        }
      }
    }
  }
}
