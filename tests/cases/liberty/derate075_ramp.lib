/* Case header with a slew derate of 0.75 and no driver waveform, as the hdll libraries have.
   The fall slew thresholds differ from the rise ones so that each edge's ramp can be told apart.
   The power template lists its load axis first, and the cell's figures are made up.
   Each default differs from the others, so that a swap between two of them shows. */
library ("case_derate075") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "ff");
    default_fanout_load : 1.25;
    default_inout_pin_cap : 1.5;
    default_input_pin_cap : 2.0;
    default_max_transition : 1000.0;
    default_output_pin_cap : 0.5;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 0.75;
    lu_table_template ("delay_3x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    power_lut_template ("power_load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_slew_only") {
        variable_1 : "input_transition_time";
        index_1("5, 50, 500");
    }
    cell ("case_iso_1") {
        area : 1.0;
        cell_footprint : "case_iso";
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
            internal_power () {
                related_pg_pin : "VPWR";
                rise_power ("power_slew_only") {
                    values("1.0, 1.0, 1.0");
                }
                fall_power ("power_slew_only") {
                    index_1("5, 50, 500");
                    values("1.0, 1.0, 1.0");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x2") {
                    index_1("10, 100, 1000");
                    index_2("0.5, 20");
                    values("1, 2", \
                        "3, 4", \
                        "5, 6");
                }
                rise_transition ("delay_3x2") {
                    index_1("10, 100, 1000");
                    index_2("0.5, 20");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_load_first") {
                    index_1("0.5, 20");
                    index_2("10, 100, 1000");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
    cell ("case_other_1") {
        area : 2.0;
    }
}
