# Side study: C-only and schematic netlists against the kit

We characterised clkbuf_8 and a221oi_2 at tt_025C_1v80 and ss_n40C_1v28 from two more netlists of the same cells, and read the kit median of each the way the library reads its own. The bench, grids (the committed refined grids), side states and thresholds are the library's. Only the netlist changes. Nothing in the library's extraction, netlists or models was chosen from these figures.

## Netlists

- RC is the library's own extraction, committed under `tests/cases/cells/`: Magic's resistor network with `nrd=0 nrs=0` on every FET, and every capacitor of the capacitance extraction once (`method.md`, Parasitic capacitance).
- C-only is the same Magic extraction with `extresist` off. It keeps every capacitance to ground and every coupling capacitance, and has no wire resistance. The models keep their own terminal resistance.
- Schematic is the cell's subcircuit from the kit's `sky130_fd_sc_hd.spice`, with its transistor sizes written as plain numbers (`w=1e+06u l=150000u` becomes `w=1 l=0.15`). The port order is the CDL's, and the study stops if it differs.

The combined model library sets `.option scale=1.0u`, and the extracted netlists give their sizes in that unit. The kit's values with their suffix evaluated are already in the same unit, so the rewrite changes the notation and not the values. An operating point of clkbuf_8 at tt gave the same output voltage and supply current from the kit's text and from the rewritten file. Areas (ad, as, area) are rescaled with the square of the factor and perimeters (pd, ps, perim) with the factor. The two subcircuits give only w and l, though, so the device models take their default of zero junction area and perimeter. The schematic figures therefore leave out junction capacitance as well as all wiring.

## Method

Each cell and corner is characterised with `characterise_cell(..., validate=False)`, so the held-out comparison and the convergence runs are skipped. The Liberty is written by the release writer into `build/study/KIND/lib/CORNER/`. The reference check is then run with `signoff run signoff/oxdroop_hd.toml -D scope=study_KIND --only reference`. The per-cell median is taken over that cell's rows of `reference.CORNER.csv`, as `gate.cell_medians` takes it, from 252 entries for clkbuf_8 at each corner and 2,756 (tt) and 2,616 (ss) for a221oi_2.

## Results

Kit median error in percent, and in brackets the signed median of our value less the kit's over the kit's:

| Cell | Corner | RC | C-only | Schematic |
|---|---|---|---|---|
| clkbuf_8 | tt_025C_1v80 | 3.32 (+0.45) | 5.20 (-5.09) | 18.57 (-18.57) |
| clkbuf_8 | ss_n40C_1v28 | 8.75 (-8.75) | 12.13 (-12.13) | 27.30 (-27.30) |
| a221oi_2 | tt_025C_1v80 | 7.49 (+7.25) | 5.79 (+1.50) | 12.19 (-12.17) |
| a221oi_2 | ss_n40C_1v28 | 10.38 (-8.63) | 10.91 (-10.28) | 24.19 (-24.19) |

The columns were made by these commands:

| Column | Command | Run | Figures read from |
|---|---|---|---|
| RC | `make libs` | Z of `results.md` | `build/full/kit_medians.csv` and `build/full/reference/` |
| C-only | `OXDROOP_JOBS=1 python -m oxdroop.study --kind c --scope study` | D1 | `build/study/c/kit_medians.csv` and `build/study/c/reference/` |
| Schematic | `OXDROOP_JOBS=1 python -m oxdroop.study --kind schematic --scope study` | D2 | `build/study/schematic/kit_medians.csv` and `build/study/schematic/reference/` |

The signed medians per arc and table were read from the six `reference.CORNER.csv` files of these runs. In 40 of the 48 arc and table medians the schematic is the fastest, C-only lies between and RC is the slowest. The other eight are falling tables of a221oi_2 (cell_fall of A1 and B1 and fall_transition of B1 and C1, at both corners), where C-only is the slowest and RC lies between. The schematic is faster than the kit in 47 of the 48 (a221oi_2's B1 to Y cell_fall at tt is 0.30% slower), and its signed median per cell and corner runs from -12.2% to -27.3%. The error is lowest for RC in three of the four cells and corners, and for C-only with a221oi_2 at tt. We read this as a comparison of netlists, not as a reason to change the library's extraction.
