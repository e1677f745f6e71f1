library ("otpole_tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("delay_template_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    pin ("A") {
      direction : input;
      capacitance : 0.0016;
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.0016;
    }
    pin ("X") {
      direction : output;
      function : "A | SLEEP";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise ("delay_template_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.164805");
          values ("0.06, 1.28", "0.16, 1.38");
        }
        cell_fall ("delay_template_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.164805");
          values ("0.08, 0.60", "0.30, 0.90");
        }
      }
    }
  }
}
