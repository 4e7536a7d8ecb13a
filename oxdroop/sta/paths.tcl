# The worst setup paths between flip-flops, the design's connections, and its SDF
# Set by the caller: library netlist top clock period clock_slew input_slew output_load paths digits sdf

read_liberty $library
read_verilog $netlist
link_design $top
source [file join [file dirname [info script]] constraints.tcl]

puts "== connections"
foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    foreach pin [get_pins -of_objects $instance] {
        set direction [get_property $pin direction]
        if {$direction eq "internal"} {
            continue
        }
        set net [get_nets -of_objects $pin]
        set name [expr {$net eq "NULL" ? "-" : [get_full_name $net]}]
        puts "pin [get_full_name $pin] $cell $direction $name"
    }
}
foreach port [all_outputs] {
    puts "port [get_full_name $port]"
}

puts "== paths"
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_group clk \
    -group_path_count $paths -endpoint_path_count 1 -fields {slew cap input_pins fanout} -digits $digits

write_sdf -digits $digits $sdf
puts "== end"
