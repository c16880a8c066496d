library ("case_multi_argument") {
    technology ("cmos", "other");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    library_features ("report_delay_calculation", "report_power_calculation");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
}
