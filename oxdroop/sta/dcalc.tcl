# Delay calculation of each arc into one output, at an external load and input slew.
# Set by the caller: library netlist top instance output related_pins load slew digits

read_liberty $library
read_verilog $netlist
link_design $top

# OpenSTA adds the output pin's own capacitance to this load
set_load $load [get_ports $output]
set_input_transition $slew [all_inputs]

foreach related $related_pins {
    report_dcalc -from $instance/$related -to $instance/$output -digits $digits
}
