oxdroop sequential bench {cell} {family}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options {options}

* LEVELS AND TIMES
.param vdd={vdd}
{level_params}
{load_params}

* SUPPLIES
V_VPWR vpwr 0 {{vdd}}
V_VPB vpb 0 {{vdd}}
V_VGND vgnd 0 0
V_VNB vnb 0 0

* INPUTS
* Every input moves up to six times in a run. The clear pin is asserted at time zero, so the
* operating point is the cleared state and no stored level is left to the solver.
{input_sources}

* CELL AND LOADS
X_DUT {ports} {cell}
{loads}
{receiver}
.end
