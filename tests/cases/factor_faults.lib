/* Made-up library for the slew factor tests. Each cell carries one fault,
   named in the comment before it. */
library (factor_faults) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);

  /* a letter inside a value */
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0211, 0.05x2, 0.1043", \
            "0.0265, 0.0587, 0.1098" \
          );
        }
        fall_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0172, 0.0413, 0.0824", \
            "0.0226, 0.0467, 0.0878" \
          );
        }
      }
    }
  }

  /* nan, which Tcl takes for a double */
  cell (sg13g2_xnor2_1) {
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0211, 0.0532, nan", \
            "0.0265, 0.0587, 0.1098" \
          );
        }
        fall_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0172, 0.0413, 0.0824", \
            "0.0226, 0.0467, 0.0878" \
          );
        }
      }
    }
  }

  /* rows of unequal length */
  cell (sg13g2_nand2_1) {
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "B";
        timing_type : combinational;
        rise_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0211, 0.0532, 0.1043", \
            "0.0265, 0.0587, 0.1098" \
          );
        }
        fall_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0172, 0.0413, 0.0824", \
            "0.0226, 0.0467" \
          );
        }
      }
    }
  }

  /* no fall_transition table */
  cell (sg13g2_buf_8) {
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        rise_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0211, 0.0532, 0.1043", \
            "0.0265, 0.0587, 0.1098" \
          );
        }
      }
    }
  }

  /* a transition table without values */
  cell (sg13g2_a21oi_1) {
    pin (Y) {
      direction : output;
      function : "!(A2*A1+B1)";
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        rise_transition (TIMING_DELAY_2x3_factor) {
          index_1 ("0.02, 2");
          index_2 ("0.001, 0.01, 0.1");
        }
        fall_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "0.0172, 0.0413, 0.0824", \
            "0.0226, 0.0467, 0.0878" \
          );
        }
      }
    }
  }

  /* only a three_state_disable group */
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        rise_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "1.2345, 2.3456, 5.6789", \
            "1.2399, 2.3510, 5.6843" \
          );
        }
        fall_transition (TIMING_DELAY_2x3_factor) {
          values ( \
            "1.1234, 2.2345, 4.5678", \
            "1.1288, 2.2399, 4.5732" \
          );
        }
      }
    }
  }
}
