/* Made-up library for the slew factor tests. Every table entry differs, the
   largest of each table lies in its last row, and the disable group carries
   the largest transitions of all. */
library (factor_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_3x4_factor) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1, 0.3");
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
        rise_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0211, 0.0532, 0.1043, 0.2154", \
            "0.0265, 0.0587, 0.1098, 0.2209", \
            "0.0376, 0.0698, 0.1209, 0.2320" \
          );
        }
        fall_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0172, 0.0413, 0.0824, 0.1635", \
            "0.0226, 0.0467, 0.0878, 0.1689", \
            "0.0337, 0.0578, 0.0989, 0.1790" \
          );
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0283, 0.0714, 0.1425, 0.3141", \
            "0.0337, 0.0768, 0.1479, 0.3195", \
            "0.0448, 0.0879, 0.1590, 0.3306" \
          );
        }
        fall_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0244, 0.0615, 0.1326, 0.2718", \
            "0.0298, 0.0669, 0.1380, 0.2772", \
            "0.0409, 0.0780, 0.1491, 0.2883" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        rise_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0291, 0.0722, 0.1433, 0.3390", \
            "0.0345, 0.0776, 0.1487, 0.3444", \
            "0.0456, 0.0887, 0.1598, 0.3555" \
          );
        }
        fall_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.0252, 0.0623, 0.1334, 0.2995", \
            "0.0306, 0.0677, 0.1388, 0.3049", \
            "0.0417, 0.0788, 0.1499, 0.3160" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        rise_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "1.2345, 2.3456, 5.6789, 9.8765", \
            "1.2399, 2.3510, 5.6843, 9.8819", \
            "1.2410, 2.3621, 5.6954, 9.8930" \
          );
        }
        fall_transition (TIMING_DELAY_3x4_factor) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "1.1234, 2.2345, 4.5678, 8.7654", \
            "1.1288, 2.2399, 4.5732, 8.7708", \
            "1.1399, 2.2410, 4.5843, 8.7819" \
          );
        }
      }
    }
  }
}
