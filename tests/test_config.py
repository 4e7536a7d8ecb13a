import tomllib

import pytest

from oxdroop import config, refine
from oxdroop.config import ROOT, ConfigError, Flow

FLOW = ROOT / "flow.toml"
SOURCE = "\n".join(path.read_text() for path in sorted((ROOT / "oxdroop").rglob("*.py")))
DATA = ("cells", "refined")  # keyed by cell name
FAMILIES = 'families = ["tt_025C_1v80", "ss_n40C_1v28"]'
TOLERANCE = "supply_tolerance_mv = 0.1\n"


def settings(data):
    for name, value in data.items():
        yield name
        if name in DATA:
            continue
        if name == "scope":
            entries = list(value.values())
        elif isinstance(value, list):
            entries = [entry for entry in value if isinstance(entry, dict)]
        else:
            entries = [value] if isinstance(value, dict) else []
        for entry in entries:
            yield from entry


def unread(data):
    return sorted({key for key in settings(data) if f'"{key}"' not in SOURCE and f"'{key}'" not in SOURCE})


def edited(tmp_path, old, new):
    text = FLOW.read_text()
    assert old in text
    path = tmp_path / "flow.toml"
    path.write_text(text.replace(old, new))
    return path


# EVERY SETTING IS READ
def test_every_setting_of_the_flow_file_is_read():
    assert unread(tomllib.loads(FLOW.read_text())) == []


def test_a_setting_that_nothing_reads_is_found():
    data = tomllib.loads(FLOW.read_text())
    data["seeds"]["jitter"] = 1809
    data["corner"][0]["corner_note"] = "x"
    assert unread(data) == ["corner_note", "jitter"]


# VALUES
def test_tolerance_in_volts_and_families():
    flow = Flow()
    assert flow.supply_tolerance == pytest.approx(1e-4)
    assert flow.families == ["tt_025C_1v80", "ss_n40C_1v28"]


def test_smallest_tolerance_passes(tmp_path):
    assert Flow(edited(tmp_path, TOLERANCE, "supply_tolerance_mv = 0.001\n")).supply_tolerance == pytest.approx(1e-6)


@pytest.mark.parametrize("old, new, message", [
    (FAMILIES, 'families = ["tt_025C_1v80", "ff_n40C_1v95"]', r"\[sweep\] families: ff_n40C_1v95 is not a corner$"),
    ('role = "kit"\n\n[sweep]', 'role = "step"\n\n[sweep]', "families: ss_n40C_1v28 has role step, not kit$"),
    (TOLERANCE, "supply_tolerance_mv = 0\n", r"\[bench\] supply_tolerance_mv: must be a positive number, not 0$"),
    (TOLERANCE, "supply_tolerance_mv = -0.1\n", "supply_tolerance_mv: .* not -0.1$"),
    (TOLERANCE, 'supply_tolerance_mv = "0.1"\n', "supply_tolerance_mv: .* not '0.1'$"),
    (TOLERANCE, "", r"^flow.toml: \[bench\] supply_tolerance_mv: missing$"),
], ids=["unknown family", "family of role step", "zero tolerance", "negative tolerance", "tolerance as text",
        "missing tolerance"])
def test_garbled_flow_file_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        Flow(edited(tmp_path, old, new))


def test_missing_flow_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="no flow file"):
        Flow(tmp_path / "flow.toml")


def test_direct_drop_on_a_step_of_the_fit_fails(tmp_path):
    text = (ROOT / "flow.toml").read_text()
    path = tmp_path / "flow.toml"
    path.write_text(text.replace("step_mv = 10", "step_mv = 5"))
    with pytest.raises(ConfigError, match=r"\[sweep\] direct_drops_mv: \[25\] mV are steps of the fit"):
        Flow(path)
    path.write_text(text.replace("steps = 6", "steps = 2"))
    assert Flow(path).families


def test_unknown_sweep_points_fail(tmp_path):
    flow = Flow(edited(tmp_path, 'sweep_points = "diagonal"', 'sweep_points = "corners"'))
    with pytest.raises(ConfigError, match=r"\[scope.ci\] sweep_points: must be grid or diagonal, not 'corners'$"):
        flow.sweep_pattern("ci")


# LIMITED CELLS
def test_a_scope_may_limit_a_cell_to_some_of_its_corners(tmp_path):
    text = (ROOT / "flow.toml").read_text()
    limited = 'dfrtp_1 = ["tt_025C_1v80"]\n'
    assert "[scope.ci.limited]\n" in text and limited in text
    pairs = [(cell, corner.name) for cell, corner in Flow().pairs("ci")]
    assert ("dfrtp_1", "tt_025C_1v80") in pairs and ("dfrtp_1", "ss_n40C_1v28") not in pairs
    assert ("ebufn_4", "tt_025C_1v80") in pairs and ("ebufn_4", "ss_n40C_1v28") not in pairs
    assert ("a221oi_2", "tt_025C_1v80") in pairs and ("a221oi_2", "ss_n40C_1v28") not in pairs
    assert ("clkbuf_8", "ss_n40C_1v28") in pairs
    steps = [(cell, corner.name) for cell, corner in Flow().step_pairs("ci")]
    assert ("a221oi_2", "tt_025C_1v77") in steps and ("a221oi_2", "ss_n40C_1v25") not in steps
    path = tmp_path / "flow.toml"
    for wrong in ('dfrtp_1 = ["tt_100C_1v80"]\n', 'sdfrtp_1 = ["tt_025C_1v80"]\n', 'dfrtp_1 = ["tt_025C_1v74"]\n'):
        path.write_text(text.replace(limited, wrong, 1))
        with pytest.raises(ConfigError):
            Flow(path).pairs("ci")


# STEP CORNERS
def test_each_family_has_its_six_steps_named_as_the_kit_names_corners():
    flow = Flow()
    step = flow.corner("ss_n40C_1v25")
    assert (step.process, step.temp, step.vdd, step.role, step.family) == ("ss", -40.0, 1.25, "step", "ss_n40C_1v28")
    assert [corner.name for corner in flow.steps("full")][:6] == [f"tt_025C_1v{79 - k}" for k in range(6)]
    assert [corner.name for corner in flow.steps("ci")] == ["tt_025C_1v77", "ss_n40C_1v25"]


def test_a_limited_cell_is_not_built_at_the_steps_of_its_scope():
    pairs = [(cell, corner.name) for cell, corner in Flow().step_pairs("ci")]
    assert ("sdfrtp_1", "tt_025C_1v77") not in pairs and ("clkbuf_8", "tt_025C_1v77") in pairs
    assert ("sdfrtp_1", "tt_025C_1v77") in [(cell, corner.name) for cell, corner in Flow().step_pairs("full")]


@pytest.mark.parametrize("old, new, message", [
    ('steps = ["tt_025C_1v77", "ss_n40C_1v25"]', 'steps = ["tt_025C_1v80"]', "not a step"),
    ('steps = ["tt_025C_1v77", "ss_n40C_1v25"]', 'steps = ["tt_025C_1v72"]', "tt_025C_1v72 is not"),
    ("step_mv = 10", "step_mv = 7", "cannot hold"),
], ids=["a kit corner as a step", "a step past the last", "a step the name cannot hold"])
def test_a_wrong_step_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        Flow(edited(tmp_path, old, new)).steps("ci")


# KNOWN KEYS
SEEDS = "heldout = 1808\n"
CI_CELLS = 'cells = ["clkbuf_8", "a221oi_2", "ebufn_4", "inv_1", "nand2_1", "dfrtp_1"]'
CI_CORNERS = 'corners = ["tt_025C_1v80", "ss_n40C_1v28"]\nsteps = ["tt_025C_1v77"'
CLKBUF_GRID = '[refined.clkbuf_8.tt_025C_1v80]\n"X.A" = {passes = 2, index_1 = [0.01,'
INV_GRID = '[refined.inv_1.ss_n40C_1v28]\n"Y.A" = {passes = 3,'
CLKBUF_INDEX_2 = ", index_2 = [0.0005, 0.00154749, 0.00478947, 0.0148233, 0.045878, 0.141992, 0.439463]"
ACCURACY = "[accuracy]\ntable_pct = 5.0\ntable_ps = 2.0\nheldout_points = 6\nkit_median_pct = 10.0\n"


def keys_met(data):
    """Every key of the committed settings, each under the table that holds it."""
    met = {("", key) for key in data}
    for name, value in data.items():
        if name == "corner":
            met |= {(name, key) for entry in value for key in entry}
        elif name == "scope":
            met |= {(name, key) for entry in value.values() for key in entry}
        elif name not in DATA and isinstance(value, dict):
            met |= {(name, key) for key in value}
    return met


def keys_known():
    known = {("", key) for key in config.TOP_KEYS + config.TOP_TABLES + config.TOP_OPTIONAL + ("corner",)}
    for name, keys in [*config.SETTINGS.items(), *config.OPTIONAL_SETTINGS.items()]:
        known |= {(name, key) for key in keys}
    known |= {("corner", key) for key in config.CORNER}
    return known | {("scope", key) for key in config.SCOPE + config.OPTIONAL_SCOPE}


def test_the_committed_flow_file_loads():
    flow = Flow()
    assert flow.path == FLOW and flow.refined["clkbuf_8"]["tt_025C_1v80"]["X.A"]["passes"] == 2
    assert [len(flow.pairs(name)) for name in ("ci", "full")] == [7, 22]
    flow.check_scope("ci")
    flow.check_scope("full")


def test_the_known_keys_are_the_keys_of_the_committed_file():
    assert keys_met(tomllib.loads(FLOW.read_text())) == keys_known()


def test_a_missed_midpoint_holds_the_fields_the_refine_stage_writes():
    assert config.MISSED == refine.MISSED


@pytest.mark.parametrize("old, new, message", [
    (SEEDS, SEEDS + "heldot = 3\n", r"\[seeds\] heldot: unknown key"),
    ('kit = "sky130_fd_sc_hd"\n', 'kit = "sky130_fd_sc_hd"\ncolour = 3\n', "colour: unknown key"),
    ("# CELLS\n", "[colour]\nshade = 1\n\n# CELLS\n", r"\[colour\]: unknown table"),
    ('process = "tt"\n', 'process = "tt"\nshade = 1\n', r"\[\[corner\]\] #1 shade: unknown key"),
    ("window_doublings = 2\n", "window_doublings = 2\nwindow_doubling = 2\n",
     r"\[bench\] window_doubling: unknown key"),
    ("[spice]\n", '[spice]\nmethod = "gear"\n', r"\[spice\] method: unknown key"),
    ('sweep_points = "diagonal"', 'colour = 1\nsweep_points = "diagonal"', r"\[scope.ci\] colour: unknown key"),
    (CLKBUF_GRID, CLKBUF_GRID.replace("passes = 2,", "passes = 2, colour = 1,"),
     r'\[refined.clkbuf_8.tt_025C_1v80\] "X.A" colour: unknown key'),
    ('missed = {arc = "ebufn_4/', 'missed = {colour = 1, arc = "ebufn_4/',
     r'\[refined.ebufn_4.ss_n40C_1v28\] "Z.TE_B".missed colour: unknown key'),
], ids=["seeds", "top-level key", "top-level table", "corner", "bench", "spice", "scope", "refined grid",
        "missed midpoint"])
def test_an_unknown_key_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=f"^flow.toml: {message}$"):
        Flow(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    (SEEDS, "", r"\[seeds\] heldout: missing"),
    ('kit = "sky130_fd_sc_hd"\n', "", "kit: missing"),
    (ACCURACY, "", r"\[accuracy\]: missing"),
    ('role = "kit"\n\n[sweep]', "\n[sweep]", r"\[\[corner\]\] #2 role: missing"),
    (CI_CORNERS, 'steps = ["tt_025C_1v77"', r"\[scope.ci\] corners: missing"),
    (CLKBUF_INDEX_2, "", r'\[refined.clkbuf_8.ss_n40C_1v28\] "X.A" index_2: missing'),
], ids=["seeds", "top-level key", "table", "corner", "scope", "refined grid"])
def test_a_missing_key_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=f"^flow.toml: {message}$"):
        Flow(edited(tmp_path, old, new))


# SHAPES AND VALUES
@pytest.mark.parametrize("old, new, message", [
    ('inv_1 = "INV"', "inv_1 = 1", r"\[cells\] inv_1: must name a class, not 1"),
    ('options = {method = "gear", reltol = 1e-4, chgtol = 1e-16, trtol = 0.15}', 'options = "gear"',
     r"\[spice\] options: must be a table, not 'gear'"),
    ("[refined.inv_1.ss", "[refined.inv_9.ss", r"\[refined.inv_9\]: inv_9 has no class in \[cells\]"),
    ("[refined.inv_1.ss_n40C_1v28]", "[refined.inv_1.ss_n40C_1v25]",
     r"\[refined.inv_1.ss_n40C_1v25\]: ss_n40C_1v25 is not a corner of role kit"),
    (INV_GRID, INV_GRID.replace('"Y.A"', '"YA"'), r'\[refined.inv_1.ss_n40C_1v28\] "YA": must name a grid as '
     "OUTPUT.RELATED"),
    (INV_GRID, INV_GRID.replace("passes = 3", "passes = -1"),
     r'\[refined.inv_1.ss_n40C_1v28\] "Y.A".passes: must be a count of at most \[refinement\] passes \(3\), not -1'),
    (CLKBUF_GRID, CLKBUF_GRID.replace("[0.01,", '["0.01",'),
     r'\[refined.clkbuf_8.tt_025C_1v80\] "X.A".index_1: must be a list of two or more numbers, not \[.*\]'),
    ("temp = -40", 'temp = "-40"', r"\[\[corner\]\] #2 temp: must be a number, not '-40'"),
    (SEEDS, "heldout = ", "Invalid value .*"),
], ids=["class", "ngspice options", "refined cell", "refined family", "grid name", "negative passes",
        "index as text", "temperature as text", "not toml"])
def test_a_garbled_entry_fails(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=f"^flow.toml: {message}$"):
        Flow(edited(tmp_path, old, new))


def test_a_grid_of_no_passes_that_missed_is_read(tmp_path):
    flow = Flow(edited(tmp_path, INV_GRID, INV_GRID.replace("passes = 3", "passes = 0")))
    assert flow.refined["inv_1"]["ss_n40C_1v28"]["Y.A"]["passes"] == 0


# SCOPES
def test_an_unknown_scope_lists_the_scopes():
    with pytest.raises(ConfigError,
                       match=r"^flow.toml: \[scope.nosuch\]: no such scope; the scopes are ci, full, study$"):
        Flow().scope("nosuch")


@pytest.mark.parametrize("old, new, message", [
    (CI_CELLS, CI_CELLS.replace("clkbuf_8", "clkbuf_9"), r"cells: clkbuf_9 has no class in \[cells\]"),
    (CI_CORNERS, CI_CORNERS.replace("tt_025C_1v80", "tt_100C_1v80"),
     "corners: tt_100C_1v80 is not a corner; the corners are tt_025C_1v80, ss_n40C_1v28"),
    ('sweep_points = "diagonal"', 'refine = 1\nsweep_points = "diagonal"', "refine: must be true or false, not 1"),
    ('steps = ["tt_025C_1v77", "ss_n40C_1v25"]', 'steps = ["tt_025C_1v77", "ss_n40C_1v21"]',
     r"steps: ss_n40C_1v21 is not a step of a family in \[sweep\]"),
    ('steps = ["tt_025C_1v77", "ss_n40C_1v25"]', 'steps = ["tt_025C_1v80", "ss_n40C_1v25"]',
     "steps: tt_025C_1v80 is not a step of one of the scope's corners"),
    ('a221oi_2 = ["tt_025C_1v80"', 'a221oi_2 = ["tt_025C_1v74", "tt_025C_1v80"',
     "limited: a221oi_2 names tt_025C_1v74, which the scope does not build"),
], ids=["cell", "corner", "refine", "step", "kit corner as a step", "limited"])
def test_a_wrong_scope_entry_fails(tmp_path, old, new, message):
    flow = Flow(edited(tmp_path, old, new))
    flow.check_scope("full")
    with pytest.raises(ConfigError, match=rf"^flow.toml: \[scope.ci\] {message}$"):
        flow.check_scope("ci")


# RANGES
FRACTIONS = "fractions = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95]"
PLAYBACK = 'receiver = "clkbuf_8"\nreceiver_load_ff = 20.0\npoints = 6'
CLKBUF_TT_INDEX_1 = "index_1 = [0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.075371, 1.5]"


@pytest.mark.parametrize("old, outside, inside, message", [
    (SEEDS, "heldout = -1\n", "heldout = 0\n", r"\[seeds\] heldout: must be an integer of 0 or more, not -1"),
    (SEEDS, 'heldout = "abc"\n', "heldout = 1\n", r"\[seeds\] heldout: must be an integer of 0 or more, not 'abc'"),
    ("playback = 2417", "playback = 2417.5", "playback = 2418", r"\[seeds\] playback: .* not 2417.5"),
    (FRACTIONS, FRACTIONS.replace("0.95]", "1.0]"), FRACTIONS.replace("0.95]", "0.99]"),
     r"\[ecsm\] fractions: must lie between 0 and 1, not 1.0"),
    (FRACTIONS, FRACTIONS.replace("[0.05,", "[0.0,"), FRACTIONS.replace("[0.05,", "[0.01,"),
     r"\[ecsm\] fractions: must lie between 0 and 1, not 0.0"),
    (FRACTIONS, FRACTIONS.replace("0.2, 0.3", "0.3, 0.2"), FRACTIONS.replace("0.2, 0.3", "0.2, 0.25"),
     r"\[ecsm\] fractions: must increase strictly, not 0.3 then 0.2"),
    (FRACTIONS, "fractions = [0.5]", "fractions = [0.5, 0.6]", r"\[ecsm\] fractions: must hold at least two"),
    ("heldout_points = 6", "heldout_points = 1", "heldout_points = 2",
     r"\[accuracy\] heldout_points: must be an integer of 2 or more, not 1"),
    ("table_pct = 5.0", "table_pct = 0", "table_pct = 0.01", r"\[accuracy\] table_pct: must be a positive number"),
    ("points = 6  #", "points = 1  #", "points = 2  #", r"\[playback\] points: must be an integer of 2 or more, not 1"),
    ("load_margin = 1.25", "load_margin = 1.0", "load_margin = 1.01", r"\[playback\] load_margin: must be more "
     "than 1, not 1.0"),
    (PLAYBACK, PLAYBACK.replace('"clkbuf_8"', '"nand3_1"'), PLAYBACK.replace('"clkbuf_8"', '"inv_1"'),
     r"\[playback\] receiver: must be a cell of \[cells\], not 'nand3_1'"),
    ("receiver_load_ff = 20.0", "receiver_load_ff = 0.0", "receiver_load_ff = 0.1",
     r"\[playback\] receiver_load_ff: must be a positive number, not 0.0"),
    ("window_doublings = 2", "window_doublings = -1", "window_doublings = 0",
     r"\[bench\] window_doublings: must be an integer of 0 or more, not -1"),
    ("steps = 6\n", "steps = 1\n", "steps = 2\n", r"\[sweep\] steps: must be an integer of 2 or more, not 1"),
    ("step_mv = 10\nsteps = 6\n", "step_mv = 10\nsteps = 128\n", "step_mv = 10\nsteps = 127\n",
     r"\[sweep\] steps: 128 steps of 10 mV take ss_n40C_1v28 to 0.000 V"),
    ("direct_drops_mv = [25, 45]", "direct_drops_mv = [25, 1280]", "direct_drops_mv = [25, 1270]",
     r"\[sweep\] direct_drops_mv: 1280 mV takes ss_n40C_1v28 to 0.000 V"),
    ("direct_drops_mv = [25, 45]", "direct_drops_mv = [25, -45]", "direct_drops_mv = [25, 1]",
     r"\[sweep\] direct_drops_mv: must be a positive number, not -45"),
    ("vdd = 1.28", "vdd = 0.0", "vdd = 1.27", r"\[\[corner\]\] #2 vdd: must be a positive number, not 0.0"),
    ('role = "kit"\n\n[sweep]', 'role = "corner"\n\n[sweep]', 'role = "kit"\n\n[sweep]',
     r"\[sweep\] families: ss_n40C_1v28 has role corner, not kit"),
    ('kit = "sky130_fd_sc_hd"', 'kit = "sky130 hd"', 'kit = "sky130_fd_sc_hd"',
     r"kit: must be a name, not 'sky130 hd'"),
    (CLKBUF_TT_INDEX_1, CLKBUF_TT_INDEX_1.replace("0.0230506, 0.0531329", "0.0531329, 0.0230506"),
     CLKBUF_TT_INDEX_1.replace("0.0230506, 0.0531329", "0.0230506, 0.0230507"),
     r'\[refined.clkbuf_8.tt_025C_1v80\] "X.A".index_1: must increase strictly, not 0.0531329 then 0.0230506'),
    (CLKBUF_TT_INDEX_1, CLKBUF_TT_INDEX_1.replace("0.0531329", "0.0230506"), CLKBUF_TT_INDEX_1,
     r'\[refined.clkbuf_8.tt_025C_1v80\] "X.A".index_1: must increase strictly, not 0.0230506 then 0.0230506'),
    (CLKBUF_TT_INDEX_1, CLKBUF_TT_INDEX_1.replace("[0.01,", "[-0.01,"), CLKBUF_TT_INDEX_1,
     r'\[refined.clkbuf_8.tt_025C_1v80\] "X.A".index_1: must be a positive number, not -0.01'),
    (CLKBUF_GRID, CLKBUF_GRID.replace("passes = 2", "passes = 4"), CLKBUF_GRID.replace("passes = 2", "passes = 3"),
     r'\[refined.clkbuf_8.tt_025C_1v80\] "X.A".passes: must be a count of at most \[refinement\] passes '
     r'\(3\), not 4'),
    ('flop = "dfrtp_1"', 'flop = "nokit_1"', 'flop = "sdfrtp_1"',
     r"\[proof\] flop: must be a cell of \[cells\], not 'nokit_1'"),
], ids=["seed below 0", "seed as text", "seed not whole", "fraction of 1", "fraction of 0", "fractions swapped",
        "one fraction", "one held-out point", "zero bound", "one playback point", "margin of 1", "receiver not a cell",
        "no receiver load", "negative doublings", "one step", "steps below ground", "drop below ground",
        "negative drop", "zero supply", "unknown role",
        "kit not a name", "grid swapped", "grid repeats", "grid negative", "grid passes past the limit", "proof flop"])
def test_a_value_just_outside_its_range_fails_and_just_inside_is_read(tmp_path, old, outside, inside, message):
    with pytest.raises(ConfigError, match=f"^flow.toml: {message}"):
        Flow(edited(tmp_path, old, outside))
    Flow(edited(tmp_path, old, inside))


def test_a_corner_written_as_a_step_fails(tmp_path):
    path = edited(tmp_path, FAMILIES, 'families = ["tt_025C_1v80"]')
    path.write_text(path.read_text().replace('role = "kit"\n\n[sweep]', 'role = "step"\n\n[sweep]')
                    .replace('"ss_n40C_1v28", "ss_n40C_1v25"', '"ss_n40C_1v28"'))
    with pytest.raises(ConfigError, match=r"^flow.toml: \[\[corner\]\] ss_n40C_1v28 role: must be kit, not 'step'"):
        Flow(path)
