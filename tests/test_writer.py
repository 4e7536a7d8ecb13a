import dataclasses
import math
import shutil
import subprocess
from types import SimpleNamespace

import numpy
import pytest

from oxdroop.arcs import CLEAR, RISING_EDGE, cell_arcs
from oxdroop.arcs.sequential import PULSE_WIDTH, constraints
from oxdroop.config import Flow
from oxdroop.kit import Kit, Parser
from oxdroop.liberty import writer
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


def test_delay_template_keeps_its_two_variables():
    arc = SimpleNamespace(index_1=[0.01] * 7, index_2=[0.001] * 7)
    lines = writer.header_lines("lib", FLOW.corner(TT), KIT.header(TT), dict([writer.delay_template(arc)]))
    start = lines.index('    lu_table_template ("oxdroop_del_7_7") {')
    assert lines[start + 1:] == ['        variable_1 : "input_net_transition";',
                                 '        variable_2 : "total_output_net_capacitance";',
                                 '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
                                 '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
                                 "    }"]


# FLOP
def crossings(delay, transition, rising):
    """Times of the ECSM fractions on a straight edge centred on the delay."""
    sign = 1.0 if rising else -1.0
    return [delay + sign * (fraction - 0.5) * transition / 0.6 for fraction in FLOW.fractions]


def flop_model():
    corner = FLOW.corner(TT)
    kit_cell, arcs = cell_arcs(KIT, corner, "sdfrtp_1", {})
    for arc in arcs:
        slew, load = numpy.meshgrid(arc.index_1, arc.index_2, indexing="ij")
        for edge, offset in zip(arc.edges, (0.0, 0.02)):
            delay = 0.25 + offset + 0.3 * slew + 4.0 * load
            transition = 0.03 + offset + 0.1 * slew + 8.0 * load
            arc.tables[f"cell_{edge}"] = delay
            arc.tables[f"{edge}_transition"] = transition
            arc.ecsm[edge] = [[crossings(delay[i, j], transition[i, j], edge == "rise") for j in range(slew.shape[1])]
                              for i in range(slew.shape[0])]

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
                assert table.args == ("oxdroop_pulse_3",) and not table.complex_values("index_2")
                assert values(table) == pytest.approx(constraint.tables[table.kind][numpy.newaxis, :])
            else:
                assert table.args == ("oxdroop_vio_3_3",) and table.complex_values("index_2")
                assert values(table) == pytest.approx(constraint.tables[table.kind])

    assert [timing.value("timing_type") for timing in pin_group(library, "RESET_B").children("timing")] == [
        "recovery_rising", "removal_rising", "min_pulse_width"]
    assert not pin_group(library, "Q").children("timing")[0].children("rise_constraint")


def test_constraint_templates_carry_their_own_variables(tmp_path):
    _, library = write_flop(tmp_path)
    templates = {group.args[0]: group for group in library.children("lu_table_template")}
    assert sorted(templates) == ["oxdroop_del_7_7", "oxdroop_pulse_3", "oxdroop_vio_3_3"]
    assert templates["oxdroop_vio_3_3"].attributes == {"variable_1": "related_pin_transition",
                                                       "variable_2": "constrained_pin_transition"}
    assert templates["oxdroop_pulse_3"].attributes == {"variable_1": "related_pin_transition"}
    assert templates["oxdroop_pulse_3"].complex == [("index_1", ("1, 2, 3",))]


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


# READERS
def complaints(output):
    return [line for line in output.splitlines() if "Warning" in line or "Error" in line]


def test_opensta_reads_the_flop_library_without_a_warning(tmp_path):
    assert shutil.which("sta"), "OpenSTA is not on the PATH"
    path, _ = write_flop(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert complaints(run.stdout + run.stderr) == []


def test_yosys_reads_the_flop_library_without_a_warning(tmp_path):
    assert shutil.which("yosys"), "Yosys is not on the PATH"
    path, _ = write_flop(tmp_path)
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert complaints(run.stdout + run.stderr) == []
