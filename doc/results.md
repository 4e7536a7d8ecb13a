# Results

Unless a section names another run, the figures below come from one run of `make bench` (`OXDROOP_JOBS=2`, empty cache, scope `ci`) on a clean clone of main at commit c455c20, on the 8-core development machine with a second clone running `.ci/run` on two more workers beside it. That `.ci/run` (empty HOME, `OXDROOP_JOBS=2`) gave the same figures, file for file, and ended with SIGNOFF OPEN, all of whose open items stand in `signoff/pending`. The kit medians come from signoff's reference check on the unreleased library of that run (`build/ci/reference/reference.CORNER.csv`, per cell as `release.cell_medians` takes them). The held-out and convergence figures come from `build/ci/validate/heldout.csv` and `convergence.csv` of the same run.

## Released libraries

| Cell | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|
| clkbuf_8 | released | left out: kit median 10.62% |
| a221oi_2 | left out: kit median 18.30%, held-out 4.04 ps against 2.30 ps | left out: kit median 10.75% |

The tt library holds clkbuf_8 alone. Its ECSM groups have passed the read-back check against each run's own supply and, at one point, a plain ngspice measure run (`tests/test_second_simulation.py`). They have not been played back, because playback is not built yet. No cell passed at ss_n40C_1v28, so that corner has no library and stands in `signoff/pending` as a corner. The unreleased libraries in `build/ci/unreleased/` hold both cells at both corners.

## Agreement with the kit

Median of abs(own - kit) / abs(kit) over the delay and transition entries of the kit's grid, per cell and corner. The bound is 10%.

| Cell | Corner | Entries | Median |
|---|---|---|---|
| clkbuf_8 | tt_025C_1v80 | 196 | 3.57% |
| clkbuf_8 | ss_n40C_1v28 | 196 | 10.62% |
| a221oi_2 | tt_025C_1v80 | 980 | 18.30% |
| a221oi_2 | ss_n40C_1v28 | 980 | 10.75% |

signoff's own figure over both cells is 16.38% at tt and 10.71% at ss. Nothing in the extraction or the models was changed after these figures were seen. The side study in `side_study.md` gives the same medians for a C-only extraction and for the kit's schematic netlist.

## Held-out gate

Six off-grid points per arc, drawn with seed 1808, simulated in every side state and compared with the bilinear interpolation of the table. The bound is 5% of the simulated value or 2 ps, whichever is larger. The worst point of each table:

| Cell | Corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| clkbuf_8 | tt_025C_1v80 | 2.30 / 9.84 ps | 9.38 / 51.67 ps | 0.62 / 4.57 ps | 1.56 / 33.95 ps |
| clkbuf_8 | ss_n40C_1v28 | 29.89 / 86.36 ps | 2.45 / 50.01 ps | 0.15 / 7.74 ps | 2.57 / 5.72 ps |
| a221oi_2 | tt_025C_1v80 | 6.58 / 22.36 ps | **19.56 / 19.49 ps** | 28.33 / 59.49 ps | **4.04 / 2.30 ps** |
| a221oi_2 | ss_n40C_1v28 | 11.52 / 219.82 ps | 40.27 / 66.92 ps | 3.77 / 92.89 ps | 2.53 / 5.02 ps |

Each entry is the error against its own bound. The two misses of a221oi_2 at tt lie at a fast input into a light load (A1 to Y fall_transition, slew 0.021 ns, load 0.93 fF) and at a slow input into a heavy load (C1 to Y cell_fall, slew 1.17 ns, load 55 fF). The kit's 7 by 7 grid is too coarse there, and refinement is not built yet.

## Convergence sample

The four corner points of every table, rerun in their slowest side state with half the maximum step and reltol divided by ten (1e-5). Delay and transition must agree within 0.2% or 0.1 ps. Every point passed. The closest to its bound was a221oi_2's fall_transition at ss (slew 5 ns, load 0.5 fF) with 0.72 ps against 0.94 ps.

The first runs used reltol 1e-3 and a step bounded by the shorter of the ramp and the transition. The sample then missed by up to 7 ps on a221oi_2 at tt, because the step followed the previous point's transition. The step now depends on the point alone (the longer of the ramp and the kit's transition, divided by 25) and reltol is 1e-4.

## Bench times

`make bench` on two workers, from an empty cache:

| Stage | Seconds | Transients |
|---|---|---|
| extract (eleven cells) | 2.7 | |
| characterise (both cells, both corners, held-out points and convergence sample) | 482.7 | 2,489 |
| write unreleased | 0.1 | |
| kit medians (signoff reference) | 3.9 | |
| sweep (six steps and two direct drops, nine points a table) | 595.2 | 3,564 |
| release | 0.0 | |

The whole target took 18 min 26 s, about 0.36 s of one worker a transient, model loads included. The `.ci/run` beside it took 20 min 24 s: 48 s of tests, the same stages, and signoff with its three fault copies (72 s, served from the copied cache).

## Supply sweep and drift

Every arc of the ci scope was run at the first, middle and last index of both axes, in every side state, at the family base, six 10 mV steps below it and direct drops of 25 and 45 mV (3,564 transients). The figures below come from `build/ci/sweep/` of the `make bench` run, and the `.ci/run` beside it wrote the same files.

- 156 of 216 arc, edge and point combinations set their own delay and were fitted. The other 60 are ramp-dominated and listed in `derates.csv` with both figures.
- Every fit stayed under the residual limit (worst 0.00043 in the log, limit 0.001), and every fit met the direct runs at 25 and 45 mV (worst 0.00046 on the ratio, limit 0.005).

Drop derate per 10 mV, the class's worst over its cells, arcs, edges and points (the layout of Table V in Section 5.1 of the near-threshold study):

| Family base | BUF | AOI |
|---|---|---|
| tt_025C_1v80 | 1.0115 (clkbuf_8 A to X rise, slew 1.5 ns, load 909 fF) | 1.0122 (a221oi_2 C1 to Y rise, slew 0.01 ns, load 0.5 fF) |
| ss_n40C_1v28 | 1.0643 (clkbuf_8 A to X fall, slew 0.01 ns, load 0.5 fF) | 1.0715 (a221oi_2 C1 to Y rise, slew 0.01 ns, load 43 fF) |

Across all fitted points the derate runs from 1.0065 to 1.0115 for clkbuf_8 and from 1.0053 to 1.0122 for a221oi_2 at tt. At ss it runs from 1.0142 to 1.0643 and from 1.0121 to 1.0715.

`drift.csv` compares the extracted delay and transition at each step with the shipped table of the family base at the same point. The median of the absolute difference grows with the sag:

| Cell | Family | at the base | 60 mV below |
|---|---|---|---|
| clkbuf_8 | tt_025C_1v80 | 3.0% | 8.3% |
| a221oi_2 | tt_025C_1v80 | 19.0% | 24.4% |
| clkbuf_8 | ss_n40C_1v28 | 10.5% | 26.7% |
| a221oi_2 | ss_n40C_1v28 | 10.9% | 21.7% |

These medians run over the 36 (clkbuf_8) and 180 (a221oi_2) delay and transition entries of the nine sweep points, ramp-dominated points included. So a shipped clkbuf_8 table that is 3% from the extracted cell at 1.80 V is 8% from it at 1.74 V.

## Full scope

`make libs` (`OXDROOP_JOBS=5`, commit 3aabd1b, beside a `.ci/run` on two more workers) characterised the eight combinational cells at both kit corners in 588 s (6,305 transients) and swept them in 570 s (8,910 transients). The figures of clkbuf_8 and a221oi_2 equal those of the ci run above. clkbuf_8 at tt_025C_1v80 is again the only released cell.

| Cell | Entries | Median tt_025C_1v80 | Median ss_n40C_1v28 | Worst held-out against bound, tt | ss |
|---|---|---|---|---|---|
| clkbuf_8 | 196 | 3.57% | 10.62% | 2.30 / 9.84 ps | 2.57 / 5.72 ps |
| a221oi_2 | 980 | 18.30% | 10.75% | **4.04 / 2.30 ps** | 40.27 / 66.92 ps |
| mux2i_1 | 784 | 13.85% | 16.21% | 12.98 / 15.42 ps | **37.72 / 30.31 ps** |
| fa_1 | 1,764 | 13.30% | 22.56% | 6.07 / 13.71 ps | 4.85 / 23.03 ps |
| inv_1 | 196 | 15.90% | 28.60% | 30.48 / 36.99 ps | 62.74 / 102.54 ps |
| nand2_1 | 392 | 20.04% | 25.62% | 6.30 / 7.95 ps | 57.78 / 79.63 ps |
| nor2_1 | 392 | 17.88% | 21.70% | **11.80 / 10.97 ps** | 3.72 / 6.45 ps |
| xor2_1 | | not measured | not measured | | |

- xor2_1 is not measured. With A low and B rising at 0.01 ns, its output bumps up and then swings beyond the start rail before the edge, 0.197 V from top to bottom at tt (0.143 V at ss), so the reduction rejects the run as a glitch. No table is written.
- The convergence sample missed on two left-out cells at ss, both at a 5 ns slew into 0.5 fF: inv_1's fall_transition by 1.08 ps against 1.06 ps and nor2_1's by 1.15 ps against 1.09 ps.
- inv_1's 15.9% at tt agrees with the 16% that was measured while the method was planned.
- The sweep fitted every used point of the eight cells but one: nor2_1's A to Y rise at ss (slew 0.01 ns, load 0.5 fF) leaves a residual of 0.00311 in the log against 0.001. xor2_1's glitching runs give it no derate at those points.
- Every cell at ss lies further from the kit than 10%. The signed median of (own - kit) / abs(kit) is positive for every cell at tt (3.6% for clkbuf_8, 13.3% to 20.0% for the others), so the extracted cells are slower than the kit's tables there. At ss the sign differs by cell, from -14.4% (fa_1) to +12.2% (nor2_1). These signed figures were computed from the same reference files.

Class derates per 10 mV of the full run (`build/full/sweep/classes.csv`), each the class's worst over its cells, arcs, edges and points. DFF and TRI have no cell yet.

| Family base | INV | BUF | NAND | XOR | NOR | MUX | AOI | FA |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.0095 | 1.0115 | 1.0095 | 1.0140 | 1.0118 | 1.0143 | 1.0122 | 1.0133 |
| ss_n40C_1v28 | 1.0676 | 1.0643 | 1.0676 | 1.0711 | 1.0725 | 1.0718 | 1.0715 | 1.0689 |

Every left-out cell stands in `signoff/pending` with these figures.

## signoff on the unreleased libraries

As a measurement and not a sign-off, `signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs` judged the unreleased libraries of the full run, which hold every measured cell at both corners. Its arcs check passed 424 of 424 items, so signoff's own ngspice runs agree with our tables within 5% or 2 ps at its chosen grid points, between points and at bends, for mux2i_1's split S to Y arcs and fa_1's split arcs to SUM too. Its liberty check passed every item but the absence of xor2_1, which the glitch keeps out. These cells stay out of the released libraries because of the kit median alone, except where the held-out or convergence figures above also miss.
