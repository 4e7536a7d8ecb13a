# Method as built

These notes give the method as the code runs it, where it differs from or adds to the plan.

## Stages and libraries

`oxdroop libs --scope SCOPE` first removes `build/SCOPE/`, and then runs extraction, characterisation, the unreleased write, the kit medians, the sweep and the release in one process. Every cell whose runs all passed is written to `build/SCOPE/unreleased/CORNER/oxdroop_hd__CORNER.lib`. signoff's reference check is run on that library alone (`signoff run signoff/oxdroop_hd.toml -D scope=SCOPE_unreleased --only reference`), and its `reference.CORNER.csv` is copied to `build/SCOPE/reference/`. Our median over every row of that file must equal signoff's own figure within 0.01 percentage points, or the stage fails. When a cell of the scope has no table, `libs` prints its failed runs by cell, corner, arc and point and exits with status 1.

Every figure that a verdict depends on is written before the release:

| File | Holds |
|---|---|
| `validate/heldout.csv` | each held-out point and table, with the interpolated and simulated value, the error and its bound |
| `validate/convergence.csv` | each convergence point and table, with both runs, the difference and its bound |
| `validate/errors.csv` | each failed run, by cell, corner and arc |
| `validate/precursors.csv` | the largest precursor of each arc and output edge |
| `reference/reference.CORNER.csv` | signoff's rows of our values against the kit's, from which the per-cell medians are taken |
| `sweep/derates.csv` | each sweep point, by arc and sense, with its delay at every supply, its fit, its direct check and its status |

The release reads these files back and judges each cell and corner of the scope from them. It computes each held-out and convergence error again from the two values it compares, with the bound from `flow.toml`, and fits each sweep point again from its stored delays. It also counts the rows, so that every arc has its six held-out points and four convergence points, every table point of the kit's grid its reference entries, and every sweep point its row. A cell enters `build/SCOPE/lib/CORNER/` only when it was measured, its held-out points and its convergence sample meet their bounds, its kit median is under the bound less 0.01 points, and no derate of it missed. `oxdroop gate` judges every cell and corner again from the same files, and fails when `release.json` does not hold exactly one verdict for each of them or disagrees with the figures, when a library holds a cell that does not belong in it or lacks one that does, when a corner folder is not of the scope, or when a left-out cell has no row in `signoff/pending` that names it with its own figures. A row keyed by the cell and corner lists it, and so does the corner's row where no cell passed at that corner. The reason is read in clauses split at semicolons, and one clause must name the cell and quote each of its failing figures as the gate prints them (for example `kit median 18.30%` or `held-out 4.04 ps against 2.30 ps`). The gate prints the row that it expects.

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

An edge begins at the output's last departure from the 1% band of its start rail before the output passes 99% of the swing. What comes before that is a precursor. From the edge's beginning on, every level from 1% to 99% must be crossed exactly once, so a reversal inside the edge is a glitch and fails the point, with its amplitude measured on the waveform.

A precursor is allowed as long as it stays below the library's lower slew threshold (20% in every hd header), because a bump that reaches that level would be timed as the edge by a receiver or by any tool that takes the first crossing of a threshold. An overshoot beyond the start rail (Miller feed-through) is allowed at any size. The peak of a precursor toward the far rail is kept with each run, and the datasheet gives each arc's largest one with its side state and table point. xor2_1 has such bumps as B rises with A low, at the fastest slews into the lightest loads, and clkbuf_8's output dips about 1.4% at tt as its input starts to fall.

Each output edge's direction is measured from the waveform and compared with the sense that the function gives for the side state. A run that moves the other way fails the point.

## Pin capacitance

The input source's charge over each edge, divided by the run's supply, at the first slew and the first load of each arc's grid, averaged over the side states. This is the charge over swing that signoff's arcs check compares within a factor of 1.35.
