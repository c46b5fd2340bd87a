current_design trim_register

create_clock -name clock -period 20.0 [get_ports clock]
set_clock_uncertainty 0.25 [get_clocks clock]

# a fifth of the period on either side of the block
set_input_delay 4.0 -clock clock [all_inputs -no_clocks]
set_output_delay 4.0 -clock clock [all_outputs]
