# Side study: C-only and schematic netlists against the kit

We characterised clkbuf_8 and a221oi_2 at tt_025C_1v80 and ss_n40C_1v28 from two more netlists of the same cells, and read the kit median of each the way the library reads its own. The bench, grids, side states and thresholds are the library's. Only the netlist changes. Nothing in the library's extraction, netlists or models was chosen from these figures.

## Netlists

- RC is the library's own extraction, committed under `tests/cases/cells/`. Since the terminal resistance was counted once (`method.md`), it has `nrd=0 nrs=0` on every FET, and the column "RC, before" keeps the earlier extraction, in which the models' terminal resistance came on top of Magic's licon and diffusion resistors.
- C-only is the same Magic extraction with `extresist` off. It keeps every capacitance to ground and every coupling capacitance, and has no wire resistance.
- Schematic is the cell's subcircuit from the kit's `sky130_fd_sc_hd.spice`, with its transistor sizes written as plain numbers (`w=1e+06u l=150000u` becomes `w=1 l=0.15`). The port order is the CDL's, and the study stops if it differs.

The combined model library sets `.option scale=1.0u`, and the extracted netlists give their sizes in that unit. The kit's values with their suffix evaluated are already in the same unit, so the rewrite changes the notation and not the values. An operating point of clkbuf_8 at tt gave the same output voltage and supply current from the kit's text and from the rewritten file. Areas (ad, as, area) are rescaled with the square of the factor and perimeters (pd, ps, perim) with the factor. The two subcircuits give only w and l, though, so the device models take their default of zero junction area and perimeter. The schematic figures therefore leave out junction capacitance as well as all wiring.

## Method

Each cell and corner is characterised with `characterise_cell(..., validate=False)`, so the held-out comparison and the convergence runs are skipped. The Liberty is written by the release writer into `build/study/KIND/lib/CORNER/`. The reference check is then run with `signoff run signoff/oxdroop_hd.toml -D scope=study_KIND --only reference`. The per-cell median is taken over that cell's rows of `reference.CORNER.csv`, as `gate.cell_medians` takes it, from 196 entries for clkbuf_8 and 980 for a221oi_2 at each corner.

## Results

Kit median error in percent:

| Cell | Corner | RC | RC, before | C-only | Schematic |
|---|---|---|---|---|---|
| clkbuf_8 | tt_025C_1v80 | 3.27 | 3.57 | 5.45 | 19.24 |
| clkbuf_8 | ss_n40C_1v28 | 12.40 | 10.62 | 13.41 | 27.98 |
| a221oi_2 | tt_025C_1v80 | 11.15 | 18.30 | 5.14 | 9.66 |
| a221oi_2 | ss_n40C_1v28 | 11.49 | 10.75 | 9.49 | 20.70 |

The columns were made by these commands:

| Column | Command | Figures read from |
|---|---|---|
| RC | `make bench` (`python -m oxdroop libs --scope ci` from an empty cache), run M of `results.md` | `build/ci/kit_medians.csv` |
| RC, before | `make libs` at the commit before the change, run B of `results.md` (its ci cells equal the earlier `make bench`) | `build/full/kit_medians.csv` |
| C-only | `OXDROOP_JOBS=3 python -m oxdroop.study --kind c --scope ci` | `build/study/c/kit_medians.csv` |
| Schematic | `OXDROOP_JOBS=3 python -m oxdroop.study --kind schematic --scope ci` | `build/study/schematic/kit_medians.csv` |

The ci scope held exactly these two cells at both corners when the study was run. It has grown since, so the study now has its own scope in `flow.toml`, and the same runs are `python -m oxdroop.study --kind KIND --scope study`. The study has not been run again under that name.

The study columns were run again at commit a49887d, with the bench that made the RC column (`reltol` 1e-4, the step bounded by the longer of the ramp and the transition), and once more at ce1af00 with `OXDROOP_JOBS=1`, the commit of run M, which gave the same medians to the last digit.

The signed medians per arc and table below were read from the four `reference.CORNER.csv` files of the runs named above. The three earlier netlists fall in the same order in 46 of the 48 arc and table medians. The schematic is the fastest, C-only lies between, and RC is the slowest. The exceptions are the falling delay and fall transition of clkbuf_8 at ss, where C-only is slightly slower than RC. The schematic is faster than the kit in every arc and table median, and its signed median per cell and corner runs from -9.6% to -28%. The error is lowest for C-only with a221oi_2, and for RC with clkbuf_8. We read this as a comparison of netlists, not as a reason to change the library's extraction.

Counting each terminal resistance once made the RC netlist faster than before in all 48 arc and table medians, and it still lies between C-only and the earlier RC in the same 46. In the two exceptions, clkbuf_8's falling delay and fall transition at ss, C-only is the slowest of the four. At tt both cells moved toward the kit (a221oi_2 from 18.30% to 11.15%). At ss the earlier RC was already faster than the kit in 12 of the 24 arc and table medians, every cell_fall among them, and these moved further away, so both cells' medians rose (clkbuf_8 from 10.62% to 12.40%, a221oi_2 from 10.75% to 11.49%). The change was chosen from the models and the layout, and these figures were read after it was made.
