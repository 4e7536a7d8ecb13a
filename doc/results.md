# Results

## Libraries

Every cell of the full scope is measured at both kit corners, and clkbuf_8 at tt_025C_1v80 is the only released cell (run F). Every other cell is left out for its kit median, and some for more. Each left-out cell stands in `signoff/pending` with the figures below.

| Cell | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|
| clkbuf_8 | released | kit median 10.62% |
| a221oi_2 | kit median 18.30%, held-out 4.04 ps against 2.30 ps | kit median 10.75% |
| mux2i_1 | kit median 13.85% | kit median 16.21%, held-out 37.72 ps against 30.31 ps |
| fa_1 | kit median 13.30% | kit median 22.56% |
| inv_1 | kit median 15.90% | kit median 28.60%, convergence 1.083 ps against 1.062 ps |
| nand2_1 | kit median 20.04% | kit median 25.62% |
| nor2_1 | kit median 17.88%, held-out 11.80 ps against 10.97 ps | kit median 21.70%, convergence 1.151 ps against 1.094 ps, derate fit residual 0.00311 |
| xor2_1 | kit median 18.98% | kit median 15.92% |

The ci scope (clkbuf_8 and a221oi_2) gave the same verdicts and figures in run C, and signoff ended there with SIGNOFF OPEN, every open item standing in `signoff/pending`. No cell passed at ss_n40C_1v28, so that corner has no released library in either scope. The unreleased libraries in `build/SCOPE/unreleased/` hold every measured cell at both corners, with a datasheet for each.

xor2_1 is measured for the first time. Its output bumps toward the far rail before some edges, and the edge is now timed from the output's last departure from its start band (`doc/method.md`). Its held-out points and convergence sample pass at both corners, so it is left out for its kit median alone.

## Agreement with the kit

Median of abs(own - kit) / abs(kit) over the delay and transition entries of the kit's grid, per cell and corner, from signoff's reference check on the unreleased library (run F). The bound is 10%.

| Cell | Entries | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|---|
| clkbuf_8 | 196 | 3.57% | 10.62% |
| a221oi_2 | 980 | 18.30% | 10.75% |
| mux2i_1 | 784 | 13.85% | 16.21% |
| fa_1 | 1,764 | 13.30% | 22.56% |
| inv_1 | 196 | 15.90% | 28.60% |
| nand2_1 | 392 | 20.04% | 25.62% |
| nor2_1 | 392 | 17.88% | 21.70% |
| xor2_1 | 784 | 18.98% | 15.92% |

The medians of the seven cells measured before are unchanged, because the new edge rule times every edge that the old rule accepted at the same crossings. Nothing in the extraction or the models was changed after these figures were seen. The side study in `side_study.md` gives the medians of a C-only extraction and of the kit's schematic netlist.

## Held-out gate

Six off-grid points per arc, drawn with seed 1808, simulated in every side state and compared with the bilinear interpolation of the table. The bound is 5% of the simulated value or 2 ps, whichever is larger. The point of each cell and corner closest to its bound or furthest past it (run F):

| Cell | Corner | Error against bound | Where |
|---|---|---|---|
| clkbuf_8 | tt | 2.30 / 9.84 ps | A to X cell_rise, slew 0.147 ns, load 41.0 fF |
| clkbuf_8 | ss | 2.57 / 5.72 ps | A to X fall_transition, slew 2.67 ns, load 3.76 fF |
| a221oi_2 | tt | **4.04 / 2.30 ps** | A1 to Y fall_transition, slew 0.0206 ns, load 0.93 fF |
| a221oi_2 | ss | 40.27 / 66.92 ps | C1 to Y cell_fall, slew 2.64 ns, load 28.2 fF |
| mux2i_1 | tt | 12.98 / 15.42 ps | A1 to Y cell_fall, slew 0.945 ns, load 9.92 fF |
| mux2i_1 | ss | **37.72 / 30.31 ps** | A1 to Y rise_transition, slew 3.51 ns, load 0.70 fF |
| fa_1 | tt | 6.07 / 13.71 ps | CIN to COUT cell_rise, slew 0.441 ns, load 1.84 fF |
| fa_1 | ss | 4.85 / 23.03 ps | A to COUT fall_transition, slew 0.129 ns, load 11.6 fF |
| inv_1 | tt | 30.48 / 36.99 ps | A to Y cell_fall, slew 1.08 ns, load 95.8 fF |
| inv_1 | ss | 62.74 / 102.54 ps | A to Y cell_fall, slew 2.93 ns, load 58.8 fF |
| nand2_1 | tt | 6.30 / 7.95 ps | B to Y cell_fall, slew 0.790 ns, load 4.48 fF |
| nand2_1 | ss | 57.78 / 79.63 ps | A to Y fall_transition, slew 2.95 ns, load 86.7 fF |
| nor2_1 | tt | **11.80 / 10.97 ps** | B to Y cell_fall, slew 0.940 ns, load 11.9 fF |
| nor2_1 | ss | 3.72 / 6.45 ps | B to Y fall_transition, slew 0.270 ns, load 11.2 fF |
| xor2_1 | tt | 3.93 / 6.03 ps | B to X (negative_unate) cell_fall, slew 0.452 ns, load 0.85 fF |
| xor2_1 | ss | 44.83 / 97.32 ps | A to X (negative_unate) cell_fall, slew 3.02 ns, load 26.6 fF |

The three misses lie where the kit's 7 by 7 grid is too coarse for bilinear interpolation, and refinement is not built yet.

## Convergence sample

The four corner points of every table, rerun in their slowest side state with half the maximum step and reltol divided by ten (1e-5). Delay and transition must agree within 0.2% or 0.1 ps (run F). Every point passed except two left-out cells at ss, both at a 5 ns slew into 0.5 fF: inv_1's A to Y fall_transition (1.083 ps against 1.062 ps) and nor2_1's B to Y fall_transition (1.151 ps against 1.094 ps). Both come from the step bound, which stands in `signoff/pending` as a method miss.

## Precursor bumps

The largest bump toward the far rail before an edge, over every side state and table point, per cell and corner (`validate/precursors.csv` of run F). A precursor must stay under the lower slew threshold, 20% of the swing, and every one of them does. Each lies at the fastest slew (0.01 ns) into the lightest load (0.5 fF).

| Cell | Arc and edge | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|---|
| xor2_1 | B to X fall, A low | 0.163 V (9.1%) | 0.121 V (9.4%) |
| xor2_1 | B to X rise, A low | 0.117 V (6.5%) | 0.077 V (6.0%) |
| xor2_1 | A to X fall, B low | 0.084 V (4.6%) | 0.054 V (4.3%) |
| fa_1 | CIN to SUM fall (positive_unate) | 0.059 V (3.3%) | 0.053 V (4.2%) |
| clkbuf_8 | A to X fall | 0.026 V (1.4%) | 0.023 V (1.8%) |
| mux2i_1 | S to Y (positive_unate) | 0.026 V (1.4%) | 0.019 V (1.5%) |

a221oi_2, inv_1, nand2_1 and nor2_1 have none. The edge, and its ECSM waveform, start after the bump.

## signoff on the unreleased libraries

As a measurement and not a sign-off, run S (`signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs`) judged the unreleased libraries of the full scope, which hold all eight cells at both corners. Its liberty check passed 56 of 56 items and its arcs check 492 of 492. So signoff's own ngspice runs agree with our tables within 5% or 2 ps at its chosen grid points, between points and at bends, for xor2_1's split arcs too.

## Supply sweep and drift

Every arc of the full scope was run at the first, middle and last index of both axes, in every side state, at the family base, six 10 mV steps below it and direct drops of 25 and 45 mV (8,910 transients, run F).

- 756 of 1,008 arc, edge and point combinations set their own delay and were fitted. 251 are ramp-dominated and listed in `derates.csv` with both figures.
- Every fit but one stayed under the residual limit (worst 0.00050 in the log, limit 0.001) and met the direct runs at 25 and 45 mV (worst 0.00048 on the ratio, limit 0.005). The miss is nor2_1's A to Y rise at ss (slew 0.01 ns, load 0.5 fF) with a residual of 0.00311.
- xor2_1 is fitted at 108 of its 144 combinations. The other 36 are ramp-dominated.

Drop derate per 10 mV, the class's worst over its cells, arcs, edges and points (the layout of Table V in Section 5.1 of the near-threshold study). DFF and TRI have no cell yet.

| Family base | INV | BUF | NAND | XOR | NOR | MUX | AOI | FA |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.0095 | 1.0115 | 1.0095 | 1.0140 | 1.0118 | 1.0143 | 1.0122 | 1.0133 |
| ss_n40C_1v28 | 1.0676 | 1.0643 | 1.0676 | 1.0711 | 1.0725 | 1.0718 | 1.0715 | 1.0689 |

`drift.csv` compares the extracted delay and transition at each step with the shipped table of the family base at the same point, each sense of a split arc with the kit's table of the same sense. Median of the absolute difference over the entries of the nine sweep points, ramp-dominated points included:

| Cell | tt at the base | tt 60 mV below | ss at the base | ss 60 mV below |
|---|---|---|---|---|
| clkbuf_8 | 3.0% | 8.3% | 10.5% | 26.7% |
| a221oi_2 | 19.0% | 24.4% | 10.9% | 21.7% |
| mux2i_1 | 13.9% | 19.4% | 16.5% | 22.1% |
| fa_1 | 13.9% | 19.9% | 22.4% | 20.7% |
| inv_1 | 19.6% | 24.4% | 28.2% | 18.8% |
| nand2_1 | 21.8% | 27.4% | 23.7% | 15.6% |
| nor2_1 | 19.0% | 28.7% | 22.6% | 18.9% |
| xor2_1 | 19.5% | 26.4% | 16.7% | 40.1% |

At tt every cell moves further from the shipped table as the supply sags. At ss the median falls with the sag for fa_1, inv_1, nand2_1 and nor2_1, and rises for the other four.

## Stage times

| Stage | Run C, ci scope, 2 workers | Run F1, full scope, 6 workers |
|---|---|---|
| extract (eleven cells) | 4.7 s | 2.0 s |
| characterise, with held-out points and convergence sample | 904 s (2,489 transients) | 1,164 s (6,337 transients) |
| kit medians (signoff reference) | 7.4 s | 8.6 s |
| sweep | 971 s (3,564 transients) | 1,338 s (8,910 transients) |

Run C took 38 min in all (tests 153 s, and signoff about 4 min, 198 s of it for its four fault entries). Its two long stages took 1.6 to 1.9 times as long as in the `make bench` run of the earlier release (483 s and 595 s on two workers). Run T put the earlier code (a63bf9a) and this one side by side on one worker each, a221oi_2 at tt_025C_1v80 from empty caches: the first 165 points took 120 s and 122 s. So the longer times come from this machine and not from the change. Run F1 shared the machine with a test run and a `.ci/run` of two more workers, so its times are an upper bound. Run F was served from the cache that run F1 filled, with the same bench code in every key, and took 36 s to characterise and 39 s to sweep.

## Runs

| Run | Commit | Command | Jobs | Date |
|---|---|---|---|---|
| F1 | working tree of 3ffb260 | `make libs`, from a cache with a few test entries | 6 | 2026-12-20 |
| F | 105bfd3 | `make libs`, served from the cache of F1 | 4 | 2026-12-20 |
| S | a3fdac3 | `signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs`, on the unreleased libraries that `make libs` wrote at e52b56b from the cache of F1, whose tables equal those of F | | 2026-12-20 |
| C | d530b65 | `.ci/run` on a clean clone, empty HOME | 2 | 2026-12-20 |
| T | a63bf9a and 105bfd3 | `characterise_cell` of a221oi_2 at tt_025C_1v80, `validate=False`, stopped after 330 points | 1 each | 2026-12-20 |
