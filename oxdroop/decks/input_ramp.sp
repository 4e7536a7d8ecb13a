V_{pin} {node} 0 PWL(0 {{vdd*from_{node}}} {{t_first}} {{vdd*from_{node}}} {{t_first+ramp}} {{vdd*to_{node}}} {{t_second}} {{vdd*to_{node}}} {{t_second+ramp}} {{vdd*from_{node}}})
