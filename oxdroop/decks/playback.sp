oxdroop playback bench {cell} {family}
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}
.options {options}

* LEVELS AND TIMES
* The waveform's points lie at t_first plus their offsets, each at a share of the supply.
.param vdd={vdd}
.param t_first=1e-11
{point_params}

* SUPPLIES
V_VPWR vpwr 0 {{vdd}}
V_VPB vpb 0 {{vdd}}
V_VGND vgnd 0 0
V_VNB vnb 0 0

* WAVEFORM
V_{pin} {node} 0 PWL(0 {{vdd*l1}} {points})

{receiver}
.end
