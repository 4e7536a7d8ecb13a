oxdroop combinational bench {cell} {family}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options {options}

* LEVELS AND TIMES
.param vdd={vdd}
.param ramp=1e-11
.param t_first=1e-11
.param t_second=1e-9
{level_params}
{load_params}

* SUPPLIES
V_VPWR vpwr 0 {{vdd}}
V_VPB vpb 0 {{vdd}}
V_VGND vgnd 0 0
V_VNB vnb 0 0

* INPUTS
{input_sources}

* CELL AND LOADS
X_DUT {ports} {cell}
{loads}
{receiver}
.end
