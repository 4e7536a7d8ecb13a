# Method as built

These notes give the method as the code runs it, where it differs from or adds to the plan.

## Stages and libraries

`oxdroop libs --scope SCOPE` runs extraction, characterisation, the unreleased write, the kit medians and the release in one process. Every cell whose runs all passed is written to `build/SCOPE/unreleased/CORNER/oxdroop_hd__CORNER.lib`. signoff's reference check is run on that library alone (`signoff run signoff/oxdroop_hd.toml -D scope=SCOPE_unreleased --only reference`), and the per-cell medians are taken from its `reference.CORNER.csv`. Our median over every row of that file must equal signoff's own figure within 0.01 percentage points, or the stage fails. A cell enters `build/SCOPE/lib/CORNER/` only when its held-out points, its convergence sample and its kit median meet their bounds. `oxdroop gate` then fails when a left-out cell or corner has no row in `signoff/pending`.

The signoff run is named `oxdroop_hd-$scope`, so that the runs of each scope keep their own folder under `build/signoff/`, and pending rows can be narrowed to one scope (`oxdroop_hd-ci:...`, `oxdroop_hd-full:...`).

## Bench

- One pool of spawned worker processes serves every cell and corner of a scope. Work is handed out in blocks of one arc and at most three side states, so that a221oi_2's C1 arc (nine states) does not hold the last worker. A worker loads a block's deck only at its first cache miss.
- Every worker sends the streams of its process to `worker.log` in its run folder, because libngspice prints model checks straight to them.
- The session passes two kit model notices by exact pattern: the ss corner's nfet_01v8 bins carry a negative Eta0, and BSIM 4.5 reports it at every setup. Any other line with "warning" or "error", and any other stderr line, fails the command.
- The bench options are `method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15` (`flow.toml`). The convergence sample reruns at reltol 1e-5 and half the step.
- The maximum step is the longer of the input ramp and the kit's transition at that point, divided by 25. It depends on the point alone, so that a rerun of the same point steps the same way.
- The window of each edge is the ramp plus the delay plus four transitions. At the first point of a table these come from the kit's tables there. Later points take the previous point's measured delay and transition, scaled by the kit's ratio between the two points. A window is doubled, at most twice, when the output has not left its start band or has not reached 99%.
- The cache key masks the project's folder in the deck text, so that a copy of the project is served from the copied cache.

## Edge acceptance

An edge is counted from the last sample in the 1% band of its start rail before the output passes 5% of the swing. An overshoot beyond the start rail and a coupling dip that returns to the band before the edge are therefore allowed. clkbuf_8's output dips 1.4% at tt as its input starts to fall. A dip that passes 5%, the first ECSM fraction, is a glitch, because above it the 5% crossing is not one time. xor2_1 shows such a glitch (0.197 V from the top of its feed-through bump to the bottom of the swing beyond the start rail, at tt as B rises with A low) and is not measured. The amplitude of a glitch is measured on the waveform, not on the levels.

Each output edge's direction is measured from the waveform and compared with the sense that the function gives for the side state. A run that moves the other way fails the point.

## Pin capacitance

The input source's charge over each edge, divided by the run's supply, at the first slew and the first load of each arc's grid, averaged over the side states. This is the charge over swing that signoff's arcs check compares within a factor of 1.35.
