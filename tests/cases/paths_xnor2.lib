/* Made-up library for the judged copy in tests/paths.test. The timing groups
   of sg13g2_xnor2_1 from B have when "A", when "!A" and no when, in this
   order, after the groups from A. */
library (paths_xnor2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_2x2_paths) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2_paths) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0211, 0.0532", \
            "0.0265, 0.0587" \
          );
        }
      }
    }
  }
  cell (sg13g2_xnor2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2_paths) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0510, 0.0520", \
            "0.0530, 0.0540" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2_paths) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0520, 0.0530", \
            "0.0540, 0.0550" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2_paths) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0610, 0.0620", \
            "0.0630, 0.0640" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2_paths) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0620, 0.0630", \
            "0.0640, 0.0650" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2_paths) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0630, 0.0640", \
            "0.0650, 0.0660" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (scalar) {
          values ("0.0011");
        }
      }
    }
  }
}
