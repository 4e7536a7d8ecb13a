import dataclasses
import math
import shutil
import subprocess
from types import SimpleNamespace

import numpy
import pytest

from oxdroop.arcs import CLEAR, RISING_EDGE, cell_arcs
from oxdroop.arcs.sequential import PULSE_WIDTH, constraints
from oxdroop.config import Corner, Flow
from oxdroop.kit import Kit, Parser
from oxdroop.liberty import writer
from oxdroop.liberty.check import HeaderError, header_problems
from oxdroop.liberty.writer import LibertyError

KIT = Kit()
TT = "tt_025C_1v80"
FLOW = Flow()


def test_area_is_the_lef_size():
    assert writer.lef_area("sky130_fd_sc_hd__clkbuf_8") == pytest.approx(5.06 * 2.72)


def test_a_cell_missing_from_the_lef_fails():
    with pytest.raises(LibertyError, match="no SIZE"):
        writer.lef_area("sky130_fd_sc_hd__nokit_1")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_value_that_is_no_number_is_never_written(value):
    with pytest.raises(LibertyError):
        writer.number(value)


def test_ecsm_times_must_follow_the_edge():
    fractions = [0.1, 0.5, 0.9]
    assert writer.ecsm_lines(fractions, [[0.1, 0.2, 0.3]], 0, True)
    assert writer.ecsm_lines(fractions, [[0.3, 0.2, 0.1]], 0, False)
    with pytest.raises(LibertyError, match="rise"):
        writer.ecsm_lines(fractions, [[0.1, 0.3, 0.2]], 0, True)
    with pytest.raises(LibertyError, match="fall"):
        writer.ecsm_lines(fractions, [[0.1, 0.2, 0.3]], 0, False)
    with pytest.raises(LibertyError, match="missing"):
        writer.ecsm_lines(fractions, [None], 0, True)


def test_tables_are_written_row_by_row():
    import numpy
    lines = writer.table_lines("cell_rise", "t", [0.01, 0.1], [0.001, 0.01], numpy.array([[1.0, 2.0], [3.0, 4.0]]), 0)
    text = "\n".join(lines)
    assert 'index_1 ("0.01, 0.1")' in text and 'index_2 ("0.001, 0.01")' in text
    assert '"1, 2"' in text and '"3, 4"' in text and text.index('"1, 2"') < text.index('"3, 4"')


def test_delay_template_keeps_its_two_variables_and_its_grid():
    arc = SimpleNamespace(index_1=numpy.geomspace(0.01, 1.5, 7), index_2=numpy.geomspace(0.0005, 0.183115, 7),
                          output="Y", table_names=("cell_rise", "cell_fall"), edges=("rise", "fall"), has_ecsm=True)
    model = SimpleNamespace(arcs=[arc], kit_cell=SimpleNamespace(pins={"Y": SimpleNamespace(three_state=None)}))
    lines = writer.header_lines("lib", FLOW.corner(TT), KIT.header(TT), writer.template_names([model]))
    start = lines.index('    lu_table_template ("oxdroop_del_7x7_1") {')
    assert lines[start + 1:] == ['        variable_1 : "input_net_transition";',
                                 '        variable_2 : "total_output_net_capacitance";',
                                 f'        index_1 ("{writer.row(arc.index_1)}");',
                                 f'        index_2 ("{writer.row(arc.index_2)}");',
                                 "    }"]


# FLOP
def crossings(delay, transition, rising):
    """Times of the ECSM fractions on a straight edge centred on the delay."""
    sign = 1.0 if rising else -1.0
    return [delay + sign * (fraction - 0.5) * transition / 0.6 for fraction in FLOW.fractions]


def fill_delays(arc):
    slew, load = numpy.meshgrid(arc.index_1, arc.index_2, indexing="ij")
    for edge, offset in zip(arc.edges, (0.0, 0.02)):
        delay = 0.25 + offset + 0.3 * slew + 4.0 * load
        transition = 0.03 + offset + 0.1 * slew + 8.0 * load
        arc.tables[f"cell_{edge}"] = delay
        arc.tables[f"{edge}_transition"] = transition
        arc.ecsm[edge] = [[crossings(delay[i, j], transition[i, j], edge == "rise") for j in range(slew.shape[1])]
                          for i in range(slew.shape[0])]


def flop_model(cell="sdfrtp_1"):
    corner = FLOW.corner(TT)
    kit_cell, arcs = cell_arcs(KIT, corner, cell, {})
    for arc in arcs:
        fill_delays(arc)

    found = constraints(KIT, corner, kit_cell)
    offsets = {"setup_rising": 0.12, "hold_rising": -0.08, "recovery_rising": -0.2, "removal_rising": 0.28}
    for constraint in found:
        for number, name in enumerate(constraint.table_names):
            if constraint.timing_type == PULSE_WIDTH:
                constraint.tables[name] = 0.14 + 0.01 * number + 0.6 * constraint.index_1
            else:
                related, constrained = numpy.meshgrid(constraint.index_1, constraint.index_2, indexing="ij")
                offset = offsets[constraint.timing_type] + 0.01 * number
                constraint.tables[name] = offset + 0.1 * related + 0.2 * constrained

    capacitance = {name: {"rise": 2.5e-15, "fall": 2.3e-15} for name, pin in kit_cell.pins.items()
                   if pin.direction == "input"}
    return SimpleNamespace(cell=kit_cell.name, corner=TT, kit_cell=kit_cell, arcs=arcs, constraints=found,
                           capacitance=capacitance)


def write_flop(folder, model=None):
    path = writer.write_library(folder / "flop.lib", f"oxdroop_hd__{TT}", FLOW.corner(TT), KIT.header(TT),
                                [model or flop_model()], FLOW.fractions)
    library = Parser(path.read_text(), str(path)).group()
    return path, library


def only(groups):
    assert len(groups) == 1
    return groups[0]


def pin_group(library, name):
    cell = only(library.children("cell"))
    return only([pin for pin in cell.children("pin") if pin.args == (name,)])


def timing_groups(pin, related, timing_type):
    return [timing for timing in pin.children("timing")
            if timing.value("related_pin") == related and timing.value("timing_type") == timing_type]


def values(table):
    return numpy.array([[float(item) for item in line.split(",")] for line in only(table.complex_values("values"))])


def flop_attributes(group):
    return (group.args, group.attributes)


def test_flop_and_test_cell_are_copied_from_the_kit_reading(tmp_path):
    model = flop_model()
    kit_cell = model.kit_cell
    # Edit the reading, so only a copy of it can give what is written.
    flop = dataclasses.replace(kit_cell.ff, next_state="(SCD&SCE)")
    test_pins = {**kit_cell.test_cell.pins,
                 "SCE": kit_cell.test_cell.pins["SCE"]._replace(signal_type="test_scan_enable_inverted")}
    test_flop = dataclasses.replace(kit_cell.test_cell.ff, clear="RESET_B")
    test_cell = dataclasses.replace(kit_cell.test_cell, ff=test_flop, pins=test_pins)
    model.kit_cell = dataclasses.replace(kit_cell, ff=flop, test_cell=test_cell)
    _, library = write_flop(tmp_path, model)
    cell = only(library.children("cell"))

    assert flop_attributes(only(cell.children("ff"))) == (("IQ", "IQ_N"), {
        "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "(SCD&SCE)"})
    written = only(cell.children("test_cell"))
    assert flop_attributes(only(written.children("ff"))) == (("IQ", "IQ_N"), {
        "clear": "RESET_B", "clocked_on": "CLK", "next_state": "D"})
    pins = {pin.args[0]: pin.attributes for pin in written.children("pin")}
    assert pins == {name: {key: value for key, value in zip(("direction", "function", "signal_type"), pin)
                           if value is not None}
                    for name, pin in test_pins.items()}
    assert pins["SCE"]["signal_type"] == "test_scan_enable_inverted"


def test_only_the_clock_pin_is_marked(tmp_path):
    _, library = write_flop(tmp_path)
    cell = only(library.children("cell"))
    assert {pin.args[0]: pin.value("clock") for pin in cell.children("pin")} == {
        "CLK": "true", "D": None, "Q": None, "RESET_B": None, "SCD": None, "SCE": None}


def test_clear_arc_writes_the_fall_only(tmp_path):
    model = flop_model()
    _, library = write_flop(tmp_path, model)
    q = pin_group(library, "Q")
    assert q.value("function") == "IQ"

    clear = only(timing_groups(q, "RESET_B", CLEAR))
    assert clear.value("timing_sense") == "positive_unate"
    assert [table.kind for table in clear.groups] == ["cell_fall", "fall_transition"]
    fall = clear.groups[1]
    assert len(fall.children("ecsm_waveform")) == 49
    arc = next(arc for arc in model.arcs if arc.timing_type == CLEAR)
    assert values(fall) == pytest.approx(arc.tables["fall_transition"])

    clock = only(timing_groups(q, "CLK", RISING_EDGE))
    assert clock.value("timing_sense") == "non_unate"
    assert [table.kind for table in clock.groups] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert [len(table.children("ecsm_waveform")) for table in clock.groups] == [0, 0, 49, 49]


def test_constraints_sit_on_the_constrained_pin(tmp_path):
    model = flop_model()
    _, library = write_flop(tmp_path, model)
    for constraint in model.constraints:
        timing = only(timing_groups(pin_group(library, constraint.pin), constraint.related, constraint.timing_type))
        assert timing.value("timing_sense") is None
        assert [table.kind for table in timing.groups] == list(constraint.table_names)
        for table in timing.groups:
            assert only(table.complex_values("index_1")) == (", ".join(f"{value:g}" for value in constraint.index_1),)
            if constraint.index_2 is None:
                assert table.args == ("oxdroop_pulse_3_1",) and not table.complex_values("index_2")
                assert values(table) == pytest.approx(constraint.tables[table.kind][numpy.newaxis, :])
            else:
                assert table.args == ("oxdroop_vio_3x3_1",) and table.complex_values("index_2")
                assert values(table) == pytest.approx(constraint.tables[table.kind])

    assert [timing.value("timing_type") for timing in pin_group(library, "RESET_B").children("timing")] == [
        "recovery_rising", "removal_rising", "min_pulse_width"]
    assert not pin_group(library, "Q").children("timing")[0].children("rise_constraint")


def test_constraint_templates_carry_their_own_variables(tmp_path):
    _, library = write_flop(tmp_path)
    templates = {group.args[0]: group for group in library.children("lu_table_template")}
    assert sorted(templates) == ["oxdroop_del_7x7_1", "oxdroop_pulse_3_1", "oxdroop_vio_3x3_1"]
    assert templates["oxdroop_vio_3x3_1"].attributes == {"variable_1": "related_pin_transition",
                                                         "variable_2": "constrained_pin_transition"}
    assert templates["oxdroop_vio_3x3_1"].complex == [("index_1", ("0.01, 0.5, 1.5",)),
                                                      ("index_2", ("0.01, 0.5, 1.5",))]
    assert templates["oxdroop_pulse_3_1"].attributes == {"variable_1": "related_pin_transition"}
    assert templates["oxdroop_pulse_3_1"].complex == [("index_1", ("0.01, 0.5, 1.5",))]


def test_constraint_table_of_the_wrong_shape_fails(tmp_path):
    model = flop_model()
    setup = next(constraint for constraint in model.constraints if constraint.timing_type == "setup_rising")
    setup.tables["fall_constraint"] = setup.tables["fall_constraint"][:2]
    with pytest.raises(LibertyError, match="setup_rising fall_constraint has shape"):
        write_flop(tmp_path, model)


def test_input_pin_without_a_capacitance_fails(tmp_path):
    model = flop_model()
    del model.capacitance["SCE"]
    with pytest.raises(LibertyError, match="pin SCE has no measured capacitance"):
        write_flop(tmp_path, model)


# TEMPLATES PER GRID
def regrid(arc, index_1):
    arc.index_1 = numpy.array(index_1, float)
    fill_delays(arc)


def delay_arc(model, timing_type):
    return next(arc for arc in model.arcs if arc.timing_type == timing_type)


def refined_flop():
    """A flop whose clear arc has a point of its slew axis moved, so its grid differs at the same size."""
    model = flop_model()
    clear = delay_arc(model, CLEAR)
    regrid(clear, [0.01, 0.035, *clear.index_1[2:]])
    return model


def templates_of(library):
    return {group.args[0]: group.complex for group in library.children("lu_table_template")}


def test_grids_of_one_size_get_a_template_each(tmp_path):
    model = refined_flop()
    _, library = write_flop(tmp_path, model)
    templates = templates_of(library)
    assert sorted(name for name in templates if name.startswith("oxdroop_del_")) == [
        "oxdroop_del_7x7_1", "oxdroop_del_7x7_2"]

    q = pin_group(library, "Q")
    for timing_type, related in ((RISING_EDGE, "CLK"), (CLEAR, "RESET_B")):
        arc = delay_arc(model, timing_type)
        grid = [("index_1", (writer.row(arc.index_1),)), ("index_2", (writer.row(arc.index_2),))]
        for table in only(timing_groups(q, related, timing_type)).groups:
            assert table.complex[:2] == grid
            assert templates[table.args[0]] == grid
    assert templates["oxdroop_del_7x7_1"][0] < templates["oxdroop_del_7x7_2"][0]


def test_a_refined_grid_is_named_by_its_own_size(tmp_path):
    model = flop_model()
    clear = delay_arc(model, CLEAR)
    regrid(clear, numpy.insert(clear.index_1, 1, 0.015))
    _, library = write_flop(tmp_path, model)
    clear_tables = only(timing_groups(pin_group(library, "Q"), "RESET_B", CLEAR)).groups
    assert {table.args[0] for table in clear_tables} == {"oxdroop_del_8x7_1"}
    assert sorted(templates_of(library)) == ["oxdroop_del_7x7_1", "oxdroop_del_8x7_1", "oxdroop_pulse_3_1",
                                             "oxdroop_vio_3x3_1"]


def test_arcs_of_one_grid_share_a_template(tmp_path):
    _, library = write_flop(tmp_path)
    q = pin_group(library, "Q")
    names = {table.args[0] for timing in q.children("timing") for table in timing.groups}
    assert names == {"oxdroop_del_7x7_1"}
    assert [name for name in templates_of(library) if name.startswith("oxdroop_del_")] == ["oxdroop_del_7x7_1"]


def test_constraint_grids_of_one_size_get_a_template_each(tmp_path):
    model = flop_model()
    recovery = next(constraint for constraint in model.constraints if constraint.timing_type == "recovery_rising")
    recovery.index_2 = numpy.array([0.01, 0.2, 1.5])
    _, library = write_flop(tmp_path, model)
    timing = only(timing_groups(pin_group(library, "RESET_B"), recovery.related, "recovery_rising"))
    assert {table.args[0] for table in timing.groups} == {"oxdroop_vio_3x3_1"}
    assert {only(table.complex_values("index_2")) for table in timing.groups} == {("0.01, 0.2, 1.5",)}
    templates = templates_of(library)
    assert templates["oxdroop_vio_3x3_1"][1] == ("index_2", ("0.01, 0.2, 1.5",))
    assert templates["oxdroop_vio_3x3_2"][1] == ("index_2", ("0.01, 0.5, 1.5",))


def test_template_names_do_not_follow_the_order_of_the_models(tmp_path):
    scan, plain = refined_flop(), flop_model("dfrtp_1")
    regrid(delay_arc(plain, RISING_EDGE), [0.005, *delay_arc(plain, RISING_EDGE).index_1[1:]])
    texts = []
    for models in ([scan, plain], [plain, scan]):
        path = writer.write_library(tmp_path / "both.lib", f"oxdroop_hd__{TT}", FLOW.corner(TT), KIT.header(TT),
                                    models, FLOW.fractions)
        texts.append(path.read_text())
    assert texts[0] == texts[1]
    library = Parser(texts[0], "both.lib").group()
    assert sorted(name for name in templates_of(library) if name.startswith("oxdroop_del_")) == [
        "oxdroop_del_7x7_1", "oxdroop_del_7x7_2", "oxdroop_del_7x7_3", "oxdroop_del_7x7_4"]
    first = ("index_1", (writer.row(delay_arc(plain, RISING_EDGE).index_1),))
    assert templates_of(library)["oxdroop_del_7x7_1"][0] == first


# READERS
def complaints(output):
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line]


def sta_output(path, folder):
    assert shutil.which("sta"), "OpenSTA is not on the PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def test_opensta_reads_the_flop_library_without_a_warning(tmp_path):
    path, _ = write_flop(tmp_path)
    assert complaints(sta_output(path, tmp_path)) == []


def test_opensta_reads_a_library_of_two_grids_without_a_warning(tmp_path):
    path, library = write_flop(tmp_path, refined_flop())
    assert {"oxdroop_del_7x7_1", "oxdroop_del_7x7_2"} <= set(templates_of(library))
    assert complaints(sta_output(path, tmp_path)) == []


def test_yosys_reads_the_flop_library_without_a_warning(tmp_path):
    assert shutil.which("yosys"), "Yosys is not on the PATH"
    path, _ = write_flop(tmp_path)
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert complaints(run.stdout + run.stderr) == []


# HEADER CHECK
STEP = Corner("tt_025C_1v77", "tt", 25.0, 1.77, "step", TT)


def write_step(folder):
    return writer.write_library(folder / "step.lib", f"oxdroop_hd__{STEP.name}", STEP, KIT.header(STEP.family),
                                [flop_model()], FLOW.fractions)


def edit(path, *replacements):
    text = path.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path.write_text(text)


def test_a_step_library_has_a_sound_header(tmp_path):
    path = write_step(tmp_path)
    assert header_problems(path, STEP) == []
    path.write_text("/* generated by: python -m oxdroop libs --scope ci */\n" + path.read_text())
    assert header_problems(path, STEP) == []


def test_a_library_without_cells_is_checked_too(tmp_path):
    path = writer.write_library(tmp_path / "empty.lib", f"oxdroop_hd__{STEP.name}", STEP, KIT.header(TT), [],
                                FLOW.fractions)
    assert header_problems(path, STEP) == []
    assert len(header_problems(path, dataclasses.replace(STEP, temp=-40.0))) == 2


def test_the_family_voltage_in_a_step_library_is_named_everywhere(tmp_path):
    path = write_step(tmp_path)
    edit(path, ("nom_voltage : 1.77;", "nom_voltage : 1.8;"), ("        voltage : 1.77;", "        voltage : 1.8;"),
         ('voltage_map ("VPWR", 1.77);', 'voltage_map ("VPWR", 1.8);'))
    assert header_problems(path, STEP) == ["nom_voltage is 1.8, wanted 1.77",
                                           "operating_conditions voltage is 1.8, wanted 1.77",
                                           "voltage_map VPWR is 1.8, wanted 1.77"]


@pytest.mark.parametrize("offset, problems", [(2e-9, 1), (-2e-9, 1), (0.5e-9, 0), (-0.5e-9, 0)])
@pytest.mark.parametrize("written", ["nom_voltage : {};", "        voltage : {};", 'voltage_map ("VPB", {});'])
def test_voltages_agree_within_a_nanovolt(tmp_path, written, offset, problems):
    path = write_step(tmp_path)
    edit(path, (written.format("1.77"), written.format(f"{1.77 + offset:.12f}")))
    assert len(header_problems(path, STEP)) == problems


@pytest.mark.parametrize("old, new, attribute", [
    ('operating_conditions ("tt_025C_1v77")', 'operating_conditions ("tt_025C_1v80")', "operating_conditions name"),
    ('default_operating_conditions : "tt_025C_1v77"', 'default_operating_conditions : "tt_025C_1v80"',
     "default_operating_conditions"),
    ('library ("oxdroop_hd__tt_025C_1v77")', 'library ("oxdroop_hd__tt_025C_1v80")', "library name"),
    ("nom_temperature : 25;", "nom_temperature : 26;", "nom_temperature"),
    ("        temperature : 25;", "        temperature : 26;", "operating_conditions temperature"),
    ('voltage_map ("VGND", 0);', 'voltage_map ("VGND", 0.01);', "voltage_map VGND"),
    ('    voltage_map ("VNB", 0);\n', "", "voltage_map VNB is missing"),
])
def test_a_wrong_header_value_is_named(tmp_path, old, new, attribute):
    path = write_step(tmp_path)
    edit(path, (old, new))
    problems = header_problems(path, STEP)
    assert len(problems) == 1 and problems[0].startswith(attribute)


def test_a_missing_library_cannot_be_checked(tmp_path):
    with pytest.raises(HeaderError, match="nowhere.lib"):
        header_problems(tmp_path / "nowhere.lib", STEP)


@pytest.mark.parametrize("old, new", [
    ("nom_voltage : 1.77;", "nom_voltage : ;"),
    ("nom_voltage : 1.77;", "nom_voltage : high;"),
    ("nom_voltage : 1.77;", ""),
    ('library ("oxdroop_hd__tt_025C_1v77") {', 'cell_library ("oxdroop_hd__tt_025C_1v77") {'),
    ("        temperature : 25;\n    }", "        temperature : 25;"),
])
def test_a_garbled_library_cannot_be_checked(tmp_path, old, new):
    path = write_step(tmp_path)
    edit(path, (old, new))
    with pytest.raises(HeaderError, match="step.lib"):
        header_problems(path, STEP)


def test_a_truncated_or_binary_library_cannot_be_checked(tmp_path):
    path = write_step(tmp_path)
    path.write_text(path.read_text()[:300])
    with pytest.raises(HeaderError, match="step.lib"):
        header_problems(path, STEP)
    path.write_bytes(bytes(range(256)))
    with pytest.raises(HeaderError, match="step.lib"):
        header_problems(path, STEP)


def test_a_voltage_map_rail_the_cells_do_not_have_is_named(tmp_path):
    path = write_step(tmp_path)
    edit(path, ('    voltage_map ("VNB", 0);', '    voltage_map ("VNB", 0);\n    voltage_map ("KAPWR", 1.8);'))
    assert header_problems(path, STEP) == ["voltage_map KAPWR is 1.8, a rail the cells do not have"]
