library ("nokit_lib") {
    /* braces in comments { and strings must not upset the cut */
    comment : "hand-written { test header";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, ff);
    lu_table_template ("wave_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("wave_2_2") {
        index_1 ("10, 40");
        index_2 ("0, 1");
        values ("0, 12.5", \
                "0, 50");
    }
    input_threshold_pct_rise : 40;
    input_threshold_pct_fall : 45;
    output_threshold_pct_rise : 55;
    output_threshold_pct_fall : 60;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 15;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 85;
    slew_derate_from_library : 0.5;
    cell ("nokit_buf") {
        pin ("A") { direction : input; }
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                /* } */
                cell_rise ("two") { index_1 ("5, 50"); index_2 ("2, 20"); values ("1, 2", "3, 4"); }
                fall_transition ("two") { index_1 ("5, 50"); index_2 ("2, 20"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell ("nokit_skew") {
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise ("two") { index_1 ("5, 50"); index_2 ("2, 20"); values ("1, 2", "3, 4"); }
                cell_fall ("two") { index_1 ("5, 60"); index_2 ("2, 20"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell ("nokit_tie") {
        pin ("Y") { direction : output; function : "1"; }
    }
}
