# The same paths again in a fresh session, with the SDF that the first session wrote
# Set by the caller: library netlist top clock period clock_slew input_slew output_load paths digits sdf

read_liberty $library
read_verilog $netlist
link_design $top
source [file join [file dirname [info script]] constraints.tcl]
read_sdf $sdf

puts "== paths"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_group clk \
    -group_path_count $paths -endpoint_path_count 1 -fields {slew cap input_pins fanout} -digits $digits
puts "== end"
