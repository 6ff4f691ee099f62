/* Made-up library for the mapping tests, mapping_three_state.lib
   without sg13g2_inv_1. */
library (mapping_no_inverter) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_buf_1) {
    area : 6;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 9;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", \
                  "0.04, 0.08");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          values ("0.03, 0.07", \
                  "0.05, 0.09");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.07", \
                  "0.05, 0.09");
        }
      }
    }
  }
}
