/* Made-up library for the mapping tests, whose inverter group is not closed. */
library (mapping_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
}
