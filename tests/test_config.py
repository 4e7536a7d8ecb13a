import tomllib

import pytest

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
    data["seeds"]["playback"] = 1809
    data["corner"][0]["corner_note"] = "x"
    assert unread(data) == ["corner_note", "playback"]


# VALUES
def test_tolerance_in_volts_and_families():
    flow = Flow()
    assert flow.supply_tolerance == pytest.approx(1e-4)
    assert flow.families == ["tt_025C_1v80", "ss_n40C_1v28"]


def test_smallest_tolerance_passes(tmp_path):
    assert Flow(edited(tmp_path, TOLERANCE, "supply_tolerance_mv = 0.001\n")).supply_tolerance == pytest.approx(1e-6)


@pytest.mark.parametrize("old, new, message", [
    (FAMILIES, 'families = ["tt_025C_1v80", "ff_n40C_1v95"]', "family ff_n40C_1v95 is not a corner"),
    ('role = "kit"\n\n[sweep]', 'role = "step"\n\n[sweep]', "family ss_n40C_1v28 has role step, not kit"),
    (TOLERANCE, "supply_tolerance_mv = 0\n", "supply_tolerance_mv .* not 0"),
    (TOLERANCE, "supply_tolerance_mv = -0.1\n", "supply_tolerance_mv .* not -0.1"),
    (TOLERANCE, 'supply_tolerance_mv = "0.1"\n', "supply_tolerance_mv .* not '0.1'"),
    (TOLERANCE, "", "supply_tolerance_mv .* not None"),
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
    with pytest.raises(ConfigError, match=r"direct drops \[25\] mV"):
        Flow(path)
    path.write_text(text.replace("steps = 6", "steps = 2"))
    assert Flow(path).families


def test_unknown_sweep_points_fail(tmp_path):
    flow = Flow(edited(tmp_path, 'sweep_points = "diagonal"', 'sweep_points = "corners"'))
    with pytest.raises(ConfigError, match="sweep_points of scope ci is 'corners'"):
        flow.sweep_pattern("ci")


# LIMITED CELLS
def test_a_scope_may_limit_a_cell_to_some_of_its_corners(tmp_path):
    text = (ROOT / "flow.toml").read_text()
    limited = 'limited = {sdfrtp_1 = ["tt_025C_1v80"], a221oi_2 = ["tt_025C_1v80", "tt_025C_1v77"]}'
    assert limited in text
    pairs = [(cell, corner.name) for cell, corner in Flow().pairs("ci")]
    assert ("sdfrtp_1", "tt_025C_1v80") in pairs and ("sdfrtp_1", "ss_n40C_1v28") not in pairs
    assert ("a221oi_2", "tt_025C_1v80") in pairs and ("a221oi_2", "ss_n40C_1v28") not in pairs
    assert ("clkbuf_8", "ss_n40C_1v28") in pairs
    steps = [(cell, corner.name) for cell, corner in Flow().step_pairs("ci")]
    assert ("a221oi_2", "tt_025C_1v77") in steps and ("a221oi_2", "ss_n40C_1v25") not in steps
    path = tmp_path / "flow.toml"
    for wrong in ('limited = {sdfrtp_1 = ["tt_100C_1v80"]}', 'limited = {dfrtp_1 = ["tt_025C_1v80"]}',
                  'limited = {sdfrtp_1 = ["tt_025C_1v74"]}'):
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
