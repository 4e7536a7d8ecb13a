import math
from types import SimpleNamespace

import numpy
import pytest

from oxdroop.config import Flow
from oxdroop.sweep import (Fit, SweepError, SweepPoint, class_worst, drift_rows, fit_log_ratio, judge, kit_positions,
                           supplies,
                           swept_corners, worst_first)

DIRECT = {25: 1.775, 45: 1.755}
BASE = 100e-12


def steps(step_mv=10):
    return {step_mv * k: round(1.80 - step_mv * k / 1000.0, 6) for k in range(7)}


STEPS = steps()


def point(a=0.01, b=0.0005, tail=10e-12, bump=0.0, cell="c", cell_class="BUF", arc="A-X", edge="rise", step_mv=10):
    item = SweepPoint(cell, cell_class, arc, edge, "tt_025C_1v80", (0, 0), 0.01, 0.001, ramp_tail=tail,
                      sense="positive_unate")
    for drop, vdd in steps(step_mv).items():
        x = drop / 10.0
        item.delays[vdd] = BASE * math.exp(a * x + b * x * x + (bump if drop == 3 * step_mv else 0.0))
    for drop, vdd in DIRECT.items():
        x = drop / 10.0
        item.delays[vdd] = BASE * math.exp(a * x + b * x * x)
    return item


# FIT
def test_fit_recovers_a_hand_computed_quadratic():
    fit = fit_log_ratio([1, 2, 3, 4, 5, 6], [math.exp(0.01 * x + 0.0005 * x * x) for x in range(1, 7)])
    assert fit.a == pytest.approx(0.01, abs=1e-12) and fit.b == pytest.approx(0.0005, abs=1e-12)
    assert fit.derate == pytest.approx(math.exp(0.0105))
    assert fit.ratio(2.5) == pytest.approx(math.exp(0.025 + 0.0005 * 6.25))


def test_fit_rejects_a_garbled_ratio():
    with pytest.raises(SweepError):
        fit_log_ratio([1, 2, 3], [1.01, 0.0, 1.03])
    with pytest.raises(SweepError):
        fit_log_ratio([1, 2, 3], [1.01, 1.02])


def test_residual_just_past_its_limit_fails_and_just_under_passes():
    # A bump of e at one of six steps leaves a largest residual of about 0.62 e after the fit.
    passing, failing = point(bump=0.0014), point(bump=0.0018)
    judge(passing, STEPS, DIRECT)
    judge(failing, STEPS, DIRECT)
    assert passing.fit.residual < 0.001 and not passing.reason.startswith("fit residual")
    assert failing.fit.residual >= 0.001 and failing.reason.startswith("fit residual")


def test_ramp_dominated_point_is_excluded_and_says_why():
    item = point(tail=150e-12)
    judge(item, STEPS, DIRECT)
    assert item.fit is None and item.reason.startswith("ramp-dominated")


def test_direct_runs_just_past_the_limit_fail():
    item = point()
    item.delays[DIRECT[25]] *= 1.0 + 0.0051 / math.exp(0.025 + 0.0005 * 6.25)
    judge(item, STEPS, DIRECT)
    assert item.reason.startswith("at 25 mV")
    item = point()
    item.delays[DIRECT[45]] *= 1.0 + 0.0049 / math.exp(0.045 + 0.0005 * 20.25)
    judge(item, STEPS, DIRECT)
    assert item.reason == ""


# STEP SIZE
def test_supplies_are_keyed_by_the_drop_in_millivolts():
    flow = SimpleNamespace(data={"sweep": {"step_mv": 5, "steps": 6, "direct_drops_mv": [25, 45]}})
    found, direct = supplies(flow, SimpleNamespace(vdd=1.80))
    assert found == steps(5) and direct == DIRECT


@pytest.mark.parametrize("step_mv", [5, 10])
def test_fit_is_per_10_mv_at_any_step(step_mv):
    item = point(a=0.012, b=0.0004, step_mv=step_mv)
    judge(item, steps(step_mv), DIRECT)
    assert item.fit.a == pytest.approx(0.012, abs=1e-9) and item.fit.b == pytest.approx(0.0004, abs=1e-9)
    assert item.fit.derate == pytest.approx(math.exp(0.0124))
    expected = math.exp(0.012 * 2.5 + 0.0004 * 6.25)
    assert item.direct[25] == pytest.approx((expected, expected)) and item.reason == ""


def shipped(timings, three_state=None, capacitance=None):
    pin = SimpleNamespace(three_state=three_state, capacitance=capacitance, rise_capacitance=None,
                          fall_capacitance=None)
    return SimpleNamespace(name="sky130_fd_sc_hd__nokit_1", timing={"X": timings}, pins={"X": pin})


def test_drift_rows_carry_the_drop_at_a_5_mv_step():
    item = point(step_mv=5)
    item.transitions = {vdd: 50e-12 for vdd in item.delays}
    table = SimpleNamespace(index_1=numpy.array([0.01]), index_2=numpy.array([0.001]), values=numpy.array([[0.1]]))
    timing = SimpleNamespace(related_pin="A", timing_sense="positive_unate", timing_type="combinational", tables={"cell_rise": table})
    rows = drift_rows([item], shipped([timing]), steps(5), 1e-9)
    assert [row["step_mv"] for row in rows] == [0, 5, 10, 15, 20, 25, 30]


def test_drift_of_a_split_arc_compares_each_sense_with_its_own_table():
    item = point()
    item.transitions = {vdd: 50e-12 for vdd in item.delays}

    def timing(sense, value):
        table = SimpleNamespace(index_1=numpy.array([0.01]), index_2=numpy.array([0.001]),
                                values=numpy.array([[value]]))
        return SimpleNamespace(related_pin="A", timing_sense=sense, timing_type="combinational", tables={"cell_rise": table})
    for order in ((0, 1), (1, 0)):
        timings = [timing("negative_unate", 0.5), timing("positive_unate", 0.1)]
        rows = drift_rows([item], shipped([timings[index] for index in order]), STEPS, 1e-9)
        assert [row["kit_ps"] for row in rows] == [pytest.approx(100.0)] * len(STEPS)
        assert rows[0]["error_pct"] == pytest.approx(0.0)


def test_only_the_listed_families_are_swept(tmp_path):
    path = tmp_path / "flow.toml"
    path.write_text(Flow().path.read_text().replace('families = ["tt_025C_1v80", "ss_n40C_1v28"]',
                                                    'families = ["ss_n40C_1v28"]'))
    flow = Flow(path)
    _, corners = flow.scope("ci")
    assert [corner.name for corner in swept_corners(flow, corners)] == ["ss_n40C_1v28"]


# CLASS WORST
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_class_worst_in_either_order(order):
    items = [point(a=0.010, cell="x"), point(a=0.012, cell="y")]
    for item in items:
        judge(item, STEPS, DIRECT)
    worst = class_worst([items[index] for index in order])
    assert worst[("tt_025C_1v80", "BUF")].cell == "y"


def test_class_worst_tie_goes_to_the_first_cell_by_name():
    items = [point(cell="y"), point(cell="x")]
    for item in items:
        judge(item, STEPS, DIRECT)
    assert class_worst(items)[("tt_025C_1v80", "BUF")].cell == "x"


# DRIFT ORDER
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_drift_is_worst_first_in_either_order(order):
    rows = [{"cell": "a", "arc": "A-X", "sense": "positive_unate", "table": "cell_rise", "family": "tt",
             "point": (0, 0), "step_mv": 10, "error_pct": -3.0},
            {"cell": "b", "arc": "A-X", "sense": "positive_unate", "table": "cell_rise", "family": "tt",
             "point": (0, 0), "step_mv": 10, "error_pct": 7.0}]
    assert worst_first([rows[index] for index in order])[0]["cell"] == "b"


def test_fit_ratio_at_zero_is_one():
    assert Fit(0.02, 0.001, 0.0).ratio(0.0) == 1.0


def test_derates_file_keeps_numpy_delays_as_plain_numbers(tmp_path):
    import csv

    from oxdroop.sweep import write_reports
    flow = Flow()
    item = point()
    item.delays = {vdd: numpy.float64(delay) for vdd, delay in item.delays.items()}
    item.ramp_tail = numpy.float64(item.ramp_tail)
    judge(item, STEPS, DIRECT)
    write_reports(tmp_path, [item], [], flow)
    with open(tmp_path / "derates.csv", newline="") as handle:
        row = next(csv.DictReader(handle))
    assert float(row["ramp_tail_s"]) == 10e-12
    assert float(row["delay_0mv_s"]) == BASE
    assert float(row["delay_25mv_s"]) == pytest.approx(BASE * math.exp(0.025 + 0.0005 * 6.25), rel=1e-15)


# SWEEP POINTS
def test_sweep_points_of_the_grid_and_the_diagonal():
    from types import SimpleNamespace
    from oxdroop.sweep import sweep_points
    arc = SimpleNamespace(index_1=list(range(7)), index_2=list(range(5)), sweep_axes=None)
    assert sweep_points(arc, "grid") == [(i, j) for i in (0, 3, 6) for j in (0, 2, 4)]
    assert sweep_points(arc, "diagonal") == [(0, 0), (3, 2), (6, 4)]
    with pytest.raises(SweepError, match="not one of"):
        sweep_points(arc, "corners")


def test_scopes_name_their_sweep_points():
    flow = Flow()
    assert flow.sweep_pattern("ci") == "diagonal" and flow.sweep_pattern("full") == "grid"


def test_a_refined_grid_is_swept_at_the_kits_first_middle_and_last_points():
    kit_index = numpy.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
    refined = numpy.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5])
    assert kit_positions(refined, kit_index) == [0, 3, 8]
    assert refined[len(refined) // 2] not in kit_index  # the refined grid's own middle is a point it added


def test_a_grid_that_lacks_a_kit_point_is_not_swept():
    with pytest.raises(SweepError, match="does not hold the kit's point 0.122474"):
        kit_positions(numpy.array([0.01, 0.1, 1.5]), numpy.array([0.01, 0.0531329, 0.122474, 0.282311, 1.5]))


def test_drift_finds_the_kits_value_of_a_refined_grid_point_by_value():
    item = point()
    item.point, item.slew, item.load = (3, 0), 0.122474, 0.001
    item.transitions = {vdd: 50e-12 for vdd in item.delays}
    table = SimpleNamespace(index_1=numpy.array([0.01, 0.05, 0.122474]), index_2=numpy.array([0.001]),
                            values=numpy.array([[0.3], [0.2], [0.1]]))
    timing = SimpleNamespace(related_pin="A", timing_sense="positive_unate", timing_type="combinational",
                             tables={"cell_rise": table})
    rows = drift_rows([item], shipped([timing]), STEPS, 1e-9)
    assert rows and all(row["kit_ps"] == pytest.approx(100.0) for row in rows)
    item.slew = 0.09  # a point that refinement added has no shipped value, and the sweep never runs one
    with pytest.raises(SweepError, match="slew 0.09 and load 0.001 are not a point of the kit's table"):
        drift_rows([item], shipped([timing]), STEPS, 1e-9)


@pytest.mark.parametrize("own", [0.004, 0.006])
def test_drift_of_a_three_state_output_pairs_the_kits_point_of_equal_external_load(own):
    item = point()
    item.point, item.slew, item.load = (0, 1), 0.01, 0.002
    item.transitions = {vdd: 50e-12 for vdd in item.delays}
    table = SimpleNamespace(index_1=numpy.array([0.01]), index_2=numpy.array([0.001, 0.002, 0.003]) + own,
                            values=numpy.array([[0.3, 0.1, 0.2]]))
    timing = SimpleNamespace(related_pin="A", timing_sense="positive_unate", timing_type="combinational",
                             tables={"cell_rise": table})
    rows = drift_rows([item], shipped([timing], "!TE", own), STEPS, 1e-9)
    assert rows and all(row["kit_ps"] == pytest.approx(100.0) for row in rows)

    # Read as a plain output, the index holds no external load of 2 fF
    with pytest.raises(SweepError, match="load 0.002 are not a point"):
        drift_rows([item], shipped([timing]), STEPS, 1e-9)
