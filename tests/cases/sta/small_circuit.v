module path (in, driver_SLEEP, drive, load0_X);
  input in;
  input driver_SLEEP;
  output drive;
  output load0_X;
  sky130_fd_sc_hd__lpflow_inputiso1p_1 driver (.A(in), .SLEEP(driver_SLEEP), .X(drive));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 load0 (.A(drive), .X(load0_X));
endmodule
