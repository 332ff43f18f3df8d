/* Liberty reader case: units of ps, fF and nW, converted to ns, pF and pW */
library (probe_units) {
  time_unit : "1ps";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 4");
    index_2 ("100, 300");
  }
  cell (probe_inv) {
    area : 2;
    cell_leakage_power : 0.25;
    pin (A) {
      direction : input;
      capacitance : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("100, 200", "400, 500");
        }
      }
    }
  }
}
