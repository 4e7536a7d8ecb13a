oxdroop three-state bench {cell} {family}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options {options}

* LEVELS AND TIMES
.param vdd={vdd}
.param ramp=1e-11
.param t_first=1e-11
.param t_second=1e-9
.param t_release=1e-9
.param from_hold=0 to_hold=0 hold_on=0 r_hold=1e-3
{level_params}
{load_params}

* SUPPLIES
V_VPWR vpwr 0 {{vdd}}
V_VPB vpb 0 {{vdd}}
V_VGND vgnd 0 0
V_VNB vnb 0 0

* INPUTS
{input_sources}

* HOLD ON {held}
* The switch closes while hold_on is 1 and opens at t_release, so an enable edge starts from the
* far rail and a disable run keeps the driver conducting into the source. R_HOLD is the pull
* resistor of the second disable method and stays at 1 mOhm otherwise.
{hold_source}
R_HOLD hold hold_switch {{r_hold}}
S_HOLD hold_switch {held} release 0 hold_switch
V_RELEASE release 0 PWL(0 {{hold_on}} {{t_release}} {{hold_on}} {{t_release+1e-12}} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12

* CELL AND LOADS
X_DUT {ports} {cell}
{loads}
{receiver}
.end
