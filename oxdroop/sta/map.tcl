# Mapping of one design onto one library
# Set by the caller in the environment: OXDROOP_DESIGN OXDROOP_TOP OXDROOP_LIBERTY OXDROOP_STAT OXDROOP_NETLIST

yosys read_verilog $::env(OXDROOP_DESIGN)
yosys synth -top $::env(OXDROOP_TOP) -flatten
yosys dfflibmap -liberty $::env(OXDROOP_LIBERTY)
yosys abc -liberty $::env(OXDROOP_LIBERTY)
yosys opt_clean
yosys tee -q -o $::env(OXDROOP_STAT) stat -json -liberty $::env(OXDROOP_LIBERTY)
yosys write_verilog -noattr $::env(OXDROOP_NETLIST)
