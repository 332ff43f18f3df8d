/* Slew axis case: the slowest fall just under the last input slew of 4 ns */
library (probe) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 4");
    index_2 ("0.001, 0.004");
  }
  cell (probe_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x2) {
          values ("1, 2", "1.5, 2.5", "2, 3");
        }
        rise_transition (delay_3x2) {
          values ("1, 2", "1.5, 2.5", "2, 3.5");
        }
        cell_fall (delay_3x2) {
          values ("1, 2", "1.5, 2.5", "2, 3");
        }
        fall_transition (delay_3x2) {
          values ("1, 2", "1.5, 2.5", "2, 3.999");
        }
      }
    }
  }
}
