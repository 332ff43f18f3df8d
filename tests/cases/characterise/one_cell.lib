/* Verilog writer case: a buffer and a gated buffer with distinct timing entries */
library (probe) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.25, 0.5, 1");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
  }
  cell (probe_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.5, 1");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
          values ( \
          "1.00, 1.01, 1.02, 1.03, 1.04", \
          "1.10, 1.11, 1.12, 1.13, 1.14", \
          "1.20, 1.21, 1.22, 1.23, 1.24", \
          "1.30, 1.31, 1.32, 1.33, 1.34", \
          "1.40, 1.41, 1.42, 1.43, 1.44" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.5, 1");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
          values ( \
          "3.00, 3.01, 3.02, 3.03, 3.04", \
          "3.10, 3.11, 3.12, 3.13, 3.14", \
          "3.20, 3.21, 3.22, 3.23, 3.24", \
          "3.30, 3.31, 3.32, 3.33, 3.34", \
          "3.40, 3.41, 3.42, 3.43, 3.44" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.5, 1");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
          values ( \
          "2.00, 2.01, 2.02, 2.03, 2.04", \
          "2.10, 2.11, 2.12, 2.13, 2.14", \
          "2.20, 2.21, 2.22, 2.23, 2.24", \
          "2.30, 2.31, 2.32, 2.33, 2.34", \
          "2.40, 2.41, 2.42, 2.43, 2.44" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.1, 0.25, 0.5, 1");
          index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
          values ( \
          "4.00, 4.01, 4.02, 4.03, 4.04", \
          "4.10, 4.11, 4.12, 4.13, 4.14", \
          "4.20, 4.21, 4.22, 4.23, 4.24", \
          "4.30, 4.31, 4.32, 4.33, 4.34", \
          "4.40, 4.41, 4.42, 4.43, 4.44" \
          );
        }
      }
    }
  }
  cell (probe_and) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "(A&!A_N)&(S&!S_N)";
      timing () {
        related_pin : "A";
        when : "(S&!S_N)";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ( \
          "5.00, 5.01, 5.02, 5.03, 5.04", \
          "5.10, 5.11, 5.12, 5.13, 5.14", \
          "5.20, 5.21, 5.22, 5.23, 5.24", \
          "5.30, 5.31, 5.32, 5.33, 5.34", \
          "5.40, 5.41, 5.42, 5.43, 5.44" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
          "6.00, 6.01, 6.02, 6.03, 6.04", \
          "6.10, 6.11, 6.12, 6.13, 6.14", \
          "6.20, 6.21, 6.22, 6.23, 6.24", \
          "6.30, 6.31, 6.32, 6.33, 6.34", \
          "6.40, 6.41, 6.42, 6.43, 6.44" \
          );
        }
      }
    }
  }
}
