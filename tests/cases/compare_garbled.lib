/* Made-up library for the comparison tests, whose cell group is not closed. */
library (compare_garbled) {
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : output;
      function : "!(A*B)";
    }
