/* Kit-like header whose cell_rise and cell_fall tables of the arc from A to X lie on different
   grids. Each axis differs in its length and in every entry, so that a grid taken from the wrong
   table shows. The figures are made up. */
library ("case_rise_fall_grids") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.0;
    default_output_pin_cap : 0.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 1.0;
        cell_footprint : "case_inputiso1p";
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("1, 2, 3", \
                        "4, 5, 6", \
                        "7, 8, 9");
                }
                cell_fall ("delay_template") {
                    index_1("0.02, 0.05, 0.3, 0.8");
                    index_2("0.0005, 0.004, 0.03, 0.15");
                    values("1, 2, 3, 4", \
                        "5, 6, 7, 8", \
                        "9, 10, 11, 12", \
                        "13, 14, 15, 16");
                }
            }
        }
    }
}
