/* Made-up library header with the hd supply names, a test input for the writer tests */
library ("test_writer") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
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
        index_1("0.02, 0.1, 0.8");
        index_2("0.0, 0.3, 0.5, 0.7, 1.0");
        driver_waveform_name : "kit_ramp";
        values("0.0, 0.005, 0.00875, 0.0125, 0.025", \
            "0.0, 0.025, 0.04375, 0.0625, 0.125", \
            "0.0, 0.2, 0.35, 0.5, 1.0");
    }
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.7500000000);
    voltage_map("VNB", 0.0500000000);
    input_threshold_pct_fall : 48.000000000;
    input_threshold_pct_rise : 52.000000000;
    output_threshold_pct_fall : 47.000000000;
    output_threshold_pct_rise : 53.000000000;
    slew_derate_from_library : 0.8000000000;
    slew_lower_threshold_pct_fall : 15.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 85.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell (x) { area : 1; }
}
