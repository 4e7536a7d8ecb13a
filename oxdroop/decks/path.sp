oxdroop timed path {name}
.lib "{models}" {process}
{includes}
.temp {temp}
.options {options}

* LEVELS AND TIMES
* The launching flip-flop is cleared at time zero and clocked three times, so that its measured edge follows the
* opposite one through every cell of the path.
.param vdd={vdd}

* SUPPLIES
V_VPWR vpwr 0 {{vdd}}
V_VPB vpb 0 {{vdd}}
V_VGND vgnd 0 0
V_VNB vnb 0 0

* CLOCK, DATA AND CLEAR OF THE LAUNCHING FLIP-FLOP
{sources}

* CELLS ON THE PATH
{path_cells}

* CELLS BESIDE THE PATH AND THE CAPTURING FLIP-FLOP
{beside_cells}

* OUTPUT PORT LOADS
{port_loads}
.end
