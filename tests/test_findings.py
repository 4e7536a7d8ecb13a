import csv
import re
from types import SimpleNamespace

import numpy
import pytest

from oxdroop import cli
from oxdroop import findings as stage
from oxdroop.config import ROOT, Flow
from oxdroop.findings import Arc, FindingsError, Point
from oxdroop.kit import Kit
from oxdroop.liberty.reader import read_written

FLOW = Flow()
KIT = Kit("sky130_fd_sc_hd")
TT = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__nokit_1"
SAMPLE = ROOT / "doc" / "samples" / "oxdroop_hd__tt_025C_1v80.lib"
STEP_SAMPLE = ROOT / "doc" / "samples" / "oxdroop_hd__tt_025C_1v77.lib"
DRIFT_CASE = ROOT / "tests" / "cases" / "findings" / "drift.csv"
RAMP_CASE = ROOT / "tests" / "cases" / "findings" / "ramp.csv"
MATCH_PS = 0.01


# SMALL LIBRARIES
TEMPLATES = {"del": ("input_net_transition", "total_output_net_capacitance"),
             "vio": ("related_pin_transition", "constrained_pin_transition"), "pulse": ("related_pin_transition",)}


def table(name, values, index_1=None, index_2=None, template="del"):
    if index_1 is None:
        return f'{name} ("scalar") {{ values ("{values}"); }}'
    lines = [f'{name} ("{template}") {{', f'index_1 ("{", ".join(map(str, index_1))}");']
    if index_2 is not None:
        lines.append(f'index_2 ("{", ".join(map(str, index_2))}");')
    rows = numpy.atleast_2d(values)
    lines.append("values (" + ", ".join('"' + ", ".join(map(str, row)) + '"' for row in rows) + ");")
    return "\n".join(lines + ["}"])


def timing(related, tables, sense="positive_unate", timing_type="combinational"):
    sense_line = f'timing_sense : "{sense}";' if sense else ""
    return (f'timing () {{ related_pin : "{related}"; {sense_line} timing_type : "{timing_type}";\n'
            + "\n".join(tables) + "\n}")


def library(pins, name=CELL):
    """A library of one cell; pins maps a pin name to its attribute lines and timing groups."""
    lines = ['library ("small") {', 'time_unit : "1ns";', 'capacitive_load_unit (1, "pf");']
    for template, variables in TEMPLATES.items():
        lines.append(f'lu_table_template ("{template}") {{')
        lines += [f'variable_{position} : "{variable}";' for position, variable in enumerate(variables, 1)]
        lines.append("}")
    lines += [f'cell ("{name}") {{', "area : 1;"]
    for pin, body in pins.items():
        lines += [f'pin ("{pin}") {{', *body, "}"]
    return "\n".join(lines + ["}", "}"]) + "\n"


def read(tmp_path, text, name):
    path = tmp_path / name
    path.write_text(text)
    return read_written(path)


def fake_kit(written):
    header = SimpleNamespace(templates=written.templates, time_unit=written.time_unit,
                             capacitive_load_unit=written.capacitive_load_unit)
    return SimpleNamespace(header=lambda corner: header, cell=lambda corner, name: written.cells[name])


SLEWS, LOADS = [0.01, 0.1], [0.001, 0.01]
BASE = numpy.array([[0.100, 0.200], [0.150, 0.300]])


def plain_cell(tables, arcs=None):
    arcs = arcs or [timing("A", tables)]
    return {"A": ['direction : "input";'], "X": ['direction : "output";', 'function : "A";', *arcs]}


def delay_tables(rise, fall=None, index_2=LOADS):
    fall = rise if fall is None else fall
    return [table("cell_rise", rise, SLEWS, index_2), table("cell_fall", fall, SLEWS, index_2)]


def compare(tmp_path, ours, theirs):
    own = read(tmp_path, library(ours), "ours.lib")
    kit = read(tmp_path, library(theirs), "kit.lib")
    return stage.kit_points(own, fake_kit(kit), TT, FLOW)


# BOUND
def point(own_ps, kit_ps, **fields):
    values = dict(kind="kit", cell=CELL, arc=Arc("A", "X", "positive_unate", "combinational", ""), table="cell_rise",
                  corner=TT, step="", drop_mv=0.0, variables=stage.DRIFT_VARIABLES, index=(0.01, 0.001))
    values.update(fields)
    own, kit = own_ps * 1e-12, kit_ps * 1e-12
    return Point(own=own, kit=kit, bound=stage.bound_of(FLOW, own, kit), **values)


@pytest.mark.parametrize("own, kit, past", [
    (100.0, 105.001, True), (100.0, 104.999, False), (100.0, 94.999, True), (100.0, 95.001, False),  # 5% side
    (10.0, 12.001, True), (10.0, 11.999, False), (10.0, 7.999, True), (10.0, 8.001, False),  # 2 ps side
])
def test_a_point_just_past_the_bound_is_a_finding_and_one_just_inside_is_not(own, kit, past):
    assert point(own, kit).past is past


def test_the_sign_says_whether_the_kit_is_optimistic():
    assert point(100.0, 90.0).sense == "optimistic"
    assert point(100.0, 110.0).sense == "pessimistic"
    assert point(100.0, 90.0).error_pct == pytest.approx(-10.0)


# ORDER
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_first_by_absolute_error_in_either_order(order):
    points = [point(100.0, 92.0, cell="a"), point(100.0, 109.0, cell="b")]
    assert [item.cell for item in stage.worst_first([points[index] for index in order])] == ["b", "a"]


@pytest.mark.parametrize("field, values", [
    ("cell", ("a", "b")),
    ("arc", (Arc("A", "X", "positive_unate", "combinational", ""), Arc("B", "X", "positive_unate", "combinational", ""))),
    ("table", ("cell_fall", "cell_rise")),  # the edge: fall before rise
    ("corner", ("ss_n40C_1v28", TT)),
    ("index", ((0.01, 0.001), (0.01, 0.002))),
])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ties_are_broken_by_cell_arc_edge_corner_and_point(field, values, order):
    points = [point(100.0, 110.0, **{field: value}) for value in values]
    ordered = stage.worst_first([points[index] for index in order])
    assert [getattr(item, field) for item in ordered] == list(values)


def test_a_tie_on_the_edge_goes_before_the_corner():
    first = point(100.0, 110.0, table="cell_fall", corner=TT)
    second = point(100.0, 110.0, table="cell_rise", corner="ss_n40C_1v28")
    assert stage.worst_first([second, first]) == [first, second]


# KIT DISAGREEMENT
def test_every_point_of_the_kit_grid_is_compared_and_a_refined_point_is_not(tmp_path):
    refined = [0.01, 0.05, 0.1]
    ours = numpy.array([[0.100, 0.200], [0.125, 0.250], [0.150, 0.330]])
    points, unpaired = compare(tmp_path, plain_cell([table("cell_rise", ours, refined, LOADS)]),
                               plain_cell([table("cell_rise", BASE, SLEWS, LOADS)]))
    assert unpaired == [] and len(points) == 4
    assert [item.index for item in points if item.past] == [(0.1, 0.01)]
    found = next(item for item in points if item.past)
    assert found.own == pytest.approx(0.330e-9) and found.kit == pytest.approx(0.300e-9)
    assert found.error_pct == pytest.approx(-100 * 0.030 / 0.330)


def test_a_kit_point_that_our_grid_lacks_is_an_error(tmp_path):
    with pytest.raises(FindingsError, match="our table has 0 points at the kit's 0.1"):
        compare(tmp_path, plain_cell([table("cell_rise", BASE, [0.01, 0.2], LOADS)]),
                plain_cell([table("cell_rise", BASE, SLEWS, LOADS)]))


def test_a_kit_table_missing_at_a_corner_the_kit_ships_is_an_error(tmp_path):
    with pytest.raises(FindingsError, match="the kit's nokit_1 A to X positive_unate combinational has no cell_fall"):
        compare(tmp_path, plain_cell(delay_tables(BASE)), plain_cell([table("cell_rise", BASE, SLEWS, LOADS)]))


def test_a_corner_the_kit_does_not_ship_is_an_error(tmp_path):
    own = read(tmp_path, library(plain_cell(delay_tables(BASE)), "sky130_fd_sc_hd__clkbuf_8"), "ours.lib")
    with pytest.raises(FindingsError, match="has no Liberty file"):
        stage.kit_points(own, KIT, "tt_025C_1v77", FLOW)


def test_arcs_and_tables_on_one_side_only_are_named(tmp_path):
    ours = plain_cell(None, [timing("A", delay_tables(BASE)), timing("B", delay_tables(BASE))])
    theirs = plain_cell(None, [timing("A", delay_tables(BASE) + [table("rise_transition", BASE, SLEWS, LOADS)]),
                               timing("C", delay_tables(BASE))])
    ours["B"] = theirs["B"] = theirs["C"] = ours["C"] = ['direction : "input";']
    points, unpaired = compare(tmp_path, ours, theirs)
    assert [(arc.related_pin, table_name, side) for _, _, arc, table_name, side in unpaired] == [
        ("A", "rise_transition", "the kit's"), ("B", "", "ours"), ("C", "", "the kit's")]
    stage.write_findings(tmp_path / "findings", points, unpaired, "ci")
    text = (tmp_path / "findings" / "findings.md").read_text()
    assert "| nokit_1 | tt_025C_1v80 | B to X positive_unate combinational | every table | ours |" in text
    assert "| nokit_1 | tt_025C_1v80 | A to X positive_unate combinational | rise_transition | the kit's |" in text


def test_a_split_arc_is_paired_by_its_sense(tmp_path):
    doubled = BASE * 2
    ours = plain_cell(None, [timing("A", delay_tables(BASE), "positive_unate"),
                             timing("A", delay_tables(doubled), "negative_unate")])
    theirs = plain_cell(None, [timing("A", delay_tables(doubled), "negative_unate"),
                               timing("A", delay_tables(BASE), "positive_unate")])
    points, _ = compare(tmp_path, ours, theirs)
    assert len(points) == 16 and not any(item.past for item in points)


def test_constraint_and_scalar_tables_are_compared(tmp_path):
    related = [0.01, 0.5]
    constraints = [timing("CLK", [table("rise_constraint", [[0.1, 0.2], [0.3, 0.4]], related, related, "vio")], "",
                          "setup_rising"),
                   timing("CLK", [table("rise_constraint", [0.25, 0.5], related, None, "pulse")], "",
                          "min_pulse_width")]
    theirs_constraints = [timing("CLK", [table("rise_constraint", [[0.1, 0.2], [0.3, 0.5]], related, related, "vio")],
                                 "", "setup_rising"),
                          timing("CLK", [table("rise_constraint", [0.25, 0.4], related, None, "pulse")], "",
                                 "min_pulse_width")]
    ours = {"CLK": ['direction : "input";'], "D": ['direction : "input";', *constraints],
            "X": ['direction : "output";', timing("D", [table("rise_transition", "0")], "positive_unate",
                                                   "three_state_disable")]}
    theirs = {"CLK": ['direction : "input";'], "D": ['direction : "input";', *theirs_constraints],
              "X": ['direction : "output";', timing("D", [table("rise_transition", "0")], "positive_unate",
                                                   "three_state_disable")]}
    points, _ = compare(tmp_path, ours, theirs)
    found = [(item.arc.timing_type, item.index) for item in points if item.past]
    assert sorted(found) == [("min_pulse_width", (0.5,)), ("setup_rising", (0.5, 0.5))]
    scalar = [item for item in points if item.arc.timing_type == "three_state_disable"]
    assert [(item.index, item.error) for item in scalar] == [((), 0.0)]
    assert not any(item.output_edge for item in points)


def test_constraint_tables_on_a_delay_template_are_refused(tmp_path):
    ours = {"CLK": ['direction : "input";'],
            "D": ['direction : "input";', timing("CLK", [table("rise_constraint", BASE, SLEWS, LOADS)], "",
                                                 "setup_rising")]}
    theirs = {"CLK": ['direction : "input";'],
              "D": ['direction : "input";', timing("CLK", [table("rise_constraint", BASE, SLEWS, SLEWS, "vio")], "",
                                                   "setup_rising")]}
    with pytest.raises(FindingsError, match="are not the kit's"):
        compare(tmp_path, ours, theirs)


# THREE-STATE OUTPUTS
def three_state(capacitance, rise, fall):
    return {"A": ['direction : "input";'], "TE_B": ['direction : "input";'],
            "Z": ['direction : "output";', 'function : "A";', 'three_state : "TE_B";', *capacitance,
                  timing("A", [table("cell_rise", BASE, SLEWS, rise), table("cell_fall", BASE, SLEWS, fall)])]}


def test_a_three_state_output_is_paired_at_equal_external_load(tmp_path):
    external = numpy.array([0.0005, 0.0055])
    ours = three_state(["rise_capacitance : 0.009;", "fall_capacitance : 0.008;"], external + 0.009,
                       external + 0.008)
    theirs = three_state(["capacitance : 0.005;"], external + 0.005, external + 0.005)
    points, _ = compare(tmp_path, ours, theirs)
    assert len(points) == 8 and not any(item.past for item in points)
    assert sorted({item.index[1] for item in points}) == pytest.approx(list(external))

    # Paired by index, our rise table would have no point at the kit's loads
    ours = three_state(["rise_capacitance : 0.005;", "fall_capacitance : 0.008;"], external + 0.009,
                       external + 0.008)
    with pytest.raises(FindingsError, match="total_output_net_capacitance"):
        compare(tmp_path, ours, theirs)


# DRIFT
DRIFT_HEADER = ",".join(stage.DRIFT_COLUMNS)


def drift_rows(own_ps, kit_ps=None, drops=(0, 10, 20, 30, 40, 50, 60), cell="clkbuf_8", arc="A-X",
               sense="positive_unate", table_name="cell_rise", slew="0.01", load="0.0005"):
    kit_ps = clkbuf_kit_ps(table_name) if kit_ps is None else kit_ps
    return [f"{cell},{arc},{sense},combinational,{table_name},{TT},{drop},0 0,{slew},{load},{own_ps:.4f},"
            f"{kit_ps:.4f},0.0" for drop in drops]


def clkbuf_kit_ps(table_name):
    timing_group = next(item for item in KIT.cell(TT, "clkbuf_8").timing["X"] if item.related_pin == "A")
    return float(timing_group.tables[table_name].values[0, 0]) * 1e3


def write_drift(tmp_path, rows, header=DRIFT_HEADER):
    path = tmp_path / "drift.csv"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def drift(tmp_path, rows, header=DRIFT_HEADER, cells=None):
    cells = {TT: ["sky130_fd_sc_hd__clkbuf_8"]} if cells is None else cells
    return stage.drift_points(write_drift(tmp_path, rows, header), KIT, FLOW, [TT], cells)


def test_drift_compares_each_dropped_step_with_the_shipped_table_of_its_base(tmp_path):
    kit_ps = clkbuf_kit_ps("cell_rise")
    points = drift(tmp_path, drift_rows(kit_ps * 1.2))
    assert [item.step for item in points] == [f"tt_025C_1v{79 - k}" for k in range(6)]
    assert all(item.past and item.corner == TT for item in points)
    assert points[0].error * 1e12 == pytest.approx(-0.2 * kit_ps, abs=1e-3)


@pytest.mark.parametrize("line, text", [(3, "x.1"), (5, ""), (8, "nan")])
def test_a_garbled_drift_row_fails_and_names_its_line(tmp_path, line, text):
    rows = drift_rows(clkbuf_kit_ps("cell_rise"))
    fields = rows[line - 2].split(",")
    fields[10] = text
    rows[line - 2] = ",".join(fields)
    with pytest.raises(FindingsError, match=f"drift.csv:{line}: own_ps"):
        drift(tmp_path, rows)


def test_a_drift_row_with_a_field_missing_fails_and_names_its_line(tmp_path):
    rows = drift_rows(100.0)
    rows[2] = rows[2].rpartition(",")[0]
    with pytest.raises(FindingsError, match="drift.csv:4 does not have one field per column"):
        drift(tmp_path, rows)


def test_a_missing_drift_column_fails(tmp_path):
    header = DRIFT_HEADER.replace(",slew,", ",")
    rows = [",".join(row.split(",")[:8] + row.split(",")[9:]) for row in drift_rows(100.0)]
    with pytest.raises(FindingsError, match="drift.csv:1 lacks the columns slew"):
        drift(tmp_path, rows, header)
    with pytest.raises(FindingsError, match="is missing"):
        stage.drift_points(tmp_path / "none.csv", KIT, FLOW, [TT], {})


def test_a_drift_row_whose_kit_value_is_not_the_kits_fails(tmp_path):
    rows = drift_rows(100.0, kit_ps=clkbuf_kit_ps("cell_rise") + 0.001)
    with pytest.raises(FindingsError, match="drift.csv:2: kit_ps"):
        drift(tmp_path, rows)


def test_drift_rows_with_the_edges_swapped_fail(tmp_path):
    rows = drift_rows(100.0, kit_ps=clkbuf_kit_ps("cell_fall"))
    with pytest.raises(FindingsError, match="drift.csv:2: kit_ps"):
        drift(tmp_path, rows)


def test_a_step_missing_from_drift_fails(tmp_path):
    with pytest.raises(FindingsError, match=r"has the steps \[0.0, 10.0, 20.0, 30.0, 50.0, 60.0\] mV"):
        drift(tmp_path, drift_rows(100.0, drops=(0, 10, 20, 30, 50, 60)))


def test_a_cell_measured_at_the_base_without_drift_rows_fails(tmp_path):
    with pytest.raises(FindingsError, match="no row of ebufn_4 at tt_025C_1v80"):
        drift(tmp_path, drift_rows(100.0), cells={TT: ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__ebufn_4"]})


def test_a_drift_point_off_the_kit_grid_fails(tmp_path):
    with pytest.raises(FindingsError, match="drift.csv:2 slew"):
        drift(tmp_path, drift_rows(100.0, slew="0.02"))


# MEDIANS BY EDGE
def test_rise_and_fall_medians_are_taken_apart():
    points = [point(100.0, 90.0, table="cell_rise"), point(100.0, 80.0, table="rise_transition"),
              point(100.0, 104.0, table="cell_fall"), point(100.0, 190.0, table="rise_constraint")]
    split = stage.medians(points)[("kit", CELL, TT)]
    assert split == {"rise": (2, pytest.approx(-15.0)), "fall": (1, pytest.approx(4.0))}


# REPORT AND DATASHEET
def test_the_report_lists_the_worst_twenty_and_counts_per_cell(tmp_path):
    points = [point(100.0, 100.0 + value, index=(0.01, value)) for value in range(1, 31)]
    stage.write_findings(tmp_path, points, [], "ci")
    with open(tmp_path / "kit.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 25 and rows[0]["error_ps"] == "30.0000" and rows[0]["past_in_table"] == "25"
    text = (tmp_path / "findings.md").read_text()
    worst = text.split("### Worst 20")[1].split("###")[0]
    assert worst.count("| nokit_1 |") == 20 and "+30.00" in worst and "+10.00" not in worst
    assert "| nokit_1 | tt_025C_1v80 | 25 | 30 | 15.50 |  |" in text
    assert (tmp_path / "drift.csv").read_text().strip() == ",".join(stage.FINDING_COLUMNS)


def test_the_datasheet_gives_the_count_and_the_worst_of_each_kind():
    points = [point(100.0, 110.0), point(100.0, 80.0), point(100.0, 101.0),
              point(100.0, 70.0, kind="drift", step="tt_025C_1v77", drop_mv=30.0),
              point(200.0, 185.0, kind="ramp", table="rise_transition", corner="tt_025C_1v77")]
    counts = stage.per_cell(points)
    lines = stage.datasheet_lines(counts, CELL, FLOW.corner("tt_025C_1v77"), FLOW)
    assert lines[2].startswith("- Ramp error against the ECSM waveform at this corner: 1 finding, the worst")
    assert "ramp 185.00 ps against the ECSM waveform's 200.00 ps, -15.00 ps" in lines[2]
    lines = stage.datasheet_lines(counts, CELL, FLOW.corner(TT), FLOW)
    assert lines[2] == "- Ramp error against the ECSM waveform at this corner: 0 findings."
    assert lines[0].startswith("- Kit disagreement at this corner: 2 findings, the worst nokit_1 A to X")
    assert "-20.00 ps" in lines[0]
    assert lines[1].startswith("- Drift under sag at the steps tt_025C_1v79 to tt_025C_1v74 against this corner's "
                               "shipped tables: 1 finding, the worst")
    lines = stage.datasheet_lines(counts, CELL, FLOW.corner("tt_025C_1v77"), FLOW)
    assert "not applicable" in lines[0] and "1 finding, the worst" in lines[1] and "-30.00 ps" in lines[1]
    lines = stage.datasheet_lines(counts, CELL, FLOW.corner("tt_025C_1v78"), FLOW)
    assert lines[1].endswith(": 0 findings.")


# BY HAND
def sample_table(text, cell, related, table_name):
    """One table of a written library, read with a pattern of its own rather than the project's reader."""
    body = text[text.index(f'cell ("{cell}")'):]
    group = body[body.index(f'related_pin : "{related}"'):]
    group = group[group.index(f"{table_name} ("):]
    index_1, index_2 = (numpy.array([float(value) for value in re.search(rf'{name} \("([^"]*)"\)', group)
                                    .group(1).split(",")]) for name in ("index_1", "index_2"))
    rows = re.search(r"values \((.*?)\);", group, re.S).group(1)
    values = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
    return index_1, index_2, numpy.array(values)


def by_hand(finding, own_table, kit_table, sample=SAMPLE, factor=1.0):
    """The finding's error in ps from one of our sample libraries and the kit's table of the finding's corner."""
    timing_group = next(item for item in KIT.cell(finding.corner, finding.cell).timing[finding.arc.pin]
                        if item.related_pin == finding.arc.related_pin)
    shipped = timing_group.tables[kit_table]
    slew, load = finding.index
    kit_ns = shipped.values[list(shipped.index_1).index(slew), list(shipped.index_2).index(load)]
    index_1, index_2, values = sample_table(sample.read_text(), finding.cell, finding.arc.related_pin, own_table)
    own_ns = values[numpy.flatnonzero(numpy.isclose(index_1, slew))[0], numpy.flatnonzero(numpy.isclose(index_2, load))[0]]
    return (kit_ns - own_ns * factor) * 1e3


def test_a_kit_finding_agrees_with_the_hand_calculation_and_a_swapped_edge_or_doubled_value_does_not():
    points, unpaired = stage.kit_points(read_written(SAMPLE), KIT, TT, FLOW)
    assert unpaired == []
    for table_name, other in (("cell_rise", "cell_fall"), ("fall_transition", "rise_transition")):
        finding = stage.worst_first([item for item in points if item.past and item.table == table_name])[0]
        figure = finding.error * 1e12
        assert by_hand(finding, table_name, table_name) == pytest.approx(figure, abs=MATCH_PS)
        assert by_hand(finding, table_name, other) != pytest.approx(figure, abs=MATCH_PS)
        assert by_hand(finding, other, table_name) != pytest.approx(figure, abs=MATCH_PS)
        assert by_hand(finding, table_name, table_name, SAMPLE, 2.0) != pytest.approx(figure, abs=MATCH_PS)
        assert finding.error_pct == pytest.approx(100.0 * figure / (finding.own * 1e12), abs=1e-9)


def test_a_drift_finding_agrees_with_the_hand_calculation_and_a_swapped_edge_or_doubled_value_does_not():
    points = stage.drift_points(DRIFT_CASE, KIT, FLOW, [TT], {TT: ["sky130_fd_sc_hd__clkbuf_8"]})
    found = stage.worst_first([item for item in points if item.past and item.step == "tt_025C_1v77"
                               and item.cell == "sky130_fd_sc_hd__clkbuf_8"])
    worst = [next(item for item in found if item.table == table) for table in ("cell_fall", "fall_transition")]
    assert [(item.table, item.index) for item in worst] == [("cell_fall", (0.122474, 0.0213205)),
                                                            ("fall_transition", (0.01, 0.0005))]
    for finding, other in zip(worst, ("cell_rise", "rise_transition")):
        figure = finding.error * 1e12
        assert by_hand(finding, finding.table, finding.table, STEP_SAMPLE) == pytest.approx(figure, abs=MATCH_PS)
        assert by_hand(finding, finding.table, other, STEP_SAMPLE) != pytest.approx(figure, abs=MATCH_PS)
        assert by_hand(finding, other, finding.table, STEP_SAMPLE) != pytest.approx(figure, abs=MATCH_PS)
        assert by_hand(finding, finding.table, finding.table, STEP_SAMPLE, 2.0) != pytest.approx(figure, abs=MATCH_PS)
        assert finding.error_pct == pytest.approx(100.0 * figure / (finding.own * 1e12), abs=1e-9)


# STAGE
def test_the_stage_fails_on_a_missing_library_and_leaves_no_findings(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    (tmp_path / "ci" / "findings").mkdir(parents=True)
    (tmp_path / "ci" / "findings" / "kit.csv").write_text("stale\n")
    assert cli.main(["findings", "--scope", "ci"]) == 1
    assert "oxdroop_hd__tt_025C_1v80.lib is missing" in capsys.readouterr().out
    assert not (tmp_path / "ci" / "findings").exists()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_a_cell_is_the_largest_error_in_either_order(order):
    points = [point(100.0, 88.0, index=(0.01, 0.001)), point(100.0, 113.0, index=(0.01, 0.002))]
    count, total, worst = stage.per_cell([points[index] for index in order])[("kit", CELL, TT)]
    assert (count, total, worst.index) == (2, 2, (0.01, 0.002))


def test_the_stage_writes_both_kinds_from_a_stored_run(tmp_path):
    flow_path = tmp_path / "flow.toml"
    flow_path.write_text((ROOT / "flow.toml").read_text().replace(
        'corners = ["tt_025C_1v80", "ss_n40C_1v28"]\nsteps = ["tt_025C_1v77", "ss_n40C_1v25"]',
        'corners = ["tt_025C_1v80"]\nsteps = ["tt_025C_1v77"]', 1))
    flow = Flow(flow_path)
    out = tmp_path / "ci"
    library = out / "unreleased" / TT / f"oxdroop_hd__{TT}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(SAMPLE.read_text())
    (out / "sweep").mkdir()
    (out / "sweep" / "drift.csv").write_text(DRIFT_CASE.read_text())
    (out / "playback").mkdir()
    (out / "playback" / "ramp.csv").write_text(RAMP_CASE.read_text())
    (out / "findings").mkdir()
    (out / "findings" / "stale.csv").write_text("stale\n")

    points = stage.findings(flow, "ci", KIT, out, lambda corner: out / "unreleased" / corner / f"oxdroop_hd__{corner}.lib")
    assert sorted(path.name for path in (out / "findings").iterdir()) == [
        "constraint_derates.csv", "constraint_drift.csv", "drift.csv", "findings.md", "kit.csv", "ramp.csv"]
    assert sum(1 for item in points if item.kind == "ramp") == 54
    assert (out / "findings" / "ramp.csv").read_text().splitlines()[0] == ",".join(stage.finding_columns("ramp"))
    with open(out / "findings" / "kit.csv", newline="") as handle:
        kit_rows = list(csv.DictReader(handle))
    with open(out / "findings" / "drift.csv", newline="") as handle:
        drift_rows_found = list(csv.DictReader(handle))
    assert len(kit_rows) == sum(item.past for item in points if item.kind == "kit") == 1091
    assert len(drift_rows_found) == sum(item.past for item in points if item.kind == "drift") > 0
    assert {row["step"] for row in drift_rows_found} <= {f"tt_025C_1v{79 - k}" for k in range(6)}
    errors = [abs(float(row["error_ps"])) for row in kit_rows]
    assert errors == sorted(errors, reverse=True)


# RAMP ERROR
RAMP_CELLS = {TT: ["sky130_fd_sc_hd__a221oi_2", "sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_1",
                  "sky130_fd_sc_hd__nand2_1"]}


def ramp(tmp_path, text=None, cells=RAMP_CELLS):
    path = tmp_path / "ramp.csv"
    path.write_text(RAMP_CASE.read_text() if text is None else text)
    return stage.ramp_points(path, FLOW, KIT, "ci", cells)


def test_a_ramp_finding_is_the_ramps_arrival_less_the_waveforms():
    found = stage.ramp_points(RAMP_CASE, FLOW, KIT, "ci", RAMP_CELLS)
    first = next(item for item in found
                 if item.cell == "sky130_fd_sc_hd__clkbuf_8" and item.index == (0.01, 0.0005) and item.edge == "rise")
    assert first.kind == "ramp" and first.table == "rise_transition"
    assert first.error * 1e12 == pytest.approx(207.35755815746334 - 210.88118171479094, abs=1e-9)
    assert first.error_pct == pytest.approx(100.0 * (207.35755815746334 - 210.88118171479094) / 210.88118171479094)
    assert first.sense == "optimistic" and not first.past
    assert "ramp 207.36 ps against the ECSM waveform's 210.88 ps" in stage.describe(first)


@pytest.mark.parametrize("old, new, message", [
    (",0.01,0.0005,8.581971302e-11,", ",0.01,abc,8.581971302e-11,", "load is 'abc'"),
    ("2.0735755815746334e-10,\n", "2.0735755815746334e-10,window short\n", "was not played back: window short"),
    ("clkbuf_8,X,A,positive_unate,combinational,rise,0 0,", "clkbuf_8,X,A,positive_unate,combinational,rise,3 3,",
     "3 3 1 times|2 times"),
    ("tt_025C_1v80,clkbuf_8,X,A,positive_unate,combinational,fall,8 6,", "tt_025C_1v80,clkbuf_8,X,A,positive_unate,"
     "combinational,fall,8 5,", "not \\['0 0', '3 3', '8 6'\\]"),
    ("tt_025C_1v80,clkbuf_8,X,A,positive_unate,combinational,rise,0 0,", "tt_025C_1v77,clkbuf_8,X,A,positive_unate,"
     "combinational,rise,0 0,", "not in a written library"),
])
def test_a_garbled_repeated_or_missing_ramp_row_fails_and_names_it(tmp_path, old, new, message):
    text = RAMP_CASE.read_text()
    assert old in text
    with pytest.raises(FindingsError, match=message):
        ramp(tmp_path, text.replace(old, new, 1))


def test_a_missing_ramp_column_or_file_fails(tmp_path):
    text = RAMP_CASE.read_text().replace("ramp_s,", "ramp_seconds,", 1)
    with pytest.raises(FindingsError, match="lacks the columns ramp_s"):
        ramp(tmp_path, text)
    with pytest.raises(FindingsError, match="is missing"):
        stage.ramp_points(tmp_path / "none.csv", FLOW, KIT, "ci", RAMP_CELLS)


def test_a_written_cell_without_ramp_rows_fails(tmp_path):
    with pytest.raises(FindingsError, match="has the points \\[\\] of mux2i_1"):
        ramp(tmp_path, cells={TT: [*RAMP_CELLS[TT], "sky130_fd_sc_hd__mux2i_1"]})


# CONSTRAINT DRIFT
FLOP_BASE = ROOT / "tests" / "cases" / "findings" / "dfrtp_1.tt_025C_1v80.lib"
FLOP_STEP = ROOT / "tests" / "cases" / "findings" / "dfrtp_1.tt_025C_1v77.lib"
STEP = FLOW.corner("tt_025C_1v77")


def flop_pins(hold_rise, setup_rise):
    """A flop's data pin with a hold and a setup group on a 2 by 2 grid."""
    def tables(values):
        return [table("rise_constraint", values, SLEWS, SLEWS, "vio"), table("fall_constraint", values, SLEWS, SLEWS, "vio")]
    return {"CLK": ['direction : "input";'],
            "D": ['direction : "input";', timing("CLK", tables(hold_rise), "", "hold_rising"),
                  timing("CLK", tables(setup_rise), "", "setup_rising")],
            "Q": ['direction : "output";']}


def needs_of(tmp_path, base, step, kit=None):
    paths = {TT: tmp_path / "base.lib", STEP.name: tmp_path / "step.lib"}
    paths[TT].write_text(library(base))
    paths[STEP.name].write_text(library(step))
    kit = kit or fake_kit(read_written(paths[TT]))
    return stage.need_points(FLOW, kit, [STEP], lambda corner: paths[corner])


def need(change_ps, base_ps=100.0, **fields):
    values = dict(cell=CELL, arc=Arc("CLK", "D", "", "hold_rising", ""), table="rise_constraint", family=TT,
                  step=STEP.name, drop_mv=30.0, variables=("related_pin_transition", "constrained_pin_transition"),
                  index=(0.01, 0.01), kit=None)
    values.update(fields)
    base, value = base_ps * 1e-12, (base_ps + change_ps) * 1e-12
    return stage.Need(base=base, value=value, bound=stage.bound_of(FLOW, base, value), **values)


def test_each_constraint_is_compared_with_our_value_at_its_base(tmp_path):
    base = numpy.array([[0.030, 0.040], [0.050, 0.060]])
    found = needs_of(tmp_path, flop_pins(base, base * 2), flop_pins(base + 0.003, base * 2 - 0.004))
    holds = [item for item in found if item.arc.timing_type == "hold_rising"]
    assert len(found) == 16 and len(holds) == 8
    assert all(item.change == pytest.approx(3e-12) and item.need == "growing" for item in holds)
    setups = [item for item in found if item.arc.timing_type == "setup_rising"]
    assert all(item.change == pytest.approx(-4e-12) and item.need == "shrinking" for item in setups)
    assert {item.drop_mv for item in found} == {30.0}
    assert found[0].variables == ("related_pin_transition", "constrained_pin_transition")


@pytest.mark.parametrize("change, past", [(5.001, True), (4.999, False), (-5.001, True), (-4.999, False)])
def test_a_change_just_past_the_bound_is_a_finding(change, past):
    assert need(change).past is past
    assert need(change * 0.4, base_ps=10.0).past is (abs(change * 0.4) > 2.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_constraint_drift_is_worst_first_in_either_order(order):
    needs = [need(-7.0, cell="a"), need(9.0, cell="b"), need(8.0, cell="c")]
    assert [item.cell for item in stage.need_order([needs[index] for index in order])] == ["b", "c", "a"]


def test_a_step_off_its_bases_grid_or_a_flop_its_base_lacks_fails(tmp_path):
    base = numpy.array([[0.030, 0.040], [0.050, 0.060]])
    moved = flop_pins(base, base)
    moved["D"][1] = moved["D"][1].replace("0.01, 0.1", "0.01, 0.2", 1)
    with pytest.raises(FindingsError, match="is not on the grid of its family base"):
        needs_of(tmp_path, flop_pins(base, base), moved)
    with pytest.raises(FindingsError, match="has no such group"):
        needs_of(tmp_path, {**flop_pins(base, base), "D": flop_pins(base, base)["D"][:2]}, flop_pins(base, base))


def pattern_value(path, pin, timing_type, table_name):
    """The first value of a constraint table, read with a pattern rather than the Liberty reader."""
    text = path.read_text()
    start = text.index(f'pin ("{pin}")')
    group = re.search(rf'timing \(\) \{{[^{{}}]*?timing_type : "?{timing_type}"?;.*?{table_name} \("[^"]*"\) \{{'
                      r'.*?values \("([-\d.e]+)', text[start:], flags=re.DOTALL)
    return float(group.group(1))


def test_one_constraint_drift_by_hand_from_the_two_libraries():
    found = stage.need_points(FLOW, KIT, [STEP], {TT: FLOP_BASE, STEP.name: FLOP_STEP}.get)
    ours = next(item for item in found if item.arc.pin == "D" and item.arc.timing_type == "hold_rising"
                and item.table == "fall_constraint" and item.index == min(other.index for other in found))
    by_hand = pattern_value(FLOP_STEP, "D", "hold_rising", "fall_constraint") - \
        pattern_value(FLOP_BASE, "D", "hold_rising", "fall_constraint")
    assert abs(ours.change * 1e12 - by_hand * 1e3) < MATCH_PS
    swapped = pattern_value(FLOP_STEP, "D", "setup_rising", "fall_constraint") - \
        pattern_value(FLOP_BASE, "D", "hold_rising", "fall_constraint")
    assert abs(ours.change * 1e12 - swapped * 1e3) > MATCH_PS
    assert ours.kit is not None


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_the_setup_and_hold_derates_are_fitted_per_10_mv(order):
    other = dict(index=(0.1, 0.01))
    needs = [need(3.0, drop_mv=10.0), need(6.0, drop_mv=20.0),  # 3 ps per 10 mV at the first point
             need(-2.0, drop_mv=10.0, **other), need(-4.0, drop_mv=20.0, **other),  # -2 ps at the second
             need(9.0, drop_mv=30.0, arc=Arc("CLK", "RESET_B", "", "recovery_rising", ""))]
    rows = stage.need_derates([needs[index] for index in order] + needs[4:])
    assert len(rows) == 1
    cell, family, kind, points, median, largest, _, _, index_1, _ = rows[0]
    assert (kind, points, float(median), float(largest), float(index_1)) == ("hold", 2, 0.5, 3.0, 0.01)


def test_a_derate_that_shrinks_keeps_its_sign():
    rows = stage.need_derates([need(-5.0, drop_mv=10.0), need(-1.0, drop_mv=10.0, index=(0.1, 0.01))])
    assert float(rows[0][5]) == -5.0 and float(rows[0][4]) == -3.0
