/* Test input written for the mapping tests: a buffer alone, with no inverter and no two-input gate. */
library (mapping_buf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 1.80;
  nom_temperature : 25.0;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.60");
    index_2 ("0.002, 0.060");
  }

  cell (sky130_fd_sc_hd__buf_8) {
    area : 16.25;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.094, 0.121", "0.172, 0.203"); }
        cell_fall (delay_2x2) { values ("0.117, 0.139", "0.226, 0.251"); }
        rise_transition (delay_2x2) { values ("0.019, 0.064", "0.027, 0.071"); }
        fall_transition (delay_2x2) { values ("0.017, 0.042", "0.024, 0.049"); }
      }
    }
  }
}
