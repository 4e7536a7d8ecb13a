import pytest

from oxdroop import datasheet, gate, release
from oxdroop.arcs import DISABLE, TABLES
from oxdroop.gate import ReleaseError, cell_medians
from oxdroop.kit import Kit
from support import write_reference

TT = "tt_025C_1v80"
EBUFN = "sky130_fd_sc_hd__ebufn_4"
KIT = Kit("sky130_fd_sc_hd")


# SIGNOFF'S OWN FIGURE
def test_overall_median_agrees_with_signoff_and_a_factor_of_two_does_not(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [("a", 110, 100), ("b", 96, 100), ("b", 103, 100)])
    assert release.agree_with_signoff(path, 4.0) == pytest.approx(4.0)
    with pytest.raises(ReleaseError, match="signoff gives"):
        release.agree_with_signoff(path, 8.0)
    with pytest.raises(ReleaseError, match="no extracted kit median"):
        release.agree_with_signoff(path, None)


# DATASHEET
def datasheet_model(volts):
    import numpy
    from types import SimpleNamespace
    tables = {name: numpy.arange(4.0).reshape(2, 2) for name in TABLES}
    arc = SimpleNamespace(related="B", output="X", sense="positive_unate", timing_type="combinational",
                          index_1=[0.01, 1.5], index_2=[0.0005, 0.1],
                          tables=tables, states=[SimpleNamespace(assignment={"A": 0})],
                          precursor={"fall": {"volts": volts, "state": 0, "slew": 0.01, "load": 0.0005},
                                     "rise": {"volts": 0.0, "state": 0, "slew": 0.01, "load": 0.0005}})
    pins = {"A": SimpleNamespace(direction="input", function=None), "X": SimpleNamespace(direction="output",
                                                                                          function="(A&!B) | (!A&B)")}
    return SimpleNamespace(cell="sky130_fd_sc_hd__xor2_1", corner=TT, kit_cell=SimpleNamespace(pins=pins),
                           capacitance={"A": {"rise": 2e-15, "fall": 2.1e-15}}, arcs=[arc],
                           heldout=[{"arc": "xor2_1/B-X/positive_unate", "table": "cell_fall", "error": 0.001,
                                     "bound": 0.002}], constraints=[])


def test_datasheet_gives_the_precursor_and_the_verdict(tmp_path):
    judged = {("sky130_fd_sc_hd__xor2_1", TT): {"released": False, "median_pct": 18.9, "figures": ["kit median 18.90%"]}}
    datasheet.datasheet(tmp_path / "xor2_1.md", datasheet_model(0.161), judged)
    text = (tmp_path / "xor2_1.md").read_text()
    assert "Left out of the released library: kit median 18.90%." in text
    assert "| B to X (positive_unate) | fall | 0.161 | A=0 | 0.01 | 0.0005 |" in text
    assert "| rise |" not in text
    assert "| X | output |  |  | (A&!B) \\| (!A&B) |" in text
    datasheet.datasheet(tmp_path / "clean.md", datasheet_model(0.0), judged)
    assert "left its start band only for its edge" in (tmp_path / "clean.md").read_text()


# DISABLE TABLES AGAINST THE KIT
def test_disable_tables_are_compared_with_the_kit_as_written_and_swapped():
    import numpy
    from types import SimpleNamespace
    kit_cell = KIT.cell(TT, "ebufn_4")
    shipped = next(timing for timing in kit_cell.timing["Z"] if timing.timing_type == DISABLE)
    rise, fall = shipped.tables["cell_rise"].values, shipped.tables["cell_fall"].values
    # Our grid holds the external loads, the kit's index less its Z capacitance
    arc = SimpleNamespace(timing_type=DISABLE, output="Z", related="TE_B", name="ebufn_4/TE_B-Z/disable",
                          index_1=shipped.tables["cell_rise"].index_1,
                          index_2=shipped.tables["cell_rise"].index_2 - 0.005204,
                          tables={"cell_rise": rise * 1.1, "cell_fall": fall.copy()})
    model = SimpleNamespace(errors=[], arcs=[arc], kit_cell=kit_cell, cell=EBUFN, corner=TT)
    rows = {(row[3], row[4]): row for row in release.disable_kit_rows([model])}
    assert rows[("cell_rise", "as written")][6:] == [49, "10.00"]
    assert rows[("cell_fall", "as written")][6:] == [49, "0.00"]
    # By hand at one point: our 0-to-Z value against the kit's 1-to-Z value.
    by_hand = abs(rise[0, 0] * 1.1 - fall[0, 0]) / abs(fall[0, 0]) * 100
    errors = sorted(abs(a * 1.1 - b) / max(abs(b), 1e-6) * 100 for a, b in zip(rise.ravel(), fall.ravel()))
    assert rows[("cell_rise", "swapped")][7] == f"{errors[24]:.2f}" and by_hand > 10
    assert rows[("cell_rise", "swapped")][5] == "cell_fall"

    # A refined grid is compared at the kit's points alone, and one that lacks a kit point fails.
    middle = 0.5 * (arc.index_1[0] + arc.index_1[1])
    refined = SimpleNamespace(**vars(arc))
    refined.index_1 = numpy.insert(arc.index_1, 1, middle)
    refined.tables = {name: numpy.insert(values, 1, 1e3, axis=0) for name, values in arc.tables.items()}
    model.arcs = [refined]
    assert {(row[3], row[4]): row for row in release.disable_kit_rows([model])} == rows

    # A grid that took the kit's index as the external load has no point at the kit's external loads
    refined.index_2 = shipped.tables["cell_rise"].index_2
    with pytest.raises(ReleaseError, match="not within the table's grid"):
        release.disable_kit_rows([model])
    refined.index_1 = numpy.delete(refined.index_1, 0)
    refined.tables = {name: values[1:] for name, values in refined.tables.items()}
    with pytest.raises(ReleaseError, match="not within the table's grid"):
        release.disable_kit_rows([model])


# FLOP FIGURES
def test_constraint_rows_are_their_own_median_and_leave_the_delay_median_alone(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [("f", 110, 100), ("f", 130, 100), ("f", 150, 100)])
    with open(path, "a") as handle:
        handle.write("f,CLK-D,setup_rising,rise_constraint,0 0,-80,-100\n")
        handle.write("f,CLK-D,hold_rising,fall_constraint,0 0,101,100\n")
    assert cell_medians(path, "tt")[("f", "tt")] == (3, pytest.approx(30.0))
    assert cell_medians(path, "tt", constraints=True)[("f", "tt")] == (2, pytest.approx(10.5))
    assert release.agree_with_signoff(path, 10.5, constraints=True) == pytest.approx(10.5)
    with pytest.raises(ReleaseError):
        release.agree_with_signoff(path, 10.52, constraints=True)


def test_constraint_figures_of_numpy_values_read_back(tmp_path):
    import numpy
    from types import SimpleNamespace
    value = numpy.float64(1.3958638411107414)
    model = SimpleNamespace(corner=TT, cell="sky130_fd_sc_hd__sdfrtp_1", constraints=[],
                            constraint_heldout=[{"arc": "sdfrtp_1/CLK-D/setup_rising", "table": "rise_constraint",
                                                 "related": value, "constrained": value, "table_value": value,
                                                 "simulated": value, "error": numpy.float64(0.0),
                                                 "bound": numpy.float64(0.07)}],
                            constraint_second=[{"arc": "sdfrtp_1/CLK-CLK/min_pulse_width", "table": "rise_constraint",
                                                "related": value, "constrained": None, "table_value": value,
                                                "second": value, "other": None}])
    release.write_constraint_figures(tmp_path, [model])
    for name, columns in (("constraint_heldout.csv", gate.CONSTRAINT_HELDOUT_COLUMNS),
                          ("constraint_second.csv", gate.CONSTRAINT_SECOND_COLUMNS)):
        row = gate.read_csv(tmp_path / name, columns)[0]
        assert gate.constraint_located(row, tmp_path / name)["related"] == pytest.approx(1.3958638411107414)
        assert gate.number(row["table_value"], tmp_path / name) == pytest.approx(1.3958638411107414)


# THREE-STATE ENTRIES AGAINST THE KIT
@pytest.mark.parametrize("own", [9.7e-15, 3.1e-15], ids=["above the kit's", "below the kit's"])
def test_three_state_entries_pair_the_kits_point_of_equal_external_load(own):
    import numpy
    from types import SimpleNamespace
    from oxdroop import interp
    from oxdroop.arcs import cell_arcs
    from oxdroop.config import Flow
    kit_cell, arcs = cell_arcs(KIT, Flow().corner(TT), "ebufn_4", {})
    for arc in arcs:
        arc.tables = {name: numpy.full((len(arc.index_1), len(arc.index_2)), 0.1) for name in arc.table_names}
        arc.tables["cell_rise"][0, 1] = 0.1234
    model = SimpleNamespace(cell=EBUFN, corner=TT, kit_cell=kit_cell, arcs=arcs, errors=[],
                            capacitance={"Z": {"rise": own, "fall": own}})
    rows = release.three_state_rows(model, 1e-9)
    assert len(rows) == 2 * 4 * 7 * 7

    # By hand at one point: the kit's A to Z cell_rise at its second load, 0.00658256 pF, which is
    # 0.00137856 pF outside the cell with its own 0.005204 pF
    row = next(row for row in rows if row[1:5] == ["A-Z", "combinational", "cell_rise", "0 1"])
    shipped = next(timing for timing in kit_cell.timing["Z"] if timing.related_pin == "A").tables["cell_rise"]
    assert float(row[6]) == pytest.approx(0.00137856, abs=1e-12)
    assert float(row[7]) == pytest.approx(0.00658256, abs=1e-12)
    assert float(row[8]) == pytest.approx(123.4, abs=0.01)
    assert float(row[9]) == pytest.approx(shipped.values[0, 1] * 1e3, abs=0.01)

    # signoff's pairing reads the kit at our written index, one pin capacitance away
    by_index = interp.bilinear(shipped.index_1, shipped.index_2, shipped.values, 0.01, 0.00137856 + own / 1e-12)
    assert abs(by_index * 1e3 - float(row[9])) > 1.0


def test_three_state_entries_need_the_kits_table():
    from types import SimpleNamespace
    from oxdroop.arcs import cell_arcs
    from oxdroop.config import Flow
    kit_cell, arcs = cell_arcs(KIT, Flow().corner(TT), "ebufn_4", {})
    for arc in arcs:
        arc.sense = "negative_unate" if arc.sense == "positive_unate" else "positive_unate"
    model = SimpleNamespace(cell=EBUFN, corner=TT, kit_cell=kit_cell, arcs=arcs, errors=[])
    with pytest.raises(ReleaseError, match="the kit has 0 such timing groups"):
        release.three_state_rows(model, 1e-9)


def test_three_state_entries_equal_to_the_kit_at_equal_external_load_have_no_error():
    import numpy
    from types import SimpleNamespace
    from oxdroop import interp
    from oxdroop.arcs import cell_arcs
    from oxdroop.config import Flow
    kit_cell, arcs = cell_arcs(KIT, Flow().corner(TT), "ebufn_4", {})
    for arc in arcs:
        shipped = [timing for timing in kit_cell.timing["Z"] if timing.related_pin == arc.related
                   and timing.timing_sense == arc.sense and timing.timing_type == arc.timing_type]
        if not shipped:
            continue
        for name in arc.table_names:
            table = shipped[0].tables[name]
            arc.tables[name] = numpy.array([[interp.bilinear(table.index_1, table.index_2, table.values, slew,
                                                             load + 0.005204) for load in arc.index_2]
                                            for slew in arc.index_1])
    model = SimpleNamespace(cell=EBUFN, corner=TT, kit_cell=kit_cell, arcs=arcs, errors=[],
                            capacitance={"Z": {"rise": 9.7e-15, "fall": 9.45e-15}})
    rows = release.three_state_rows(model, 1e-9)
    assert rows and all(abs(float(row[8]) - float(row[9])) < 1e-9 for row in rows)
