# Results

## Libraries

Every cell of the full scope is measured at both kit corners on the refined grids, and every cell whose family base met its kit median is measured at that family's six steps (run W, and run X for ebufn_4). clkbuf_8, fa_1 and mux2i_1 are released at tt_025C_1v80 and at each of the six tt steps. No cell is released at ss_n40C_1v28. ebufn_4 meets its kit median at both corners once its loads are paired with the kit's at equal external load, so it is measured at all twelve steps, and it is left out everywhere on its 'tool:' row (see "Three-state buffer"). Each left-out cell stands in `signoff/pending` with the figures below.

| Cell | tt_025C_1v80 | tt steps (1v79 to 1v74) | ss_n40C_1v28 | ss steps (1v27 to 1v22) |
|---|---|---|---|---|
| clkbuf_8 | released | released at all six | kit median 12.27% | not measured |
| a221oi_2 | kit median 11.27%, midpoint 4.88 ps against 2.00 ps | not measured | kit median 10.65% | not measured |
| mux2i_1 | released | released at all six | kit median 15.69% | not measured |
| fa_1 | released | released at all six | kit median 25.14% | not measured |
| ebufn_4 | tool: three-state output (kit median 4.40%) | tool: three-state output at all six | tool: three-state output (kit median 8.77%), midpoint 171.31 ps against 2.00 ps | tool: three-state output at all six, and held-out 268.56 ps against 2.21 ps at ss_n40C_1v26 |
| inv_1 | kit median 11.92% | not measured | kit median 28.26% | not measured |
| nand2_1 | kit median 13.59% | not measured | kit median 25.24% | not measured |
| nor2_1 | kit median 12.66% | not measured | kit median 22.59%, convergence 1.210 ps against 1.090 ps, derate fit residual 0.00310 | not measured |
| xor2_1 | kit median 11.70% | not measured | kit median 16.66% | not measured |
| sdfrtp_1 | constraint held-out 123.25 ps against 22.20 ps, midpoint 10.04 ps against 8.01 ps | constraint held-out at each step | kit median 22.67%, constraint held-out 288.01 ps against 46.71 ps | not measured |
| dfrtp_1 | constraint held-out 101.47 ps against 17.66 ps, midpoint 9.66 ps against 9.61 ps | constraint held-out at each step | kit median 22.99%, constraint held-out 431.78 ps against 60.47 ps | not measured |

Run X repeated run W from its cache with the three-state load index, after the refine stage had rebuilt ebufn_4's grids in external loads (run R3). Every cell but ebufn_4 gave run W's figures and verdicts.

The refined grids removed every held-out miss of the delay and slew tables that run V had: a221oi_2's at tt, mux2i_1's and ebufn_4's at ss and nor2_1's at tt. The cells they left out are still out for their kit medians, and three of them now for a midpoint that still misses after the third refinement pass. The ci scope (clkbuf_8 and ebufn_4 at both kit corners, a221oi_2 and sdfrtp_1 at tt, and the steps tt_025C_1v77 and ss_n40C_1v25) gave the same verdicts and figures in runs K and C17. The unreleased libraries in `build/SCOPE/unreleased/` hold every measured cell at every corner and step, with a datasheet for each.

## Dropped-supply libraries

Each tt step has a library of its own with clkbuf_8, fa_1 and mux2i_1, all from run W. The held-out worst is the largest share of its bound over the three cells' tables. signoff's arcs check passed every item of the unreleased step libraries (run S8, 177 items a step, the two flops among them), and of the released ones (run S9, 119 items a library, the same at tt_025C_1v80). Its liberty check passed every item of the cells written in both runs, and listed each left-out cell and each ss corner, all of which stand in `signoff/pending`.

| Step | Cells written | Held-out worst | signoff arcs, unreleased (S8) | signoff arcs, released (S9) |
|---|---|---|---|---|
| tt_025C_1v79 | clkbuf_8, fa_1, mux2i_1 | 16.2 ps against 33.9 ps (mux2i_1 A0 to Y cell_fall at slew 1.18 ns, load 45 fF) | 177 of 177 | 119 of 119 |
| tt_025C_1v78 | clkbuf_8, fa_1, mux2i_1 | 18.2 ps against 37.4 ps (mux2i_1 A0 to Y cell_fall at slew 1.35 ns, load 48 fF) | 177 of 177 | 119 of 119 |
| tt_025C_1v77 | clkbuf_8, fa_1, mux2i_1 | 17.5 ps against 39.3 ps (mux2i_1 A1 to Y cell_fall at slew 1.30 ns, load 52 fF) | 177 of 177 | 119 of 119 |
| tt_025C_1v76 | clkbuf_8, fa_1, mux2i_1 | 5.16 ps against 12.6 ps (fa_1 CIN to SUM cell_rise at slew 0.423 ns, load 1.0 fF) | 177 of 177 | 119 of 119 |
| tt_025C_1v75 | clkbuf_8, fa_1, mux2i_1 | 5.59 ps against 13.0 ps (fa_1 B to COUT cell_rise at slew 0.418 ns, load 0.67 fF) | 177 of 177 | 119 of 119 |
| tt_025C_1v74 | clkbuf_8, fa_1, mux2i_1 | 4.67 ps against 11.5 ps (clkbuf_8 A to X cell_rise at slew 0.510 ns, load 1.1 fF) | 177 of 177 | 119 of 119 |

sdfrtp_1 and dfrtp_1 are measured at every tt step. Their delay and slew tables meet the held-out bound there, and their constraint tables miss it between the kit's 3 by 3 points at every step, as at the base (0.14 to 0.81 of the bound for the delay tables, and constraint held-out misses from 13.65 ps against 3.59 ps to 138.91 ps against 12.73 ps). The other six cells miss their kit median at tt and are not measured at the tt steps. ebufn_4 is measured at every step of both families (run X) and left out at each on its 'tool:' row. Its held-out points pass at every step but ss_n40C_1v26, where a point falls in the step of the 1-to-Z delay. Every other cell misses its kit median at ss_n40C_1v28 and is not measured at its steps. The kit ships no table at a step, so signoff's reference check reports each step as not applicable.

In the ci scope, tt_025C_1v77 holds clkbuf_8, with a held-out worst of 3.27 ps against 19.6 ps (fall_transition at slew 1.45 ns, load 399 fF), and signoff's arcs check passed its items in runs C16 and C17. ebufn_4 was measured at tt_025C_1v77 and ss_n40C_1v25 and left out at both (run K2). With it there and at ss, `.ci/run` took 47.2 minutes on two workers (run C21), so the ci scope now builds ebufn_4 at tt_025C_1v80 only.

## Grid refinement

The refined grids committed in `flow.toml` come from run R, the refine stage of the full scope run alone from an empty cache. It made four checks and three splits, 46,874 transients with the repeats that the cache served. Run R2 ran the stage again from R's cache at the code that records a grid's remaining miss, and wrote the same grids. Run W checked every committed grid again from an empty cache and split none.

Of the 56 grids of the two kit corners (one per cell, corner, output and related pin), 43 gained points: 33 on the slew axis alone and 10 on both axes. The side states multiply the grid, so the transients of one table point in every state grew as below.

| Cell | tt_025C_1v80, kit grid | refined | ss_n40C_1v28, kit grid | refined |
|---|---|---|---|---|
| clkbuf_8 | 49 | 56 | 49 | 63 |
| a221oi_2 | 1,029 | 2,751 | 1,029 | 2,301 |
| mux2i_1 | 294 | 434 | 294 | 434 |
| fa_1 | 882 | 1,050 | 882 | 882 |
| ebufn_4 | 245 | 420 | 245 | 357 |
| inv_1 | 49 | 132 | 49 | 77 |
| nand2_1 | 98 | 220 | 98 | 154 |
| nor2_1 | 98 | 221 | 98 | 154 |
| xor2_1 | 196 | 280 | 196 | 308 |
| sdfrtp_1 | 294 | 356 | 294 | 294 |
| dfrtp_1 | 147 | 209 | 147 | 147 |

Half of the added slews lie above 0.47 ns at tt and above 0.43 ns at ss, and the point most often added at tt is 1.075 ns, between the kit's last two slews. The largest grids are a221oi_2's A1 at tt (19 by 16) and B1 at ss (20 by 17), split three times at the fastest slews and lightest loads.

After the third split, five arcs still miss their midpoints by more than the table bound. Each cell is left out at that corner with the figure, and each was already left out there for another reason.

| Cell | Corner | Arc and table | Midpoint (slew, load) | Error against the bound |
|---|---|---|---|---|
| ebufn_4 | ss | TE_B to Z three_state_disable cell_fall | 0.452 ns, 5.2 fF | 171.31 ps against 2.00 ps |
| a221oi_2 | tt | A1 to Y fall_transition | 0.0287 ns, 0.5 fF | 4.88 ps against 2.00 ps |
| a221oi_2 | tt | A2 to Y fall_transition | 0.0173 ns, 0.5 fF | 4.83 ps against 2.06 ps |
| sdfrtp_1 | tt | RESET_B to Q clear fall_transition | 1.5 ns, 28.3 fF | 10.04 ps against 8.01 ps |
| dfrtp_1 | tt | RESET_B to Q clear fall_transition | 1.5 ns, 32.5 fF | 9.66 ps against 9.61 ps |

ebufn_4's disable midpoint sits on the step in the 1-to-Z delay (`oxdroop:midpoint:ebufn_4/ss_n40C_1v28`), where the simulated value is -3.0 ps and the table 168.3 ps. Two more grids end their third split inside the table bound but past half of it: a221oi_2's B1 at ss (2.33 ps against 2.85 ps) and fa_1's B to COUT at tt (1.27 ps against 2.00 ps).

The held-out points moved with the grids. In run K, a221oi_2's worst held-out point at tt uses 0.53 of its bound (B1 to Y cell_fall at slew 0.795 ns, load 28.1 fF), where the kit's grid missed four points, and ebufn_4's at ss uses 0.21, where the disable step missed by 213.03 ps. signoff's reference check compares at the refined points with the kit's table interpolated there, so the kit medians moved too: a221oi_2 from 11.15% to 11.27% at tt and from 11.49% to 10.65% at ss, ebufn_4 from 15.46% to 16.33% and from 10.43% to 10.48%, clkbuf_8 from 3.27% to 3.28% and from 12.40% to 12.27%, and sdfrtp_1's delay and slew median from 3.22% to 3.04% (run K against run C13).

## Three-state buffer

ebufn_4 is measured with its data arc (A to Z), its three_state_enable arc and its three_state_disable arc (TE_B to Z), as `method.md` describes. Its tables hold the runs at the kit's external loads and are indexed by the external load plus our Z capacitance, as OpenSTA looks them up (`method.md`, "Load index of a three-state output").

### Kit median, before and after the load index

Before: run W, which put the whole index on Z, from signoff's reference rows, where the pairing by index then met the kit's points. After: run X, from the project's rows at equal external load (`reference/three_state.CORNER.csv`). The disable arc is not among them. The last column is signoff's own reading of run X's library, which pairs by written index, one pin capacitance (4.4 fF at tt, 3.4 fF at ss) more external load on the kit's side, and leaves out the last load column, which lies past the kit's index.

| Arc | Table | tt, run W | tt, run X | ss, run W | ss, run X | signoff's pairing, run X (tt / ss) |
|---|---|---|---|---|---|---|
| A to Z | cell_rise | 4.83% | 4.60% | 8.49% | 19.80% | 13.38% / 28.82% |
| A to Z | cell_fall | 12.76% | 7.21% | 5.42% | 3.66% | 2.75% / 1.02% |
| A to Z | rise_transition | 30.40% | 1.57% | 21.09% | 13.24% | 23.06% / 37.12% |
| A to Z | fall_transition | 19.96% | 4.44% | 17.97% | 7.60% | 10.35% / 8.30% |
| TE_B to Z, enable | cell_rise | 15.75% | 1.66% | 8.89% | 8.90% | 13.03% / 19.88% |
| TE_B to Z, enable | cell_fall | 16.92% | 9.16% | 7.18% | 5.56% | 4.06% / 2.73% |
| TE_B to Z, enable | rise_transition | 25.50% | 3.00% | 21.62% | 12.71% | 20.93% / 34.20% |
| TE_B to Z, enable | fall_transition | 23.94% | 5.50% | 19.62% | 12.85% | 14.50% / 27.07% |
| all eight | | 16.33% (588) | 4.40% (588) | 10.48% (504) | 8.77% (504) | 11.56% (504) / 22.94% (432) |

Paired at equal external load, ebufn_4 meets the 10% bound at both corners. signoff's figure `kit_median_error_CORNER_extracted_pct` of the unreleased libraries holds ebufn_4's rows paired by index, so it moves with this cell: at tt it is taken over run X's 504 rows of ebufn_4 at 11.56% where our own rows give 4.40%. The ss cell_rise tables are the one place where our tables are slower than the kit's at equal load, by 19.8% for the data arc.

### OpenSTA's lookup against a transistor-level run

`report_dcalc` on the unreleased library against ngspice at the same external load, at the kit's second slew and the middle of its first two external loads (`sta/dcalc.csv`). OpenSTA's net load is the external load plus Z's written rise or fall capacitance. Run K2 at tt_025C_1v80:

| Arc | Table | External load | Net load | OpenSTA | ngspice |
|---|---|---|---|---|---|
| A to Z | cell_rise | 0.939 fF | 10.639 fF | 94.59 ps | 94.60 ps |
| A to Z | cell_fall | 0.939 fF | 10.386 fF | 132.16 ps | 132.21 ps |
| A to Z | rise_transition | 0.939 fF | 10.639 fF | 42.10 ps | 42.10 ps |
| A to Z | fall_transition | 0.939 fF | 10.386 fF | 30.52 ps | 30.53 ps |
| TE_B to Z, enable | cell_rise | 0.939 fF | 10.639 fF | 69.42 ps | 69.44 ps |
| TE_B to Z, enable | cell_fall | 0.939 fF | 10.386 fF | 95.46 ps | 95.48 ps |
| TE_B to Z, enable | rise_transition | 0.939 fF | 10.639 fF | 46.81 ps | 46.80 ps |
| TE_B to Z, enable | fall_transition | 0.939 fF | 10.386 fF | 23.13 ps | 23.15 ps |

Over the 112 rows of run X (eight tables at both kit corners and all twelve steps) the largest difference is 0.112 ps, at ss_n40C_1v23 (A to Z cell_fall). With the planted fault `three_state_whole_index`, the index leaves Z's capacitance out and OpenSTA looks the tables up one Z capacitance too high. On a library of linear tables (`tests/test_dcalc.py`) every one of the eight rows then misses by more than 40 ps, and `make libs-ci` exits with status 1.

signoff's arcs check on run K2's unreleased tt library, ebufn_4 alone (run S10), passed the two input capacitances and failed 16 of its 18 items. Its deck for the A to Z fall at slew 10 ps sets `alter cload_z = 1.08248535e-14`, the whole written index of 10.82 fF, where the table's run had 1.38 fF outside the cell. ngspice there gives 154.7 ps against the table's 128.3 ps. That reading of the index is why ebufn_4 stands on its 'tool:' rows.

### Disable arc, capacitances and sample

The disable tables against the kit's (`reference/disable_kit.csv`), as written and with cell_rise and cell_fall swapped, at the kit's points paired at equal external load. The disable delay does not depend on the load, and runs U and X give the same medians:

| Corner | Our table | Median against the kit's same table | Against the other table |
|---|---|---|---|
| tt | cell_rise (0 to Z) | 2.35% | 120.92% |
| tt | cell_fall (1 to Z) | 11.35% | 59.78% |
| ss | cell_rise (0 to Z) | 14.49% | 67.78% |
| ss | cell_fall (1 to Z) | 130.36% | 126.29% |

As written, three of the four tables lie much closer to the kit's, which confirms the convention. The fourth, 1 to Z at ss, agrees with neither: the pull-up drives only 20 uA there, and the inner node of its stack keeps the current above 10% at fast inputs, so our delay steps by about 375 ps between slews 0.427 and 0.478 ns. Three refinement passes leave a midpoint there 171.31 ps off its table at the lightest load, and at ss_n40C_1v26 a held-out point in the step misses by 268.56 ps against 2.21 ps (run X). Both stand in `signoff/pending`.

The second method at the slowest slew and lightest external load, 0.5 fF (`validate/disable.csv`, run X): the disable run repeated with 25 to 200 ohm between the holding source and Z, extrapolated to zero.

| Corner | Table | Table value | Second method | Other table |
|---|---|---|---|---|
| tt | cell_rise | 121.896 ps | 121.892 ps | -92.947 ps |
| tt | cell_fall | -92.947 ps | -92.952 ps | 121.896 ps |
| ss | cell_rise | 1504.663 ps | 1504.665 ps | -2511.198 ps |
| ss | cell_fall | -2511.198 ps | -2511.198 ps | 1504.663 ps |

Pin capacitances, charge over swing, the same in runs U and X (the kit's in brackets):

| Pin | tt rise | tt fall | ss rise | ss fall |
|---|---|---|---|---|
| A | 2.759 fF (2.601) | 2.759 fF (2.373) | 2.420 fF (2.112) | 2.420 fF (1.984) |
| TE_B | 7.077 fF (7.476) | 7.383 fF (6.259) | 5.995 fF (6.196) | 6.128 fF (5.225) |
| Z, driver off | 9.700 fF (5.204) | 9.446 fF (5.204) | 8.243 fF (4.661) | 7.822 fF (4.661) |

Z's charge includes the inner node of the output stack, which the input that is on links to Z. A constant current of 1 uA into Z with the driver off gives 9.71 fF at tt from its 10% to 90% slope, averaged over both levels of A (`tests/test_second_simulation.py`).

Held-out and convergence on the refined grids, the point closest to its bound per arc, with the external load (run X):

| Corner | Arc | Held-out, error against bound | Convergence |
|---|---|---|---|
| tt | A to Z | 2.04 / 7.36 ps (cell_rise, slew 0.156 ns, load 1.84 fF) | 0.055 / 0.136 ps |
| tt | TE_B to Z, enable | 1.34 / 14.72 ps (cell_fall, slew 0.226 ns, load 57 fF) | 0.112 / 0.360 ps |
| tt | TE_B to Z, disable | 0.41 / 2.00 ps (cell_fall, slew 0.164 ns, load 73 fF) | 0.014 / 0.186 ps |
| ss | A to Z | 11.62 / 44.52 ps (cell_rise, slew 0.899 ns, load 1.7 fF) | 0.120 / 0.267 ps |
| ss | TE_B to Z, enable | 5.21 / 22.84 ps (rise_transition, slew 3.05 ns, load 4.98 fF) | 0.093 / 0.159 ps |
| ss | TE_B to Z, disable | 8.76 / 47.51 ps (cell_rise, slew 2.64 ns, load 1.74 fF) | 0.139 / 0.443 ps |

## Flip-flops

sdfrtp_1 is measured with its clock-to-Q and clear arcs and its seventeen constraint tables on the kit's grids, as `method.md` describes. The ci figures below are those of run C13 (`.ci/run` on two cores), and the signoff items those of run S6 on C13's unreleased libraries. Both flops at both corners are in run V.

In run V, every table of both flops was measured at both corners, with no failed run and no search past its ten evaluations. dfrtp_1's delay and slew median at tt is 3.39%, and at ss the two flops lie 22.99% (dfrtp_1) and 22.67% (sdfrtp_1) from the kit, as the combinational cells do at that corner. Their constraint medians are 14.40% and 14.73% for dfrtp_1 and 6.47% and 18.62% for sdfrtp_1, at tt and ss. Every flop at every corner has constraint held-out points past their bound (7 of 18 for dfrtp_1 at tt, 4 of 18 at ss, 8 of 34 for sdfrtp_1 at tt and 10 of 34 at ss), most of them on the safe side, and the worst in a pulse width or a recovery table. The second method agreed with every table within its bound at both corners, and the other edge's table missed it each time. At ss our holds are much less negative than the kit's (sdfrtp_1's D hold fall -328.9 ps against -1,050.9 ps at the first point) and our setups shorter (D setup fall 3,046.5 ps against 4,123.7 ps). There sdfrtp_1's clock-to-Q lies 2.2% (rise) and 11.5% (fall) below the kit's at the median, and its rise transition 59.9% above it (run V's reference file), so the ss difference is not a slower clock-to-Q. We have not traced it further.

At tt_025C_1v80 sdfrtp_1's delay and slew tables lie 3.22% from the kit's at the median over 294 entries, and its 135 constraint entries 6.47% (signoff's goal figure `kit_median_error_tt_025C_1v80_constraints_pct`, 6.4744). Its held-out delay and slew points and its convergence sample pass (worst held-out 11.38 ps against a bound of 29.83 ps, RESET_B to Q cell_fall at slew 1.08 ns, load 3.29 fF). It is left out of the released library for its constraint held-out points:

| Constraint table | Off-grid point (related, constrained slew) | Table, interpolated | Bisection | Error against bound |
|---|---|---|---|---|
| RESET_B min_pulse_width fall | 0.266 ns | 567.15 ps | 443.90 ps (on its floor) | **123.25 / 22.20 ps** |
| RESET_B against CLK recovery rise | 0.295, 0.371 ns | -141.64 ps | -168.49 ps | **26.85 / 8.42 ps** |
| SCD against CLK setup rise | 0.199, 0.067 ns | 259.35 ps | 236.08 ps | **23.27 / 11.80 ps** |
| SCE against CLK setup fall | 0.313, 0.149 ns | 314.47 ps | 294.78 ps | **19.69 / 14.74 ps** |
| RESET_B against CLK recovery rise | 0.764, 1.158 ns | -42.33 ps | -57.54 ps | **15.22 / 2.88 ps** |

Every miss lies on the safe side, the table above the cell's need, and each comes from the kit's 3 by 3 grid. The RESET_B pulse is the clearest case: at 0.01 ns the cell needs 275 ps, at 0.5 ns the pulse sits on its floor of 833 ps, and between the two the floor (the slew over 0.6) is a straight line that the cell's own need crosses, so the interpolation overstates every point in between. The cell stands in `signoff/pending` with these figures until refinement adds points.

signoff's arcs check of the unreleased library (run S6) passed all 34 of sdfrtp_1's items at tt, and its liberty check the three on pins, tables and senses. The arcs items are the clock-to-Q and clear tables at a grid point and between points, the five input capacitances, and every constraint kind at its point, for example D setup rise 79.94 ps at CLK 500 ps, D 10 ps (works at 88.58 ps, disturbed at 38.28 ps), D hold rise -209.1 ps (works at -198.6 ps, disturbed at -271.8 ps), removal 406.7 ps and the RESET_B pulse 275.1 ps. It takes "30% short" of a negative value as the value less 30% of its size, and it checks the pulse widths at the fastest slew, where no value is on its floor, so the design review's cases F5 and F6 did not arise.

Our constraints against the kit's at tt, at the first point of each table (0.01 ns on both axes) and the median over the table:

| Constraint | Ours | Kit | Median over the table |
|---|---|---|---|
| D setup rise / fall | 152.9 / 282.0 ps | 121.6 / 299.9 ps | 10.8% / 2.4% |
| D hold rise / fall | -76.8 / -114.5 ps | -84.7 / -179.9 ps | 3.2% / 20.6% |
| SCD setup rise / fall | 278.0 / 386.6 ps | 246.1 / 396.3 ps | 4.7% / 2.8% |
| SCD hold rise / fall | -149.1 / -166.2 ps | -181.1 / -245.8 ps | 5.7% / 11.1% |
| SCE setup rise / fall | 354.6 / 321.5 ps | 370.7 / 335.3 ps | 6.9% / 2.2% |
| SCE hold rise / fall | -148.1 / -155.3 ps | -233.6 / -215.3 ps | 24.2% / 11.1% |
| recovery rise | -160.5 ps | -204.3 ps | 18.7% |
| removal rise | 251.4 ps | 277.9 ps | 2.5% |
| CLK pulse high / low | 135.2 / 205.9 ps | 139.0 / 267.6 ps | 0.0% / 0.0% |
| RESET_B pulse | 275.1 ps | 178.6 ps | 0.0% |

The pulse-width medians are zero because two of each table's three points lie on the floor, where ours and the kit's are the same value: 833.3 ps at 0.5 ns and 2,500 ps at 1.5 ns, the full ramp, at which the cell works. Of our nine pulse points at tt, six are on the floor. The RESET_B pulse with CLK high needs 275 ps against 161 ps with CLK low, and the table takes the larger.

The searches of run C13 (`validate/searches.csv`):

| Kind | Searches | Searched | Mean evaluations | Most | Bounded by another state |
|---|---|---|---|---|---|
| setup, rise and fall | 108 | 68 | 6.2 | 9 | 40 |
| hold, rise and fall | 108 | 74 | 6.5 | 9 | 34 |
| recovery | 9 | 9 | 4.9 | 6 | 0 |
| removal | 9 | 9 | 7.4 | 9 | 0 |
| pulse width | 12 | 10 | 4.2 | 10 | 2 |

No search needed an 11th evaluation, and none failed. The second method at the first point of each kind agreed with the table within 1.4 ps, for example D hold fall -114.51 ps against -115.90 ps by bisection, and the other edge's table missed it by more than the bound each time (`validate/constraint_second.csv`).

### Reference, tolerance and drift under sag

The flops' refinement review (K1, K2 and K5 in `design_review.rst`) changed three things of every constraint search, and runs C31 and C34 give dfrtp_1's tables at tt before and after them. The ample offset now clears the probe's longest ramp and is read again 1 ns later. At a constrained slew of 1.5 ns, where the RESET_B ramp runs 2.5 ns, the recovery's reference fell to the clock-to-Q of the other columns, and the recovery rose by 50 to 70 ps:

| Related slew | Reference before | Reference after | Recovery before | Recovery after |
|---|---|---|---|---|
| 0.01 ns | 284.10 ps | 276.32 ps | 218.87 ps | 289.02 ps |
| 0.5 ns | 410.98 ps | 401.06 ps | 17.36 ps | 70.18 ps |
| 1.5 ns | 494.97 ps | 483.88 ps | -104.93 ps | -55.34 ps |

The tables were optimistic there by up to 70 ps, which no held-out point caught, because the bisection of the second method used the same reference. Every reference now agrees with our own clock-to-Q or clear table of its edge within the table bound, the worst being the RESET_B pulse at 0.01 ns (144.23 ps against the clear's 147.10 ps, 2.87 ps against 7.21 ps). The tolerance capped at a quarter of the split threshold added a few evaluations to dfrtp_1's searches, and none reached the new limit of 13:

| Kind | Searches | Run C31, mean / most | Run C34, mean / most |
|---|---|---|---|
| setup, rise and fall | 18 | 6.7 / 9 | 7.0 / 9 |
| hold, rise and fall | 18 | 6.8 / 10 | 7.5 / 11 |
| recovery | 9 | 5.1 / 7 | 5.2 / 7 |
| removal | 9 | 7.6 / 10 | 8.2 / 11 |
| pulse width (two bounded by another state) | 10 | 4.2 / 10 | 4.6 / 11 |

Each search also runs its second reference now. dfrtp_1's held-out worst moved from 101.47 ps to 100.82 ps against 17.66 ps, in the CLK pulse where the table's kit grid misses the floor.

The constraint drift of dfrtp_1 at tt_025C_1v77 against tt_025C_1v80 (run F2, the libraries of the drift test) has 18 findings over 54 points, 30 mV below the base. Nine are needs that grow (six holds, two setups and one removal) and nine needs that shrink (four recoveries, three setups and two holds). The largest is the removal at related and constrained slews of 1.5 ns, which grows by 37.89 ps (888.50 to 926.39 ps), and the largest hold that grows is D hold fall at a related slew of 1.5 ns and a constrained slew of 0.01 ns, by 14.69 ps (126.12 to 140.80 ps). The setup derate is 1.67 ps per 10 mV at the median over its 18 points and 7.92 ps at the largest (D setup fall at 0.01 and 1.5 ns), and the hold derate -0.47 ps at the median and -5.81 ps at the largest (D hold rise at 0.01 and 1.5 ns), a hold that shrinks under sag. The ci scope builds no flop at a step, so CI runs none of this, and the full scope has not been run with it.

## Terminal resistance, before and after

The extraction now counts each source and drain resistance once (`method.md`): Magic's licon and diffusion resistors stay, and every FET gets `nrd=0 nrs=0`. Run B is `make libs` at the commit before the change, from an empty cache, and it gave the figures of the earlier run F to the last digit. Run N is `make libs` with the new netlists. Nothing else changed between the two. The held-out and convergence columns give the point closest to its bound or furthest past it, as error against bound.

| Cell | Corner | Kit median, B | Kit median, N | Held-out, B | Held-out, N | Convergence, B | Convergence, N |
|---|---|---|---|---|---|---|---|
| clkbuf_8 | tt | 3.57% | 3.27% | 2.30 / 9.84 ps | 2.22 / 9.43 ps | 0.033 / 0.115 ps | 0.035 / 0.113 ps |
| a221oi_2 | tt | 18.30% | 11.15% | **4.04 / 2.30 ps** | **4.69 / 2.50 ps** | 0.205 / 0.558 ps | 0.241 / 0.538 ps |
| mux2i_1 | tt | 13.85% | 6.49% | 12.98 / 15.42 ps | 12.53 / 14.73 ps | 0.050 / 0.100 ps | 0.162 / 0.366 ps |
| fa_1 | tt | 13.30% | 5.82% | 6.07 / 13.71 ps | 5.94 / 13.05 ps | 0.085 / 0.123 ps | 0.080 / 0.120 ps |
| inv_1 | tt | 15.90% | 12.68% | 30.48 / 36.99 ps | 30.70 / 36.05 ps | 0.145 / 0.304 ps | 0.829 / 1.827 ps |
| nand2_1 | tt | 20.04% | 14.87% | 6.30 / 7.95 ps | 6.21 / 7.75 ps | 1.824 / 3.794 ps | 0.054 / 0.113 ps |
| nor2_1 | tt | 17.88% | 13.34% | **11.80 / 10.97 ps** | **11.54 / 10.67 ps** | 0.615 / 1.287 ps | 0.139 / 0.319 ps |
| xor2_1 | tt | 18.98% | 11.74% | 3.93 / 6.03 ps | 3.79 / 5.72 ps | 0.243 / 0.478 ps | 0.154 / 0.340 ps |
| clkbuf_8 | ss | 10.62% | 12.40% | 2.57 / 5.72 ps | 2.89 / 5.57 ps | 0.155 / 0.299 ps | 0.136 / 0.231 ps |
| a221oi_2 | ss | 10.75% | 11.49% | 40.27 / 66.92 ps | 39.86 / 66.48 ps | 0.720 / 0.938 ps | 1.557 / 1.840 ps |
| mux2i_1 | ss | 16.21% | 16.08% | **37.72 / 30.31 ps** | **37.46 / 29.74 ps** | 1.039 / 1.415 ps | 1.208 / 1.397 ps |
| fa_1 | ss | 22.56% | 25.14% | 4.85 / 23.03 ps | 4.72 / 22.23 ps | 7.433 / 9.104 ps | 7.260 / 8.785 ps |
| inv_1 | ss | 28.60% | 30.20% | 62.74 / 102.54 ps | 62.84 / 101.53 ps | **1.083 / 1.062 ps** | 0.993 / 1.148 ps |
| nand2_1 | ss | 25.62% | 27.82% | 57.78 / 79.63 ps | 55.85 / 75.47 ps | 1.045 / 1.122 ps | 1.095 / 1.158 ps |
| nor2_1 | ss | 21.70% | 23.88% | 3.72 / 6.45 ps | 3.60 / 6.20 ps | **1.151 / 1.094 ps** | **1.210 / 1.090 ps** |
| xor2_1 | ss | 15.92% | 18.20% | 44.83 / 97.32 ps | 45.70 / 96.47 ps | 0.175 / 0.270 ps | 0.196 / 0.265 ps |

Every cell moved toward the kit at tt, by 0.3 to 7.5 points, and away from it at ss, by 0.7 to 2.6 points except mux2i_1, which moved 0.1 points closer. With less resistance at every terminal, the median difference from the kit of every arc and table of every cell fell, in all 176 of them (signoff's reference files of runs B and N). At tt all 88 were slower than the kit in run B, so the cells moved toward it. At ss 41 of the 44 falling tables were already faster than the kit, and these moved further from it. fa_1 and mux2i_1 at tt now pass every gate and are released. inv_1's convergence miss at ss is gone, while nor2_1's stays. The held-out misses of a221oi_2 at tt, nor2_1 at tt and mux2i_1 at ss are still there at the same points, and a221oi_2 at tt has a third one (A2 to Y fall_transition, 3.11 ps against 2.16 ps).

## Agreement with the kit

Median of abs(own - kit) / abs(kit) over the delay and transition entries of the kit's grid, per cell and corner, from signoff's reference check on the unreleased library (run N). ebufn_4's are the project's own rows at equal external load on the refined grids (run X), because signoff pairs a three-state output's points by index (see "Three-state buffer"). The bound is 10%.

| Cell | Entries | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|---|
| clkbuf_8 | 196 | 3.27% | 12.40% |
| a221oi_2 | 980 | 11.15% | 11.49% |
| mux2i_1 | 784 | 6.49% | 16.08% |
| fa_1 | 1,764 | 5.82% | 25.14% |
| ebufn_4 | 588 / 504 | 4.40% | 8.77% |
| inv_1 | 196 | 12.68% | 30.20% |
| nand2_1 | 392 | 14.87% | 27.82% |
| nor2_1 | 392 | 13.34% | 23.88% |
| xor2_1 | 784 | 11.74% | 18.20% |
| sdfrtp_1 | 294 | 3.22% | 22.67% |
| dfrtp_1 | 294 | 3.39% | 22.99% |

The flops' figures are those of run V. Their constraint tables, 135 entries for sdfrtp_1 and 63 for dfrtp_1, are compared apart, as signoff's goal figure: sdfrtp_1 6.47% at tt and 18.62% at ss, dfrtp_1 14.40% and 14.73% (`constraint_medians.csv`). The change to the extraction was chosen from the device models and the layout, and these medians were read after it was made. The side study in `side_study.md` gives the medians of the earlier RC, a C-only extraction and the kit's schematic netlist beside these.

## Held-out gate

Six off-grid points per arc, drawn with seed 1808, simulated in every side state and compared with the bilinear interpolation of the table. The bound is 5% of the simulated value or 2 ps, whichever is larger. The point of each cell and corner closest to its bound or furthest past it (run N):

| Cell | Corner | Error against bound | Where |
|---|---|---|---|
| clkbuf_8 | tt | 2.22 / 9.43 ps | A to X cell_rise, slew 0.147 ns, load 41.0 fF |
| clkbuf_8 | ss | 2.89 / 5.57 ps | A to X fall_transition, slew 2.67 ns, load 3.76 fF |
| a221oi_2 | tt | **4.69 / 2.50 ps** | A1 to Y fall_transition, slew 0.0206 ns, load 0.93 fF |
| a221oi_2 | ss | 39.86 / 66.48 ps | C1 to Y cell_fall, slew 2.64 ns, load 28.2 fF |
| mux2i_1 | tt | 12.53 / 14.73 ps | A1 to Y cell_fall, slew 0.945 ns, load 9.92 fF |
| mux2i_1 | ss | **37.46 / 29.74 ps** | A1 to Y rise_transition, slew 3.51 ns, load 0.70 fF |
| fa_1 | tt | 5.94 / 13.05 ps | CIN to COUT cell_rise, slew 0.441 ns, load 1.84 fF |
| fa_1 | ss | 4.72 / 22.23 ps | A to COUT fall_transition, slew 0.129 ns, load 11.6 fF |
| inv_1 | tt | 30.70 / 36.05 ps | A to Y cell_fall, slew 1.08 ns, load 95.8 fF |
| inv_1 | ss | 62.84 / 101.53 ps | A to Y cell_fall, slew 2.93 ns, load 58.8 fF |
| nand2_1 | tt | 6.21 / 7.75 ps | B to Y cell_fall, slew 0.790 ns, load 4.48 fF |
| nand2_1 | ss | 55.85 / 75.47 ps | A to Y fall_transition, slew 2.95 ns, load 86.7 fF |
| nor2_1 | tt | **11.54 / 10.67 ps** | B to Y cell_fall, slew 0.940 ns, load 11.9 fF |
| nor2_1 | ss | 3.60 / 6.20 ps | B to Y fall_transition, slew 0.270 ns, load 11.2 fF |
| xor2_1 | tt | 3.79 / 5.72 ps | B to X (negative_unate) cell_fall, slew 0.452 ns, load 0.85 fF |
| xor2_1 | ss | 45.70 / 96.47 ps | A to X (negative_unate) cell_fall, slew 3.02 ns, load 26.6 fF |

The misses lie where the kit's 7 by 7 grid is too coarse for bilinear interpolation, and refinement is not built yet.

## Convergence sample

The four corner points of every table, rerun in their slowest side state with half the maximum step and reltol divided by ten (1e-5). Delay and transition must agree within 0.2% or 0.1 ps (run N). Every point passed except one of a left-out cell at ss: nor2_1's B to Y fall_transition at a 5 ns slew into 0.5 fF (1.210 ps against 1.090 ps). It comes from the step bound, which stands in `signoff/pending` as a method miss. inv_1's A to Y fall_transition at the same point, which missed in run B (1.083 ps against 1.062 ps), now passes (0.831 ps against 1.059 ps).

## Precursor bumps

The largest bump toward the far rail before an edge, over every side state and table point, per cell and corner (`validate/precursors.csv` of runs N and U). A precursor must stay under the lower slew threshold, 20% of the swing, and every one of them does. Each lies at the lightest load of its grid (0.5 fF, and 5.70 fF or 5.16 fF for ebufn_4) and at the fastest slew, except ebufn_4's A to Z fall at tt, at the second slew (0.023 ns).

| Cell | Arc and edge | tt_025C_1v80 | ss_n40C_1v28 |
|---|---|---|---|
| xor2_1 | B to X fall, A low | 0.157 V (8.7%) | 0.120 V (9.4%) |
| xor2_1 | B to X rise, A low | 0.104 V (5.8%) | 0.072 V (5.6%) |
| xor2_1 | A to X fall, B low | 0.083 V (4.6%) | 0.054 V (4.2%) |
| fa_1 | CIN to SUM fall (positive_unate) | 0.056 V (3.1%) | 0.052 V (4.1%) |
| mux2i_1 | S to Y (positive_unate) | 0.025 V (1.4%) | 0.019 V (1.5%) |
| clkbuf_8 | A to X fall | 0.024 V (1.3%) | 0.023 V (1.8%) |
| ebufn_4 | TE_B to Z enable, fall | 0.046 V (2.6%) | 0.040 V (3.1%) |
| ebufn_4 | A to Z fall | 0.024 V (1.3%) | 0.020 V (1.5%) |

a221oi_2, inv_1, nand2_1 and nor2_1 have none. The edge, and its ECSM waveform, start after the bump.

## signoff on the unreleased libraries

As a measurement and not a sign-off, run S4 (`signoff run signoff/oxdroop_hd.toml -D scope=full_unreleased --only liberty,arcs`) judged the unreleased libraries of run U, which hold all nine cells at both corners. Its liberty check passed 62 of 62 items and its arcs check 534 of 534. So signoff's own ngspice runs agree with our tables within 5% or 2 ps at its chosen grid points, between points and at bends, for xor2_1's split arcs and ebufn_4's data and enable arcs too, with an enabled output starting at the other rail. signoff notes that it does not simulate three_state_disable, and that it compares pin capacitance only roughly. The second method of `method.md` and the constant-current test of Z stand in for those two. Run S2 gave 56 of 56 and 498 of 498 on run N's eight cells. Run S7 on run V's unreleased libraries, which add both flops at both corners, passed 74 of 74 liberty items and 650 of 650 arcs items, among them 37 of sdfrtp_1 and 27 of dfrtp_1 at each corner, with every constraint kind at its point.

## Supply sweep and drift

Every arc of the full scope but the disable arc was run at the first, middle and last index of both axes, in every side state, at the family base, six 10 mV steps below it and direct drops of 25 and 45 mV (9,396 transients, run U). The ci scope runs the three points on the diagonal instead of all nine (`method.md`).

- 805 of 1,080 arc, edge and point combinations set their own delay and were fitted. 274 are ramp-dominated and listed in `derates.csv` with both figures.
- Every fit but one stayed under the residual limit (worst 0.00054 in the log, limit 0.001) and met the direct runs at 25 and 45 mV (worst 0.00055 on the ratio, limit 0.005). The miss is nor2_1's A to Y rise at ss (slew 0.01 ns, load 0.5 fF) with a residual of 0.00310.
- xor2_1 is fitted at 108 of its 144 combinations, and ebufn_4 at 56 of its 72. The others are ramp-dominated.

Drop derate per 10 mV, the class's worst over its cells, arcs, edges and points (the layout of Table V in Section 5.1 of the near-threshold study), from run V.

| Family base | INV | BUF | NAND | XOR | NOR | MUX | DFF | AOI | FA | TRI |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.0096 | 1.0118 | 1.0096 | 1.0145 | 1.0121 | 1.0118 | 1.0120 | 1.0126 | 1.0139 | 1.0135 |
| ss_n40C_1v28 | 1.0687 | 1.0653 | 1.0687 | 1.0723 | 1.0738 | 1.0730 | 1.0673 | 1.0727 | 1.0703 | 1.0692 |

The eight earlier classes are those of run N, and run V repeated them. DFF's worst point is sdfrtp_1's clock-to-Q rise, at the slowest clock into the heaviest load at tt and at the fastest clock into the heaviest load at ss. The flops degrade per 10 mV like the gates here: above INV, NAND, BUF and MUX and below the other five classes at tt, and below every class but BUF at ss. The study's ordering, with flip-flops degrading most, does not show in these cells at these supplies. TRI's worst point is the data arc's rise at the slowest slew and heaviest load at tt, and the enable arc's rise at the fastest slew and heaviest load at ss.

`drift.csv` compares the extracted delay and transition at each step with the shipped table of the family base at the same point, each sense of a split arc with the kit's table of the same sense, and each three-state arc with the kit's group of the same timing type. Median of the absolute difference over the entries of the nine sweep points, ramp-dominated points included (run N, and run U for ebufn_4):

| Cell | tt at the base | tt 60 mV below | ss at the base | ss 60 mV below |
|---|---|---|---|---|
| clkbuf_8 | 3.6% | 5.0% | 12.3% | 24.0% |
| a221oi_2 | 11.6% | 16.8% | 12.2% | 20.1% |
| mux2i_1 | 6.5% | 12.7% | 14.6% | 20.2% |
| fa_1 | 6.4% | 12.6% | 25.4% | 17.6% |
| ebufn_4 | 15.2% | 22.4% | 13.1% | 43.8% |
| inv_1 | 16.8% | 21.6% | 30.2% | 21.8% |
| nand2_1 | 17.7% | 22.5% | 27.7% | 19.7% |
| nor2_1 | 14.9% | 22.7% | 23.9% | 17.3% |
| xor2_1 | 11.4% | 17.5% | 19.1% | 37.2% |

At tt every cell moves further from the shipped table as the supply sags. At ss the median falls with the sag for fa_1, inv_1, nand2_1 and nor2_1, and rises for the other five.

## Findings

The findings stage compares every measured cell with the kit's tables at every point of the kit's grid, and every dropped step of the sweep with the shipped table of its family base (`method.md`). A finding is a point past 5% or 2 ps, and its error is the kit's value less ours, negative where the kit is optimistic.

In the ci scope (run K4, the stage run on its own at cfb8026 from that run's outputs), 1,480 of 2,293 compared points of the kit's grids are findings, 1,192 of them optimistic, and 537 of the 756 drift points at the six steps of each family. Per cell and corner, with the median signed error of rising and falling output edges over every compared point of the delay and transition tables:

| Cell | Corner | Findings | Compared | Median rise | Median fall |
|---|---|---|---|---|---|
| a221oi_2 | tt_025C_1v80 | 835 | 980 | -9.91% | -10.20% |
| clkbuf_8 | tt_025C_1v80 | 48 | 196 | 3.52% | -0.67% |
| clkbuf_8 | ss_n40C_1v28 | 171 | 196 | 18.67% | 13.30% |
| ebufn_4 | tt_025C_1v80 | 222 | 492 | 1.77% | -6.64% |
| sdfrtp_1 | tt_025C_1v80 | 204 | 429 | -17.75% | 0.59% |

Run C24, the `.ci/run` of the final code, wrote the same findings with the stage inside `oxdroop libs`, where it took 1.0 s on eight workers. Run C24's datasheets give each cell's count and worst finding of both kinds (a221oi_2 at tt_025C_1v80: 835 kit findings, the worst its C1 to Y rise_transition at slew 0.122 ns and load 96.1 fF, 1,618.62 ps in the kit against 1,858.49 ps, 12.91% optimistic).

### Full scope

The full scope's findings come from the stage run on its own (run F1): `make libs` of run Y measured every cell at both kit corners and wrote their unreleased libraries, and was stopped in its steps stage to free the machine, so it wrote no sweep. Run Y2 ran the sweep stage of the full scope on its own from run Y's cache, and its `drift.csv` was put beside run Y's libraries. A sweep inside `make libs` can take some runs from the steps' cache where their windows agree, which moved one clkbuf_8 point of run K4 by 0.065 ps, so the drift figures of a whole `make libs` may differ from these by that much.

10,104 of the 13,532 compared points of the kit's grids are findings, 6,293 of them optimistic, and 11,355 of the 14,256 drift points at the twelve steps, 9,037 of them optimistic. No arc or table is on one side only. The ten worst of each kind, by absolute error:

| Cell | Arc | Table | Corner | Point | Extracted (ps) | Kit (ps) | Error (ps) | Error | Past in table |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 1.775 ns, load 0.1198 pF | 8044.49 | 4974.78 | -3069.71 | -38.16% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.07937 ns, load 0.1198 pF | 8045.00 | 4976.28 | -3068.72 | -38.14% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.01 ns, load 0.1198 pF | 8044.86 | 4976.63 | -3068.23 | -38.14% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.2236 ns, load 0.1198 pF | 8044.51 | 4978.48 | -3066.03 | -38.11% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 5 ns, load 0.1198 pF | 8045.44 | 4981.68 | -3063.77 | -38.08% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.02817 ns, load 0.1198 pF | 8044.84 | 4985.02 | -3059.82 | -38.03% | 43 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | slew 0.63 ns, load 0.1198 pF | 8044.83 | 5013.92 | -3030.90 | -37.68% | 43 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | slew 0.01 ns, load 0.1183 pF | 7944.73 | 4934.19 | -3010.54 | -37.89% | 49 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | slew 0.2236 ns, load 0.1183 pF | 7944.85 | 4949.72 | -2995.13 | -37.70% | 49 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | slew 0.02817 ns, load 0.1183 pF | 7945.02 | 4951.74 | -2993.29 | -37.67% | 49 |

| Cell | Arc | Table | Corner | Step | Point | Extracted (ps) | Kit (ps) | Error (ps) | Error | Past in table |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.01 ns, load 0.1198 pF | 12733.15 | 4976.63 | -7756.52 | -60.92% | 8 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.2236 ns, load 0.1198 pF | 12733.13 | 4978.48 | -7754.65 | -60.90% | 8 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 5 ns, load 0.1198 pF | 12733.31 | 4981.68 | -7751.64 | -60.88% | 8 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.01 ns, load 0.1183 pF | 12571.57 | 4934.19 | -7637.38 | -60.75% | 9 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.2236 ns, load 0.1183 pF | 12571.56 | 4949.72 | -7621.84 | -60.63% | 9 |
| sdfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 5 ns, load 0.1183 pF | 12571.37 | 4991.44 | -7579.93 | -60.30% | 9 |
| dfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 5 ns, load 0.1137 pF | 12182.54 | 4997.73 | -7184.81 | -58.98% | 9 |
| dfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.2236 ns, load 0.1137 pF | 12182.00 | 5010.22 | -7171.79 | -58.87% | 9 |
| dfrtp_1 | CLK to Q non_unate rising_edge | rise_transition | ss_n40C_1v28 | ss_n40C_1v22 | slew 0.01 ns, load 0.1137 pF | 12182.00 | 5035.25 | -7146.75 | -58.67% | 9 |
| inv_1 | A to Y negative_unate combinational | rise_transition | ss_n40C_1v28 | ss_n40C_1v23 | slew 0.01 ns, load 0.1198 pF | 11686.22 | 4976.63 | -6709.59 | -57.41% | 8 |

The worst points of both kinds are rise transitions at the heaviest load at ss, where the extracted pull-up is slow. Per cell and corner, the median signed error of rising and falling output edges over every compared point of the delay and transition tables:

| Cell | tt_025C_1v80 rise | fall | ss_n40C_1v28 rise | fall | tt_025C_1v74 rise | fall | ss_n40C_1v22 rise | fall |
|---|---|---|---|---|---|---|---|---|
| clkbuf_8 | 3.52% | -0.67% | 18.67% | 13.30% | -2.25% | -6.10% | -19.36% | -19.39% |
| a221oi_2 | -9.91% | -10.20% | -7.41% | 13.98% | -15.57% | -14.09% | -40.87% | 1.98% |
| mux2i_1 | -8.64% | -5.17% | -2.79% | 25.62% | -14.42% | -9.26% | -32.71% | 11.58% |
| fa_1 | -12.79% | -0.52% | -23.48% | 32.57% | -19.36% | -5.45% | -49.45% | -8.98% |
| ebufn_4 | 1.77% | -6.64% | 17.18% | -1.76% | -3.74% | -11.85% | -23.39% | -25.02% |
| inv_1 | -23.07% | 0.66% | -37.40% | 29.15% | -27.85% | -3.28% | -60.25% | 15.69% |
| nand2_1 | -17.27% | -5.85% | -23.08% | 26.58% | -21.88% | -11.22% | -50.83% | 11.31% |
| nor2_1 | -16.98% | -3.67% | -26.40% | 19.96% | -22.48% | -7.79% | -53.95% | 8.36% |
| xor2_1 | -14.37% | -6.84% | -22.37% | 14.63% | -20.33% | -10.51% | -50.22% | -2.15% |
| sdfrtp_1 | -17.75% | 0.59% | -31.39% | 27.19% | -22.19% | -5.05% | -55.50% | -5.73% |
| dfrtp_1 | -16.84% | 1.72% | -28.72% | 27.72% | -21.51% | -3.11% | -53.73% | -6.81% |

The two step columns compare the deepest step, 60 mV below its base, with the base's shipped tables at the sweep's nine points a table, and `findings.md` of the run gives every step. At ss the kit is optimistic on rising edges and pessimistic on falling edges for every cell but clkbuf_8 and ebufn_4, the pull-up and pull-down difference that the plan's inv_1 study showed. At tt the rising edges carry most of the disagreement for nine of the eleven cells (a221oi_2 and ebufn_4 are the others). At tt_025C_1v74 the kit is optimistic on both edges of every cell, and at ss_n40C_1v22 on every rising edge and on the falling edges of clkbuf_8, fa_1, ebufn_4, xor2_1 and both flops. The step medians are taken over the sweep's points and the base medians over the kit's whole grid, so the two are not compared here.

The stage took 8.6 s on the full scope's two libraries (run F1, with Python's start).

## ECSM playback

The playback stage plays every written ECSM waveform into an extracted clkbuf_8 with 20 fF on X (`method.md`). Runs P1 to P3 built it in the ci scope. Run P1 ran the chain in every side state, and runs P2 and P3 in the states slowest at the four grid points around each point, as the code now does. Run P3 repeated run P2's stage on its stored libraries from an empty cache, and its gate table and receiver figures are run P2's. The full scope's playback has not been run.

The receiver's input capacitance (run P3), to its threshold and over the whole swing, and the least load played back, 1.25 times the first:

| Corner | Edge | To the threshold | Over the swing | Least load |
|---|---|---|---|---|
| tt_025C_1v80 | rise | 3.573 fF | 4.278 fF | 4.466 fF |
| tt_025C_1v80 | fall | 3.052 fF | 4.277 fF | 3.815 fF |
| tt_025C_1v77 | rise | 3.593 fF | 4.263 fF | 4.492 fF |
| tt_025C_1v77 | fall | 3.028 fF | 4.261 fF | 3.784 fF |
| ss_n40C_1v28 | rise | 3.210 fF | 3.666 fF | 4.012 fF |
| ss_n40C_1v28 | fall | 2.909 fF | 3.665 fF | 3.636 fF |

Every grid of the ci scope starts at 0.5 fF outside the cell, so each table's loads from 0.5 fF to the least load of its edge and corner are not played back, and the held-out gate covers them. `playback/playback.md` lists them by table.

No point is past its bound. The worst point of each cell and corner, by its error over its bound (run P2):

| Cell | Corner | Points | Worst | Waveform | Chain | Error | Bound |
|---|---|---|---|---|---|---|---|
| a221oi_2 | tt_025C_1v80 | 60 | B1 to Y fall, slew 1.237 ns, 70.0 fF | 877.53 ps | 893.53 ps | 15.99 ps | 44.68 ps |
| clkbuf_8 | tt_025C_1v80 | 12 | A to X fall, slew 0.3895 ns, 5.01 fF | 415.77 ps | 422.98 ps | 7.21 ps | 21.15 ps |
| clkbuf_8 | tt_025C_1v77 | 12 | A to X rise, slew 0.507 ns, 5.74 fF | 358.43 ps | 363.75 ps | 5.32 ps | 18.19 ps |
| clkbuf_8 | ss_n40C_1v28 | 12 | A to X fall, slew 0.04803 ns, 226 fF | 2,232.80 ps | 2,268.31 ps | 35.51 ps | 113.42 ps |
| ebufn_4 | tt_025C_1v80 | 24 | TE_B to Z enable fall, slew 0.01475 ns, 5.31 fF outside the cell | 250.95 ps | 255.09 ps | 4.15 ps | 12.75 ps |
| sdfrtp_1 | tt_025C_1v80 | 18 | RESET_B to Q clear fall, slew 0.01871 ns, 6.00 fF | 346.00 ps | 352.49 ps | 6.49 ps | 17.62 ps |

In every worst point the waveform arrives before the chain. With the chain in every side state (run P1) no point was past its bound either, and a221oi_2's worst was its A1 to Y fall at slew 1.365 ns and 6.01 fF, where the state B1=1, slowest at none of the four grid points around, arrived at 458.81 ps against the waveform's 438.99 ps (19.82 ps against 22.94 ps). The state slowest around it arrives at 446.07 ps. This is design review row P8.

The ramp error of the ci scope (run P3) at the sweep's three points a table: 6 of its 69 points are findings, every one of them at the fastest slew and lightest load, where the ramp arrives 9.51 to 18.18 ps early (5.02% to 9.22%), because a ramp of the table's slew leaves out the edge's slow tail. The largest error of each class and corner:

| Class | Corner | Arc | Point | Waveform | Ramp | Error | Past the bound |
|---|---|---|---|---|---|---|---|
| AOI | tt_025C_1v80 | a221oi_2 A1 to Y fall | slew 1.5 ns, 96.1 fF | 1,112.96 ps | 1,139.26 ps | +26.30 ps (+2.36%) | no; the worst past it is A1 to Y fall at 0.01 ns and 0.5 fF, -18.18 ps (-9.22%) |
| BUF | tt_025C_1v80 | clkbuf_8 A to X rise | slew 0.1225 ns, 21.3 fF | 292.54 ps | 285.91 ps | -6.63 ps (-2.27%) | no |
| BUF | tt_025C_1v77 | clkbuf_8 A to X rise | slew 0.1225 ns, 21.3 fF | 300.21 ps | 293.35 ps | -6.86 ps (-2.28%) | no |
| BUF | ss_n40C_1v28 | clkbuf_8 A to X fall | slew 5 ns, 439.5 fF | 6,455.90 ps | 6,260.02 ps | -195.89 ps (-3.03%) | no |
| DFF | tt_025C_1v80 | sdfrtp_1 CLK to Q rise | slew 0.1225 ns, 9.57 fF | 542.75 ps | 534.51 ps | -8.24 ps (-1.52%) | no |
| TRI | tt_025C_1v80 | ebufn_4 A to Z rise | slew 0.1225 ns, 10.5 fF outside the cell | 339.78 ps | 327.89 ps | -11.89 ps (-3.50%) | no; the worst past it is A to Z rise at 0.01 ns and 0.5 fF, -11.52 ps (-5.18%) |

Runs C26 and C27, `.ci/run` at ab1b504 and at the final code baad857 on two and six cores, both ended with exit 0 and signoff OPEN only on the rows of `signoff/pending`, and the fault `playback_ns_as_ps` was caught. Run C26 took 106 minutes on two cores, past the 45 that CI may take. Its characterise stage, which this change leaves as it was, took 4,028 s against run C22's 1,512 s on two cores, and its sweep 491 s against 195 s, so the machine ran about 2.6 times slower than on the day of run C22, with run C27 on the other cores. The playback stage took 309 s of run C26, and the new fault entry about 5.5 minutes of its faults check (its clean run of `make libs-ci gate-ci` and its planted run). Scaled by the same factor, the stage and the fault entry add about 4 minutes to run C22's 35.0 minutes, and the new tests some more, which we did not time apart, so we estimate about 40 minutes on two cores of run C22's speed. This is an estimate, not a run. The ci scope was not narrowed for the playback. Run C27 took 52 minutes on six cores, where the playback's 290 s are set by its longest block, a221oi_2's 68 chain runs on one worker.

Run P3, the stage alone on two workers from an empty cache, took 6 minutes 13 seconds: 14 s for the receiver, 89 s for 276 waveform runs (138 at the ramp points, 138 at the gate's points) and 253 s for 150 chain runs. In a probe on one worker, three chain runs at the first three slews and 5 fF with their deck's load took 18.2 s for a221oi_2 and 32.2 s for sdfrtp_1, against 15.4 s and 21.4 s for the bench's own runs of the same points, so a chain costs about twice its driver's run. We did not time the load apart.

## Proof

Run C31 mapped acc4 onto the ci scope's libraries, timed its three worst setup paths at tt_025C_1v80 and built each as a transistor-level chain (`method.md`, Proof). The full scope has not been run with the stage (`oxdroop:run:full_proof`), so ss_n40C_1v28 has no path yet.

| Library | Mapped | Cells of acc4, or what the library lacks |
|---|---|---|
| unreleased tt_025C_1v80 | yes | 17 inv_1, 24 nand2_1, 1 a221oi_2, 4 dfrtp_1 |
| unreleased ss_n40C_1v28 | no | holds clkbuf_8 only, lacks INV, NAND/NOR and dfrtp_1 |
| unreleased tt_025C_1v77 | no | holds clkbuf_8 only, lacks INV, NAND/NOR and dfrtp_1 |
| unreleased ss_n40C_1v25 | no | not written, because no cell was measured there |
| released tt_025C_1v80 and tt_025C_1v77 | no | hold clkbuf_8 only, lack INV, NAND/NOR and dfrtp_1 |
| released ss_n40C_1v28 and ss_n40C_1v25 | no | not written |

abc needs the buffer (clkbuf_8) in the library to map, and places none in acc4. The paths:

| Path | Cells | Edges at Q and D | OpenSTA | ngspice chain | Error |
|---|---|---|---|---|---|
| _83_ to _85_ | dfrtp_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, a221oi_2, inv_1, nand2_1, dfrtp_1 | fall, rise | 1.2148 ns | 1.1926 ns | +1.87% |
| _83_ to _84_ | dfrtp_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, inv_1, dfrtp_1 | fall, fall | 1.0823 ns | 1.0654 ns | +1.58% |
| _83_ to _83_ | dfrtp_1, inv_1, 2 nand2_1, inv_1, 2 nand2_1, inv_1, dfrtp_1 | fall, rise | 0.8549 ns | 0.8515 ns | +0.40% |

OpenSTA's arrival lies above the chain on all three, by 3.4 to 22.2 ps, within the 10% bound. a221oi_2 took its state 2 on the first path, the slowest at the table points around OpenSTA's slew and load, and every other cell its only state. Every net on the paths loaded its driver with the sum of its pins' capacitance for the edge within 1 aF. The SDF written with six digits and read back in a fresh session gave each arrival within 1 fs of the first session's, against bounds of 8.5 to 12 fs, and neither session printed a warning. The SDF holds dfrtp_1's RESET_B to Q arc as zero (`oxdroop:proof:sdf_clear_arc`). With the planted fault `path_side_input_swapped` in the working tree, `python -m oxdroop proof --scope ci` found no edge at D on all three paths and exited with status 1, and CI's fault entry caught it (run C31).

The stage took 42.9 s of run C31 on two workers: three OpenSTA sessions, one Yosys run and three chain runs of 52.9 s in `tran` and 21.7 s in loads.

## Bench overhead

Each stage's pools record the time their workers lived, the time ngspice spent in `tran` commands and in circuit loads, the cache hits and the workers' idle tails (`method.md`, Bench). Run M2, `make bench` on two workers from an empty cache on the ci scope of that day (with sdfrtp_1 at tt), gave:

| Stage | Wall | Worker time | In `tran` | Loads | In loads | Idle | Rest | Worker time over `tran` |
|---|---|---|---|---|---|---|---|---|
| characterise | 2,131.0 s | 4,256.9 s | 3,158.6 s | 22 | 161.3 s | 29.7 s | 907.3 s | 1.35 |
| characterise steps | 35.6 s | 35.5 s | 14.9 s | 2 | 12.9 s | 0.4 s | 7.2 s | 2.38 |
| report_dcalc | 7.4 s | 7.3 s | 0.4 s | 1 | 5.5 s | 0.2 s | 1.2 s | 20.44 |
| sweep | 346.7 s | 692.7 s | 478.4 s | 8 | 70.3 s | 10.9 s | 133.2 s | 1.45 |
| playback | 171.8 s | 342.4 s | 207.7 s | 11 | 61.0 s | 9.8 s | 63.9 s | 1.65 |
| all stages | | 5,334.9 s | 3,859.9 s | 44 | 311.1 s | 51.0 s | 1,112.8 s | 1.38 |

The workers lived 1.38 times as long as their transients took. A load took 7.1 s on average, and the 44 loads were 6% of the worker time. The rest, 21%, is all else a worker does between its transients and loads (its start, the reading of each run's vectors, the reductions, `alterparam` and `reset`), which we did not time apart. sdfrtp_1's constraint searches hold most of the transients in long blocks of one deck each. The ci scope with inv_1, nand2_1 and dfrtp_1 in its place has more and shorter blocks, and its runs give their own ratio under Stage times. Run M2 shared the machine with runs C29 and C30, so its times are an upper bound. The fourth review's figure of 3.6 came from a scope of clkbuf_8, inv_1 and nand2_1 at tt alone, with ten loads of about 9 s against 71 s of transients.

## Stage times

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

The commits after ce1af00 changed the step's handling of a terminal outside the network (now an error), the tests and the documents. The extraction at the final commit writes the same eleven netlists byte for byte. The commits after 75fcb61 changed the tests, the documents, the ci scope's sweep points and the cache key (which now holds the kind of run), none of which changes a measured value. The commits after a9f38c0 moved the constraints' goal to the unreleased scope files, renamed the datasheet's constraint rows, keyed the output threshold in the cache, derived the clock arc's sense from next_state and wrote the pending rows and documents, none of which changes a measured value either. Run C14 gave run C13's verdicts and pending rows.

Commit f53b525 split `release.py` into `gate.py`, `datasheet.py` and `release.py` with no change of behaviour, and commit 36dd3f0 carried its three call sites in `cli.py`. At 284b817, and at 284b817 with the split's files and those call sites, `oxdroop gate --scope full` on run W's outputs and `oxdroop gate --scope ci` on run C19's gave byte-identical output and exit status 0, and the suite gave 732 passed and the listed miss. The same held for planted changes to run C19's outputs (a flipped, doubled and out-of-scope verdict, a missing library, a stray corner folder, missing pending rows, a removed held-out row and a `nan` figure), each of which gave the same output and exit status 1 before and after.

After runs K2, X and S10, the review of the three-state load index (G7 in `design_review.rst`) changed a three-state output's `max_capacitance` to the last external load plus Z's larger capacitance, and the planted patches were brought up to the new writer. Neither changes a table or a figure of those runs.
