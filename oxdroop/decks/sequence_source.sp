V_{pin} {node} 0 PWL(0 {{vdd*l0_{node}}} {{t1_{node}}} {{vdd*l0_{node}}} {{t1_{node}+r1_{node}}} {{vdd*l1_{node}}} {{t2_{node}}} {{vdd*l1_{node}}} {{t2_{node}+r2_{node}}} {{vdd*l2_{node}}} {{t3_{node}}} {{vdd*l2_{node}}} {{t3_{node}+r3_{node}}} {{vdd*l3_{node}}} {{t4_{node}}} {{vdd*l3_{node}}} {{t4_{node}+r4_{node}}} {{vdd*l4_{node}}} {{t5_{node}}} {{vdd*l4_{node}}} {{t5_{node}+r5_{node}}} {{vdd*l5_{node}}} {{t6_{node}}} {{vdd*l5_{node}}} {{t6_{node}+r6_{node}}} {{vdd*l6_{node}}})
