/* Test input for the kit tests, the complete header with no cell group after it */
library ("test_no_cell") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
    nom_process : 1.0000000000;
    nom_temperature : 85.000000000;
    nom_voltage : 1.2000000000;
    operating_conditions ("typical") {
        voltage : 1.2000000000;
        process : 1.0000000000;
        temperature : 85.000000000;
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
    voltage_map("VDD", 1.2000000000);
    voltage_map("VSS", 0.0000000000);
    voltage_map("VDDIO", 3.3000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 55.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;
}
