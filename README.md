# oxdroop

oxdroop re-extracts sky130_fd_sc_hd cells from their layouts with parasitic R and C, characterises them in ngspice through libngspice, and writes Liberty with NLDM tables and ECSM voltage waveforms. It then reports how far the kit's shipped tables lie from the extracted cells. Every number in a written library comes from the project's own ngspice runs.

## Two commands

On a fresh machine, from a clone of this repository:

| Command | What it does |
|---|---|
| `make libs` | builds `.venv`, extracts the cells, refines the grids, characterises scope `full` (the eight combinational cells, the three-state buffer ebufn_4 and the flops sdfrtp_1 and dfrtp_1 at tt_025C_1v80 and ss_n40C_1v28, and at the six 10 mV steps below each) and writes `build/full/lib/CORNER/oxdroop_hd__CORNER.lib` with datasheets |
| `make check` | builds `.venv`, runs the tests, builds scope `ci`, prints `signoff/pending` and runs `signoff run signoff/oxdroop_hd.toml` |

`make libs` does not finish yet: its proof stage stops at the SDF read-back of the accumulator mapped onto the full scope's tt and ss libraries, whose xor2_1 arcs the SDF cannot tell apart without `when` (`oxdroop:proof:sdf_split_arcs` in `signoff/pending`), and ebufn_4 has no table at ss_n40C_1v28 (`oxdroop:miss:small_reversal_before_edge`). It writes the unreleased libraries, the sweep and the playback, and no released library, and exits with status 1. `make check` builds the ci scope, where neither arises.

`.ci/run` installs the system packages it needs, checks that the tools below are on the machine, and calls `make check`. `OXDROOP_JOBS` sets the number of worker processes (default: the number of cores). Other targets are `make lvs` (netgen on every committed netlist against the kit CDL) and `make bench` (the `ci` scope from an empty cache, with each stage's time, transient count and workers' time in ngspice's transients, circuit loads and the rest). `python -m oxdroop findings --scope SCOPE` writes the findings again from what a run stored, `python -m oxdroop playback --scope SCOPE` plays its ECSM waveforms back again and then writes the findings, and `python -m oxdroop proof --scope SCOPE` maps and times the accumulator again.

## Tools the project needs

| Tool | Used for |
|---|---|
| Python 3.12 or newer | the package; InSpice needs 3.12 (`/usr/bin/python3.13` is used where present) |
| ngspice 45 and libngspice | every simulation, through InSpice or the ctypes fallback |
| Magic | RC extraction of the kit layouts (`extresist`) |
| netgen | LVS of the simulated netlists against the kit CDL |
| OpenSTA (`sta`) and Yosys | the three-state delay check, the mapping and timing of the accumulator, its SDF, and signoff's `liberty` check |
| signoff | the project's sign-off; only `SIGNOFF PASS`, its last line, is signed off |
| sky130A PDK in `$PDK_ROOT` (`/opt/pdk`) | layouts, CDL, device models, Liberty headers, grids and function strings |

Python packages come from PyPI: numpy and InSpice, with pytest for the tests. When InSpice cannot be imported, the bench falls back to its own ctypes binding of libngspice, and the tests run one deck through both.

## Layout

| Path | Holds |
|---|---|
| `oxdroop/` | the package: kit reader, function strings, request planning, table assembly, validation, Liberty writer and reader, the release (`release.py`), the gate (`gate.py`), datasheets (`datasheet.py`), the sweep, the ECSM playback (`playback.py`), the findings (`findings.py`), the proof's chains and path gate (`proof.py`), the checks before a run (`preflight.py`) and the build lock (`lock.py`) |
| `oxdroop/sta/` | OpenSTA's `report_dcalc` of a three-state output (`dcalc.tcl`) against a transistor-level run at the same external load, the Yosys mapping of the accumulator (`map.tcl`), its worst paths and SDF (`paths.tcl`, `constraints.tcl`) and the SDF read back (`sdf.tcl`) |
| `oxdroop/arcs/` | arcs derived from the kit's function, three_state strings and ff groups: combinational, three-state, and the flops' clock, clear and constraint arcs |
| `oxdroop/sequences.py`, `oxdroop/constraints.py`, `oxdroop/search.py` | the flops' scheduled runs, the bracketed Brent search and the bisection that find setup, hold, recovery, removal and pulse width, and the worker's side of a search |
| `oxdroop/bench/` | session, runner, reduction of each run, cache, and the requests, blocks and results they pass |
| `oxdroop/decks/` | deck templates: `comb.sp`, `tristate.sp` with the switched holding source on a three-state output, `seq.sp` whose inputs move by a schedule, `playback.sp` that plays a waveform into the receiver, `receiver.sp` that adds the receiver to a driver's deck, and `path.sp` that holds a timed path's chain |
| `oxdroop/extract/` | Magic extraction script, the terminal step that turns off the models' terminal resistance where Magic's network holds it, reducer and netgen LVS |
| `flow.toml` | cells and classes, corners, sweep steps, ECSM fractions, seeds, bench options, scopes, refined grids |
| `signoff/` | signoff configuration, locked limits, scope files and the pending list |
| `tests/cases/cells/` | the committed extracted netlists |
| `tests/cases/designs/` | the accumulator `acc4.v` of the proof, and the two-stage path whose arrival a test sums by hand |
| `tests/faults/` | planted faults |
| `doc/` | results, design review and notes |

## Scopes and libraries

`flow.toml` names the scopes. `ci` holds clkbuf_8 at both kit corners and a221oi_2, ebufn_4, inv_1, nand2_1 and dfrtp_1 at tt_025C_1v80, with one dropped-supply step per family (tt_025C_1v77 and ss_n40C_1v25), and `full` the eight combinational cells, ebufn_4 and both flops at both corners and all twelve steps (tt_025C_1v79 to 1v74, ss_n40C_1v27 to 1v22). A cell is measured at a step when its family base met the kit median and its grid there met the table bound at every midpoint of the last refinement check. The full scope first refines the kit corners' grids at interval midpoints and writes them at the end of `flow.toml`, where they are committed for every later run. Every measured cell goes into `build/SCOPE/unreleased/`, signoff's reference check reads the kit medians from there, and a cell enters `build/SCOPE/lib/` only when its held-out points, its convergence sample, its kit median, its drop derates, its ECSM playback and, for a flop, its constraints' held-out points and second method meet their bounds. A three-state output's tables are indexed by the external load plus its own pin capacitance, as OpenSTA looks them up, so signoff's arcs check cannot judge them and ebufn_4 stays out of the released libraries on a 'tool:' row. `libs` removes `build/SCOPE/` when it starts, and exits with status 1 when a cell of the scope has no table, OpenSTA's lookup of a three-state output misses its transistor-level run, or a timed path's chain cannot be measured. A wrong setting in `flow.toml`, a wrong `--scope`, a missing netlist or a missing signoff scope file prints one line naming the file and the key and exits with status 2 before anything runs, and a second command on a scope that another process is building ends at once with status 1 (`doc/method.md`, Checks before a run). `oxdroop gate` judges each cell and corner again from the stored figures and checks the libraries and `signoff/pending` against that. The supply sweep (nine points a table in `full`, three in `ci`) writes `build/SCOPE/sweep/`: drop derates per arc point (`derates.csv`), the class table (`classes.csv`) and the drift of the shipped tables from the extracted cells at every step (`drift.csv`). The playback stage then plays every written ECSM waveform into an extracted clkbuf_8 receiver. At six off-grid points of each arc and edge, the interpolated waveform's arrival at the receiver's output must lie within 5% or 2 ps of the transistor-level chain of the driver and the receiver, or the cell is left out at that corner (`validate/playback.csv`, `playback/playback.md`). The proof stage maps the accumulator `acc4.v` with Yosys onto every unreleased library that holds an inverter, a buffer, a NAND or NOR and dfrtp_1, times its three worst setup paths in OpenSTA, writes and reads back its SDF, and simulates each path as a chain of extracted cells; a cell on a path whose OpenSTA arrival lies more than 10% from the chain's is left out at that corner (`proof/proof.md`). The findings stage then compares every measured cell with the kit's tables at every point of the kit's grid, every dropped step with the shipped table of its family base, and the receiver's arrival with a ramp of each table's slew with its arrival with the ECSM waveform, and writes the points past 5% or 2 ps worst first to `build/SCOPE/findings/` (`kit.csv`, `drift.csv`, `ramp.csv`, `constraint_drift.csv` with each flop constraint at a step against our value at its base, and `findings.md`). `doc/results.md` gives the figures of the last runs, and `doc/method.md` the method as built.

## Adding a kit cell or a scope

A cell is characterised from its committed extracted netlist, so a new kit cell needs five steps before a run:

1. an entry in `[cells]` of `flow.toml` with its class (`nand3_1 = "NAND"`), and the cell in the `cells` list of each scope that should build it;
2. its extraction into the committed folder, `python -m oxdroop.extract extract --cells nand3_1 --out tests/cases/cells`;
3. netgen against the kit CDL, `python -m oxdroop.extract lvs --cells nand3_1`, which must pass;
4. the cell's full name in the `[library]` cells of `signoff/scope_SCOPE.toml` and `signoff/scope_SCOPE_unreleased.toml`;
5. a commit of the netlist with the rest.

A new scope needs both signoff scope files. `signoff/scope_SCOPE_unreleased.toml` names the unreleased library of each kit corner, which the kit-median stage reads through `signoff run signoff/oxdroop_hd.toml -D scope=SCOPE_unreleased`, and `signoff/scope_SCOPE.toml` names the kit corners and steps of the released libraries, which `signoff run signoff/oxdroop_hd.toml -D scope=SCOPE` judges. Each command checks the scope before it starts. A missing netlist, a missing or mismatched scope file, or a value of `flow.toml` out of its range prints one line naming the file, the key and the value, and exits with status 2 before anything is simulated or removed.

## Open items

`signoff/pending` lists every cell, arc, corner, stage and fault of the plan that is not built yet, and every cell left out of a library with its measured figure. CI prints it before signoff runs.
