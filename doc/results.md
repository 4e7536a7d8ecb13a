# Results

## Libraries

Every cell of the full scope is measured at both kit corners on the refined grids, except ebufn_4 at ss_n40C_1v28. There four of its three_state_enable runs with A=1 fail as glitches, the output crossing its level more than once (2.128 mV at 95.9 ps, slew 0.01 ns, 0.5 fF), so the cell has no table at that corner (run Z4, `oxdroop:miss:small_reversal_before_edge`). A cell is measured at a family's six steps when its base met the 10% kit median and its grid met the table bound at every midpoint. At tt that is every cell but xor2_1 and fa_1, and at ss it is clkbuf_8 alone.

The product's own `make libs` stops in its proof stage at the SDF read-back check and writes no release verdicts (run Z, `oxdroop:proof:sdf_split_arcs`): at both kit corners acc4 maps onto xor2_1, whose two arcs from each input give two IOPATHs of the same pins without COND, and the arrivals read back in a second session move by up to 0.0313 ns at tt and 0.219 ns at ss. The verdicts below therefore come from run Z5, which built the full scope in a copy whose check printed these misses and went on, and which found the ramp error at the sweep's nine points of each table instead of at every table point, as run Z4 did before the ECSM waveform took the latest crossing of every side state. Run Z5's kit medians, held-out and convergence points, midpoints, sweep, kit and drift findings and proof paths equal run Z4's byte for byte, so the figures below that name run Z4 are run Z5's too; its ECSM waveforms, playback, ramp error, datasheets and release verdicts differ. Run Z5 is a measurement and not the product's build. Its `libs` exits with status 1, for ebufn_4's failed runs and for the proof's chain at the tt steps.

a221oi_2, clkbuf_8, inv_1, mux2i_1, nand2_1 and nor2_1 are released at tt_025C_1v80, and clkbuf_8 alone at ss_n40C_1v28. The gate of run Z5 gave each left-out cell the figures below, and each stands in `signoff/pending` with them.

| Cell | tt_025C_1v80 | tt steps (1v79 to 1v74) | ss_n40C_1v28 | ss steps (1v27 to 1v22) |
|---|---|---|---|---|
| clkbuf_8 | released | released at five, playback 100.03 ps against 57.21 ps at 1v76 | released | released at all six |
| a221oi_2 | released | released at all six | kit median 10.39% | not measured |
| mux2i_1 | released | released at 1v79, 1v77, 1v75 and 1v74, playback 79.84 ps against 34.39 ps at 1v78 and 33.74 ps against 31.52 ps at 1v76 | kit median 14.49% | not measured |
| fa_1 | kit median 10.37%, playback 95.42 ps against 59.61 ps | not measured | kit median 20.19% | not measured |
| ebufn_4 | tool: three-state output | tool: three-state output at all six, and playback 52.88 ps against 28.39 ps at 1v76 | not measured | not measured |
| inv_1 | released | proof path at all six | kit median 31.08%, convergence 1.049 ps against 1.031 ps | not measured |
| nand2_1 | released | released at five, playback 94.21 ps against 73.37 ps at 1v78 | kit median 25.76% | not measured |
| nor2_1 | released | proof path at all six | kit median 23.11%, fit residual 0.00337 (limit 0.001) | not measured |
| xor2_1 | kit median 10.92% | not measured | kit median 17.24% | not measured |
| sdfrtp_1 | constraint held-out 15.44 ps against 2.00 ps | constraint held-out at all six | kit median 18.38%, constraint held-out 27.67 ps against 6.17 ps | not measured |
| dfrtp_1 | constraint held-out 112.43 ps against 17.66 ps | constraint held-out and proof path at all six | kit median 19.60%, constraint held-out 351.12 ps against 62.64 ps | not measured |

The transition tables take the largest transition over the side states (`method.md`, "Side states"). That raises fa_1's kit median at tt to 10.37%, over the bound, where the transition of the state of the largest delay gave 9.45% (run Z2), so fa_1 is not measured at the tt steps. It stands in `signoff/pending` as `oxdroop:miss:largest_transition_state`.

The flops' constraint held-out worst at each tt step is given per step under "Dropped-supply libraries". The proof path is path 1 of acc4, from _74_ to _75_, which at every tt step runs through two nor2_1 cells whose other inputs follow nets of the same path. Its transistor-level chain never sees a fall edge at D (0.000 V at the clock edge and at the end), so the gate leaves out the cells on the path, dfrtp_1, inv_1 and nor2_1 (`oxdroop:proof:reconvergent_path`). The playback misses at the steps all lie at heavy loads and fast slews (`oxdroop:miss:playback_heavy_load`).

The ci scope (run K7) builds clkbuf_8 at both kit corners, a221oi_2, ebufn_4, inv_1, nand2_1 and dfrtp_1 at tt_025C_1v80, and the steps tt_025C_1v77 (clkbuf_8 and a221oi_2) and ss_n40C_1v25 (clkbuf_8). Its gate released clkbuf_8 at all four corners, a221oi_2, inv_1 and nand2_1 at tt_025C_1v80 and a221oi_2 at tt_025C_1v77. It left out dfrtp_1 (constraint held-out 112.43 ps against 17.66 ps) and ebufn_4 (tool: three-state output) at tt_025C_1v80. The unreleased libraries in `build/SCOPE/unreleased/` hold every measured cell at every corner and step, with a datasheet for each.

## Dropped-supply libraries

Each step has a library of its own. The table gives the cells written in each step library of run Z5 and the held-out worst over their tables, which is the point with the largest share of its bound.

| Step | Cells written | Held-out worst |
|---|---|---|
| tt_025C_1v79 | a221oi_2, clkbuf_8, mux2i_1, nand2_1 | 12.6 ps against 25.7 ps (a221oi_2 B2 to Y cell_fall at slew 1.28 ns, load 60.5 fF) |
| tt_025C_1v78 | a221oi_2, clkbuf_8 | 3.76 ps against 9.40 ps (a221oi_2 B1 to Y cell_fall at slew 0.824 ns, load 8.43 fF) |
| tt_025C_1v77 | a221oi_2, clkbuf_8, mux2i_1, nand2_1 | 1.43 ps against 2.87 ps (a221oi_2 B1 to Y cell_fall at slew 0.0823 ns, load 1.04 fF) |
| tt_025C_1v76 | a221oi_2, nand2_1 | 14.3 ps against 30.5 ps (a221oi_2 B1 to Y cell_fall at slew 1.24 ns, load 73.2 fF) |
| tt_025C_1v75 | a221oi_2, clkbuf_8, mux2i_1, nand2_1 | 19.0 ps against 38.3 ps (nand2_1 A to Y fall_transition at slew 1.17 ns, load 92.5 fF) |
| tt_025C_1v74 | a221oi_2, clkbuf_8, mux2i_1, nand2_1 | 15.6 ps against 30.9 ps (a221oi_2 B1 to Y cell_fall at slew 1.31 ns, load 69.0 fF) |
| ss_n40C_1v27 | clkbuf_8 | 6.09 ps against 36.1 ps (A to X fall_transition at slew 4.65 ns, load 299 fF) |
| ss_n40C_1v26 | clkbuf_8 | 1.65 ps against 17.8 ps (A to X fall_transition at slew 0.183 ns, load 112 fF) |
| ss_n40C_1v25 | clkbuf_8 | 2.20 ps against 7.61 ps (A to X rise_transition at slew 1.38 ns, load 2.99 fF) |
| ss_n40C_1v24 | clkbuf_8 | 6.11 ps against 44.7 ps (A to X fall_transition at slew 4.81 ns, load 341 fF) |
| ss_n40C_1v23 | clkbuf_8 | 8.15 ps against 33.9 ps (A to X fall_transition at slew 0.0210 ns, load 236 fF) |
| ss_n40C_1v22 | clkbuf_8 | 7.23 ps against 31.4 ps (A to X fall_transition at slew 2.20 ns, load 202 fF) |

signoff's arcs check was last run on the step libraries of run Z (run S13 on the unreleased ones and run S14 on the released ones), whose transition tables took the state of the largest delay. It was not run on those of run Z4. What follows gives those runs.

The unreleased step libraries of run Z hold every cell measured there: ten at each tt step and clkbuf_8 at each ss step. signoff's scope file of these libraries lists nine cells and leaves out ebufn_4, because its arcs check puts the whole load index on a three-state output. Run S13 passed all 1,728 arcs items, among them 34 of sdfrtp_1 and 24 of dfrtp_1 at each tt step with every constraint kind at its point. Its liberty check passed 222 of 276 items. At each tt step it passed 30 of 31 and failed the listing item, because ebufn_4 is in the library and not in the scope's list. At each ss step it passed 7 of 15 and failed the eight listed cells that are not measured there.

Run S14 judged the released libraries of both kit corners and all twelve steps. Its arcs check passed 955 of 955 items, 89 of them at tt_025C_1v80 and 9 at ss_n40C_1v28. Its liberty check passed 158 of 278 items, and each of the 120 others is the presence item of a left-out cell, which `signoff/pending` lists, so the check stands OPEN. Its reference check passed both kit corners (5.48% over 3,708 entries at tt_025C_1v80, where inv_1 is furthest at 9.11%, and 8.75% over 252 entries at ss_n40C_1v28) and compared no step, because the kit ships no table at a step.

sdfrtp_1 and dfrtp_1 are measured at every tt step. Their delay and slew tables use 0.17 to 0.91 of the held-out bound there, and their constraint tables miss it between the kit's 3 by 3 points at every step, the worst in a pulse width or a recovery table (run Z):

| Step | sdfrtp_1 | dfrtp_1 |
|---|---|---|
| tt_025C_1v79 | 17.29 ps against 2.30 ps (recovery) | 118.32 ps against 16.69 ps (CLK pulse, fall) |
| tt_025C_1v78 | 100.33 ps against 9.23 ps (CLK pulse, rise) | 119.45 ps against 14.35 ps (CLK pulse, fall) |
| tt_025C_1v77 | 130.57 ps against 13.65 ps (CLK pulse, fall) | 109.70 ps against 26.45 ps (RESET_B pulse) |
| tt_025C_1v76 | 16.84 ps against 4.19 ps (recovery) | 121.42 ps against 24.90 ps (RESET_B pulse) |
| tt_025C_1v75 | 116.07 ps against 24.02 ps (RESET_B pulse) | 70.40 ps against 8.34 ps (CLK pulse, rise) |
| tt_025C_1v74 | 24.61 ps against 7.80 ps (recovery) | 90.15 ps against 23.84 ps (CLK pulse, fall) |

ebufn_4 is measured at every tt step and left out at each on its 'tool:' row. It is not measured at the ss steps, because its base has no table. Every other cell but clkbuf_8 misses its kit median at ss_n40C_1v28 and is not measured at its steps, and fa_1 and xor2_1 miss it at tt_025C_1v80 and are not measured at the tt steps (run Z4).

In the ci scope (run K7), tt_025C_1v77 holds a221oi_2 and clkbuf_8 and ss_n40C_1v25 holds clkbuf_8, with the same held-out points and figures as run Z4.

## Grid refinement

Run Z3 is the product's `make libs` on the tables that take each table's own slowest state. Its refine stage checked the committed grids of both kit corners again, as every full run does. Its first check covered all 22 cells and corners (26,933 transients) and split two grids, mux2i_1's A0 to Y at ss, then at its third pass, and sdfrtp_1's RESET_B to Q at ss, then at its second. Its second check (808 transients) split none, and the stage wrote the grids committed in `flow.toml` with each grid's remaining miss. Run Z3 was stopped after its refine stage, and run Z4, which built the full scope from the same code, made one check of all 22 cells and corners on those grids (27,053 transients) and split none.

Of the 56 grids of the two kit corners (one per cell, corner, output and related pin), 45 hold more points than the kit's: 30 on the slew axis alone, 2 on the load axis alone and 13 on both. The other eleven are fa_1's six grids at ss, ebufn_4's A to Z grid at ss and the clock-to-Q grids of both flops at both corners. Every point of a grid is run in every side state of its arcs, so the transients of one pass over a cell's tables compare as below (the committed grids against the kit's).

| Cell | tt_025C_1v80, kit grid | refined | ss_n40C_1v28, kit grid | refined |
|---|---|---|---|---|
| clkbuf_8 | 49 | 63 | 49 | 63 |
| a221oi_2 | 1,029 | 2,859 | 1,029 | 2,586 |
| mux2i_1 | 294 | 434 | 294 | 518 |
| fa_1 | 882 | 1,266 | 882 | 882 |
| ebufn_4 | 245 | 420 | 245 | 357 |
| inv_1 | 49 | 132 | 49 | 120 |
| nand2_1 | 98 | 231 | 98 | 161 |
| nor2_1 | 98 | 221 | 98 | 154 |
| xor2_1 | 196 | 280 | 196 | 322 |
| sdfrtp_1 | 294 | 356 | 294 | 322 |
| dfrtp_1 | 147 | 209 | 147 | 175 |

The median added slew is 0.467 ns at tt and 0.427 ns at ss, each the midpoint of a kit interval. Every one of the 26 refined grids at tt holds 1.075 ns, between the kit's last two slews. The largest grids are a221oi_2's B1 at ss (20 by 17) and A1 at tt (19 by 16), split three times at the fastest slews and lightest loads.

In run Z4's check, one grid still misses a midpoint by more than the table bound after its third pass. The ebufn_4 grid at ss also holds the three_state_enable arc, whose runs failed there, so that arc was not judged.

| Cell | Corner | Arc and table | Midpoints past the bound | Worst midpoint (slew, load) | Error against the bound |
|---|---|---|---|---|---|
| ebufn_4 | ss | TE_B to Z three_state_disable cell_fall | 7 | 0.452 ns, 0.5 fF outside the cell | 206.69 ps against 18.84 ps |

ebufn_4's disable midpoint sits on the step in the 1-to-Z delay between slews 0.427 and 0.478 ns, where the simulated value is 376.8 ps and the table gives 170.1 ps at every load (`oxdroop:midpoint:ebufn_4/ss_n40C_1v28`). Every grid of a221oi_2 meets the bound at every midpoint, the worst at 0.50 of it at tt. Two grids end their third pass inside the table bound but past half of it: sdfrtp_1's RESET_B to Q at tt (4.11 ps against 5.89 ps) and dfrtp_1's RESET_B to Q at tt (4.06 ps against 6.30 ps), both clear fall_transition.

## Three-state buffer

ebufn_4 is measured with its data arc (A to Z), its three_state_enable arc and its three_state_disable arc (TE_B to Z), as `method.md` describes. Its tables hold the runs at the kit's external loads and are indexed by the external load plus our Z capacitance, as OpenSTA looks them up (`method.md`, "Load index of a three-state output").

Run Z measured it at tt_025C_1v80 and at the six tt steps. It has no table at ss_n40C_1v28, because four of its three_state_enable runs with A=1 fail there (`validate/errors.csv`). In each of them Z reverses by 1.47 to 2.13 mV, and the edge rule takes the reversal for a glitch. It is therefore not measured at the ss steps either, and both stand in `signoff/pending`. At tt and at every tt step it is left out on its 'tool:' row (run Z2). At tt_025C_1v76 its playback misses as well, by 52.88 ps against 28.39 ps (A to Z fall at slew 0.0145 ns, 106 fF outside the cell, run Z2).

### Kit median at equal external load

The project takes ebufn_4's kit median from its own rows, which pair each of our points with the kit's table at the same external load (`reference/three_state.tt_025C_1v80.csv`). The disable arc is not among them. The last column is signoff's own reading of the same library (its rows for ebufn_4 in `reference/reference.tt_025C_1v80.csv`). It pairs by written index, which sets the kit's run 3.9 fF (rise) or 3.7 fF (fall) of external load above ours, the difference between the two Z capacitances. It also leaves out the last load column, which lies past the kit's index.

| Arc | Table | Entries | Own rows at equal external load | signoff's pairing |
|---|---|---|---|---|
| A to Z | cell_rise | 56 | 2.90% | 10.23% |
| A to Z | cell_fall | 56 | 10.35% | 6.05% |
| A to Z | rise_transition | 56 | 2.88% | 21.78% |
| A to Z | fall_transition | 56 | 8.46% | 4.34% |
| TE_B to Z, enable | cell_rise | 91 | 3.88% | 14.54% |
| TE_B to Z, enable | cell_fall | 91 | 14.42% | 8.89% |
| TE_B to Z, enable | rise_transition | 91 | 2.80% | 20.24% |
| TE_B to Z, enable | fall_transition | 91 | 7.62% | 8.23% |
| all eight | | 588 | 4.73% | 10.51% (504 entries) |

Paired at equal external load, ebufn_4 meets the 10% bound at tt (run Z, and run K5 gives the same 588 rows). Our falling tables lie above the kit's at the median (cell_fall by 10.35% on the data arc and 14.42% on the enable arc), and our rising tables a few percent below them. signoff's figure `kit_median_error_tt_025C_1v80_extracted_pct` of the unreleased libraries holds ebufn_4's rows paired by index, so it moves with this cell.

### OpenSTA's lookup against a transistor-level run

`report_dcalc` on the unreleased library against ngspice at the same external load, at the kit's second slew (23.05 ps) and the middle of its first two external loads (`sta/dcalc.csv`). OpenSTA's net load is the external load plus Z's written rise or fall capacitance. Run K5 at tt_025C_1v80:

| Arc | Table | External load | Net load | OpenSTA | ngspice |
|---|---|---|---|---|---|
| A to Z | cell_rise | 0.939 fF | 10.032 fF | 97.65 ps | 97.67 ps |
| A to Z | cell_fall | 0.939 fF | 9.798 fF | 137.71 ps | 137.75 ps |
| A to Z | rise_transition | 0.939 fF | 10.032 fF | 40.81 ps | 40.81 ps |
| A to Z | fall_transition | 0.939 fF | 9.798 fF | 32.74 ps | 32.76 ps |
| TE_B to Z, enable | cell_rise | 0.939 fF | 10.032 fF | 65.57 ps | 65.63 ps |
| TE_B to Z, enable | cell_fall | 0.939 fF | 9.798 fF | 101.54 ps | 101.57 ps |
| TE_B to Z, enable | rise_transition | 0.939 fF | 10.032 fF | 46.21 ps | 46.17 ps |
| TE_B to Z, enable | fall_transition | 0.939 fF | 9.798 fF | 24.19 ps | 24.21 ps |

Over the 56 rows of run Z2 (eight tables at tt_025C_1v80 and the six tt steps) the largest difference is 0.072 ps, at tt_025C_1v74 (TE_B to Z enable cell_rise, 69.56 ps against 69.63 ps), which is 2.1% of its bound.

signoff's arcs check on run K5's unreleased tt library (run S11) has 18 items on ebufn_4. It passed the two input capacitances and six table items, all at the heavier loads, and failed the other ten. It puts the whole written index on Z as an external capacitor. For the A to Z rise at slew 282.3 ps, the written index of 9.593 fF is the kit's first external load (0.5 fF) plus our Z rise capacitance (9.09 fF), and its deck sets `cload_z` to all of it. ngspice there gives 222.4 ps against the table's 176.1 ps. That reading of the index is why ebufn_4 stands on its 'tool:' rows. Run S12 on run Z's unreleased tt library gave the same 18 items with the same figures. signoff notes that it does not simulate three_state_disable, and the second method below stands in for it.

### Disable arc, capacitances and sample

The disable tables against the kit's (`reference/disable_kit.csv`), as written and with cell_rise and cell_fall swapped, at the kit's points paired at equal external load, run Z at tt_025C_1v80 (49 entries each):

| Our table | Median against the kit's same table | Against the other table |
|---|---|---|
| cell_rise (0 to Z) | 8.16% | 138.95% |
| cell_fall (1 to Z) | 21.34% | 66.14% |

As written, both tables lie much closer to the kit's, which confirms the convention.

The second method at the slowest slew and lightest external load, 0.5 fF (`validate/disable.csv`, run Z): the disable run repeated with 25 to 200 ohm between the holding source and Z, extrapolated to zero.

| Corner | Table | Table value | Second method | Other table |
|---|---|---|---|---|
| tt_025C_1v80 | cell_rise | 133.094 ps | 133.079 ps | -98.008 ps |
| tt_025C_1v80 | cell_fall | -98.008 ps | -98.003 ps | 133.094 ps |

At the six tt steps the table and the second method agree within 0.023 ps (tt_025C_1v74, cell_rise), and the other table misses by more than 240 ps.

There is no disable table at ss_n40C_1v28, but the refine stage still simulates the arc there. The 1-to-Z delay steps at the lightest load between slews of 0.427 and 0.478 ns, because the inner node of the pull-up stack keeps the current above 10% at fast inputs. After the third refinement pass the midpoint at 0.452 ns and 0.5 fF misses by 206.69 ps against 18.84 ps (simulated 376.8 ps, table 170.1 ps, run R4). It stands in `signoff/pending` as a method miss.

Pin capacitances of the tt library, charge over swing (run Z, the kit's in brackets):

| Pin | Rise | Fall |
|---|---|---|
| A | 2.645 fF (2.601) | 2.628 fF (2.373) |
| TE_B | 6.861 fF (7.476) | 7.179 fF (6.259) |
| Z, driver off | 9.093 fF (5.204) | 8.859 fF (5.204) |

Z's charge includes the inner node of the output stack, which the input that is on links to Z. signoff's capacitance items agree with A and TE_B (2.636 fF against 2.645 to 2.646 fF in its ngspice, and 7.02 fF against 7.017 to 7.047 fF, run S11).

Held-out and convergence on the refined grids at tt_025C_1v80, the point closest to its bound per arc, with the external load (run Z):

| Arc | Held-out, error against bound | Convergence |
|---|---|---|
| A to Z | 2.06 / 7.54 ps (cell_rise, slew 0.156 ns, load 1.84 fF) | 0.051 / 0.139 ps (rise_transition) |
| TE_B to Z, enable | 1.40 / 15.16 ps (cell_fall, slew 0.226 ns, load 57.0 fF) | 0.084 / 0.352 ps (rise_transition) |
| TE_B to Z, disable | 1.13 / 4.91 ps (cell_rise, slew 0.164 ns, load 73.0 fF) | 0.003 / 0.107 ps (cell_rise) |

At the six tt steps no held-out point uses more than 0.41 of its bound (tt_025C_1v76, A to Z fall_transition, 1.39 / 3.38 ps) and no convergence point more than 0.39 (tt_025C_1v76, A to Z rise_transition, 0.055 / 0.142 ps).

## Flip-flops

sdfrtp_1 and dfrtp_1 are measured with their clock-to-Q and clear arcs on the refined grids and their constraint tables (seventeen for sdfrtp_1, nine for dfrtp_1) on the kit's 3 by 3 grids, as `method.md` describes. Run Z measured both at tt_025C_1v80, ss_n40C_1v28 and the six tt steps, with no failed run. At each corner sdfrtp_1 took 246 constraint searches and dfrtp_1 took 66. Both miss their kit median at ss_n40C_1v28, so they are not measured at the ss steps.

| Cell | Corner | Delay and slew, kit median | Constraints, kit median |
|---|---|---|---|
| sdfrtp_1 | tt_025C_1v80 | 5.55% (356 entries) | 7.49% (135 entries) |
| sdfrtp_1 | ss_n40C_1v28 | 18.21% (308) | 19.90% (135) |
| dfrtp_1 | tt_025C_1v80 | 3.80% (356) | 12.60% (63) |
| dfrtp_1 | ss_n40C_1v28 | 19.60% (322) | 17.73% (63) |

The constraint medians are signoff's reference rows, taken per cell (`constraint_medians.csv`). signoff's goal figure over both flops is 8.55% at tt and 18.82% at ss (run Z), and 12.60% in the ci scope, which holds dfrtp_1 alone (run K5).

Every held-out delay and slew point and every convergence point of both flops passes at every corner of run Z. At tt_025C_1v80 the worst held-out points are 1.33 ps against 2.00 ps for sdfrtp_1 (RESET_B to Q clear fall_transition at slew 0.359 ns, load 1.04 fF) and 2.15 ps against 4.41 ps for dfrtp_1 (the same table at slew 0.981 ns, load 6.40 fF). dfrtp_1 also misses a refinement midpoint there, 11.56 ps against 11.39 ps (RESET_B to Q clear fall_transition at slew 1.5 ns, load 40.2 fF, run R4).

At every corner where the flops are measured, constraint held-out points miss between the kit's 3 by 3 points, and each such miss leaves the flop out there. The worst of each corner, by share of its bound (run Z):

| Corner | dfrtp_1 misses | dfrtp_1 worst | sdfrtp_1 misses | sdfrtp_1 worst |
|---|---|---|---|---|
| tt_025C_1v80 | 8 of 18 | 112.43 / 17.66 ps (CLK low pulse) | 10 of 34 | 15.44 / 2.00 ps (recovery) |
| tt_025C_1v79 | 7 of 18 | 118.32 / 16.69 ps (CLK low pulse) | 9 of 34 | 17.29 / 2.30 ps (recovery) |
| tt_025C_1v78 | 7 of 18 | 119.45 / 14.35 ps (CLK low pulse) | 9 of 34 | 100.33 / 9.23 ps (CLK high pulse) |
| tt_025C_1v77 | 5 of 18 | 109.70 / 26.45 ps (RESET_B pulse) | 10 of 34 | 130.57 / 13.65 ps (CLK low pulse) |
| tt_025C_1v76 | 6 of 18 | 121.42 / 24.90 ps (RESET_B pulse) | 11 of 34 | 16.84 / 4.19 ps (recovery) |
| tt_025C_1v75 | 6 of 18 | 70.40 / 8.34 ps (CLK high pulse) | 5 of 34 | 116.07 / 24.02 ps (RESET_B pulse) |
| tt_025C_1v74 | 6 of 18 | 90.15 / 23.84 ps (CLK low pulse) | 10 of 34 | 24.61 / 7.80 ps (recovery) |
| ss_n40C_1v28 | 3 of 18 | 351.12 / 62.64 ps (recovery) | 9 of 34 | 27.67 / 6.17 ps (SCD hold rise) |

Of the 121 misses over all corners, 104 lie on the safe side, with the table above the cell's need. The other 17 are all holds, where the table allows the data to move earlier than the cell tolerates. The four largest misses of each flop at tt_025C_1v80, by share of the bound:

| Cell | Constraint table | Off-grid point (related, constrained slew) | Table, interpolated | Bisection | Error against bound |
|---|---|---|---|---|---|
| sdfrtp_1 | RESET_B against CLK recovery rise | 0.764, 1.158 ns | -10.29 ps | -25.73 ps | **15.44 / 2.00 ps** |
| sdfrtp_1 | RESET_B min_pulse_width fall | 0.266 ns | 574.31 ps | 449.27 ps | **125.04 / 22.46 ps** |
| sdfrtp_1 | RESET_B against CLK recovery rise | 0.295, 0.371 ns | -150.34 ps | -174.96 ps | **24.61 / 8.75 ps** |
| sdfrtp_1 | SCD against CLK setup rise | 0.199, 0.067 ns | 268.45 ps | 244.29 ps | **24.17 / 12.21 ps** |
| dfrtp_1 | CLK min_pulse_width fall | 0.212 ns | 465.61 ps | 353.18 ps (on its floor) | **112.43 / 17.66 ps** |
| dfrtp_1 | CLK min_pulse_width rise | 0.212 ns | 432.21 ps | 353.18 ps (on its floor) | **79.03 / 17.66 ps** |
| dfrtp_1 | RESET_B min_pulse_width fall | 0.360 ns | 680.92 ps | 599.87 ps (on its floor) | **81.05 / 29.99 ps** |
| dfrtp_1 | D against CLK hold fall | 0.184, 0.195 ns | -61.40 ps | -54.26 ps | **7.14 / 2.71 ps** |

The pulse widths are the clearest case. dfrtp_1's low clock pulse needs 207.9 ps at 0.01 ns, and at 0.5 ns it sits on its floor of 833.3 ps (the slew over 0.6). The cell's need comes down onto the floor below 0.212 ns and follows it from there, so the straight line between the two grid points overstates every point past that bend. The cells stand in `signoff/pending` with these figures until refinement adds constraint points.

signoff's arcs check of the unreleased libraries passed every item of both flops: 37 of sdfrtp_1 and 27 of dfrtp_1 at each kit corner (run S12), and the same counts at each tt step (run S13). Its liberty check passed their pins, tables and senses. The arcs items are the clock-to-Q and clear tables at a grid point and between points, the input capacitances, and every constraint kind at one point. For example sdfrtp_1's D setup rise at tt gives 86.23 ps at CLK 500 ps and D 10 ps (the cell works at 95.71 ps and is disturbed at 44.56 ps), its D hold rise -212.4 ps (works at -201.8 ps, disturbed at -276.2 ps), its removal 406.6 ps and its RESET_B pulse 290.1 ps. signoff takes "30% short" of a negative value as the value less 30% of its size, and checks the pulse widths at the fastest slew, where no value is on its floor.

Our constraints against the kit's at tt_025C_1v80, at the first point of each table (0.01 ns on both axes) and the median over the table (run Z):

| Constraint | sdfrtp_1, ours | Kit | Median | dfrtp_1, ours | Kit | Median |
|---|---|---|---|---|---|---|
| D setup rise / fall | 158.3 / 289.7 ps | 121.6 / 299.9 ps | 13.2% / 1.2% | 86.3 / 111.2 ps | 56.9 / 107.0 ps | 51.6% / 9.6% |
| D hold rise / fall | -77.9 / -120.4 ps | -84.7 / -179.9 ps | 2.8% / 18.7% | -38.8 / -24.0 ps | -32.2 / -39.5 ps | 26.2% / 7.4% |
| SCD setup rise / fall | 287.7 / 398.5 ps | 246.1 / 396.3 ps | 8.1% / 4.0% | | | |
| SCD hold rise / fall | -148.9 / -173.7 ps | -181.1 / -245.8 ps | 4.7% / 11.5% | | | |
| SCE setup rise / fall | 376.2 / 316.1 ps | 370.7 / 335.3 ps | 6.6% / 3.8% | | | |
| SCE hold rise / fall | -151.3 / -149.1 ps | -233.6 / -215.3 ps | 23.8% / 17.6% | | | |
| recovery rise | -175.4 ps | -204.3 ps | 15.0% | -195.3 ps | -228.7 ps | 17.0% |
| removal rise | 255.8 ps | 277.9 ps | 2.1% | 272.9 ps | 301.1 ps | 4.1% |
| CLK pulse high / low | 139.4 / 219.1 ps | 139.0 / 267.6 ps | 0.0% / 0.0% | 151.1 / 207.9 ps | 154.4 / 210.4 ps | 0.0% / 0.0% |
| RESET_B pulse | 290.1 ps | 178.6 ps | 0.0% | 300.2 ps | 180.8 ps | 0.0% |

The pulse-width medians are zero because two of each table's three points lie on the floor, where ours and the kit's are the same value: 833.3 ps at 0.5 ns and 2,500 ps at 1.5 ns, the full ramp, at which the cell works. Of each flop's nine pulse points at tt, six are on the floor. sdfrtp_1's RESET_B pulse at 0.01 ns needs 290.1 ps with CLK high against 176.4 ps with CLK low (dfrtp_1 300.2 ps against 177.2 ps), and the table takes the larger.

At ss our holds are much less negative than the kit's (sdfrtp_1's D hold fall -359.7 ps against -1,050.9 ps at the first point) and our setups shorter (D setup fall 3,071.7 ps against 4,123.7 ps). There sdfrtp_1's clock-to-Q lies 0.6% (rise) and 2.4% (fall) below the kit's at the median, and its rise transition 59.5% above it (run Z's reference file), so the ss difference is not a slower clock-to-Q. We have not traced it further.

The searches of run Z over both flops (`validate/searches.csv`). A search bounded by another state is not run, and the means are over the searches that ran, the floor trials among them:

| Kind | Searches at a corner | Bounded, tt / ss | Mean / most, tt | Mean / most, ss | Mean / most, six tt steps |
|---|---|---|---|---|---|
| setup, rise and fall | 126 | 38 / 26 | 6.9 / 10 | 7.4 / 10 | 7.0 / 10 |
| hold, rise and fall | 126 | 38 / 52 | 7.4 / 11 | 7.1 / 12 | 7.3 / 12 |
| recovery | 18 | 0 / 0 | 5.0 / 7 | 5.9 / 9 | 5.1 / 7 |
| removal | 18 | 0 / 0 | 8.1 / 11 | 7.8 / 10 | 8.1 / 11 |
| pulse width | 24 | 4 / 0 | 4.5 / 11 | 6.3 / 11 | 4.5 / 11 |

No search failed. 47 of the 2,496 searches took 11 or 12 evaluations, and none reached the limit of 13.

The second method at the first point of each kind agreed with the table at every corner (`validate/constraint_second.csv`, run Z). The largest difference is 5.19 ps against a bound of 15.55 ps (dfrtp_1's recovery at ss), and at tt and its steps none exceeds 1.57 ps. For example sdfrtp_1's D hold fall at tt is -120.42 ps in the table and -120.69 ps by bisection. The other edge's table missed the bisection by more than three times the bound each time, the closest being sdfrtp_1's D hold fall at ss (57.46 ps against 17.97 ps).

### Reference, tolerance and drift under sag

Every search takes its reference delay from a run at an ample offset, and the build checks each reference against our own clock-to-Q or clear table of its edge at the related slew and the probe's load of 0.5 fF. In run Z every reference of both flops agreed within the table bound at every corner. The closest is sdfrtp_1's RESET_B pulse at 0.01 ns with CLK high, where the reference is 154.23 ps against the clear's 158.04 ps (3.81 ps against 7.71 ps). The tolerance of a search is capped at a quarter of the table's split threshold, and the evaluation counts above stay under the limit of 13 with that cap.

The constraint drift compares each setup, hold, recovery and removal value at a tt step with our own value at tt_025C_1v80 (`findings/constraint_drift.csv`, run Z2). A change past 5% of the base value or 2 ps is a finding.

| Step | dfrtp_1, findings of 54 points | sdfrtp_1, findings of 126 points |
|---|---|---|
| tt_025C_1v79 | 5 | 2 |
| tt_025C_1v78 | 11 | 5 |
| tt_025C_1v77 | 18 | 21 |
| tt_025C_1v76 | 30 | 37 |
| tt_025C_1v75 | 39 | 61 |
| tt_025C_1v74 | 44 | 72 |

Of the 345 findings, 210 are needs that grow and 135 needs that shrink. The largest is dfrtp_1's removal at related and constrained slews of 1.5 ns at tt_025C_1v74, which grows by 78.10 ps (901.40 to 979.50 ps).

At tt_025C_1v77, 30 mV below the base, dfrtp_1 has 18 findings. Nine are needs that grow (six holds, two setups and one removal) and nine needs that shrink (four recoveries, three setups and two holds). The largest is the removal at a related slew of 1.5 ns and a constrained slew of 0.01 ns, which grows by 27.97 ps (496.57 to 524.54 ps). The largest hold that grows is D hold fall at the same slews, by 15.07 ps (144.96 to 160.03 ps), and D hold rise at a related slew of 0.01 ns and a constrained slew of 1.5 ns shrinks by 17.34 ps (-194.25 to -211.59 ps). Run F3's libraries of dfrtp_1 at tt_025C_1v80 and tt_025C_1v77 hold the same values as run Z's, table for table.

The derates are fitted through zero over the six steps (`findings/constraint_derates.csv`, run Z2), in ps per 10 mV:

| Cell | Kind | Points | Median | Largest | At (related, constrained slew) |
|---|---|---|---|---|---|
| dfrtp_1 | setup | 18 | 1.56 | 7.59 | D setup fall at 0.01, 1.5 ns |
| dfrtp_1 | hold | 18 | -0.41 | -5.90 | D hold rise at 0.01, 1.5 ns |
| sdfrtp_1 | setup | 54 | 3.51 | 11.55 | SCD setup fall at 0.01, 1.5 ns |
| sdfrtp_1 | hold | 54 | -1.15 | -6.75 | SCD hold rise at 0.01, 1.5 ns |

The largest hold derate of each flop is a hold that shrinks under sag. The ci scope builds no flop at a step, so its constraint drift and derate files are empty (run K5).

## Agreement with the kit

Median of abs(own - kit) / abs(kit) over the delay and transition entries, per cell and corner, from signoff's reference check on the unreleased libraries of run Z4 (`kit_medians.csv`). The check compares at our own grid points with the kit's table interpolated there, so a refined grid gives more entries. ebufn_4's figure is taken over the project's own rows at equal external load (`reference/three_state.tt_025C_1v80.csv`), because signoff pairs a three-state output's entries by the written index, which gives 10.51% over 504 entries. ebufn_4 has no ss figure, because it was not measured at ss in run Z4. The flops' figures cover their clock-to-Q and clear tables. The bound is 10%.

| Cell | Entries, tt | tt_025C_1v80 | Entries, ss | ss_n40C_1v28 |
|---|---|---|---|---|
| clkbuf_8 | 252 | 3.32% | 252 | 8.75% |
| a221oi_2 | 2,756 | 8.08% | 2,616 | 10.39% |
| mux2i_1 | 1,120 | 6.09% | 1,344 | 14.49% |
| fa_1 | 2,532 | 10.37% | 1,764 | 20.19% |
| ebufn_4 | 588 | 4.73% | | not measured |
| inv_1 | 528 | 9.11% | 480 | 31.08% |
| nand2_1 | 924 | 7.60% | 644 | 25.76% |
| nor2_1 | 884 | 7.81% | 616 | 23.11% |
| xor2_1 | 1,120 | 10.92% | 1,288 | 17.24% |
| sdfrtp_1 | 356 | 5.26% | 322 | 18.38% |
| dfrtp_1 | 356 | 4.38% | 322 | 19.60% |

At tt every cell meets the bound but xor2_1 and fa_1, and our tables are slower than the kit's at the median for every cell, by 0.45% (clkbuf_8) to 10.92% (xor2_1). At ss only clkbuf_8 meets it. Over the eight tables of ebufn_4 the median runs from 2.80% (three_state_enable rise_transition) to 14.42% (three_state_enable cell_fall).

The flops' constraint tables are compared apart, as signoff's goal figure (`constraint_medians.csv`, run Z). sdfrtp_1's 135 entries lie 7.49% from the kit's at tt and 19.90% at ss, and dfrtp_1's 63 entries 12.60% and 17.73%. Over both flops signoff gives 8.5505% at tt and 18.823% at ss, with no bound. The side study in `side_study.md` gives the medians of a C-only extraction and of the kit's schematic netlist beside these for clkbuf_8 and a221oi_2.

## Held-out gate

Six off-grid points per arc, drawn with seed 1808 strictly inside the refined grid's intervals, are simulated in every side state and compared with the bilinear interpolation of the table. The bound is 5% of the simulated value or 2 ps, whichever is larger. No point at either kit corner or at any step is past its bound. The point of each cell and corner closest to its bound, as error against bound (run Z4, `validate/heldout.csv`):

| Cell | Corner | Error against bound | Where |
|---|---|---|---|
| clkbuf_8 | tt | 0.65 / 4.30 ps | A to X rise_transition, slew 0.215 ns, load 41.0 fF |
| a221oi_2 | tt | 8.39 / 15.19 ps | B1 to Y cell_fall, slew 0.795 ns, load 28.1 fF |
| mux2i_1 | tt | 6.36 / 13.83 ps | A1 to Y cell_fall, slew 0.798 ns, load 9.92 fF |
| fa_1 | tt | 4.42 / 12.96 ps | A to COUT cell_rise, slew 0.458 ns, load 1.10 fF |
| ebufn_4 | tt | 2.06 / 7.54 ps | A to Z cell_rise, slew 0.156 ns, load 1.84 fF outside the cell |
| inv_1 | tt | 4.73 / 19.87 ps | A to Y cell_fall, slew 0.837 ns, load 39.3 fF |
| nand2_1 | tt | 20.48 / 41.84 ps | A to Y fall_transition, slew 1.22 ns, load 107 fF |
| nor2_1 | tt | 2.77 / 6.24 ps | A to Y cell_fall, slew 1.40 ns, load 3.89 fF |
| xor2_1 | tt | 15.06 / 33.00 ps | B to X (negative_unate) cell_fall, slew 1.12 ns, load 49.6 fF |
| sdfrtp_1 | tt | 1.33 / 2.00 ps | RESET_B to Q clear fall_transition, slew 0.359 ns, load 1.04 fF |
| dfrtp_1 | tt | 2.15 / 4.41 ps | RESET_B to Q clear fall_transition, slew 0.981 ns, load 6.40 fF |
| clkbuf_8 | ss | 14.64 / 53.82 ps | A to X cell_rise, slew 1.23 ns, load 10.0 fF |
| a221oi_2 | ss | 34.73 / 71.45 ps | A2 to Y cell_fall, slew 2.74 ns, load 15.4 fF |
| mux2i_1 | ss | 14.25 / 35.50 ps | A1 to Y rise_transition, slew 3.73 ns, load 1.67 fF |
| fa_1 | ss | 5.94 / 24.29 ps | A to COUT fall_transition, slew 0.129 ns, load 11.6 fF |
| inv_1 | ss | 14.98 / 71.41 ps | A to Y cell_fall, slew 2.26 ns, load 32.0 fF |
| nand2_1 | ss | 17.46 / 72.46 ps | B to Y fall_transition, slew 3.95 ns, load 79.7 fF |
| nor2_1 | ss | 14.49 / 53.13 ps | B to Y cell_fall, slew 2.08 ns, load 11.7 fF |
| xor2_1 | ss | 22.20 / 118.03 ps | A to X (negative_unate) cell_fall, slew 4.01 ns, load 26.6 fF |
| sdfrtp_1 | ss | 14.33 / 31.82 ps | RESET_B to Q clear fall_transition, slew 0.0165 ns, load 60.3 fF |
| dfrtp_1 | ss | 7.16 / 45.90 ps | RESET_B to Q clear fall_transition, slew 3.76 ns, load 93.3 fF |

The flops' constraint tables have held-out points of their own (`validate/constraint_heldout.csv`).

## Convergence sample

The four corner points of every table are rerun in the side state slowest for that table with half the maximum step and reltol divided by ten (1e-5). Delay and transition must agree within 0.2% or 0.1 ps. Every point of run Z4 passed, at both kit corners and every step, except one of inv_1 at ss. Its A to Y fall_transition at a 5 ns slew into 0.5 fF differs by 1.049 ps against a bound of 1.031 ps. The step bound, max(ramp, transition)/25, is longest there, and the miss stands in `signoff/pending` as a method miss. The point of each cell and corner closest to its bound (run Z4, `validate/convergence.csv`):

| Cell | Corner | Difference against bound | Where |
|---|---|---|---|
| clkbuf_8 | tt | 0.383 / 1.693 ps | A to X fall_transition, slew 0.01 ns, load 909 fF |
| a221oi_2 | tt | 0.401 / 1.006 ps | C1 to Y fall_transition, slew 1.5 ns, load 96.1 fF |
| mux2i_1 | tt | 0.049 / 0.100 ps | S to Y (positive_unate) fall_transition, slew 1.5 ns, load 0.5 fF |
| fa_1 | tt | 0.072 / 0.112 ps | A to COUT rise_transition, slew 1.5 ns, load 0.5 fF |
| ebufn_4 | tt | 0.051 / 0.139 ps | A to Z rise_transition, slew 1.5 ns, load 0.5 fF outside the cell |
| inv_1 | tt | 0.860 / 1.825 ps | A to Y fall_transition, slew 1.5 ns, load 181 fF |
| nand2_1 | tt | 0.169 / 0.326 ps | A to Y fall_transition, slew 1.5 ns, load 0.5 fF |
| nor2_1 | tt | 0.143 / 0.302 ps | A to Y fall_transition, slew 1.5 ns, load 0.5 fF |
| xor2_1 | tt | 0.156 / 0.330 ps | A to X (negative_unate) fall_transition, slew 1.5 ns, load 0.5 fF |
| sdfrtp_1 | tt | 0.381 / 1.698 ps | CLK to Q fall_transition, slew 0.01 ns, load 183 fF |
| dfrtp_1 | tt | 0.035 / 0.132 ps | RESET_B to Q clear fall_transition, slew 1.5 ns, load 0.5 fF |
| clkbuf_8 | ss | 0.097 / 0.259 ps | A to X fall_transition, slew 5 ns, load 0.5 fF |
| a221oi_2 | ss | 1.388 / 1.824 ps | C1 to Y fall_transition, slew 5 ns, load 42.7 fF |
| mux2i_1 | ss | 1.191 / 1.488 ps | A0 to Y rise_transition, slew 5 ns, load 0.5 fF |
| fa_1 | ss | 1.475 / 2.417 ps | CIN to COUT fall_transition, slew 0.01 ns, load 98.4 fF |
| inv_1 | ss | **1.049 / 1.031 ps** | A to Y fall_transition, slew 5 ns, load 0.5 fF |
| nand2_1 | ss | 1.020 / 1.048 ps | B to Y rise_transition, slew 5 ns, load 0.5 fF |
| nor2_1 | ss | 1.288 / 1.419 ps | B to Y rise_transition, slew 5 ns, load 0.5 fF |
| xor2_1 | ss | 0.643 / 0.998 ps | B to X (negative_unate) fall_transition, slew 5 ns, load 0.5 fF |
| sdfrtp_1 | ss | 0.079 / 0.272 ps | CLK to Q fall_transition, slew 5 ns, load 0.5 fF |
| dfrtp_1 | ss | 0.079 / 0.277 ps | RESET_B to Q clear fall_transition, slew 5 ns, load 0.5 fF |

## Precursor bumps

The largest bump toward the far rail before an edge, over every side state and table point, per arc and output edge (run Z, `validate/precursors.csv`). A precursor must stay under the lower slew threshold, 20% of the swing, and every one of them does, the largest being xor2_1's at ss. The edge, and its ECSM waveform, start after the bump.

| Cell | Arc and edge | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|---|
| xor2_1 | B to X fall, A low | 0.202 V (11.2%) | 0.163 V (12.7%) |
| xor2_1 | B to X rise, A low | 0.104 V (5.8%) | 0.075 V (5.9%) |
| xor2_1 | A to X fall, B low | 0.104 V (5.8%) | 0.073 V (5.7%) |
| ebufn_4 | TE_B to Z enable, fall | 0.170 V (9.4%) | 0.121 V (9.4%) |
| fa_1 | A to SUM fall (positive_unate) | 0.075 V (4.2%) | 0.077 V (6.0%) |
| fa_1 | CIN to SUM fall (positive_unate) | 0.073 V (4.1%) | 0.072 V (5.6%) |
| sdfrtp_1 | RESET_B to Q clear, fall | 0.053 V (2.9%) | 0.068 V (5.3%) |
| dfrtp_1 | RESET_B to Q clear, fall | 0.052 V (2.9%) | 0.067 V (5.2%) |
| ebufn_4 | A to Z fall | 0.052 V (2.9%) | 0.047 V (3.6%) |
| mux2i_1 | S to Y fall (positive_unate) | 0.039 V (2.2%) | 0.023 V (1.8%) |
| mux2i_1 | S to Y rise (positive_unate) | 0.032 V (1.8%) | 0.027 V (2.1%) |
| clkbuf_8 | A to X fall | 0.032 V (1.8%) | 0.033 V (2.6%) |

Each of these lies at the fastest slew (0.01 ns) and the lightest load of its grid (0.5 fF outside the cell), except ebufn_4's enable fall at ss, which lies at the second load (1.19 fF). ebufn_4's figures at ss are taken over the points whose runs all passed, and four points of its enable arc failed there (see "Libraries"). fa_1's other arcs have smaller bumps, the largest 0.070 V (3.9%) for A to COUT fall at tt and 0.064 V (5.0%) for B to SUM fall (positive_unate) at ss. a221oi_2, inv_1, nand2_1 and nor2_1 have none, and neither have the flops' clock-to-Q arcs.

## signoff on the unreleased libraries

As a measurement and not a sign-off, we ran `signoff run signoff/oxdroop_hd.toml -D scope=SCOPE --only liberty,arcs -v` on the unreleased libraries of three scopes:

| Run | Scope | Libraries | liberty | arcs |
|---|---|---|---|---|
| S11 | `ci_unreleased` | run K5, tt_025C_1v80 and ss_n40C_1v28 | 29 of 34 | 134 of 144 |
| S12 | `full_unreleased` | run Z, tt_025C_1v80 and ss_n40C_1v28 | 71 of 72 | 622 of 632 |
| S13 | `full_steps_unreleased` | run Z, the twelve steps | 222 of 276 | 1,728 of 1,728 |

In runs S11 and S12 every cell but ebufn_4 passed every arcs item, so signoff's own ngspice runs agree with our tables within 5% or 2 ps at its chosen grid points, between points and at bends, for xor2_1's split arcs too. Run S12 passed 34 items of sdfrtp_1 and 24 of dfrtp_1 at each kit corner, with every constraint kind at its point. ebufn_4 passed its two input capacitances and six of its timing items, and failed the other ten in both runs. signoff puts the whole written index on Z as an external capacitor, one Z capacitance more than the table's run, so its runs are slower than the tables. For example, A to Z fall at a slew of 38.09 ps and a written index of 28.55 fF gives 209.2 ps in ngspice against the table's 191.2 ps. This reading of the index is why ebufn_4 stands on its 'tool:' rows.

The liberty items that fail are all presence items. In run S11 they are the five cells that the ci scope builds at tt only (a221oi_2, dfrtp_1, ebufn_4, inv_1 and nand2_1), which the ci scope file also lists at ss. In run S12 the one failure is ebufn_4 at ss_n40C_1v28, where it has no table. Run S13 is described under "Dropped-supply libraries".

signoff notes that it does not simulate three_state_disable, and that it compares setup, hold, recovery, removal, pulse width and pin capacitance only roughly. The second methods of `method.md` stand in for the disable arc and the constraints. It also notes that its device models are those of `libs.tech/combined`, and that those of `libs.tech/ngspice` can give delays 15% apart.

## Supply sweep and drift

Every arc of the full scope but the disable arc was run at the first, middle and last index of both axes, in every side state, at the family base, six 10 mV steps below it and direct drops of 25 and 45 mV (10,854 transients, run Z). The ci scope runs the three points on the diagonal instead of all nine (`method.md`).

- 889 of the 1,188 arc, edge and point combinations set their own delay and were fitted. 294 are ramp-dominated and listed in `sweep/derates.csv` with both figures.
- Every fit but one stayed under the residual limit (worst 0.00059 in the log, limit 0.001) and met the direct runs at 25 and 45 mV (worst 0.00066 on the ratio, limit 0.005), both at fa_1's A to SUM rise at ss (slew 0.01 ns, load 0.5 fF). The miss is nor2_1's A to Y rise at ss (slew 0.01 ns, load 0.5 fF) with a residual of 0.00337.
- The sweep runs ebufn_4 at ss_n40C_1v28 too. Its enable runs with A=1 fail there at two points (slews 0.01 and 0.224 ns, load 0.5 fF) on the same small reversal as in characterisation, so four combinations have no fit.
- xor2_1 is fitted at 108 of its 144 combinations, and ebufn_4 at 52 of its 72. The others are ramp-dominated, apart from ebufn_4's four failed ones.

Drop derate per 10 mV, the class's worst over its cells, arcs, edges and points (the layout of Table V in Section 5.1 of the near-threshold study), from `sweep/classes.csv` of run Z:

| Family base | INV | BUF | NAND | XOR | NOR | MUX | DFF | AOI | FA | TRI |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.00960 | 1.01175 | 1.00960 | 1.01448 | 1.01218 | 1.01176 | 1.01188 | 1.01268 | 1.01403 | 1.01345 |
| ss_n40C_1v28 | 1.06869 | 1.06602 | 1.06869 | 1.07232 | 1.07377 | 1.07304 | 1.06707 | 1.07269 | 1.07080 | 1.06918 |

Each figure is the fit's delay ratio at a drop of 10 mV. The fit is quadratic in the log of the ratio, ln r = a x + b x² with x the drop in units of 10 mV, so the ratio at a larger drop is the fit's own, which `sweep/derates.csv` gives with its a and b and at the direct drops of 25 and 45 mV, and not the figure raised to the power of the drop over 10 mV.

DFF's worst point is sdfrtp_1's clock-to-Q rise, at the slowest clock into the heaviest load at tt and at the fastest clock into the heaviest load at ss. The flops degrade per 10 mV like the gates here: above INV, NAND, BUF and MUX and below the other five classes at tt, and below every class but BUF at ss. The study's ordering, with flip-flops degrading most, does not show in these cells at these supplies. TRI's worst point is the data arc's rise at the slowest slew and heaviest load at tt, and the enable arc's rise at the fastest slew and heaviest load at ss.

`sweep/drift.csv` compares the extracted delay and transition at each step with the shipped table of the family base at the same point, each sense of a split arc with the kit's table of the same sense, and each three-state arc with the kit's group of the same timing type. Median of the absolute difference over the entries of the nine sweep points, ramp-dominated points included (run Z):

| Cell | tt at the base | tt 60 mV below | ss at the base | ss 60 mV below |
|---|---|---|---|---|
| clkbuf_8 | 3.9% | 6.1% | 10.1% | 25.2% |
| a221oi_2 | 7.5% | 13.2% | 10.4% | 18.2% |
| mux2i_1 | 4.3% | 9.3% | 14.0% | 21.3% |
| fa_1 | 9.8% | 16.8% | 21.0% | 33.1% |
| ebufn_4 | 4.6% | 8.7% | 14.5% | 29.7% |
| inv_1 | 9.8% | 11.2% | 31.9% | 22.0% |
| nand2_1 | 9.5% | 15.7% | 27.5% | 20.0% |
| nor2_1 | 8.0% | 12.2% | 25.0% | 17.4% |
| xor2_1 | 11.5% | 17.1% | 19.1% | 48.3% |
| sdfrtp_1 | 6.1% | 15.4% | 17.6% | 23.7% |
| dfrtp_1 | 4.8% | 11.0% | 17.4% | 23.1% |

ebufn_4's ss figures are taken over 64 entries instead of 72, because the two failed points have no drift rows. At tt every cell moves further from the shipped table as the supply sags. At ss the median falls with the sag for inv_1, nand2_1 and nor2_1, and rises for the other eight.

## Findings

The findings stage compares every measured cell with the kit's tables at every point of the kit's grid, and every dropped step of the sweep with the shipped table of its family base (`method.md`). A finding is a point past 5% or 2 ps, and its error is the kit's value less ours, negative where the kit is optimistic. The ramp kind compares a ramp of the table's slew with the ECSM waveform, both played into the playback receiver (see "ECSM playback").

In the ci scope (run K7), 1,699 of the 2,809 compared points of the kit's grids are findings, 1,436 of them optimistic, and 671 of the 972 drift points at the six steps of each family, 653 of them optimistic. The ramp error adds 5 findings over 123 points, all of them optimistic. Per cell and corner, with the median signed error of rising and falling output edges over every compared point of the delay and transition tables:

| Cell | Corner | Findings | Compared | Median rise | Median fall |
|---|---|---|---|---|---|
| a221oi_2 | tt_025C_1v80 | 707 | 980 | -6.82% | -7.80% |
| clkbuf_8 | tt_025C_1v80 | 42 | 196 | 1.95% | -3.20% |
| clkbuf_8 | ss_n40C_1v28 | 151 | 196 | 15.87% | 6.57% |
| dfrtp_1 | tt_025C_1v80 | 189 | 357 | -15.65% | -2.76% |
| ebufn_4 | tt_025C_1v80 | 268 | 492 | 2.94% | -9.63% |
| inv_1 | tt_025C_1v80 | 110 | 196 | -21.46% | 1.69% |
| nand2_1 | tt_025C_1v80 | 232 | 392 | -15.95% | -3.16% |

Run K7's datasheets give each cell's count and worst finding of every kind. For a221oi_2 at tt_025C_1v80 there are 707 kit findings, and the worst is its C1 to Y rise_transition at slew 0.122 ns and load 96.1 fF, 1,618.62 ps in the kit against 1,853.64 ps, 12.68% optimistic. The stage took 0.7 s of run K5.

### Full scope

The full scope's findings come from run Z5. The product's `make libs` stops at the proof's SDF read-back check before the findings are written (see "Proof"). Run Z5 built the full scope with that check printing its misses instead of stopping, and found the ramp error at the sweep's nine points of each table instead of at every table point.

In run Z5, 9,655 of the 13,040 compared points of the kit's grids are findings, 6,347 of them optimistic, and 11,639 of the drift points at the twelve steps, 9,496 of them optimistic. The ramp error gives 176 findings at the sweep's points, 116 of them optimistic. No arc or table is on one side only. ebufn_4 has no table at ss_n40C_1v28, where four of its enable runs fail as glitches (`oxdroop:miss:small_reversal_before_edge`), and it has no kit or ramp points there. Its drift at the ss steps comes from the sweep and is counted. The ten worst kit and drift points, by absolute error (run Z5), and the ten worst ramp points of run Y1, which played run Z5's libraries again with the ramp error at every point of every written table (2,653 findings over 34,580 points):

| Cell | Arc | Table | Corner | Point | Extracted (ps) | Kit (ps) | Error (ps) | Error | Past in table |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 1.775 ns, load 0.1198 pF | 8025.60 | 4974.78 | -3050.82 | -38.01% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.07937 ns, load 0.1198 pF | 8025.57 | 4976.28 | -3049.29 | -37.99% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.01 ns, load 0.1198 pF | 8025.41 | 4976.63 | -3048.78 | -37.99% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.2236 ns, load 0.1198 pF | 8025.25 | 4978.48 | -3046.77 | -37.96% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 5 ns, load 0.1198 pF | 8025.54 | 4981.68 | -3043.86 | -37.93% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.02817 ns, load 0.1198 pF | 8025.27 | 4985.02 | -3040.25 | -37.88% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.63 ns, load 0.1198 pF | 8025.47 | 5013.92 | -3011.55 | -37.52% | 43 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | slew 0.01 ns, load 0.1183 pF | 7936.41 | 4934.19 | -3002.22 | -37.83% | 49 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | slew 0.2236 ns, load 0.1183 pF | 7936.20 | 4949.72 | -2986.48 | -37.63% | 49 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | slew 0.02817 ns, load 0.1183 pF | 7936.24 | 4951.74 | -2984.51 | -37.61% | 49 |

| Cell | Arc | Table | Corner | Step | Point | Extracted (ps) | Kit (ps) | Error (ps) | Error | Past in table |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.01 ns, load 0.1198 pF | 12702.55 | 4976.63 | -7725.92 | -60.82% | 8 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.2236 ns, load 0.1198 pF | 12702.57 | 4978.48 | -7724.09 | -60.81% | 8 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 5 ns, load 0.1198 pF | 12702.80 | 4981.68 | -7721.13 | -60.78% | 8 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.01 ns, load 0.1183 pF | 12557.25 | 4934.19 | -7623.06 | -60.71% | 9 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.2236 ns, load 0.1183 pF | 12557.29 | 4949.72 | -7607.57 | -60.58% | 9 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 5 ns, load 0.1183 pF | 12557.54 | 4991.44 | -7566.10 | -60.25% | 9 |
| dfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 5 ns, load 0.1137 pF | 12167.75 | 4997.73 | -7170.02 | -58.93% | 9 |
| dfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.2236 ns, load 0.1137 pF | 12167.20 | 5010.22 | -7156.98 | -58.82% | 9 |
| dfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.01 ns, load 0.1137 pF | 12167.22 | 5035.25 | -7131.97 | -58.62% | 9 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v23 | slew 0.01 ns, load 0.1198 pF | 11658.33 | 4976.63 | -6681.69 | -57.31% | 8 |

| Cell | Arc | Edge | Corner | Point | Waveform (ps) | Ramp (ps) | Error (ps) | Error | Past in table |
|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.63 ns, load 0.09461 pF | 3653.37 | 3352.39 | -300.98 | -8.24% | 16 |
| nand2_1 | A to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.01 ns, load 0.09461 pF | 3321.95 | 3020.97 | -300.98 | -9.06% | 16 |
| nand2_1 | A to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 1.202 ns, load 0.09461 pF | 3960.36 | 3659.44 | -300.92 | -7.60% | 16 |
| nand2_1 | A to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.07937 ns, load 0.09461 pF | 3358.85 | 3057.97 | -300.89 | -8.96% | 16 |
| nand2_1 | A to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.4268 ns, load 0.09461 pF | 3544.53 | 3243.79 | -300.74 | -8.48% | 16 |
| nand2_1 | B to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.02817 ns, load 0.09461 pF | 3339.79 | 3039.21 | -300.58 | -9.00% | 17 |
| nand2_1 | B to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.63 ns, load 0.09461 pF | 3662.40 | 3361.85 | -300.54 | -8.21% | 17 |
| nand2_1 | B to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.01 ns, load 0.09461 pF | 3329.28 | 3028.79 | -300.49 | -9.03% | 17 |
| nand2_1 | A to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 0.2236 ns, load 0.09461 pF | 3435.78 | 3135.29 | -300.48 | -8.75% | 16 |
| nand2_1 | B to Y negative_unate combinational | fall | ss_n40C_1v28 | slew 1.202 ns, load 0.09461 pF | 3966.68 | 3666.25 | -300.42 | -7.57% | 17 |

The worst kit and drift points are rise transitions at the heaviest load of the kit's grid at ss, where the kit's value lies about 38% below ours at the base and about 60% below ours at ss_n40C_1v22. The worst ramp points are nand2_1's falls at ss into 94.6 fF, where the ramp arrives about 301 ps before the waveform. Of run Y1's 2,653 ramp findings, 2,146 are a221oi_2's, 2,606 lie on falling edges and 2,269 are optimistic. Per cell and corner (run Z5), the median signed error of rising and falling output edges over every compared point of the delay and transition tables:

| Cell | tt_025C_1v80 rise | fall | ss_n40C_1v28 rise | fall | tt_025C_1v74 rise | fall | ss_n40C_1v22 rise | fall |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | 1.95% | -3.20% | 15.87% | 6.57% | -3.44% | -9.00% | -19.52% | -26.67% |
| a221oi_2 | -6.82% | -7.80% | -4.03% | 17.92% | -12.09% | -12.26% | -39.01% | 4.56% |
| mux2i_1 | -7.14% | -4.40% | -4.31% | 29.05% | -12.80% | -9.25% | -30.65% | 14.60% |
| fa_1 | -13.59% | -3.01% | -22.38% | 22.36% | -19.83% | -8.46% | -48.64% | -14.05% |
| ebufn_4 | 2.94% | -9.63% | no table | no table | -2.94% | -14.30% | -22.22% | -25.44% |
| inv_1 | -21.46% | 1.69% | -36.36% | 35.12% | -26.65% | -2.06% | -59.27% | 20.29% |
| nand2_1 | -15.95% | -3.16% | -22.40% | 35.57% | -21.17% | -7.78% | -50.27% | 16.46% |
| nor2_1 | -15.50% | -1.74% | -24.66% | 25.27% | -21.49% | -5.86% | -52.88% | 12.92% |
| xor2_1 | -13.47% | -6.83% | -20.17% | 10.84% | -19.15% | -11.32% | -49.79% | -2.71% |
| sdfrtp_1 | -16.66% | -3.16% | -30.26% | 20.02% | -22.10% | -7.89% | -54.62% | -13.70% |
| dfrtp_1 | -15.65% | -2.76% | -27.70% | 21.24% | -20.19% | -6.97% | -52.92% | -13.82% |

The two step columns compare the deepest step, 60 mV below its base, with the base's shipped tables at the sweep's nine points a table, and `findings.md` of the run gives every step. We read the table as follows:

- At ss the kit is optimistic on rising edges and pessimistic on falling edges for every cell measured there but clkbuf_8, on which it is pessimistic on both edges.
- At tt the kit is optimistic on the rising edges of every cell but clkbuf_8 and ebufn_4. The rising median is the larger in size for eight of the eleven cells (a221oi_2, clkbuf_8 and ebufn_4 are the others).
- At tt_025C_1v74 the kit is optimistic on both edges of every cell. At ss_n40C_1v22 it is optimistic on every rising edge and on the falling edges of clkbuf_8, fa_1, ebufn_4, xor2_1 and both flops.

The step medians are taken over the sweep's points and the base medians over the kit's whole grid, so the two are not compared here. `findings.md` of run Z2 also gives the flops' constraint drift at the tt steps, where 345 of 1,080 points are findings. The stage took 18.7 s of run Z2.

## ECSM playback

The playback stage plays every written ECSM waveform into an extracted clkbuf_8 with 20 fF on X, and at six off-grid points of each arc and output edge compares its arrival with the transistor-level chain (`method.md`, "Playback"). The bound is 5% of the chain's arrival or 2 ps, whichever is larger. Run K7 gives the ci scope and run Z5 the full scope.

The receiver's input capacitance, to its threshold and over the whole swing, and the least load played back, 1.25 times the first (run Z4):

| Corner | To the threshold, rise / fall (fF) | Over the swing, rise / fall (fF) | Least load, rise / fall (fF) |
|---|---|---|---|
| tt_025C_1v80 | 3.336 / 2.788 | 4.248 / 4.246 | 4.170 / 3.485 |
| tt_025C_1v79 | 3.349 / 2.776 | 4.243 / 4.241 | 4.186 / 3.470 |
| tt_025C_1v78 | 3.353 / 2.748 | 4.238 / 4.236 | 4.191 / 3.435 |
| tt_025C_1v77 | 3.358 / 2.760 | 4.233 / 4.231 | 4.197 / 3.450 |
| tt_025C_1v76 | 3.363 / 2.753 | 4.227 / 4.225 | 4.203 / 3.441 |
| tt_025C_1v75 | 3.368 / 2.746 | 4.222 / 4.220 | 4.211 / 3.432 |
| tt_025C_1v74 | 3.372 / 2.744 | 4.217 / 4.215 | 4.215 / 3.430 |
| ss_n40C_1v28 | 2.987 / 2.693 | 3.636 / 3.634 | 3.733 / 3.366 |
| ss_n40C_1v27 | 2.966 / 2.695 | 3.625 / 3.624 | 3.708 / 3.369 |
| ss_n40C_1v26 | 2.905 / 2.696 | 3.614 / 3.613 | 3.632 / 3.370 |
| ss_n40C_1v25 | 2.891 / 2.684 | 3.603 / 3.602 | 3.614 / 3.356 |
| ss_n40C_1v24 | 2.885 / 2.684 | 3.592 / 3.591 | 3.606 / 3.355 |
| ss_n40C_1v23 | 2.932 / 2.688 | 3.581 / 3.580 | 3.665 / 3.360 |
| ss_n40C_1v22 | 2.917 / 2.694 | 3.570 / 3.569 | 3.646 / 3.368 |

Runs Z5 and K7 measured the same figures, K7 at its four corners (tt_025C_1v80, tt_025C_1v77, ss_n40C_1v28 and ss_n40C_1v25). Every grid starts at 0.5 fF outside the cell. Each table's loads from 0.5 fF up to the least load of its edge and corner are not played back, and the held-out gate covers them. `playback/playback.md` lists them by table. No waveform in either run failed the check at the grid points against its written delay and transition.

No point of the ci scope (run K7) is past its bound. The worst point of each cell and corner, by its error over its bound:

| Cell | Corner | Points | Worst | Waveform | Chain | Error | Bound |
|---|---|---|---|---|---|---|---|
| a221oi_2 | tt_025C_1v80 | 60 | B1 to Y fall, slew 0.5862 ns, 4.56 fF | 330.22 ps | 337.06 ps | 6.85 ps | 16.85 ps |
| a221oi_2 | tt_025C_1v77 | 60 | B1 to Y fall, slew 0.01531 ns, 3.94 fF | 210.15 ps | 215.62 ps | 5.47 ps | 10.78 ps |
| clkbuf_8 | tt_025C_1v80 | 12 | A to X fall, slew 0.3895 ns, 4.86 fF | 425.79 ps | 433.52 ps | 7.73 ps | 21.68 ps |
| clkbuf_8 | tt_025C_1v77 | 12 | A to X rise, slew 0.507 ns, 5.68 fF | 367.44 ps | 373.24 ps | 5.80 ps | 18.66 ps |
| clkbuf_8 | ss_n40C_1v28 | 12 | A to X fall, slew 0.04803 ns, 226 fF | 2,329.61 ps | 2,365.98 ps | 36.37 ps | 118.30 ps |
| clkbuf_8 | ss_n40C_1v25 | 12 | A to X fall, slew 0.07319 ns, 235 fF | 2,789.12 ps | 2,833.74 ps | 44.62 ps | 141.69 ps |
| dfrtp_1 | tt_025C_1v80 | 18 | RESET_B to Q clear fall, slew 0.01243 ns, 3.49 fF | 340.34 ps | 345.74 ps | 5.40 ps | 17.29 ps |
| ebufn_4 | tt_025C_1v80 | 24 | TE_B to Z enable fall, slew 0.01475 ns, 3.56 fF outside the cell | 256.55 ps | 261.15 ps | 4.60 ps | 13.06 ps |
| inv_1 | tt_025C_1v80 | 12 | A to Y fall, slew 0.3732 ns, 5.67 fF | 270.33 ps | 277.99 ps | 7.66 ps | 13.90 ps |
| nand2_1 | tt_025C_1v80 | 24 | A to Y fall, slew 0.01317 ns, 3.89 fF | 196.86 ps | 202.70 ps | 5.84 ps | 10.13 ps |

In every worst point the waveform arrives before the chain.

The ramp error of the ci scope (run K7) is found at the sweep's three points a table. Of its 123 points, 5 are findings, all at the fastest slew and lightest load (0.01 ns, 0.5 fF), where the ramp arrives 9.80 to 17.96 ps early (5.01% to 8.91%), because a ramp of the table's slew leaves out the edge's slow tail. The largest error of each class and corner:

| Class | Corner | Arc | Point | Waveform | Ramp | Error | Past the bound |
|---|---|---|---|---|---|---|---|
| AOI | tt_025C_1v80 | a221oi_2 A1 to Y fall | slew 1.5 ns, 96.1 fF | 1,117.14 ps | 1,144.46 ps | +27.31 ps (+2.44%) | no, the worst past it is A1 to Y fall at 0.01 ns and 0.5 fF, -17.47 ps (-8.90%) |
| AOI | tt_025C_1v77 | a221oi_2 A1 to Y fall | slew 1.5 ns, 96.1 fF | 1,152.30 ps | 1,179.90 ps | +27.60 ps (+2.40%) | no, the worst past it is A1 to Y fall at 0.01 ns and 0.5 fF, -17.96 ps (-8.91%) |
| BUF | tt_025C_1v80 | clkbuf_8 A to X rise | slew 0.1225 ns, 21.3 fF | 299.18 ps | 292.62 ps | -6.56 ps (-2.19%) | no |
| BUF | tt_025C_1v77 | clkbuf_8 A to X rise | slew 0.1225 ns, 21.3 fF | 307.06 ps | 300.28 ps | -6.78 ps (-2.21%) | no |
| BUF | ss_n40C_1v28 | clkbuf_8 A to X fall | slew 5 ns, 439.5 fF | 6,550.78 ps | 6,356.05 ps | -194.73 ps (-2.97%) | no |
| BUF | ss_n40C_1v25 | clkbuf_8 A to X fall | slew 5 ns, 439.5 fF | 7,069.16 ps | 6,854.58 ps | -214.58 ps (-3.04%) | no |
| DFF | tt_025C_1v80 | dfrtp_1 CLK to Q rise | slew 0.1225 ns, 9.35 fF | 579.55 ps | 570.89 ps | -8.67 ps (-1.50%) | no |
| INV | tt_025C_1v80 | inv_1 A to Y fall | slew 1.5 ns, 181.3 fF | 1,619.08 ps | 1,645.44 ps | +26.36 ps (+1.63%) | no |
| NAND | tt_025C_1v80 | nand2_1 A to Y fall | slew 1.5 ns, 166.6 fF | 1,948.85 ps | 1,963.83 ps | +14.98 ps (+0.77%) | no |
| TRI | tt_025C_1v80 | ebufn_4 A to Z rise | slew 0.1225 ns, 10.5 fF outside the cell | 347.12 ps | 334.71 ps | -12.41 ps (-3.58%) | no, the worst past it is TE_B to Z enable rise at 0.01 ns and 0.5 fF, -9.80 ps (-5.01%) |

The full scope finds the ramp error at every table point, and its findings are given under "Findings".

In the full scope (run Z5), 6 of the 2,280 points miss their bound. The worst point of each cell and corner, as error against bound in ps, with the misses in bold:

| Cell | tt_025C_1v80 | tt_025C_1v79 | tt_025C_1v78 | tt_025C_1v77 | tt_025C_1v76 | tt_025C_1v75 | tt_025C_1v74 | ss_n40C_1v28 |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | 7.73 / 21.68 | 4.75 / 18.54 | 6.23 / 17.28 | 5.80 / 18.66 | **100.03 / 57.21** | 5.72 / 24.20 | 8.01 / 23.26 | 36.37 / 118.30 |
| a221oi_2 | 6.85 / 16.85 | 4.05 / 9.13 | 7.73 / 16.02 | 5.47 / 10.78 | 5.05 / 11.51 | 5.67 / 11.13 | 5.13 / 11.24 | 43.20 / 47.95 |
| mux2i_1 | 31.41 / 39.45 | 8.01 / 12.53 | **79.84 / 34.39** | 14.09 / 20.89 | **33.74 / 31.52** | 25.95 / 39.91 | 10.55 / 17.84 | 38.66 / 48.76 |
| fa_1 | **95.42 / 59.61** | not measured | not measured | not measured | not measured | not measured | not measured | 89.00 / 320.88 |
| ebufn_4 | 4.60 / 13.06 | 4.46 / 13.25 | 4.53 / 13.37 | 9.53 / 23.79 | **52.88 / 28.39** | 5.34 / 13.78 | 10.17 / 25.17 | no table |
| inv_1 | 7.66 / 13.90 | 3.87 / 8.78 | 3.91 / 8.83 | 5.70 / 12.00 | 12.84 / 25.86 | 11.42 / 15.87 | 4.13 / 9.26 | 20.58 / 50.92 |
| nand2_1 | 5.84 / 10.13 | 9.17 / 14.39 | **94.21 / 73.37** | 7.11 / 10.50 | 15.53 / 19.98 | 7.33 / 10.70 | 7.16 / 10.64 | 31.10 / 49.78 |
| nor2_1 | 12.80 / 16.42 | 4.32 / 9.11 | 10.34 / 16.69 | 8.91 / 14.43 | 9.44 / 18.35 | 15.22 / 18.52 | 11.23 / 21.87 | 27.47 / 61.35 |
| xor2_1 | 31.18 / 32.81 | not measured | not measured | not measured | not measured | not measured | not measured | 34.22 / 48.31 |
| sdfrtp_1 | 5.50 / 17.48 | 9.82 / 30.46 | 6.88 / 18.53 | 5.79 / 18.05 | 5.79 / 18.23 | 5.89 / 18.39 | 13.23 / 36.33 | 74.93 / 262.22 |
| dfrtp_1 | 5.40 / 17.29 | 5.49 / 17.45 | 5.56 / 17.74 | 5.62 / 17.90 | 7.08 / 20.10 | 5.82 / 18.30 | 6.84 / 18.55 | 47.16 / 154.51 |

All six misses lie into loads of 36.4 fF to 832 fF at slews of 0.0145 to 0.137 ns, where the waveform arrives 5.35% to 11.61% after the chain (`oxdroop:miss:playback_heavy_load`).

clkbuf_8, the only cell at the ss steps, passes at each of them, its worst point using 0.21 to 0.32 of its bound.

Run Q built the probe scope (clkbuf_8, fa_1 and mux2i_1 at tt_025C_1v80 and its six steps) with the three cells' netlists of before the re-extraction, on the code of run Z2, whose transition tables took the state of the largest delay. Of the 1,176 points that each run has for these cells, 771 lie at the same slew and load in both, among them every miss of either run. The misses of run Z2, with run Q's figure at the same point:

| Cell | Corner | Arc and edge | Slew, load | Waveform / chain, run Z2 | Error against bound, run Z2 | Error against bound, run Q |
|---|---|---|---|---|---|---|
| fa_1 | tt_025C_1v80 | A to SUM (positive_unate) fall | 0.0282 ns, 112 fF | 1,287.71 / 1,192.29 ps | **95.42 / 59.61 ps** | **103.96 / 57.55 ps** |
| fa_1 | tt_025C_1v79 | CIN to COUT fall | 0.01468 ns, 87.9 fF | 1,084.67 / 989.61 ps | **95.06 / 49.48 ps** | **100.54 / 47.26 ps** |
| fa_1 | tt_025C_1v79 | B to COUT fall | 0.02061 ns, 86.2 fF | 1,101.68 / 1,032.91 ps | **68.77 / 51.65 ps** | **73.49 / 50.04 ps** |
| fa_1 | tt_025C_1v79 | A to COUT fall | 0.06239 ns, 123 fF | 1,325.24 / 1,266.47 ps | 58.77 / 63.32 ps | **70.28 / 59.82 ps** |
| mux2i_1 | tt_025C_1v78 | S to Y (positive_unate) fall | 0.1052 ns, 50.0 fF | 767.66 / 687.83 ps | **79.84 / 34.39 ps** | **83.67 / 33.79 ps** |
| nand2_1 | tt_025C_1v78 | B to Y rise | 0.03576 ns, 152 fF | 1,561.54 / 1,467.33 ps | **94.21 / 73.37 ps** | not in the probe scope |
| clkbuf_8 | tt_025C_1v76 | A to X fall | 0.1366 ns, 832 fF | 1,244.30 / 1,144.27 ps | **100.03 / 57.21 ps** | **104.17 / 56.19 ps** |
| fa_1 | tt_025C_1v76 | CIN to COUT fall | 0.01916 ns, 116 fF | 1,266.39 / 1,138.80 ps | **127.58 / 56.94 ps** | **135.63 / 54.47 ps** |
| mux2i_1 | tt_025C_1v76 | S to Y (positive_unate) fall | 0.1121 ns, 36.4 fF | 664.04 / 630.31 ps | **33.74 / 31.52 ps** | **36.33 / 31.01 ps** |
| ebufn_4 | tt_025C_1v76 | A to Z fall | 0.01449 ns, 106 fF outside the cell | 620.73 / 567.85 ps | **52.88 / 28.39 ps** | not in the probe scope |
| a221oi_2 | ss_n40C_1v28 | A1 to Y fall | 0.0227 ns, 4.28 fF | 889.60 / 937.83 ps | **48.24 / 46.89 ps** | not in the probe scope |
| a221oi_2 | ss_n40C_1v28 | A1 to Y fall | 0.06317 ns, 3.76 fF | 903.87 / 952.51 ps | **48.64 / 47.63 ps** | not in the probe scope |
| a221oi_2 | ss_n40C_1v28 | A2 to Y fall | 0.02216 ns, 3.51 fF | 896.79 / 944.33 ps | **47.54 / 47.22 ps** | not in the probe scope |

Nine of run Z2's misses lie at tt_025C_1v80 and the tt steps, into loads of 36.4 fF to 832 fF at slews of 0.0145 to 0.137 ns. There the waveform arrives 5.35% to 11.61% after the chain. The other three are falls of a221oi_2 at ss_n40C_1v28 into 3.51 to 4.28 fF, just above the least load of 3.366 fF, where the waveform arrives 5.03% to 5.14% before the chain.

Run Q misses at 8 of its 1,176 points. It misses at each of run Z2's seven misses of the three cells, by a little more each time, and also at fa_1's A to COUT fall at tt_025C_1v79, which run Z2 passes 4.64% late. The same arcs and steps miss with both sets of netlists, so the miss belongs to the playback and not to the netlists. Its cause has not been found. Each cell and corner with a miss is left out there and stands in `signoff/pending` with its figure (`oxdroop:miss:playback_heavy_load`). ebufn_4 at tt_025C_1v76 is also left out on its 'tool:' row, and a221oi_2 at ss_n40C_1v28 for its kit median.

The stage took 274.1 s of run K5 on two workers, with no cache hits: 11 s for the eight receiver runs, 74 s for 492 waveform runs (246 at the ramp points and 246 at the gate's points) and 187 s for 264 chain runs. Its workers spent 338.1 s in `tran` and 86.0 s in 18 loads, out of 546.5 s.

In the full scope the ramp error at every table point takes most of the stage's time. Run Z played the full scope on seven workers from an empty cache, taking 15 s for 28 receiver runs, 2,824 s for 87,210 waveform runs and 568 s for 3,033 chain runs. Run Z2 was served every one of these runs from run Z's cache (90,271 hits) and took 181.4 s for the stage. Its workers still spent 333.0 s in `tran` and 425.7 s in 82 loads, as `oxdroop:miss:playback_chain_cache` describes for the ci scope. Run Y1, on six workers sharing the cache of runs Z3 to Z5, took 2,816 s for 71,440 waveform runs and 181 s for 2,979 chain runs.

## Proof

The proof stage maps acc4 onto every unreleased library of the scope, times its three worst setup paths in OpenSTA, builds each as a transistor-level chain, and reads the SDF back in a fresh session (`method.md`, "Proof"). The error is OpenSTA's arrival less the chain's, over the chain's, and the bound is 10%.

In the ci scope, run K6 mapped acc4 at tt_025C_1v80 only, as run K5 did, with the same paths and figures:

| Library | Mapped | Cells of acc4, or what the library lacks |
|---|---|---|
| unreleased tt_025C_1v80 | yes | 17 inv_1, 24 nand2_1, 1 a221oi_2, 4 dfrtp_1 |
| unreleased tt_025C_1v77 | no | holds a221oi_2 and clkbuf_8, lacks INV, NAND/NOR and dfrtp_1 |
| unreleased ss_n40C_1v28 and ss_n40C_1v25 | no | hold clkbuf_8 only, lack INV, NAND/NOR and dfrtp_1 |
| released tt_025C_1v80 | no | holds a221oi_2, clkbuf_8, inv_1 and nand2_1, lacks dfrtp_1 |
| released tt_025C_1v77, ss_n40C_1v28 and ss_n40C_1v25 | no | hold the cells of the unreleased library of the same corner |

abc needs the buffer (clkbuf_8) in the library to map, and places none in acc4 in either scope. The paths at tt_025C_1v80:

| Path | Cells | Edges at Q and D | OpenSTA | ngspice chain | Error |
|---|---|---|---|---|---|
| _83_ to _85_ | dfrtp_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, a221oi_2, inv_1, nand2_1, dfrtp_1 | fall, rise | 1.1726 ns | 1.1461 ns | +2.32% |
| _83_ to _84_ | dfrtp_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, inv_1, dfrtp_1 | fall, fall | 1.0500 ns | 1.0263 ns | +2.30% |
| _83_ to _83_ | dfrtp_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, inv_1, dfrtp_1 | fall, rise | 0.8452 ns | 0.8366 ns | +1.03% |

OpenSTA's arrival lies above the chain on all three, by 8.6 to 26.6 ps. a221oi_2 took its state 2 on the first path, the slowest at the table points around OpenSTA's slew and load, and every other cell its only state. Every net on the paths loaded its driver with the sum of its pins' capacitance for the edge within 1 aF. The SDF read back gave each arrival within 1 fs of the first session's, against bounds of 8.5 to 11.5 fs, and neither OpenSTA session printed a warning. The SDF holds dfrtp_1's RESET_B to Q arc as zero (`oxdroop:proof:sdf_clear_arc`).

The stage took 35.7 s of run K5 on two workers, with 41.0 s in `tran` and 15.1 s in the three chains' loads.

In the full scope, run Z2 mapped acc4 at both kit corners and at every tt step:

| Library | Mapped | Cells of acc4, or what the library lacks |
|---|---|---|
| unreleased tt_025C_1v80 and ss_n40C_1v28 | yes | 2 inv_1, 6 nand2_1, 3 nor2_1, 6 xor2_1, 4 dfrtp_1 |
| unreleased tt_025C_1v79 to tt_025C_1v74 | yes | 9 inv_1, 7 nand2_1, 20 nor2_1, 1 a221oi_2, 4 dfrtp_1 |
| unreleased ss_n40C_1v27 to ss_n40C_1v22 | no | hold clkbuf_8 only, lack INV, NAND/NOR and dfrtp_1 |
| released, every corner and step | no | lack dfrtp_1, and every one but tt_025C_1v80 lacks INV too |

The paths, with the figures of the six tt steps given as their range:

| Corner | Path | Cells | Edges at Q and D | OpenSTA | ngspice chain | Error |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | _33_ to _35_ | dfrtp_1, xor2_1, 4 nand2_1, xor2_1, dfrtp_1 | fall, rise | 1.1290 ns | 1.1292 ns | -0.01% |
| tt_025C_1v80 | _33_ to _34_ | dfrtp_1, xor2_1, 2 nand2_1, xor2_1, dfrtp_1 | fall, rise | 0.9916 ns | 0.9912 ns | +0.04% |
| tt_025C_1v80 | _33_ to _33_ | dfrtp_1, 2 xor2_1, dfrtp_1 | fall, rise | 0.8234 ns | 0.8273 ns | -0.47% |
| ss_n40C_1v28 | _33_ to _35_ | dfrtp_1, xor2_1, 4 nand2_1, xor2_1, dfrtp_1 | rise, rise | 6.8904 ns | 6.8444 ns | +0.67% |
| ss_n40C_1v28 | _33_ to _34_ | dfrtp_1, xor2_1, 2 nand2_1, xor2_1, dfrtp_1 | rise, rise | 6.1679 ns | 6.1203 ns | +0.78% |
| ss_n40C_1v28 | _33_ to _33_ | dfrtp_1, 2 xor2_1, dfrtp_1 | rise, rise | 5.2698 ns | 5.2554 ns | +0.27% |
| tt_025C_1v79 to tt_025C_1v74 | _74_ to _75_ | dfrtp_1, inv_1, 2 nor2_1, inv_1, 4 nor2_1, dfrtp_1 | fall, fall | 1.1877 to 1.2594 ns | no edge at D | not measured |
| tt_025C_1v79 to tt_025C_1v74 | _74_ to _74_ | dfrtp_1, inv_1, 2 nor2_1, inv_1, 2 nor2_1, dfrtp_1 | fall, fall | 1.0383 to 1.1002 ns | 1.0176 to 1.0789 ns | +1.98% to +2.03% |
| tt_025C_1v79 to tt_025C_1v74 | _73_ to _73_ | dfrtp_1, nor2_1, inv_1, nand2_1, 2 nor2_1, dfrtp_1 | fall, rise | 0.8460 to 0.8940 ns | 0.8354 to 0.8836 ns | +1.18% to +1.27% |

Every chain that gives an edge at D lies within the bound. At the kit corners the two agree within 0.47% at tt and OpenSTA lies 0.27% to 0.78% above the chain at ss. Every net on the 24 paths loaded its driver with the sum of its pins' capacitance for the edge within 1 aF.

The chain of path 1 cannot be measured at any tt step. Its D reads 0.000 V at the clock edge and at the end, because the path runs through nor2_1 _64_ and _65_, whose other inputs follow nets of the same path. OpenSTA times the path as sensitised, and the chain builder has no rule for a side input that a path net drives the other way. The failed chain fails the run, and dfrtp_1, inv_1 and nor2_1 are left out at every tt step with this reason (`oxdroop:proof:reconvergent_path`).

The SDF read back misses at both kit corners. There acc4 maps onto xor2_1, whose two arcs from each input (positive_unate and negative_unate, without `when`) are written as two IOPATHs of the same pins without COND. The fresh session then times the same paths with other arrivals (runs Z and Z2):

| Corner | Path | Without SDF | With SDF | Difference | Bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | _33_ to _35_ | 1.129037 ns | 1.160312 ns | +31.3 ps | 7.5 fs |
| tt_025C_1v80 | _33_ to _34_ | 0.991581 ns | 1.021483 ns | +29.9 ps | 5.5 fs |
| tt_025C_1v80 | _33_ to _33_ | 0.823437 ns | 0.825893 ns | +2.5 ps | 3.5 fs |
| ss_n40C_1v28 | _33_ to _35_ | 6.890394 ns | 7.109366 ns | +219.0 ps | 7.5 fs |
| ss_n40C_1v28 | _33_ to _34_ | 6.167907 ns | 6.338705 ns | +170.8 ps | 5.5 fs |
| ss_n40C_1v28 | _33_ to _33_ | 5.269770 ns | 5.059432 ns | -210.3 ps | 3.5 fs |

This check stops the product's `make libs` (run Z) in its proof stage, so run Z writes no findings, released libraries or gate verdicts, and no full-scope library is released. Run Z2, which printed these misses and went on, gives the full scope's figures. The tt steps map without xor2_1, and every arrival read back there agrees within 2 fs, against bounds of 6.5 to 9.5 fs. Neither session printed a warning at any mapped library. The SDF needs the arcs' `when` (`oxdroop:proof:sdf_split_arcs`, `oxdroop:arc:when`). Every SDF of run Z2 also holds dfrtp_1's RESET_B to Q arc as zero.

The stage took 72.2 s of run Z2 on seven workers for its 24 chains, with 285.7 s in `tran` and 128.7 s in 24 loads.

## Bench overhead

Each stage's pools record the time their workers lived, the time ngspice spent in `tran` commands and in circuit loads, the cache hits and the workers' idle tails (`method.md`, Bench). Run C36, `.ci/run` on two workers from an empty cache, gave:

| Stage | Wall | Transients | Worker time | In `tran` | Loads | In loads | Idle | Rest | Worker time over `tran` |
|---|---|---|---|---|---|---|---|---|---|
| characterise | 952.2 s | 5,046 | 1,900.6 s | 1,316.4 s | 30 | 131.0 s | 30.4 s | 422.8 s | 1.44 |
| characterise steps | 444.9 s | 3,161 | 887.4 s | 575.6 s | 8 | 34.0 s | 16.4 s | 261.4 s | 1.54 |
| report_dcalc | 5.7 s | | 5.6 s | 0.4 s | 1 | 4.3 s | 0.1 s | 0.9 s | 15.78 |
| sweep | 150.6 s | 864 | 300.6 s | 180.3 s | 10 | 45.7 s | 12.0 s | 62.6 s | 1.67 |
| playback | 236.5 s | | 471.2 s | 295.8 s | 16 | 72.8 s | 15.0 s | 87.6 s | 1.59 |
| proof | 37.7 s | | 74.1 s | 42.0 s | 3 | 16.8 s | 13.3 s | 2.0 s | 1.76 |
| all stages | | 9,932 | 3,639.5 s | 2,410.4 s | 68 | 304.5 s | 87.3 s | 837.4 s | 1.51 |

The workers lived 1.51 times as long as their transients took. A load took 4.5 s on average, and the 68 loads were 8% of the worker time. The rest, 23%, is all else a worker does between its transients and loads (its start, the reading of each run's vectors, the reductions, `alterparam` and `reset`), which we did not time apart.

## Stage times

The runs of the current netlists:

| Stage | Run C36, ci scope, 2 workers, empty cache | Run Z, full scope, 7 workers, empty cache |
|---|---|---|
| tests | 152 s (1,140 passed and the listed miss) | |
| refine | | about 2,020 s (32,737 transients over three checks) |
| characterise the kit corners | 952 s (5,046 transients) | about 1,270 s (13,561 table points and 497 convergence, pull and second-method runs) |
| characterise the steps | 445 s (3,161 transients) | about 5,360 s (41,832 table points and 1,529 more) |
| sweep | 151 s (864 transients) | 845 s (10,854 transients) |
| playback | 237 s | about 3,410 s (28 receiver runs, 87,210 waveform runs and 3,033 chain runs) |
| proof | 38 s | stopped at the SDF read-back |
| signoff's faults check | 618 s (10 entries) | |
| whole `.ci/run` or `make libs` | 2,630 s | 3 hours 37 minutes, beside runs K5, D1, D2 and F3 for part of it |

Run C36 ran on a clean clone with an empty HOME, bound to two cores, while other jobs used the others. Run Z's stage times are read from the progress lines of its log, because it stopped before printing its table. a221oi_2 now meets its kit median at tt, so the ci scope builds it at tt_025C_1v77 as well, and its 2,985 transients there are most of the steps stage.

Earlier runs, on the ci and full scopes of their day:

| Stage | Run C9, ci scope, nine sweep points, 2 workers | Run C11, ci scope, three sweep points, 2 workers | Run C13, ci scope with sdfrtp_1 at tt, 2 workers | Run U, full scope, 5 workers | Run V, full scope with both flops, 5 workers |
|---|---|---|---|---|---|
| extract (eleven cells) | 6.2 s | 5.6 s | 2.3 s | 2.3 s | 1.8 s |
| characterise, with held-out points, convergence sample and second methods | 1,141 s (3,098 transients) | 1,037 s (3,098 transients) | 1,247 s (5,252 transients) | 1,379 s (6,947 transients) | 1,481 s (13,162 transients) |
| kit medians (signoff reference) | 9.1 s | 7.5 s | 2.5 s | 7.5 s | 3.3 s |
| sweep | 1,306 s (4,050 transients) | 447 s (1,350 transients) | 271 s (1,512 transients) | 1,564 s (9,396 transients) | 980 s (10,854 transients) |
| whole `.ci/run` or `make libs` | 3,134 s, of which signoff's faults check 400 s | 2,082 s, of which signoff's faults check 318 s | 1,874 s, of which signoff's faults check 239 s | | 2,477 s |

Runs C9 and U shared the machine of eight cores (2 + 5 workers) for most of C9, so their times are an upper bound. C9 took 52 minutes, past the 45 that CI may take on two workers, so the ci scope now sweeps three points a table. Run C11 ran alone on the machine and took 34.7 minutes, with 488 tests passed and the listed miss, and signoff OPEN only on the rows of `signoff/pending`. Runs M and N of the earlier release took 826 s and 1,895 s to characterise and 1,100 s and 2,044 s to sweep.

Run C13 ran with its processes bound to two cores of the eight while run V used five others, and took 31.2 minutes with 641 tests passed and the listed miss, and signoff OPEN only on the rows of `signoff/pending`. Its transient count holds each constraint search's evaluations and reference run. The ci scope builds sdfrtp_1 at tt only (`limited` in `flow.toml`), and the full scope builds both flops at both corners. The narrowing was chosen before run C13, from trial characterisations of sdfrtp_1 alone in which its ss runs took as long as its tt runs. A ci scope with sdfrtp_1 at ss as well was not run on two cores.

With the refined grids and the step libraries:

| Stage | Run C16, ci scope with a221oi_2 at ss, 2 workers | Run C17, ci scope with a221oi_2 at tt only, 2 workers | Run W, full scope with twelve steps, 5 workers |
|---|---|---|---|
| refine (full scope only) | | | 1,889 s (23,976 transients) |
| characterise the kit corners | 1,994 s (8,616 transients) | 1,394 s (6,159 transients) | 1,335 s (17,700 transients) |
| kit medians | 4.4 s | 2.6 s | 4.2 s |
| characterise the steps | 34 s (66 transients) | 23 s (66 transients) | 3,723 s (29,816 transients) |
| sweep | 295 s (1,512 transients) | 168 s (945 transients) | 864 s (10,854 transients) |
| whole `.ci/run` or `make libs` | 2,915 s, of which signoff's faults check 395 s | 1,929 s, of which signoff's faults check 211 s | 7,843 s |

Runs C16 and C17 ran bound to two cores of the eight while run W used five others, on clean clones with an empty HOME, and ended with exit 0, 730 tests passed and the listed miss, and signoff OPEN only on the rows of `signoff/pending`. C16 took 48.6 minutes, past the 45 that CI may take, because a221oi_2's refined grids at ss hold 2,301 runs of a point in every state against 1,029 on the kit's grid. The ci scope therefore builds a221oi_2 at tt only (`limited` in `flow.toml`, and `oxdroop:scope:ci`), and C17 took 32.2 minutes. Run C18, at the final code and alone on the machine, took 31.6 minutes (1,256 s to characterise, 202 s to sweep). Run W made 82,346 transients in 2 hours 11 minutes on five workers. Its steps stage is dominated by the flops' constraint searches at the six tt steps (1,872 searches), and its refine stage checks every committed grid again. We did not count how many of the sweep's runs the cache served from the steps.

With the three-state load index, on clean clones with an empty HOME and bound to two cores:

| Stage | Run C20, ebufn_4 at both kit corners and both steps | Run C21, the same, alone on the machine | Run C22, ebufn_4 at tt only, alone on the machine |
|---|---|---|---|
| characterise the kit corners | 1,973 s (6,159 transients) | 1,978 s (6,159 transients) | 1,512 s (5,742 transients) |
| characterise the steps | 175 s (963 transients) | 125 s (963 transients) | 22 s (66 transients) |
| report_dcalc | 10.7 s | 9.4 s | 3.5 s |
| sweep | 247 s (945 transients) | 200 s (945 transients) | 195 s (864 transients) |
| whole `.ci/run` | 2,839 s, of which signoff's faults check 282 s | 2,830 s, of which signoff's faults check 334 s | 2,100 s, of which signoff's faults check 210 s |

Every block of run C21 took about 1.5 times as long as the same block of run C18 (a221oi_2's first block 124 s against 81 s), with nothing else running, so the machine was slower than on the day of run C18. C21 was past 45 minutes, and the ci scope now builds ebufn_4 at tt_025C_1v80 only (`oxdroop:scope:ci`). Run C22 on that scope took 35.0 minutes.

With the ci scope of the plan (inv_1, nand2_1 and dfrtp_1 at tt_025C_1v80, dfrtp_1 in sdfrtp_1's place), on clean clones with an empty HOME and bound to two cores:

| Stage | Run C29, sdfrtp_1 at tt | Run C31, inv_1, nand2_1 and dfrtp_1 at tt |
|---|---|---|
| tests | about 300 s | 167 s |
| characterise the kit corners | 2,228 s (5,742 transients) | 943 s (4,851 transients) |
| characterise the steps | 42 s (66 transients) | 35 s (66 transients) |
| sweep | 199 s (864 transients) | 158 s (864 transients) |
| playback | 169 s | 195 s |
| proof | | 43 s |
| signoff's faults check | 602 s (9 entries) | 753 s (10 entries) |
| whole `.ci/run` | 3,557 s | 2,329 s |

Run C31 ended in 38.8 minutes, within the 45 that CI may take on two cores, though the end of run C30 and a test run shared the machine with it. Run C35, with the flops' second reference and capped tolerance and the proof's chains in the run cache, ended in 30.6 minutes alone on the machine, and runs C32 and C34 in 48.6 and 49.9 minutes with other runs beside them. Its workers lived 2,712.9 s for 6,328 transients, 1.58 times the 1,716.9 s in `tran`, with 56 loads taking 314.8 s. dfrtp_1's 66 constraint searches replace sdfrtp_1's 246.

## Runs

| Run | Commit | Command | Jobs | Date |
|---|---|---|---|---|
| B | 651c8e2, before the terminal change | `make libs` on a clean clone, empty cache | 3 | 2026-12-20 |
| N | ce1af00, the terminal change | `make libs` on a clean clone, empty cache; its first gate failed on the old pending rows, and `oxdroop gate --scope full` passed with the rows renewed from its figures | 3 | 2026-12-20 |
| N2 | d167dff | `make libs` in the clone of run N, served from its cache (45.6 s to characterise, 42.4 s to sweep); the same verdicts, and the gate passed | 3 | 2026-12-20 |
| M | ce1af00 | `make bench` on a clean clone | 2 | 2026-12-20 |
| S2 | ce1af00 | `signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs`, on the unreleased libraries of run N | | 2026-12-20 |
| P | ce1af00 | Magic with `oxdroop/extract/extract.tcl` on a copy of the inv_1 layout with one more label, `rlabel locali s 177 114 177 114 0 Y`; the figures read from its `.res.ext` | | 2026-12-20 |
| F | 105bfd3 | `make libs`, the run of the earlier release, whose figures run B repeats | 4 | 2026-12-20 |
| U | 75fcb61, the three-state arcs | `make libs` in the working tree, whose cache held only runs of the earlier reduction code, so every point was simulated; the gate passed | 5 | 2026-12-20 |
| C9 | 2a74ab2 | `.ci/run` on a clean clone with an empty HOME, nine sweep points a table in the ci scope, beside run U | 2 | 2026-12-20 |
| S4 | 75fcb61 | `signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs`, on the unreleased libraries of run U | | 2026-12-20 |
| C11 | cb9398a | `.ci/run` on a clean clone with an empty HOME, three sweep points a table in the ci scope, alone on the machine | 2 | 2026-12-20 |
| V | a9f38c0, the flops | `make libs` on a clean clone with an empty HOME, from an empty cache; its gate failed on the missing rows of the flops, and `oxdroop gate --scope full` passed with the rows written from its figures | 5 | 2026-12-20 |
| C13 | ecadd10 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside run V | 2 | 2026-12-20 |
| S6 | ecadd10 | `signoff run signoff/oxdroop_hd.toml -D scope=ci_unreleased --only liberty,arcs`, on the unreleased libraries of run C13 | | 2026-12-20 |
| S7 | a9f38c0 | `signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs`, on the unreleased libraries of run V | | 2026-12-20 |
| C15 | 8f3eeda | `.ci/run` on a clean clone with an empty HOME and the default worker count, after the review's last mends: exit 0 in 810 s, 647 tests passed and the listed miss, the same verdicts, signoff OPEN only on the rows of `signoff/pending` | 8 | 2026-12-20 |
| C14 | 01b26bb | `.ci/run` on a clean clone with an empty HOME and the default worker count, alone on the machine: exit 0 in 914 s, 647 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending` | 8 | 2026-12-20 |
| R | 782967e | the refine stage of `oxdroop libs --scope full` run alone (`refine.refine`), from an empty cache, which wrote the refined grids | 6 | 2026-12-20 |
| R2 | c169a56 | the refine stage again from run R's cache, which wrote the same grids and each grid's remaining miss | 8 | 2026-12-20 |
| K | a571e92 | `oxdroop libs --scope ci` served from the cache of runs R and of a first ci run, with the refined grids; the sample Liberty files and the ci pending rows come from it | 3 | 2026-12-20 |
| W | a571e92 | `make libs` on a clean clone with an empty HOME, from an empty cache; its gate failed on the missing rows of the steps, and `oxdroop gate --scope full` passed with the rows written from its figures (commit b2703e6) | 5 | 2026-12-20 |
| C16 | 9a10166 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside run W: exit 0 in 2,915 s | 2 | 2026-12-20 |
| C17 | 8fbcee8 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside run W, with a221oi_2 at tt only in the ci scope: exit 0 in 1,929 s | 2 | 2026-12-20 |
| C18 | ea0d868 | `.ci/run` on a clean clone with an empty HOME, bound to two cores, alone on the machine: exit 0 in 1,893 s, 731 tests passed and the listed miss, the verdicts of run C17, signoff OPEN only on the rows of `signoff/pending` | 2 | 2026-12-20 |
| S8 | a571e92 | `signoff run signoff/oxdroop_hd.toml -D scope=full_steps_unreleased --only liberty,arcs`, on the unreleased step libraries of run W | | 2026-12-20 |
| S9 | a571e92 | `signoff run signoff/oxdroop_hd.toml -D scope=full --only liberty,arcs,reference`, on the released libraries of run W | | 2026-12-20 |
| R3 | 36dd3f0 with the three-state load index in the working tree (committed as 210d7c9) | the refine stage alone (`refine.refine`) for ebufn_4 at both kit corners, from run W's cache, which wrote its grids in external loads: the same splits as run R | 5 | 2026-12-21 |
| K2 | 210d7c9 | `oxdroop libs --scope ci` and `oxdroop gate --scope ci` on a clean clone, from the cache of runs W and R3 | 3 | 2026-12-21 |
| X | 210d7c9 | `oxdroop libs --scope full` on a clean clone, from the cache of runs W, R3 and K2, beside run K2; its refine stage wrote the committed grids unchanged; its gate failed on ebufn_4's old rows, and passed with the rows written from its figures | 4 | 2026-12-21 |
| S10 | 210d7c9 | `signoff run` of a configuration holding ebufn_4 alone at tt_025C_1v80, `--only arcs`, on the unreleased library of run K2 | | 2026-12-21 |
| C20 | 271ec75 | `.ci/run` on a clean clone with an empty HOME, bound to two cores: exit 2 in 2,839 s, because the two report_dcalc fault entries said `report_dcalc`, which the build prints without a fault too | 2 | 2026-12-21 |
| C21 | f5d3762 | `.ci/run` on a clean clone with an empty HOME, bound to two cores, alone on the machine: exit 0 in 2,830 s, 837 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, every fault caught or on its row | 2 | 2026-12-21 |
| K3 | 60df649 | `oxdroop libs --scope ci` and `oxdroop gate --scope ci` on a clean clone from the cache of runs X and K2, with ebufn_4 at tt only in the ci scope: the gate passed | 5 | 2026-12-21 |
| C22 | 60df649 | `.ci/run` on a clean clone with an empty HOME, bound to two cores, alone on the machine: exit 0 in 2,100 s, 837 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, seven fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| C23 | a90ac3d | `.ci/run` on a clean clone with an empty HOME, bound to two cores, alone on the machine, after the last reading of the change: exit 0 in 2,092 s, 837 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending` | 2 | 2026-12-21 |
| Y | cfb8026 | `make libs` on a clean clone, from the cache of a first attempt at 37ea987 that was stopped in its refine stage; its refine stage wrote the committed grids unchanged; stopped in its steps stage after characterising both kit corners and writing their unreleased libraries | 6 | 2026-12-21 |
| Y2 | cfb8026 | the sweep stage of the full scope alone (`sweep.sweep` on every pair of the scope), from run Y's cache; the ss pairs were run beside it by a second process into the same cache | 4 + 4 | 2026-12-21 |
| F1 | 5ca65ea | `python -m oxdroop findings --scope full` on run Y's unreleased libraries and run Y2's `drift.csv` | | 2026-12-21 |
| K4 | 37ea987 | `make libs-ci gate-ci` on a clean clone, beside run Y; then `python -m oxdroop findings --scope ci` at cfb8026 on its outputs; its sweep supplies `tests/cases/findings/drift.csv` | 2 | 2026-12-21 |
| C24 | 5ca65ea | `.ci/run` on a clean clone with an empty HOME and the default worker count, beside run Y2 for its last 25 minutes: exit 0 in about 45 minutes, 888 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, seven fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 8 | 2026-12-21 |
| C25 | 2c7e0b7 | `.ci/run` on a clean clone with an empty HOME and the default worker count, alone on the machine: exit 0 in 33 minutes (characterise 1,145 s, sweep 192 s, findings 0.4 s), 888 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, seven fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 8 | 2026-12-21 |
| P1 | da8633f with the rest of d5909a6 unfinished | `python -m oxdroop libs --scope ci` on the working tree, then `python -m oxdroop playback --scope ci` with the chain in every side state: 276 waveform runs and 372 chain runs, no point past its bound | 6 | 2026-12-21 |
| P2 | d5909a6, before its blocks were grouped by cell | `python -m oxdroop libs --scope ci` in run P1's folder, from its cache, with the chain in the states slowest around each point (150 chain runs, playback 66 s), then `python -m oxdroop gate --scope ci`: exit 0 | 8 | 2026-12-21 |
| P3 | d5909a6 | `python -m oxdroop playback --scope ci` on run P2's outputs with an empty cache, alone on the machine: 6 min 13 s | 2 | 2026-12-21 |
| C26 | ab1b504 | `.ci/run` on a clean clone with an empty HOME, bound to two cores: exit 0 in 6,387 s (characterise 4,028 s, sweep 491 s, playback 309 s, signoff's faults check 1,022 s), 956 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, eight fault entries caught with `playback_ns_as_ps` among them, and `ebufn_4_enable_swapped` on its 'tool:' row; run C27 and other jobs ran on the other cores for much of it | 2 | 2026-12-21 |
| C27 | baad857 | `.ci/run` on a clean clone with an empty HOME, bound to the other six cores beside run C26: exit 0 in 3,109 s (characterise 1,568 s, sweep 356 s, playback 290 s), 956 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, the same fault entries caught | 6 | 2026-12-21 |
| C28 | dfbaee8 | `.ci/run` on a clean clone with an empty HOME and the default worker count, alone on the machine: exit 0 in 2,885 s (characterise 1,449 s, sweep 276 s, playback 282 s, signoff's faults check 437 s), 955 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, eight fault entries caught with `playback_ns_as_ps` among them, and `ebufn_4_enable_swapped` on its 'tool:' row | 8 | 2026-12-21 |
| M2 | a792a1e | `make bench` on a clean clone with an empty HOME, bound to two cores beside runs C29 and C30: exit 0 in 2,726 s, with the overhead table under Bench overhead | 2 | 2026-12-21 |
| C29 | 970b8d8 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside runs M2 and C30 and a design review's ngspice runs: exit 0 in 3,557 s (characterise 2,228 s, sweep 199 s, playback 169 s, signoff's faults check 602 s), signoff OPEN only on the rows of `signoff/pending`, eight fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| C30 | 3f253b2 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside runs M2, C29 and C31 for most of it: exit 0 in 3,101 s, signoff OPEN only on the rows of `signoff/pending`, eight fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| C31 | fd27573 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside the end of run C30 and a test run: exit 0 in 2,329 s (characterise 943 s, sweep 158 s, playback 195 s, proof 43 s, signoff's faults check 753 s), 1,063 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, nine fault entries caught with `path_side_input_swapped` among them, and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| C35 | 0f38f8b | `.ci/run` on a clean clone with an empty HOME, bound to two cores, alone on the machine: exit 0 in 1,838 s (tests 180 s, characterise 859 s, sweep 134 s, playback 140 s, proof 31 s, signoff's faults check 433 s), 1,097 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, nine fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| C34 | aeac934 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside the end of run C32 and a test run: exit 0 in 2,991 s (tests 205 s, characterise 1,275 s, sweep 211 s, playback 225 s, proof 54 s, signoff's faults check 920 s), 1,096 tests passed and the listed miss, signoff OPEN only on the rows of `signoff/pending`, nine fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| C32 | b6478d3 | `.ci/run` on a clean clone with an empty HOME, bound to two cores beside a run stopped later and test runs: exit 0 in 2,915 s (characterise 1,086 s, sweep 226 s, playback 249 s, proof 46 s, signoff's faults check 1,064 s), signoff OPEN only on the rows of `signoff/pending`, nine fault entries caught and `ebufn_4_enable_swapped` on its 'tool:' row | 2 | 2026-12-21 |
| F2 | d6a6448 (its tree before the commit) | `python tests/cases/findings/flop_steps.py` on two workers: dfrtp_1 at tt_025C_1v80 and tt_025C_1v77, 230 transients and 66 constraint searches each, with no failed run | 2 | 2026-12-21 |
| E | fcaf078 | plain ngspice decks of clkbuf_8 (A to X, 10 fF), nand2_1 (A to Y with B high, 5 fF) and mux2i_1 (A0 to Y with S low, 5 fF) at tt, input slew 0.1 ns, with the committed netlists and with copies in which both ends of every coupling capacitor are spread over both networks in proportion to extresist's node figures | 1 | 2026-12-22 |
| Z | fcaf078 | `make libs` on a clean clone from an empty cache: its refine stage split the grids again, and it stopped in its proof stage at the SDF read-back (exit 2 from make) | 7 | 2026-12-22 |
| R4 | 83d0eee | the refine stage alone (`refine.refine` on scope `full`) from run Z's cache, on the grids run Z wrote: no split, and each grid's miss of its last check, committed as 0da4b97 | 2 | 2026-12-22 |
| K5 | 0da4b97 | `make libs-ci gate-ci` on a clean clone, its kit corners served from run Z's cache; the samples and findings cases come from it | 2 | 2026-12-22 |
| D1 | 0da4b97 | `OXDROOP_JOBS=1 python -m oxdroop.study --kind c --scope study` | 1 | 2026-12-22 |
| D2 | 0da4b97 | `OXDROOP_JOBS=1 python -m oxdroop.study --kind schematic --scope study` | 1 | 2026-12-22 |
| F3 | 1d865a3 | `python tests/cases/findings/flop_steps.py` from run Z's cache | 1 | 2026-12-22 |
| Z2 | a9f9a7a with a measurement change | `oxdroop libs --scope full` and `oxdroop gate --scope full` from run Z's cache, in a copy whose SDF read-back check printed its misses instead of stopping the stage; a measurement, not the product's build | 7 | 2026-12-22 |
| Q | a9f9a7a with the three netlists of da3707c | `oxdroop libs --scope probe`, a scope of clkbuf_8, fa_1 and mux2i_1 at tt_025C_1v80 and its six steps written for this run, with the netlists of before the capacitance repair and the committed grids | 7 | 2026-12-22 |
| S11 | 0da4b97 | `signoff run signoff/oxdroop_hd.toml -D scope=ci_unreleased --only liberty,arcs -v` on run K5's unreleased libraries | | 2026-12-22 |
| S12 | a9f9a7a | the same with `-D scope=full_unreleased` on run Z's unreleased kit-corner libraries | | 2026-12-22 |
| S13 | a9f9a7a | the same with `-D scope=full_steps_unreleased` on run Z's unreleased step libraries | | 2026-12-22 |
| S14 | a9f9a7a | `signoff run signoff/oxdroop_hd.toml -D scope=full --only liberty,arcs,reference -v` on run Z2's released libraries | | 2026-12-22 |
| G1, G2 | the rows of `signoff/pending` at the final commit | `oxdroop gate --scope full` on run Z2's outputs and `oxdroop gate --scope ci` on run K5's: exit 0 | | 2026-12-22 |
| C36 | 10eb98d | `.ci/run` on a clean clone with an empty HOME, bound to two cores: 2,630 s, 1,140 tests passed and the listed miss, signoff FAIL only on its rebuilt check, which found the two ss sample libraries missing (added after it), liberty and faults OPEN on the rows of `signoff/pending`; its four ci libraries equal run K5's byte for byte after the first line | 2 | 2026-12-22 |
| Z3 | b992f7f | `python -m oxdroop libs --scope full` on a clone, its cache partly filled by an earlier start of the code of 119c03b that was stopped in its characterise stage (the bench's code, which keys the cache, is the same): its refine stage split two grids in its first check and none in its second, committed as eca99ec, and it was then stopped by hand | 7 | 2026-12-23 |
| K6 | eca99ec | `python -m oxdroop libs --scope ci` and `oxdroop gate --scope ci` on a clone, sharing run Z3's cache | 2 | 2026-12-23 |
| F4 | 64f9505 | `python tests/cases/findings/flop_steps.py`, sharing the same cache | 1 | 2026-12-23 |
| Z4 | eca99ec with two measurement changes | `oxdroop libs --scope full` and `oxdroop gate --scope full` on a clone sharing the same cache, in a copy whose SDF read-back check printed its misses instead of stopping the stage and whose full scope found the ramp error at the sweep's points (`ramp_points = "sweep"`); a measurement, not the product's build | 6 | 2026-12-23 |
| C37 | 64f9505 | `.ci/run` on a clean clone with an empty HOME, bound to two cores while run Z4 used six others: 3,179 s, exit 0, SIGNOFF OPEN with liberty and faults open on the rows of `signoff/pending` | 2 | 2026-12-23 |
| C38 | 24c0a30 | `.ci/run` on a clean clone with an empty HOME, bound to two cores with the machine otherwise idle: 3,003 s, exit 0, 1,156 tests passed and the listed miss, SIGNOFF OPEN with liberty and faults open on the rows of `signoff/pending` | 2 | 2026-12-23 |
| C39 | d63140f | `.ci/run` on a clean clone with an empty HOME, on seven workers and not bound: 1,701 s, exit 0, 1,157 tests passed and the listed miss, SIGNOFF OPEN with liberty and faults open on the rows of `signoff/pending` | 7 | 2026-12-23 |
| K7 | 2ceddda | `python -m oxdroop libs --scope ci` and `oxdroop gate --scope ci` on a clone, sharing run Z4's cache; the samples and the findings cases come from it; its files equal run K6's byte for byte but a221oi_2's ECSM waveforms and datasheets, the playback, the ramp error and the release verdicts' playback figures | 2 | 2026-12-23 |
| Z5 | 2ceddda with the two measurement changes of run Z4 | `oxdroop libs --scope full` and `oxdroop gate --scope full` on a clone sharing the same cache; its figure files equal run Z4's byte for byte but the ECSM waveforms, the playback, the ramp error, the datasheets and the release; a measurement, not the product's build | 6 | 2026-12-23 |
| Y1 | 2ceddda | `oxdroop playback --scope full` and `oxdroop findings --scope full` on a copy of run Z5's build whose flow.toml takes back the measurement change of the ramp error, so that it is found at every table point as the product does, sharing the same cache; its chain rows equal run Z5's | 6 | 2026-12-23 |

The commits after ce1af00 changed the step's handling of a terminal outside the network (now an error), the tests and the documents. The extraction at the final commit writes the same eleven netlists byte for byte. The commits after 75fcb61 changed the tests, the documents, the ci scope's sweep points and the cache key (which now holds the kind of run), none of which changes a measured value. The commits after a9f38c0 moved the constraints' goal to the unreleased scope files, renamed the datasheet's constraint rows, keyed the output threshold in the cache, derived the clock arc's sense from next_state and wrote the pending rows and documents, none of which changes a measured value either. Run C14 gave run C13's verdicts and pending rows.

Commit f53b525 split `release.py` into `gate.py`, `datasheet.py` and `release.py` with no change of behaviour, and commit 36dd3f0 carried its three call sites in `cli.py`. At 284b817, and at 284b817 with the split's files and those call sites, `oxdroop gate --scope full` on run W's outputs and `oxdroop gate --scope ci` on run C19's gave byte-identical output and exit status 0, and the suite gave 732 passed and the listed miss. The same held for planted changes to run C19's outputs (a flipped, doubled and out-of-scope verdict, a missing library, a stray corner folder, missing pending rows, a removed held-out row and a `nan` figure), each of which gave the same output and exit status 1 before and after.

After runs K2, X and S10, the review of the three-state load index (G7 in `design_review.rst`) changed a three-state output's `max_capacitance` to the last external load plus Z's larger capacitance, and the planted patches were brought up to the new writer. Neither changes a table or a figure of those runs.

