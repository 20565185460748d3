/* Test input written for the mapping tests: an inverter, a buffer, a two-input NAND and a D flip-flop. */
library (mapping_inv_buf_nand_dff) {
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

  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.60");
    index_2 ("0.02, 0.60");
  }

  cell (sky130_fd_sc_hd__inv_2) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.031, 0.212", "0.078, 0.296"); }
        cell_fall (delay_2x2) { values ("0.022, 0.118", "0.061, 0.187"); }
        rise_transition (delay_2x2) { values ("0.024, 0.351", "0.093, 0.372"); }
        fall_transition (delay_2x2) { values ("0.016, 0.177", "0.071, 0.204"); }
      }
    }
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

  cell (sky130_fd_sc_hd__nand2_1) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.041, 0.402", "0.096, 0.487"); }
        cell_fall (delay_2x2) { values ("0.033, 0.171", "0.082, 0.246"); }
        rise_transition (delay_2x2) { values ("0.038, 0.694", "0.117, 0.703"); }
        fall_transition (delay_2x2) { values ("0.024, 0.228", "0.089, 0.259"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.046, 0.409", "0.104, 0.496"); }
        cell_fall (delay_2x2) { values ("0.038, 0.179", "0.091, 0.257"); }
        rise_transition (delay_2x2) { values ("0.039, 0.696", "0.119, 0.706"); }
        fall_transition (delay_2x2) { values ("0.027, 0.233", "0.093, 0.264"); }
      }
    }
  }

  cell (sky130_fd_sc_hd__dfxtp_1) {
    area : 20.0;
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.061, 0.164", "0.043, 0.139"); }
        fall_constraint (constraint_2x2) { values ("0.118, 0.297", "0.092, 0.268"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.038, -0.121", "-0.019, -0.098"); }
        fall_constraint (constraint_2x2) { values ("-0.052, -0.183", "-0.031, -0.157"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.281, 0.452", "0.318, 0.487"); }
        cell_fall (delay_2x2) { values ("0.262, 0.371", "0.297, 0.408"); }
        rise_transition (delay_2x2) { values ("0.036, 0.552", "0.036, 0.553"); }
        fall_transition (delay_2x2) { values ("0.029, 0.264", "0.029, 0.265"); }
      }
    }
  }
}
