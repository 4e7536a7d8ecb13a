# One ideal clock, and the input slew, input delay and output load of the proof
create_clock -name clk -period $period [get_ports $clock]
set_clock_transition $clock_slew [get_clocks clk]
set data_inputs [lsearch -all -inline -not -exact [all_inputs] [get_ports $clock]]
set_input_transition $input_slew $data_inputs
set_input_delay 0 -clock clk $data_inputs
set_load $output_load [all_outputs]
