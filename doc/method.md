# Method as built

These notes give the method as the code runs it, where it differs from or adds to the plan.

## Checks before a run

Every command of a scope (`libs`, `bench`, `gate`, `findings`, `playback`, and the side study) reads `flow.toml` and checks what the run will need before it removes or simulates anything:

- the type and range of every value: seeds are integers of 0 or more, bounds and the receiver's load positive, the held-out and playback counts at least two (the draw always takes the first and the last interval), the sweep at least two steps (the fit has two terms) with every step and direct drop leaving a positive supply, the load margin above 1, and the ECSM fractions increasing within 0.01 to 0.99, where the reduction finds every crossing;
- every committed grid, which must increase strictly and lie inside the kit's first and last index of its table, with a three-state output's loads taken outside the cell as the bench applies them;
- the kit, each corner's Liberty file and each cell of `[cells]` in it;
- the committed netlist of every cell of the scope and of the playback receiver in `tests/cases/cells/`;
- `signoff/scope_SCOPE_unreleased.toml` and `signoff/scope_SCOPE.toml` (for the side study `signoff/scope_study_KIND.toml`), which must list the scope's cells and corners, in any order, and name only the scope's own library paths.

A failure is one line naming the file, the key and the value, and the command exits with status 2. A command then takes an flock on `build/SCOPE.lock`, beside the folder that `libs` removes, and holds it until the process ends. A second command on the same scope ends at once with status 1 and one line naming the holder's process, command and start, and removes nothing. The kernel drops the lock of a process that ends, so a record left in the file names a process that was killed, and the next command takes the lock over with a line that names it. Another scope has its own lock and runs beside it.

## Stages and libraries

`oxdroop libs --scope SCOPE` first removes `build/SCOPE/`, and then runs extraction, refinement (full scope only), characterisation of the kit corners, the unreleased write, the kit medians, characterisation of the steps, report_dcalc, the sweep, the playback, the proof, the findings, the release and the mapping of the released libraries in one process. Every cell whose runs all passed is written to `build/SCOPE/unreleased/CORNER/oxdroop_hd__CORNER.lib`. signoff's reference check is run on that library alone (`signoff run signoff/oxdroop_hd.toml -D scope=SCOPE_unreleased --only reference,goals`), and its `reference.CORNER.csv` is copied to `build/SCOPE/reference/`. Our median over the file's delay and slew rows must equal signoff's own figure within 0.01 percentage points, and our median over its constraint rows signoff's constraint figure, or the stage fails. The constraint figure is a goal of the unreleased scope files with no bound, so it is recorded for every measured flop, released or not, and `constraint_medians.csv` gives it per cell. When a cell of the scope has no table, `libs` prints its failed runs by cell, corner, arc and point and exits with status 1.

Every figure that a verdict depends on is written before the release:

| File | Holds |
|---|---|
| `validate/heldout.csv` | each held-out point and table, with the interpolated and simulated value, the error and its bound |
| `validate/convergence.csv` | each convergence point and table, with both runs, the difference and its bound |
| `validate/errors.csv` | each failed run, by cell, corner and arc |
| `validate/precursors.csv` | the largest precursor of each arc and output edge |
| `reference/reference.CORNER.csv` | signoff's rows of our values against the kit's, from which the per-cell medians are taken |
| `sweep/derates.csv` | each sweep point, by arc and sense, with its delay at every supply, its fit, its direct check and its status |
| `refine/midpoints.csv` | the full scope's last refinement check of every grid: each midpoint and table, with the interpolated and simulated value |
| `reference/three_state.CORNER.csv` | the project's rows of a three-state output's values against the kit's at equal external load, from which that cell's median is taken |
| `sta/dcalc.csv` | OpenSTA's delay and slew of each data and enable table of a three-state output against ngspice at one external load and slew |
| `validate/playback.csv` | each playback point, with the interpolated waveform's arrival at the receiver's output and the chain's, and each grid point whose waveform disagrees with its tables |
| `playback/receiver.csv` | the receiver's input capacitance of each corner and edge, from which the least load played back follows |

The release reads these files back and judges each cell and corner of the scope from them. It computes each held-out and convergence error again from the two values it compares, with the bound from `flow.toml`, and fits each sweep point again from its stored delays. It also counts the rows, so that every arc has its six held-out points and four convergence points, every table point of the kit's grid its reference entries, and every sweep point its row. A cell enters `build/SCOPE/lib/CORNER/` only when it was measured, its held-out points and its convergence sample meet their bounds, its kit median is under the bound less 0.01 points, no derate of it missed, and its playback points meet their bound. `oxdroop gate` judges every cell and corner again from the same files, and fails when `release.json` does not hold exactly one verdict for each of them or disagrees with the figures, when a library holds a cell that does not belong in it or lacks one that does, when a corner folder is not of the scope, or when a left-out cell has no row in `signoff/pending` that names it with its own figures. A row keyed by the cell and corner lists it, and so does the corner's row where no cell passed at that corner. The reason is read in clauses split at semicolons, and one clause must name the cell and quote each of its failing figures as the gate prints them (for example `kit median 18.30%` or `held-out 4.04 ps against 2.30 ps`). A row whose key holds `*` stands for every cell and corner that it matches, as signoff reads it, so one row can list a cell at the six steps of a family. The gate prints the row that it expects.

The supply sweep runs the first, middle and last index of both axes. The full scope takes all nine pairs of them, and the ci scope the three on the diagonal (`sweep_points` in `flow.toml`), because with ebufn_4 the nine pairs took CI past 45 minutes on two workers (run C9 in `results.md`). The release counts the sweep rows of each scope by its own pattern.

The ci scope is the plan's ci sample, limited so that `.ci/run` ends within 45 minutes on two workers (`[scope.ci.limited]` in `flow.toml`). It builds clkbuf_8 at both kit corners and a221oi_2, ebufn_4, inv_1, nand2_1 and dfrtp_1 at tt_025C_1v80 only, with the steps tt_025C_1v77 and ss_n40C_1v25 (a221oi_2 at tt_025C_1v77 too). inv_1, nand2_1 and dfrtp_1 let its unreleased tt library map the proof's accumulator, and dfrtp_1 stands in for sdfrtp_1, whose constraint searches took most of the time. With sdfrtp_1 it took 59.3 minutes (run C29 in `results.md`), and with dfrtp_1 38.8 minutes (run C31).

The signoff run is named `oxdroop_hd-$scope`, so that the runs of each scope keep their own folder under `build/signoff/`, and pending rows can be narrowed to one scope (`oxdroop_hd-ci:...`, `oxdroop_hd-full:...`).

## Dropped-supply libraries

Each step of a sweep family is a corner of its own. `flow.toml` gives the families, the step of 10 mV and the count of six, and the steps are named as the kit names corners (`tt_025C_1v77`). A scope lists the steps it builds: the ci scope `tt_025C_1v77` and `ss_n40C_1v25`, the full scope all twelve.

A step is characterised exactly as its family base: the same kit cell, arcs, grid (refined or the kit's), thresholds, held-out seed, convergence sample, second methods and constraint searches. Its runs use the base's deck with the step's supply set on every run, which is also how the sweep sets it. A sweep run at a step's supply and grid point then differs from the step's own run only in its window, which follows the previous point of its block, so the cache serves it only where the two windows agree. The ECSM crossing times are taken at the fractions of the run's own supply, read back from the supply source, and every crossing is read back from the edge and must lie within 0.1% of that fraction of the run's supply.

The steps are characterised after the kit medians. A cell whose family base was not measured, or missed the 10% kit median there, is not measured at the family's steps, because the same netlist and bench make both and the kit ships no table at a step to judge it by. Nor is a cell whose grid at the base missed between points at the last refinement check (a grid with `missed` in `flow.toml`), because a step runs the same grid and has no midpoint check of its own. It stands in `signoff/pending` at each step with the base's figure (`kit median 12.40% at ss_n40C_1v28`, or `midpoint 206.69 ps against 18.84 ps at ss_n40C_1v28`). A cell measured at a step is judged there on its held-out points, convergence sample, second methods and constraint tables, with no kit median, and enters that step's library only when they all pass. signoff's reference check reports a step as not applicable.

Each step library has its own header. `oxdroop gate` reads the header of every written library back with the project's Liberty parser and fails when the library name, `nom_voltage`, `nom_temperature`, the default and named `operating_conditions` or a `voltage_map` rail differs from the corner by more than 1 nV. It also fails when a step holds figures of a cell that its base left out.

## Grid refinement

The full scope refines the kit corners' grids before it characterises them. For every cell, corner and arc, the grid is simulated in every side state and the tables are filled. Then every slew interval is simulated at its midpoint at each grid load, and every load interval at its midpoint at each grid slew, in the side states that were slowest for any table of either output edge at the two neighbouring points. Each table's bilinear interpolation at the midpoint is compared with the largest simulated value of that table, and where it misses by more than half the table bound (2.5% or 1 ps, whichever is larger) the midpoint, rounded to seven significant digits, is added to that axis of the grid. Arcs on the same output and related pin share one grid, so a miss in any of them splits it.

The checks repeat on the grids that changed. `[refinement] passes` in `flow.toml` bounds the passes a grid may have over all runs, and each refined grid keeps its count. The refined grids are written at the end of `flow.toml`, below the line `# REFINED INDICES`, and are committed, so the ci scope simulates them directly and runs no refinement. A later full run checks the committed grids again and adds points only where a check misses with passes to spare. Constraint grids keep the kit's three by three points.

The midpoints of each grid's last check are written to `build/full/refine/midpoints.csv`. A midpoint that still misses half the bound after the last split is kept in the table, and one that misses the whole table bound (5% or 2 ps) leaves its cell out at that corner. The gate computes each error and bound again from the two values in the file, counts the rows against the committed grid, and quotes the worst miss in the cell's pending row. A grid that ends past the table bound also keeps its worst midpoint (table, point and both values) in `flow.toml`, so the ci scope, which runs no refinement, judges it again and leaves the cell out as well. The held-out points are drawn on the refined grid afterwards, strictly inside its intervals, so the gate never judges a midpoint that the refinement saw.

signoff's reference check compares our tables at our own grid points and interpolates the kit's table there, so a refined table has more reference entries than the kit's grid (an 8 by 8 clkbuf_8 table gave 256 entries against 196). The sweep takes the first, middle and last point of the refined grid, and `drift.csv` compares only the points that lie on the kit's grid, looked up by value.

Each library writes one `lu_table_template` per distinct grid, with the grid's own indices.

## Findings

`oxdroop findings --scope SCOPE` compares the shipped tables with the extracted cells. `oxdroop libs` runs it after the sweep, and it runs on its own from what a run stored: the unreleased library of each kit corner, which holds every measured cell whether released or not, the kit's Liberty of that corner, and `sweep/drift.csv`. It removes `build/SCOPE/findings/` when it starts and fails, naming the file and line, on a missing or unreadable input.

A point is a finding when the kit's value differs from ours by more than 5% of ours or 2 ps, whichever is larger. The error is the kit's value less ours, so a negative error means that the kit is optimistic: its delay, transition or constraint is smaller than the extracted cell's, and a setup check timed with it passes where the cell would not. A hold check reads the sign of a delay the other way.

| Kind | Compared | Points |
|---|---|---|
| kit | every table of every arc of our unreleased library against the kit's table of the same corner: cell_rise, cell_fall, rise_transition and fall_transition, the disable tables and the constraint tables | every point of the kit's grid, which a refined grid holds among its own |
| drift | the extracted delay and transition of `sweep/drift.csv` at each dropped step against the shipped table of the family base | the sweep's points, which lie on the kit's grid |
| ramp | the receiver's arrival with a ramp of the table's slew against its arrival with the ECSM waveform, both placed at the table's delay (Playback below), at every kit corner and step | every point of our table, or the sweep's points in the ci scope |
| constraint drift | each setup, hold, recovery and removal value of a flop at a dropped step against our own value at its family base, with the kit's value of the base beside it | every point of our constraint table, on the family's grid |

An arc is paired with the kit's timing group of the same pin, related pin, timing_sense, timing_type and when, so each sense of a split arc meets its own table. The tables are paired by name and their points by value, with the template's variables telling a transition from a load. A three-state output is paired at equal external load: our index less our Z capacitance of that edge, and the kit's index less the kit's Z capacitance, and its finding gives that external load. A table that our arc has and the kit's lacks stops the stage, and so does a kit point that our grid lacks. An arc or table on one side only is listed in the report. For the drift, each row's kit value is read again from the kit's table at its point and must equal the one in `drift.csv` within its printed 0.1 fs, every point must hold each step once, and every cell measured at a swept base must have its rows. The drift of a point whose sweep runs failed is not in `drift.csv`, and `derates.csv` gives its reason.

The constraint drift is our value at the step less our value at the base, because the kit's distance from the extracted cell would otherwise hide the sag's own effect (a hold at 1v74 that shrank by 1.13 ps would read 8.7 ps from the kit's value). A larger value is a larger need for setup, hold, recovery and removal alike, so a positive change is a need that grows under sag. Its bound is 5% of the base value or 2 ps, and its points are written to `findings/constraint_drift.csv` with Liberty's `related_pin_transition` and `constrained_pin_transition`, worst first by the size of the change. From the same points, each setup and hold point's change is fitted through zero over the steps in ps per 10 mV, and `findings/constraint_derates.csv` gives per flop, family and kind the median and the largest in size with its point. A ratio, as the clock-to-Q derate is, would mislead where a hold lies near zero or changes sign. The derate is written by the findings stage, because the sweep stage does not read the step libraries, and the sweep's class table (`sweep/classes.csv`) gives the clock-to-Q derate beside it. It gates nothing.

For the ramp error, the error is the ramp's arrival less the waveform's, so a negative error means that a timer which takes the driver's output for a ramp of its slew sees the receiver switch too early. Its bound is 5% of the waveform's arrival or 2 ps.

The stage writes `findings/kit.csv`, `findings/drift.csv` and `findings/ramp.csv`, one finding a row with its cell, corner, step, arc, table, edge, point (Liberty's `variable_N` and `index_N`, in the library's units), both values, the error in ps and % and the number of points past the bound in that table. Each is sorted worst first by absolute error in ps, with ties broken by cell, arc, edge, corner, step, point and table. `findings/findings.md` gives per kind the worst 20, and per cell and corner (per cell and step for the drift) the count of findings and compared points and the median signed error of rising and falling output edges apart. That median is taken over every compared point of the delay and transition tables, and leaves the disable and constraint tables out. Each datasheet gives the cell's number of findings of each kind and its worst. Findings never gate a cell.

## Playback

OpenSTA does not read ECSM, so `oxdroop libs` plays each written waveform back in ngspice after the sweep, and `oxdroop playback --scope SCOPE` does it again on a stored run. The stage reads the unreleased library of every kit corner and step, which holds every measured cell, and derives each cell's arcs and side states from the kit's function strings and the committed grids, as characterisation does. It removes `build/SCOPE/playback/` and `validate/playback.csv` when it starts.

The receiver is the extracted clkbuf_8 with 20 fF on X (`[playback]` in `flow.toml`), at the corner's process, temperature and supply. Its input capacitance is measured at every corner and step from two runs of a ramp at the smallest slew of its grid. It is the charge into A until A crosses its threshold, over the voltage there. The charge over the whole swing, the bench's measure of a pin, gives the same figure for both edges, because the charge of a full swing is the same either way, and it is printed beside it. The least load played back is 1.25 times the capacitance to the threshold of that edge, because a smaller total load cannot be built with the receiver on the net. The intervals of each table below it are listed in `playback/playback.md` as not played back, and the held-out gate covers them.

A waveform becomes a PWL source of `playback.sp` on the receiver's A. Its points are the fractions in time order, led by the rail it starts from and followed by the rail it ends at, each rail placed along the slope of the segment next to it. A run is reduced like the bench's single-edge runs, to the input's threshold crossing, the receiver output's 1% to 99% crossings and the input's charge until its threshold. Its result is the receiver's stage delay from its input's threshold crossing to its output's. A waveform placed so that it crosses its threshold at a time T after the driver input's crossing arrives at the receiver's output T plus that stage delay after it. The receiver is settled before the waveform starts, so the run is made at a fixed origin and T is added.

### Ramp error

At each table point of each arc and output edge, the ECSM waveform and a straight ramp of the table's transition at that point are both played, and both placed at the table's delay. The ci scope does this at the sweep's points of each table (`ramp_points = "sweep"`), and the full scope at every point (`ramp_points = "table"`). The findings stage turns them into the ramp-error findings below. A playback run that fails stops the findings stage with its cell, arc, corner and point.

### Playback gate

At six off-grid points of each arc and output edge (`points` in `[playback]`), drawn as the held-out points are with the seed `playback` of `flow.toml` on the load axis clipped at the least load, the prediction is compared with the transistor-level chain:

- The prediction interpolates the written waveform bilinearly per fraction at the point (a three-state output at its external load plus the Z capacitance the library writes), fails the point unless every fraction's time moves the same way, and plays it back. Its arrival is the waveform's own threshold crossing plus the receiver's stage delay.
- The chain is the driver's own bench run at the point, in the deck of its kind (`comb.sp`, `tristate.sp` or `seq.sp`) with `receiver.sp` added on the driver's output: the receiver, its 20 fF, and the driver's load capacitor set to the point's load less the receiver's capacitance to its threshold in the prediction's own run. The driver then has delivered the same charge at its output's threshold crossing as into the point's load capacitor. The side states that were slowest for the delay or the transition table at the four grid points around are run, and the latest arrival at the receiver's output, timed from the driver input's threshold crossing, is taken, as a table takes the slowest state.

The bound is 5% of the chain's arrival or 2 ps, whichever is larger. The chain's arrival holds the receiver's own delay, about 150 ps at tt, so the bound on the driver's part is looser than 5% of the driver's delay would be. At every grid point, the waveform must also cross the delay threshold at the written cell_rise or cell_fall, and span the written transition between the slew thresholds, within 1 fs. A waveform read on the wrong time scale, swapped with the other edge or transposed fails this at once, whatever points were drawn.

`validate/playback.csv` holds each chain row's predicted and chain arrival in the library's time unit with the receiver capacitance and the chain's state, and a row for every grid point that fails the table check. `oxdroop gate` computes each row's error and bound again, checks that every arc and edge with waveforms has its six points, and that each point lies at or above the least load taken again from `playback/receiver.csv`. A cell that misses is left out of the released library at that corner and needs a row of `signoff/pending` that quotes its worst point. `libs` prints every miss after the stage.

## Proof

After the playback, `oxdroop libs` maps the accumulator `tests/cases/designs/acc4.v` onto every unreleased library of the scope, times its worst paths in OpenSTA and again as transistor-level chains in ngspice, and reads its SDF back. `oxdroop proof --scope SCOPE` does it again on a stored run. The settings are `[proof]` in `flow.toml`: one ideal clock of 20 ns with a 0.05 ns slew, 0.05 ns on the data inputs and 5 fF on every output. The slews and the load must lie inside the kit's index of dfrtp_1's clock-to-Q table.

- Yosys (`oxdroop/sta/map.tcl`) runs `synth`, `dfflibmap` and `abc` with the library and writes its cell counts with `stat -json`. abc needs an inverter, a buffer and a NAND or NOR, and the accumulator's register needs dfrtp_1, so a library that lacks any of them is not mapped and is listed in `proof/mapping.csv` with what it lacks. A mapped netlist that holds an internal Yosys cell or a cell the library lacks fails the stage. After the release, each released library is mapped the same way (`proof/released.csv`).
- OpenSTA (`oxdroop/sta/paths.tcl`) reads the library and the netlist, prints every pin's net, and reports the three worst setup paths from a flop's clock pin to a flop's data pin in the clock's path group, to three endpoints, with six digits and each pin's edge, slew and load. The text report is parsed, because its JSON form gives no edge and four digits. Every net on a path must load its driver with the sum of its pins' capacitance for the edge of that net and the output load where the net is a port, within the report's last digit, because the libraries hold no wire load.
- OpenSTA writes the SDF with six digits from the same session, and a fresh session (`oxdroop/sta/sdf.tcl`) reads the library, the netlist and the SDF, and times the same paths. Each arrival must agree with the first session's within half a unit of the last digit for each pin on the path. Any warning or error in either session fails the stage.

Each timed path is built as a deck from `path.sp` and the committed extracted netlists:

| Part | In the chain |
|---|---|
| launching flop | its own cell, cleared at time zero and clocked three times by a ramp of the clock's slew (the full ramp, as the bench builds it), with D set so that Q makes the reported edge on the third clock edge after the opposite one on the second |
| cells on the path | their own cells, side inputs held at the side state of the largest delay at most of the four table points around OpenSTA's slew and load (`validate/states.csv`), and at the nearest of them on a tie; a side input on a net of the path follows that net |
| cells beside the path | every other pin on a path net, as its own cell with its other inputs low and a flop's clear inactive |
| capturing flop | its own cell on the last net, with its clock low; a copy where it is also the launching flop |
| output ports | a capacitor of the output load on each path net that is a port |

The clock edges are twice OpenSTA's arrival apart, and at least 1 ns, so the path settles between them whatever the period. The maximum step is the shortest full ramp on the path over 25. The path delay runs from the launching clock's threshold crossing on its third edge to the capturing D's threshold crossing, and D must start within 10% of the supply from one rail and end within 10% of the other, or the chain fails with its readings. The error is OpenSTA's arrival less the chain's, over the chain's. The bound is 10%. A cell on a path that misses is left out of that corner's released library, and `oxdroop gate` computes every error again from `proof/paths.csv` and checks that each mapped library has its three paths. A chain that cannot be measured fails the run.

## Parasitic capacitance

Every RC netlist holds the capacitors of Magic's capacitance extraction of the same layout, each once, on the resistor network that `extresist` builds. `extract all` writes each net's capacitance to the substrate (VNB) and the coupling capacitors between nets to the `.ext` file. For its own delay estimate, `extresist` adds each coupling capacitor to both of its nets as capacitance to the substrate, and spreads each net's sum over the nodes of its network by area (the `rnode` lines of the `.res.ext` file). ext2spice writes those node figures to VNB, keeps the coupling capacitors of every net whose name survives on a node of its network, and drops those of a net that the network replaces outright, together with that net's own capacitance to the substrate.

The extraction step therefore writes every capacitor again from the `.ext` file and takes only the spread from `extresist`:

| Capacitor of the `.ext` file | Written as |
|---|---|
| a net's capacitance to the substrate | shares on the nodes of its network, in proportion to `extresist`'s node figures, each to VNB |
| a coupling capacitor | one capacitor between the two nets' named nodes; a net that `extresist` renames has none, and takes the node with its largest figure |

The resistors, the devices and the terminal step below are not touched. `tests/test_capacitance.py` extracts every cell again with `--parasitics c` and checks that each net of each committed netlist holds the same total, a coupling capacitor counted once on each of its nets, within the printed rounding of both netlists. Magic prints a capacitor below 1 aF as a bare 0, so such a capacitor counts as up to 1 aF there. Where a renamed net's coupling sits matters little: with both ends of every coupling capacitor spread over both networks instead, in proportion to the node figures, the delays of clkbuf_8, nand2_1 and mux2i_1 moved by 0.26 ps or less (run E in `results.md`).

## Terminal resistance

Magic's `extresist` network starts each source and drain at the channel edge (the `.tN` node of the device) and holds the diffusion to the licons, the licons and the li1 beyond them. The combined sky130 device models add a terminal resistance of their own, `nrd` and `nrs` squares of the model card's `rsh`. The sky130A combined models (continuous set, subcircuits `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`) default both to `0.14/w` squares, with `rsh = 89.1*nf/w + 443.5` ohm for the nfet and `rsh = 361*nf/w + 1489` ohm for the pfet. The cards set `rdsmod = 0` and `rgatemod = 0`, so the bias-dependent part (`rdsw`) stays inside the channel equations and the gate has no resistance of the model's. That gives 125.05 ohm at each terminal of a 0.65 um nfet and 259.0 ohm at each terminal of a 1 um pfet. ngspice applies the term as a plain series resistor: an operating point at 10 mV across one device in deep triode gives the same current with the default squares as with `nrd=0 nrs=0` between two outside resistors of that value, and 14% (pfet) to 21% (nfet) more current with `nrd=0 nrs=0` alone, as `tests/test_extract.py` checks for both devices. The eight `sky130_fd_pr__special_nfet_01v8` devices of dfrtp_1 and sdfrtp_1 take their model from the sky130_fd_pr primitive models of that device, one per corner, which default `nrd` and `nrs` to zero, so they were counted once before, and the zeros the step gives them change nothing.

Taken as resistance times width, the model's constant part is 62.1 ohm um for the nfet and 208 ohm um for the pfet. Magic's sky130A technology (extract section, style ngspice) gives 185 ohm per licon on n-diffusion and 585 ohm on p-diffusion. One licon every 0.34 um of width (0.17 um cut, 0.17 um space) makes 62.9 and 199 ohm um. So the model's term is the licon and diffusion path of a fully contacted terminal, which is the path that Magic extracts, and the two were added together before this change.

We keep the layout's resistors and turn the model's term off, because the layout knows what the default cannot: how many licons a terminal really has, and where two series devices share a diffusion with no licon at all. When a netlist has a resistor network, the extraction step gives `nrd=0 nrs=0` to every FET, and it stops with an error when a drain or source is not a `.tN` node touched by a resistor, because that terminal's access resistance would then be in neither place. Every resistor is kept, li1, metal and poly included, since the models hold none of them. The C-only extraction of the side study has no resistor, so the step leaves it to the models' defaults. The step refuses a device that already sets `nrd` or `nrs`.

Two terminals, worked by hand from the layouts (one unit of the `.mag` file is 0.005 um) and compared with the netlist and the model together:

| Terminal | By hand | Netlist | Model term, before | Netlist and model, before | Netlist and model, now |
|---|---|---|---|---|---|
| nand2_1, shared source and drain of the two series nfets (net `a_113_47`, no licon) | 0.27 um by 0.65 um of n-diffusion, 0.415 squares at 120 ohm: 49.85 ohm | 49.85 ohm | 2 x 125.05 ohm | 299.9 ohm | 49.85 ohm |
| inv_1, nfet drain `Y.t0` to the li1 over its two licons | 102 to 140 ohm | 135.0 ohm | 125.05 ohm | 260.0 ohm | 135.0 ohm |

For inv_1 the two licons in parallel give 92.5 ohm. The diffusion between the gate edge and the licons is 0.05 um long. Spread over the full 0.65 um width it adds 9.2 ohm, and taken to each licon's centre over the licon's own 0.17 um width it adds 47.7 ohm (95.3 ohm per licon, two in parallel), which bounds the hand figure to 102 to 140 ohm. li1 is the first conductor above the licons, so the hand figure ends there. The netlist figure comes from a copy of the layout with one more label on li1 over the licons (x 177, y 114), extracted by our Magic script (run P in `results.md`): 131.75 ohm from `Y.t0` to a node at the channel edge that joins the licons, and 3.24 ohm on to the label. The committed netlist has no node there. Its `Y.t0` to `Y` resistor of 152.89 ohm is the same 131.75 ohm plus 21.14 ohm of li1 up to the port label at y 221. With the model's term added, both terminals land far outside the hand figure, so a terminal counted twice cannot pass as once.

Neither term changes with temperature or process corner. Magic extracts with the nominal variant of its style ngspice, one resistance per layer, and the model's `rsh` takes no corner parameter and no temperature coefficient, so the change moves every corner by the same resistance.

## Bench

- One pool of spawned worker processes serves every cell and corner of a scope. Work is handed out in blocks of one arc and at most three side states, so that a221oi_2's C1 arc (nine states) does not hold the last worker. A worker loads a block's deck only at its first cache miss.
- Every worker sends the streams of its process to `worker.log` in its run folder, because libngspice prints model checks straight to them.
- The session passes two kit model notices by exact pattern: the ss corner's nfet_01v8 bins carry a negative Eta0, and BSIM 4.5 reports it at every setup. Any other line with "warning" or "error", and any other stderr line, fails the command.
- The bench options are `method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15` (`flow.toml`). The convergence sample reruns at reltol 1e-5 and half the step.
- The maximum step is the longer of the input ramp and the kit's transition at that point, divided by 25. It depends on the point alone, so that a rerun of the same point steps the same way.
- The window of each edge is the ramp plus the delay plus four transitions. At the first point of a table these come from the kit's tables there. Later points take the previous point's measured delay and transition, scaled by the kit's ratio between the two points. A window is doubled, at most twice, when the output has not left its start band or has not reached 99%.
- The cache key masks the project's folder in the deck text, so that a copy of the project is served from the copied cache.
- The session times each `tran` command and each circuit load (the library's reset, the setup commands and the circuit) in ngspice. Every block returns its worker's running totals and cache hits with its results. A pool's worker time counts each worker from the pool's start to its shutdown, the idle tail after its last block included, and the executor starts one worker a block up to its count. `libs` prints, per stage, the worker time, the time in `tran`, the loads and their time, the cache hits, the idle tails, the rest, and the worker time over the time in `tran`, and keeps them in `build/SCOPE/stages.json`.

## Edge acceptance

An edge begins at the output's last departure from the 1% band of its start rail before the output passes 99% of the swing. What comes before that is a precursor. From the edge's beginning on, every level from 1% to 99% must be crossed exactly once, so a reversal inside the edge is a glitch and fails the point, with its amplitude measured on the waveform.

A precursor is allowed as long as it stays below the library's lower slew threshold (20% in every hd header), because a bump that reaches that level would be timed as the edge by a receiver or by any tool that takes the first crossing of a threshold. An overshoot beyond the start rail (Miller feed-through) is allowed at any size. The peak of a precursor toward the far rail is kept with each run, and the datasheet gives each arc's largest one with its side state and table point. xor2_1 has such bumps as B rises with A low, at the fastest slews into the lightest loads, and clkbuf_8's output dips about 1.8% at tt as its input starts to fall (run Z in `results.md`).

Each output edge's direction is measured from the waveform and compared with the sense that the function gives for the side state. A run that moves the other way fails the point.

## Side states

Each table takes the side state that is slowest for it: at every point, `cell_rise` or `cell_fall` holds the largest delay over the states that give the edge, and `rise_transition` or `fall_transition` the largest transition, which may come from another state. Two states whose delays tie can differ in transition by much more than the table bound (a221oi_2's A1 to Y fall with A2=1, C1=0 and B1, B2 at 0, 0 or at 1, 0), and a transition taken from the state of the largest delay would jump between them from point to point. The ECSM waveform crosses the delay threshold at the written delay and spans the written transition between the slew thresholds, as the playback's grid check requires. After its delay threshold crossing, each fraction is crossed at the latest time of any state that gives the edge. Before it, the latest times are drawn away from the delay threshold by one factor, the one that makes the span between the slew thresholds the written transition; the factor is at least 1, because the latest crossing at the far slew threshold less the largest transition lies at or before that state's own crossing at the near one. With one state it is that state's own waveform, and every crossing of every state is read back against its level.

`validate/states.csv` gives, for every table point and output edge, the state of the largest delay and the state of the largest transition. The held-out points, the convergence sample, the refinement midpoints and the sweep take each table's value the same way, the convergence sample comparing each table with the tight run of its own state. The playback's chain runs the states slowest for either table at the four points around, and the proof's path holds the side inputs at the state of the largest delay.

## Pin capacitance

The input source's charge over each edge, divided by the run's supply, at the first slew and the first load of each arc's grid, averaged over the side states. This is the charge over swing that signoff's arcs check compares within a factor of 1.35.

## Three-state arcs

The arcs of a three-state output come from the kit's `function` and `three_state` strings through the same function reader as the combinational arcs. For each pin of the `three_state` expression, the disable arc takes the sense of that expression in the pin, and the enable arc takes the opposite one. For ebufn_4 (`three_state : "(TE_B)"`) that gives a negative_unate three_state_enable arc and a positive_unate three_state_disable arc, the senses the kit writes. The states of both arcs are the levels of the other inputs for which the expression follows the pin, and each state gives one output edge. The data arc from A keeps only the side states in which the output is driven (TE_B low).

The cell is simulated on `tristate.sp`, which adds a holding source on Z to the combinational deck. The source reaches Z through `R_HOLD` (1 mOhm) and a voltage-controlled switch (`sw`, ron 1 mOhm, roff 1 TOhm), and every point sets the switch, the source's level and the resistor by parameters only, so one load serves every run of the cell. Each three-state run has a single edge on TE_B.

| Run | Z before the edge | Measured |
|---|---|---|
| data arc (A to Z) | switch open all along | both edges of one pulse on A, as for a combinational cell |
| enable | held at the rail opposite to the level it is driven to, released 5 ps before TE_B starts to fall | delay, transition and ECSM crossings of the Z edge |
| disable | held all along at the rail opposite to the driven level, so the driver conducts into the source | time from the TE_B threshold crossing to the last fall of the source's current below 10% of its value when TE_B starts to move |
| Z capacitance | TE_B high, the source ramps Z from 0 to VDD and back with no load | charge over swing of each ramp |

An enabled output thus starts at the other rail, which is how signoff's arcs check starts one. The enable table at each point is the slowest of the A states that give that edge (one state per edge in ebufn_4). A disable delay is set by the driver turning off, not by the load, and it is negative where the driver is off before TE_B reaches its threshold. It is kept as measured. A current that comes back above 10% after a first fall moves the time to its last fall, because Z is still being driven until then. The window must follow the current below 10% for as long again as it took to fall there, so that a window ending inside a dip cannot pass a first fall for the last one. A run that ends above 10%, or too soon after its fall, is retried with a doubled window, at most twice, and then fails the point. The current's sign must match the state (a pull-down draws current out of a source held at VDD), or the point fails.

Liberty puts the 0-to-Z transition of a three_state_disable group in `cell_rise` and the 1-to-Z transition in `cell_fall`, and OpenSTA reads it that way (a rise-related arc to `tr0Z` takes the rise model). So the pull-down turning off (A low) fills `cell_rise` and the pull-up turning off (A high) fills `cell_fall`. The kit's tables follow the same convention, as the signs show at the slowest input, where ebufn_4's pull-up turns off before TE_B reaches 50% (TE_B drives the pull-up stack directly) and the pull-down turns off after it (through the inverter to the nfet stack). `reference/disable_kit.csv` of each build gives the median error of our disable tables against the kit's, as written and with the two swapped. The transitions of a disable group are written as scalar zeros, as the kit writes them, and the group has no ECSM waveform.

The pin capacitance of Z is taken with its driver off, from the holding source's charge over each ramp, averaged over both levels of A. The window runs 20 ns past each ramp, because the output stack's inner node, which the input that is on links to Z, charges with a slow tail. That node is why our figure (9.1 fF at tt, run Z) is larger than the kit's 5.2 fF. TE_B's own capacitance comes from its source's charge in the enable runs (TE_B falling) and the disable runs (TE_B rising) at the first grid point.

signoff's arcs check simulates the enable arcs but not three_state_disable, so each build checks the disable arc at one point per corner with a second method: the slowest input at the lightest load, where the kit's two disable tables of ebufn_4 differ in sign. The disable run is repeated with `R_HOLD` at 25, 50, 100 and 200 ohm, so that Z moves toward the source's rail through the resistor, and a quadratic in the resistance is extrapolated to zero. Each state's table is read from the sign of its driven current, not from the arc's derivation. The table value must agree with it within the table bound of `flow.toml` (5% or 2 ps, whichever is larger), and the other disable table must miss it by more than that bound, so that the point would catch a swapped rise and fall. The series resistor barely changes the driver's current (under 1% at 200 ohm), so this check shares the 10% rule with the bench and tests the tables against the runs rather than the rule. A large pull resistor (100 to 800 kOhm) with Z's 10% departure turns the driver off from its linear region and gives a different event, 106 ps against 122 ps at tt in the design review, so it is not used. The rows are in `validate/disable.csv`, and the gate judges them again from their values. The held-out points and the convergence sample cover the disable arc on its two delay tables.

### Load index of a three-state output

OpenSTA adds a three-state output's own pin capacitance to the load of its net before it looks the output's tables up. It adds `rise_capacitance` for a rising edge (a data rise, Z to 1, and 0 to Z) and `fall_capacitance` for a falling one. With the kit's ebufn_4 and `set_load 0.01`, `report_dcalc` looks up 0.0152 pF, and the kit's load index holds its own Z capacitance the same way (0.0057039 = 0.0005 + 0.005204 pF at tt). So a table of ours at index x holds the run with x less our written Z capacitance outside the cell.

| Quantity | Value |
|---|---|
| simulated load (`arc.index_2`) | the kit's external loads, its index less its Z capacitance (`Kit.load_grid`), with any refined points between them |
| written index of a rise table | the simulated load plus our `rise_capacitance` of Z |
| written index of a fall table | the simulated load plus our `fall_capacitance` of Z |
| `max_capacitance` | the last simulated load plus the larger of our two Z capacitances, because OpenSTA checks the net's load with the pin's own capacitance in it, so an external load up to the table's end passes |

A kit index whose first value lies below the kit's Z capacitance, or a kit pin whose rise and fall capacitances differ, stops the build with its value. Everything inside the project works in external loads: held-out points, refinement midpoints, the sweep, the committed refined grids (`index_2` of a three-state grid in `flow.toml` holds external loads) and the datasheet. Only the writer adds the pin capacitance. At a step, the written index adds the Z capacitance measured at that step.

Our Z capacitance (9.09 fF rise at tt, run Z) is larger than the kit's (5.204 fF), so our written index lies about 3.9 fF above the kit's at each external load. signoff's reference check reads the kit's table at our written index, which pairs our run with the kit's run at 3.9 fF more external load, and it leaves out the last column, whose written index lies past the kit's last index. Its per-corner figure `kit_median_error_CORNER_extracted_pct` of the unreleased libraries, and its rows for ebufn_4 in `reference.CORNER.csv`, are therefore taken that way. The project takes ebufn_4's kit median from its own rows instead (`reference/three_state.CORNER.csv`), which read the kit's table at the external load plus the kit's Z capacitance, at every point of our grid. The gate checks the pairing of each row against the kit's capacitance. The disable comparison with the kit and the drift pair points the same way.

signoff's arcs check simulates the whole written index as a capacitor on Z, one Z capacitance more than the table's run, so it cannot judge these tables. ebufn_4 is left out of every released library for that reason, whatever its figures, on a pending row whose reason starts with `tool:`. A second simulation stands in (`oxdroop/sta`, stage `report_dcalc`). At each corner where a three-state cell is measured, OpenSTA reads the unreleased library, `set_load` puts an external load on the output port and `set_input_transition` sets the slew (`oxdroop/sta/dcalc.tcl`), and `report_dcalc` gives the delay and slew of every data and enable table. The point is the kit's second slew and the middle of the kit's first two external loads, a light load where a pin capacitance counted twice or not at all moves the delay most. The cell is simulated at that slew and external load in every side state, and the slowest state's figures must agree with OpenSTA's within the table bound (5% or 2 ps). The rows are in `sta/dcalc.csv`. A miss makes `oxdroop libs` exit 1, and the gate judges the rows again and fails on a miss or a missing row, which no pending row can stand for. The planted fault `three_state_whole_index` writes the index without the pin capacitance, and the check refuses it.

## Flip-flops

The arcs of a flop come from the kit's `ff` group through the function reader. `clocked_on` must name an input (a rising clock), `clear` must name one input at one level, and a preset, or a `next_state` that reads the stored state, stops the derivation with an error. The constraint groups that the `ff` group implies are compared with the groups the kit ships, and a difference stops the derivation, so nothing the kit ships is left out and nothing is added.

| Arc | Timing type | Tables | States |
|---|---|---|---|
| CLK to Q | rising_edge, non_unate | cell_rise, cell_fall, both transitions, ECSM | a data pin and the levels of the other data pins, chosen so that every level of the data pins is captured once in each direction (four for sdfrtp_1, one for dfrtp_1) |
| RESET_B to Q | clear, positive_unate | cell_fall, fall_transition, ECSM on the fall | CLK held low or high, data at a level that captures 1 |
| D, SCD, SCE against CLK | setup_rising, hold_rising | rise_constraint, fall_constraint | the side states of `next_state` in that pin (two each for sdfrtp_1) |
| RESET_B against CLK | recovery_rising, removal_rising | rise_constraint | one capture of a 1 |
| CLK | min_pulse_width | rise_constraint (high pulse), fall_constraint (low pulse) | one capture of a 1 |
| RESET_B | min_pulse_width | fall_constraint | CLK held low or high |

The clear's and the clock pulse's constraints race the clock against the clear or against itself, while the data path has settled long before, so one level that captures a 1 sensitises them. The level is the one with the fewest ones that captures a 1 (D high with SCE and SCD low for sdfrtp_1).

### Bench

`seq.sp` drives every input through a PWL source with six moves, each a time, a ramp and a level, all set by parameters, so one load of the deck serves every run of a cell. A run starts with the clear asserted, so the operating point is the cleared state. The clear is released with the fastest ramp of the clock-to-Q grid. Where Q must start at 1, the clock captures a level that gives 1 and falls again, and the data pins then move to the levels of the measured phase. Each move of the set-up is followed by twice the kit's clock-to-Q delay and transition at the point's own load, and a data move by 1.5 times the kit's largest setup at the fastest slews where that is longer (4.47 ns for sdfrtp_1 at ss, against a clock-to-Q of 1.82 ns), so the measured phase never starts inside the set-up's own constraint window.

| Run | Measured |
|---|---|
| clocked | the first CLK edge captures 1 and Q rises, CLK falls and the data pin moves, and after the settling time the second CLK edge captures 0 and Q falls. Both edges are reduced as the combinational edges are, each from its own CLK crossing. |
| cleared | RESET_B falls on a Q set to 1 with CLK held at the state's level. |
| probe | one trial of a constraint search: the related edge and the constrained pin's move at the trial offset, Q's last crossing of 50%, its level at the end and its largest move from its start |
| capacitance | each input pulsed at the fastest ramp with the flop released and the clock low, and RESET_B pulsed with the flop held cleared; charge over swing of each edge |

### Constraint criterion

Every offset is defined so that a larger value passes: setup is the CLK crossing less the data crossing, hold the data crossing less the CLK crossing, recovery the CLK crossing less the RESET_B crossing, removal the RESET_B crossing less the CLK crossing, and a pulse width the time between the pulse's two threshold crossings. Crossings are at the library's input thresholds (50%).

A reference run at an ample offset (the bracket's upper end plus the kit's clock-to-Q and the probe's longest ramp, which is still moving at its threshold crossing) gives Q's delay from the related edge. A second reference run 1 ns later must give the same delay within 0.2%, or the search fails with both. When the tables are assembled, each reference must also agree with our own table of the edge Q makes from the related pin, at the related slew and the probe's load, within the table bound (5% of the reference or 2 ps): clock-to-Q cell_rise where Q rises (setup rise, hold fall, recovery and both clock pulses), cell_fall where it falls (setup fall and hold rise), and the clear's cell_fall for the clear's pulse. A removal holds Q and has no reference. A miss fails the cell with its figures. A trial passes when Q ends within 10% of the supply of the rail it must reach and its last crossing of 50% comes no later than 1.1 times the reference delay after the related crossing. Removal has no Q edge: it passes when Q stays within 10% of its cleared rail to the end of the window, which runs four times the kit's clock-to-Q past the release. The criterion handed to the search is the delay over the reference less 1.1, or Q's largest move less 0.1 for removal, and 1.0 where the capture went wrong or, in a removal, where Q went 90% of the way. Each probe also reads back where its shifted move crossed its threshold and fails the search at more than 0.1 ps from the place the schedule gave it, so a parameter that did not take cannot pass for an offset.

### Search

Brent's method runs on the criterion from a bracket that is first checked to hold a fail and a pass. Where it does not, the bracket is moved outward by its own width, then by twice as much, each move one more evaluation. The search ends when the bracket is no wider than the tolerance, or at a passing offset whose criterion is within a closeness of zero, and its result is the bracket's passing end, so it is rounded toward the safe side. The tolerance is 1 ps, 1% of the kit's value or 0.5% of the kit's clock-to-Q, whichever is largest, capped at a quarter of the table's local split threshold (half the table bound, so the larger of 0.625% of the kit's value and 0.25 ps), because a table entry is the passing end of its search and a refinement pass splits at that threshold. The closeness is 0.005 scaled by the capped tolerance over the uncapped one. A value of 1.0 marks only that the offset failed, so no step is interpolated through it and the search bisects until it holds two measured pushouts. The search may evaluate the criterion at most 13 times, three more than before the cap, the bracket's ends and its moves among them, and fails with the count where it would need an 11th. The reference run comes on top of the ten, and so does the one probe of a state at another state's value.

A table's points and states are searched in one block, in grid order. The bracket is centred on another state's result at the same point (half-width a tenth of the kit's clock-to-Q), or on the same state's result at the neighbouring point moved by the kit's step between the two points (half-width a quarter of the clock-to-Q), or on the kit's value (a quarter of the clock-to-Q plus a quarter of the value). The kit's tables place the bracket as they size the windows and are not otherwise used. A state that passes at the value another state has set at the same point cannot raise the table there, so it is not searched, and `validate/searches.csv` marks it as bounded. The table holds the most restrictive (largest) value over the states.

Probes run at four times the bench's largest time step. At sdfrtp_1's D setup at the fastest slews this moved the clock-to-Q of one probe by 0.01 ps. The second method below runs at the bench's own step, so its comparison covers the step as well.

### Pulse width floor

The shortest pulse that can be built has its two ramps meeting, 1 fs apart because the breakpoints of a waveform must increase. Its width between threshold crossings is the full ramp (the slew over 0.6). The floor is tried first, and where the cell works there the table holds the floor and the datasheet marks the point as on the floor. The kit's values at slews of 0.5 and 1.5 ns at tt are the same floor.

### Second method

A bisection on the same criterion, written apart from the Brent search, checks the tables in every build. Its tolerance is a quarter of the search's, and it may evaluate the criterion 16 times. Each table gets two off-grid points, one in the last interval of both axes and one in the first, drawn with the held-out seed, in the states that were most restrictive at the four grid points around them. Their bisection is bracketed around the interpolated table value, a tenth of the kit's clock-to-Q either side, and widened as the search is. The interpolated table must agree with the bisection within 5% or 2 ps, whichever is larger. At the first point of the first table of each kind (setup, hold, recovery, removal and pulse width) the bisection runs at the bench's own time step, must agree with the table within the same bound, and the other edge's table must miss it by more than that bound, so that the point would catch a swapped rise and fall. The rows are in `validate/constraint_heldout.csv` and `validate/constraint_second.csv`, and the gate judges them again from their values.
