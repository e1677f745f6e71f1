# Delays of one timed path circuit at one input slew
read_liberty {library}
read_verilog {netlist}
link_design {module}

# drive the input with a ramp and hold the side pins
set_input_transition {slew} [get_ports {input}]
{case_analysis}

# report the driver's output and the first load's output for each input edge
report_checks -unconstrained -rise_from [get_ports {input}] -to [get_ports {driver_output}] -fields "slew cap input_pins" -digits 6
report_checks -unconstrained -fall_from [get_ports {input}] -to [get_ports {driver_output}] -fields "slew cap input_pins" -digits 6
report_checks -unconstrained -rise_from [get_ports {input}] -to [get_ports {load_output}] -fields "slew cap input_pins" -digits 6
report_checks -unconstrained -fall_from [get_ports {input}] -to [get_ports {load_output}] -fields "slew cap input_pins" -digits 6

# mark the end, so that a script cut short is seen
puts "otpole paths: report complete"
