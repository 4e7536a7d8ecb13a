import tomllib
from types import SimpleNamespace

import numpy
import pytest

from oxdroop import interp, refine
from oxdroop.arcs import grid_of
from oxdroop.config import ROOT, Flow
from oxdroop.kit import Kit
from oxdroop.refine import MARKER, RefineError, Site, judge_site, midpoint_sites, next_grid, split, write_grids

HEADER = SimpleNamespace(time_unit=1e-9)
BOUND_PCT, BOUND_TIME = 5.0, 0.002  # ns, so half the bound is 2.5% or 1 ps


def table(index_1, index_2, scale):
    """Values whose four corners all differ and which bend, so that a midpoint is off the interpolation."""
    x, y = numpy.meshgrid(index_1, index_2, indexing="ij")
    return scale * (1.0 + 2.0 * x + 30.0 * y + 5.0 * x * y + x * x)


def arc_of(index_1, index_2, scale=1.0):
    index_1, index_2 = numpy.array(index_1), numpy.array(index_2)
    values = table(index_1, index_2, scale)
    return SimpleNamespace(name="cell/A-Y/negative_unate", index_1=index_1, index_2=index_2,
                           tables={"cell_rise": values}, table_names=("cell_rise",), edges=("rise",),
                           slowest={"rise": numpy.zeros(values.shape, dtype=int)},
                           slowest_transition={"rise": numpy.zeros(values.shape, dtype=int)})


def judged(monkeypatch, arc, site, simulated):
    monkeypatch.setattr(refine, "slowest_figures", lambda results, header, arc: {"cell_rise": simulated})
    return judge_site(arc, site, [], HEADER, BOUND_PCT, BOUND_TIME)


def predicted(arc, site):
    return interp.bilinear(arc.index_1, arc.index_2, arc.tables["cell_rise"], site.slew, site.load)


# SITES
def test_every_interval_has_its_midpoint_on_every_line_of_the_other_axis():
    arc = arc_of([0.01, 0.1, 1.0, 1.5], [0.001, 0.01, 0.1])
    sites = midpoint_sites(arc)
    assert len(sites) == 3 * 3 + 4 * 2
    assert Site(1, 2, 1, 1.25, 0.01, (0,)) in sites
    assert Site(2, 1, 3, 1.5, 0.055, (0,)) in sites


@pytest.mark.parametrize("states", [(2, 0), (0, 2)], ids=["slower first", "slower second"])
def test_a_midpoint_runs_in_each_state_that_was_slowest_beside_it(states):
    arc = arc_of([0.01, 0.1], [0.001, 0.01])
    arc.slowest["rise"][0, 0], arc.slowest["rise"][1, 0] = states
    site = next(site for site in midpoint_sites(arc) if site.axis == 1 and site.at == 0)
    assert site.states == (0, 2)


@pytest.mark.parametrize("states", [(2, 0), (0, 2)], ids=["slower first", "slower second"])
def test_a_midpoint_runs_in_the_state_of_the_largest_transition_beside_it(states):
    arc = arc_of([0.01, 0.1], [0.001, 0.01])
    arc.slowest["rise"][:, :] = 1
    arc.slowest_transition["rise"][:, :] = 1
    arc.slowest_transition["rise"][0, 0], arc.slowest_transition["rise"][1, 0] = states
    site = next(site for site in midpoint_sites(arc) if site.axis == 1 and site.at == 0)
    assert site.states == (0, 1, 2)
    site = next(site for site in midpoint_sites(arc) if site.axis == 1 and site.at == 1)
    assert site.states == (1,)


# JUDGING AT HALF THE BOUND
@pytest.mark.parametrize("scale, slack, misses", [
    (1.0, 1.0 + 1e-4, True), (1.0, 1.0 - 1e-4, False),
    (0.001, 1.0 + 1e-3, True), (0.001, 1.0 - 1e-3, False),
], ids=["percent side just past", "percent side just inside", "time side just past", "time side just inside"])
def test_a_midpoint_just_past_half_the_bound_gains_a_point_and_one_just_inside_does_not(monkeypatch, scale, slack,
                                                                                          misses):
    arc = arc_of([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], scale)
    site = Site(1, 1, 2, 0.55, 0.1, (0,))  # the last interval of the slew axis
    table_value = predicted(arc, site)
    if scale == 1.0:
        # 2.5% of the simulated value: error = 0.025 * simulated at the edge
        simulated = table_value / (1.0 - 0.025 * slack)
    else:
        simulated = table_value + 0.001 * slack
    rows = judged(monkeypatch, arc, site, simulated)
    assert (rows[0]["error"] > rows[0]["bound"]) == misses
    grid = next_grid(arc, rows)
    if misses:
        assert grid[0] == [0.01, 0.1, 0.55, 1.0] and grid[1] == [0.001, 0.01, 0.1]
    else:
        assert grid is None


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["simulated above", "simulated below"])
def test_a_load_midpoint_that_misses_splits_the_load_interval(monkeypatch, sign):
    arc = arc_of([0.01, 0.1, 1.0], [0.001, 0.01, 0.1])
    site = Site(2, 0, 1, 0.1, 0.0055, (0,))
    rows = judged(monkeypatch, arc, site, predicted(arc, site) + sign * 0.1)
    assert next_grid(arc, rows) == ([0.01, 0.1, 1.0], [0.001, 0.0055, 0.01, 0.1])


def test_a_failed_midpoint_run_stands_as_a_miss_and_adds_no_point():
    arc = arc_of([0.01, 0.1], [0.001, 0.01])
    rows = [{"arc": arc.name, "axis": 1, "interval": 0, "at": 0, "slew": 0.055, "load": 0.001, "table": "all",
             "error": "glitch of 0.4 V"}]
    assert refine.missed(rows[0])
    assert next_grid(arc, rows) is None


def test_an_added_point_keeps_seven_significant_digits():
    assert split([0.0230506, 0.0531329], [0]) == [0.0230506, 0.03809175, 0.0531329]
    assert split([0.01, 0.1, 1.0], [1, 1, 0]) == [0.01, 0.055, 0.1, 0.55, 1.0]


# INTERPOLATION ON A REFINED GRID
def test_interpolation_off_a_refined_grid_in_both_axes_and_in_the_last_interval():
    index_1 = numpy.array(split([0.01, 0.1, 1.0], [1]))  # 0.01, 0.1, 0.55, 1.0
    index_2 = numpy.array(split([0.001, 0.01, 0.1], [0]))  # 0.001, 0.0055, 0.01, 0.1
    values = table(index_1, index_2, 1.0)

    # Inside one cell the bilinear form a + b x + c y + d x y is exact, and x * x is linear between its corners.
    def by_hand(slew, load):
        i = int(numpy.searchsorted(index_1, slew)) - 1
        j = int(numpy.searchsorted(index_2, load)) - 1
        u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
        v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
        return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j] + (1 - u) * v * values[i, j + 1]
                + u * v * values[i + 1, j + 1])

    for slew, load in ((0.3, 0.003), (0.8, 0.07), (0.05, 0.0075)):
        assert interp.bilinear(index_1, index_2, values, slew, load) == pytest.approx(by_hand(slew, load), rel=1e-12)

    # The last interval of both axes, checked against the four corner values directly.
    slew, load = 0.775, 0.055  # halfway in both
    corners = values[2, 2] + values[3, 2] + values[2, 3] + values[3, 3]
    assert interp.bilinear(index_1, index_2, values, slew, load) == pytest.approx(corners / 4.0, rel=1e-12)


# THE COMMITTED GRIDS
def flow_copy(tmp_path, tail=MARKER + "\n"):
    text = (ROOT / "flow.toml").read_text()
    head = text[:text.index(MARKER)]
    path = tmp_path / "flow.toml"
    path.write_text(head + tail)
    return path


def test_written_grids_are_read_back_for_the_family_and_each_of_its_steps(tmp_path):
    path = flow_copy(tmp_path)
    grid = {"passes": 2, "index_1": [0.01, 0.0165253, 0.0230506], "index_2": [0.0005, 0.0012]}
    write_grids(path, {"clkbuf_8": {"tt_025C_1v80": {"X.A": grid}, "ss_n40C_1v28": {"X.A": dict(grid, passes=0)}}},
                "full")
    flow = Flow(path)
    assert flow.refined["clkbuf_8"]["tt_025C_1v80"]["X.A"] == grid
    assert "ss_n40C_1v28" not in flow.refined["clkbuf_8"]
    kit = SimpleNamespace(grid=lambda *arguments: pytest.fail("the kit's grid was read"))
    for name in ("tt_025C_1v80", "tt_025C_1v77", "tt_025C_1v74"):
        index_1, index_2 = grid_of(kit, flow.corner(name), "clkbuf_8", "X", "A", flow.refined)
        assert list(index_1) == grid["index_1"] and list(index_2) == grid["index_2"]

    # A second write replaces the section.
    write_grids(path, {}, "full")
    assert Flow(path).refined == {}
    assert tomllib.loads(path.read_text())["scope"]["full"]["refine"] is True


def test_a_flow_file_without_the_marker_fails(tmp_path):
    path = flow_copy(tmp_path, "")
    with pytest.raises(RefineError, match="REFINED INDICES"):
        write_grids(path, {}, "full")


def test_refined_indices_above_the_marker_fail(tmp_path):
    path = flow_copy(tmp_path)
    path.write_text(path.read_text().replace("# BENCH OPTIONS", '[refined.inv_1.tt_025C_1v80]\n\n# BENCH OPTIONS'))
    with pytest.raises(RefineError, match="above"):
        write_grids(path, {}, "full")


def test_a_negative_pass_count_fails(tmp_path):
    path = flow_copy(tmp_path)
    path.write_text(path.read_text().replace("passes = 3", "passes = -1"))
    with pytest.raises(Exception, match="passes"):
        Flow(path)


def test_a_grid_that_still_misses_keeps_its_worst_midpoint_in_the_flow_file(tmp_path):
    path = flow_copy(tmp_path)
    missed = {"arc": "inv_1/A-Y/negative_unate", "table": "cell_fall", "slew": 0.3, "load": 0.01,
              "table_value": 0.1, "simulated": 0.1031, "error": 0.0031, "bound": 0.0025775}
    failed = {"arc": "inv_1/A-Y/negative_unate", "table": "all", "slew": 0.3, "load": 0.01,
              "error": 'glitch of 0.4 V "at" the output'}
    grid = {"passes": 3, "index_1": [0.01, 0.3, 1.5], "index_2": [0.0005, 0.01]}
    write_grids(path, {"inv_1": {"tt_025C_1v80": {"Y.A": dict(grid, missed=missed)},
                                 "ss_n40C_1v28": {"Y.A": dict(grid, passes=0, missed=failed)}}}, "full")
    refined = Flow(path).refined["inv_1"]
    assert refined["tt_025C_1v80"]["Y.A"]["missed"] == missed
    assert refined["ss_n40C_1v28"]["Y.A"]["missed"] == failed


def midpoint_row(arc, error, grid="X.A"):
    return {"arc": arc, "table": "cell_fall", "slew": 0.3, "load": 0.01, "table_value": 0.1,
            "simulated": 0.1 + error, "error": error, "bound": 0.001, "grid": grid, "passes": 3}


def recorded(grids, final):
    flow = Flow()
    refine.record_misses(flow, Kit(flow.kit), "full", grids, final)
    return grids


def test_a_miss_of_an_earlier_run_goes_when_its_grid_now_holds():
    old = midpoint_row("inv_1/A-Y/negative_unate", 0.0031, "Y.A")
    grids = {"inv_1": {"tt_025C_1v80": {"Y.A": {"passes": 2, "index_1": [0.01, 1.5], "index_2": [0.0005, 0.01],
                                                "missed": old}}}}
    final = {("inv_1", "tt_025C_1v80", "inv_1/A-Y/negative_unate"): [midpoint_row(old["arc"], 0.0019, "Y.A")]}
    assert "missed" not in recorded(grids, final)["inv_1"]["tt_025C_1v80"]["Y.A"]


def test_a_smaller_miss_replaces_the_miss_of_an_earlier_run():
    arc = "inv_1/A-Y/negative_unate"
    grids = {"inv_1": {"tt_025C_1v80": {"Y.A": {"passes": 3, "index_1": [0.01, 1.5], "index_2": [0.0005, 0.01],
                                                "missed": midpoint_row(arc, 0.0031, "Y.A")}}}}
    final = {("inv_1", "tt_025C_1v80", arc): [midpoint_row(arc, 0.0025, "Y.A")]}
    assert recorded(grids, final)["inv_1"]["tt_025C_1v80"]["Y.A"]["missed"]["error"] == 0.0025


@pytest.mark.parametrize("errors", [(0.0024, 0.0031), (0.0031, 0.0024)], ids=["worse second", "worse first"])
def test_arcs_on_one_grid_keep_the_worse_miss_in_either_order(errors):
    arcs = ("xor2_1/A-X/positive_unate", "xor2_1/A-X/negative_unate")
    final = {("xor2_1", "tt_025C_1v80", arc): [midpoint_row(arc, error)] for arc, error in zip(arcs, errors)}
    held = recorded({}, final)["xor2_1"]["tt_025C_1v80"]["X.A"]["missed"]
    assert held["error"] == 0.0031 and held["arc"] == arcs[errors.index(0.0031)]


@pytest.mark.parametrize("error, misses", [(0.002001, True), (0.001999, False)], ids=["just past", "just inside"])
def test_after_the_last_pass_a_midpoint_misses_only_past_the_whole_table_bound(error, misses):
    row = {"arc": "inv_1/A-Y/negative_unate", "table": "cell_rise", "error": error, "bound": 0.001}
    assert refine.missed(row) == misses


def test_kit_points_are_found_by_value_in_a_refined_grid():
    refined = split([0.01, 0.1, 1.0], [1])
    assert interp.positions(refined, [0.01, 0.1, 1.0]) == [0, 1, 3]
    assert interp.positions(refined, [0.1 * (1 + 1e-12), 0.3]) == [1, None]
