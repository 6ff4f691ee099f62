/* Made-up library for the comparison tests, with attributes and no tables.
   Against the kit's netlists sg13g2_a21oi_1 carries four differences. Its
   function is wrong, A1 to Y has the wrong sense, B1 to Y under (!A1 * A2)
   is missing and A2 to Y under !B1 is extra. The B1 groups are spelled
   unlike the discovered ones but hold on the same vectors. */
library (compare_altered) {
  cell (sg13g2_a21oi_1) {
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)*B1)";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B1";
        sdf_cond : "B1 == 1'b0";
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1' * A2'";
        sdf_cond : "A1 != 1'b1&&A2 != 1'b1";
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A' + B')";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
  }
}
