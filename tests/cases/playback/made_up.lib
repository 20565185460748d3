/* Made-up library with one buffer that the kit has no netlist for, a test input for the playback tests */
library ("test_made_up") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("typical") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0625, 0.25, 1.0");
        index_2("0.0, 0.25, 0.5, 0.75, 1.0");
        driver_waveform_name : "soft_ramp";
        values("0.0, 0.0234375, 0.0390625, 0.0546875, 0.078125", \
            "0.0, 0.09375, 0.15625, 0.21875, 0.3125", \
            "0.0, 0.375, 0.625, 0.875, 1.25");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("madeup_buf") {
        area : 5.0;
        pin ("A") {
            capacitance : 2.0000000000;
            direction : "input";
            fall_capacitance : 1.9000000000;
            rise_capacitance : 2.1000000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                cell_fall ("delay_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("1.0000000000, 5.0000000000, 20.000000000");
                    values("0.0100000000, 0.0140000000, 0.0290000000", \
                        "0.0150000000, 0.0190000000, 0.0340000000", \
                        "0.0250000000, 0.0290000000, 0.0440000000");
                }
                cell_rise ("delay_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000");
                    index_2("1.0000000000, 5.0000000000, 20.000000000");
                    values("0.0200000000, 0.0300000000, 0.0600000000", \
                        "0.0280000000, 0.0400000000, 0.0750000000", \
                        "0.0500000000, 0.0660000000, 0.1100000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
