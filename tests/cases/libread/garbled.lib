/* Liberty reader case: the area of probe_buf is garbled (1.25e1x) */
library (probe_small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 3");
    index_2 ("0.001, 0.004, 0.01");
  }
  cell (probe_buf) {
    area : 1.25e1x;
    cell_leakage_power : 150;
    leakage_power () {
      when : "A";
      value : 200;
    }
    leakage_power () {
      when : "!A";
      value : 100;
    }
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
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.10, 0.20, 0.40", \
                  "0.30, 0.50, 0.90", \
                  "0.70, 1.00, 1.60");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.15, 0.35", "0.20, 0.30, 0.50", "0.60, 0.70, 0.90");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.2, 1, 2");
          index_2 ("0.002, 0.004, 0.008");
          values ("0.11, 0.21, 0.41", "0.31, 0.51, 0.91", "0.71, 1.01, 1.61");
        }
        fall_transition (delay_3x3) {
          values ("0.05, 0.15, 0.35", "0.20, 0.30, 0.50", "0.60, 0.70, 0.90");
        }
      }
    }
  }
  cell (probe_other) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
