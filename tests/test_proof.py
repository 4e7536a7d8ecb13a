import json
from types import SimpleNamespace

import numpy
import pytest

from oxdroop import gate, interp, kit, proof
from oxdroop.config import ROOT, Flow
from oxdroop.kit import Kit
from oxdroop.liberty.reader import read_written
from oxdroop.sta import timing

KIT_TT = Kit().liberty_path("tt_025C_1v80")
TWO_STAGE = ROOT / "tests" / "cases" / "designs" / "two_stage.v"
SETTINGS = {"clock": "clk", "period_ns": 20.0, "clock_slew_ns": 0.05, "input_slew_ns": 0.05, "output_load_pf": 0.005}
PS = 1e-3  # ns


@pytest.fixture(scope="module")
def two_stage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_stage")
    library = folder / "cut.lib"
    library.write_text(cut_library(KIT_TT, {f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "nand2_1", "dfrtp_1")}))
    connections, paths, sdf = timing.time_design(library, TWO_STAGE, "two_stage", SETTINGS, folder, 3)
    return SimpleNamespace(folder=folder, library=library, connections=connections, paths=paths, sdf=sdf,
                           text=(folder / "paths.log").read_text())


# SECOND CALCULATION
def table_delay(cell, entering, leaving, swapped=False):
    """The kit's delay table of an arc at OpenSTA's own slew and load, by hand."""
    kit_cell = Kit().cell("tt_025C_1v80", cell)
    edge = leaving.edge if not swapped else {"rise": "fall", "fall": "rise"}[leaving.edge]
    for group in kit_cell.timing[leaving.pin]:
        if group.related_pin == entering.pin and (group.timing_type or "combinational") in ("combinational",
                                                                                          "rising_edge"):
            table = group.tables[f"cell_{edge}"]
            return interp.bilinear(table.index_1, table.index_2, table.values, entering.slew, leaving.cap)
    raise AssertionError(f"no arc {entering.pin} to {leaving.pin} of {cell}")


def test_the_two_stage_arrival_is_the_sum_of_its_tables(two_stage):
    (path,) = two_stage.paths
    assert [(point.instance, point.pin, point.edge) for point in path.points] == [
        ("launch", "CLK", "rise"), ("launch", "Q", "fall"), ("first", "A", "fall"), ("first", "Y", "rise"),
        ("second", "A", "rise"), ("second", "Y", "fall"), ("capture", "D", "fall")]
    by_hand = sum(table_delay(leaving.cell, entering, leaving) for entering, leaving in path.stages)
    assert abs(by_hand - path.arrival) < 0.1 * PS
    swapped = sum(table_delay(leaving.cell, entering, leaving, swapped=True) for entering, leaving in path.stages)
    assert abs(swapped - path.arrival) > 0.1 * PS


def test_each_net_loads_its_driver_with_its_pins(two_stage):
    (path,) = two_stage.paths
    written = read_written(two_stage.library)
    proof.check_net_loads(written, two_stage.connections, path, SETTINGS["output_load_pf"])
    bad = path.points[1]
    wrong = timing.TimedPath(path.start, path.end, (path.points[0], bad.__class__(**{**bad.__dict__,
                                                                                     "cap": bad.cap + 2e-6}),
                                                    *path.points[2:]), path.arrival)
    with pytest.raises(proof.ProofError, match="net launched loads launch/Q with"):
        proof.check_net_loads(written, two_stage.connections, wrong, SETTINGS["output_load_pf"])


def test_the_sdf_read_back_gives_the_same_arrival(two_stage):
    back = timing.read_back(two_stage.library, TWO_STAGE, "two_stage", SETTINGS, two_stage.folder, two_stage.sdf, 3)
    rows = proof.sdf_figures(SimpleNamespace(name="tt_025C_1v80"), two_stage.paths, back)
    assert proof.sdf_misses(rows) == []
    assert abs(float(rows[0][5])) <= float(rows[0][6])


def test_a_missing_sdf_fails(two_stage, tmp_path):
    with pytest.raises(timing.TimingError, match="missing"):
        timing.read_back(two_stage.library, TWO_STAGE, "two_stage", SETTINGS, tmp_path, tmp_path / "none.sdf", 3)


def test_an_sdf_that_moves_an_arrival_past_its_rounding_fails():
    rows = [["tt_025C_1v80", 1, "capture", "1.0", "1.0000035", "3.5e-06", "3.5e-06"],
            ["tt_025C_1v80", 2, "other", "1.0", "1.0000036", "3.6e-06", "3.5e-06"]]
    assert [row[2] for row in proof.sdf_misses(rows)] == ["other"]


# GARBLED REPORTS
def paths_text(two_stage):
    return timing.section(two_stage.text, "paths", "end")


@pytest.mark.parametrize("old, new, message", [
    ("data arrival time", "data arival time", "is not a line of a timed path"),
    ("v second/Y", "v second/Y extra", "is not a line of a timed path"),
    ("(sky130_fd_sc_hd__inv_1)\n", "(sky130_fd_sc_hd__inv_1)\n 1 2 ^ loose/A (x)\n", "figures where 3 or 5"),
], ids=["arrival line", "extra word", "stray point"])
def test_a_garbled_report_fails(two_stage, old, new, message):
    text = paths_text(two_stage)
    assert old in text
    with pytest.raises(timing.TimingError, match=message):
        timing.parse_paths(text.replace(old, new, 1), "paths.log")


def test_a_report_without_its_arrival_fails(two_stage):
    text = paths_text(two_stage).split("data arrival time")[0]
    with pytest.raises(timing.TimingError, match="no data arrival time|not a line"):
        timing.parse_paths(text.rsplit("\n", 1)[0], "paths.log")


def test_a_report_of_no_path_fails():
    with pytest.raises(timing.TimingError, match="no path was reported"):
        timing.parse_paths("No paths found.\n", "paths.log")


def test_a_missing_section_fails():
    with pytest.raises(timing.TimingError, match="no section paths"):
        timing.section("== connections\n", "paths", "end")


# MAPPING
def stat(tmp_path, counts):
    path = tmp_path / "stat.json"
    path.write_text(json.dumps({"modules": {"\\acc4": {"num_cells_by_type": counts}}}))
    return path


def test_an_internal_cell_left_by_yosys_fails(tmp_path):
    counts = {"sky130_fd_sc_hd__inv_1": 3, "$_AND_": 1}
    with pytest.raises(timing.TimingError, match=r"internal cells \$_AND_"):
        timing.mapped_cells(stat(tmp_path, counts), "acc4", {"sky130_fd_sc_hd__inv_1"}, "lib")


def test_a_cell_that_the_library_lacks_fails(tmp_path):
    counts = {"sky130_fd_sc_hd__inv_1": 3, "sky130_fd_sc_hd__nand3_1": 1}
    with pytest.raises(timing.TimingError, match="holds sky130_fd_sc_hd__nand3_1, which the library lacks"):
        timing.mapped_cells(stat(tmp_path, counts), "acc4", {"sky130_fd_sc_hd__inv_1"}, "lib")


def test_a_garbled_cell_count_fails(tmp_path):
    path = tmp_path / "stat.json"
    path.write_text("{")
    with pytest.raises(timing.TimingError, match="holds no cell count"):
        timing.mapped_cells(path, "acc4", set(), "lib")


def test_acc4_maps_onto_the_kits_cells_of_the_ci_scope(tmp_path):
    flow = Flow()
    cells = {f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "nand2_1", "clkbuf_8", "dfrtp_1")}
    assert proof.lacking(flow, cells, "dfrtp_1") == []
    library = tmp_path / "cut.lib"
    library.write_text(cut_library(KIT_TT, cells))
    _, counts = timing.map_design(ROOT / flow.proof["design"], "acc4", library, tmp_path / "map", cells)
    assert counts["sky130_fd_sc_hd__dfrtp_1"] == 4
    assert set(counts) <= cells


def cut_library(path, cells):
    """The kit's library with only some of its cells, for Yosys."""
    text = path.read_text()
    offsets = kit.cell_offsets(str(path), kit.stamp(path))
    chunks = []
    for cell in sorted(cells):
        parser = kit.Parser(text, str(path), offsets[cell][0])
        parser.group()
        chunks.append(text[offsets[cell][0]:parser.position])
    return text[:min(start for (start,) in offsets.values())] + "\n".join(chunks) + "\n}\n"


@pytest.mark.parametrize("drop, lacks", [("clkbuf_8", ["BUF"]), ("inv_1", ["INV"]), ("nand2_1", ["NAND/NOR"]),
                                         ("dfrtp_1", ["dfrtp_1"])])
def test_a_library_is_listed_with_what_it_lacks(drop, lacks):
    cells = {f"sky130_fd_sc_hd__{cell}" for cell in ("inv_1", "nand2_1", "clkbuf_8", "dfrtp_1") if cell != drop}
    assert proof.lacking(Flow(), cells, "dfrtp_1") == lacks


# SIDE STATES
def arc_with(grid_states, index_1=(0.01, 0.1, 1.0), index_2=(0.001, 0.01, 0.1)):
    arc = SimpleNamespace(cell="sky130_fd_sc_hd__nand2_1", name="nand2_1/A-Y/negative_unate",
                          index_1=numpy.array(index_1), index_2=numpy.array(index_2),
                          states=[SimpleNamespace(assignment={"B": 1}), SimpleNamespace(assignment={"B": 0})])
    # Each point holds the state of the largest delay and the state of the largest transition, here the other one.
    return arc, {("tt", arc.cell, arc.name, "rise"): {point: (state, 1 - state) for point, state in grid_states.items()}}


def test_the_state_slowest_at_most_points_around_is_taken():
    grid = {(i, j): 0 for i in range(3) for j in range(3)}
    grid[(1, 1)] = 1
    arc, slowest = arc_with(grid)
    assert proof.stage_state(arc, "rise", 0.05, 0.005, slowest, "tt")[0] == 0
    grid = {(i, j): 1 for i in range(3) for j in range(3)}
    grid[(0, 0)] = 0
    arc, slowest = arc_with(grid)
    assert proof.stage_state(arc, "rise", 0.05, 0.005, slowest, "tt")[0] == 1


@pytest.mark.parametrize("near, expected", [((0.011, 0.0011), 0), ((0.09, 0.009), 1)])
def test_a_tie_goes_to_the_state_of_the_nearest_point(near, expected):
    grid = {(i, j): 0 for i in range(3) for j in range(3)}
    grid.update({(1, 1): 1, (1, 0): 1})
    arc, slowest = arc_with(grid)
    assert proof.stage_state(arc, "rise", *near, slowest, "tt")[0] == expected


def test_a_point_without_its_states_fails():
    arc, slowest = arc_with({(0, 0): 0})
    with pytest.raises(proof.ProofError, match="lacks a point around"):
        proof.stage_state(arc, "rise", 0.05, 0.005, slowest, "tt")
    with pytest.raises(proof.ProofError, match="holds no slowest states"):
        proof.stage_state(arc, "fall", 0.05, 0.005, slowest, "tt")


# MEASUREMENT
def chain(edge="rise"):
    return proof.Chain("path 1", "tt", "", "clock", "end", edge, 1.8, 1e-9, 1e-11, 4e-9, 1e-12, 0.5, 0.5, (), (), "tt")


def waveforms(end_start, end_stop, at=3.4e-9):
    times = numpy.linspace(0.0, 4e-9, 4001)
    clock = 1.8 * numpy.clip((times - 3e-9) / 1e-11, 0.0, 1.0)
    end = numpy.where(times >= at, end_stop, end_start)
    return times, clock, end


def test_a_clean_edge_at_d_is_timed_from_the_clock():
    times, clock, end = waveforms(0.0, 1.8)
    assert proof.measure_chain(chain(), times, clock, end) == pytest.approx(0.395e-9, abs=2e-12)


@pytest.mark.parametrize("start, stop", [(1.8, 1.8), (0.0, 0.0), (0.0, 1.5)])
def test_no_edge_at_d_fails(start, stop):
    times, clock, end = waveforms(start, stop)
    with pytest.raises(proof.ProofError, match="no rise edge at D"):
        proof.measure_chain(chain(), times, clock, end)


def test_an_edge_the_other_way_fails():
    times, clock, end = waveforms(0.0, 1.8)
    with pytest.raises(proof.ProofError, match="no fall edge at D"):
        proof.measure_chain(chain("fall"), times, clock, end)


# PATH GATE
def row(error, bound=10.0):
    return {"error": error, "bound": bound, "path": "1", "start": "a", "end": "b", "corner": "tt"}


@pytest.mark.parametrize("error, missed", [(10.01, True), (-10.01, True), (9.99, False), (-9.99, False),
                                           ("tt path 1: no rise edge at D", True)])
def test_a_path_just_past_the_bound_misses(error, missed):
    item = gate.Figures(paths=[row(error)])
    assert bool(gate.path_misses(item)) == missed


def test_the_worst_path_is_the_largest_error_in_either_order():
    rows = [row(11.0), row(-12.5), row(10.5)]
    for ordered in (rows, rows[::-1]):
        assert gate.worst_path(ordered)["error"] == -12.5
        assert gate.path_figure(gate.worst_path(ordered)) == "12.50% against 10.00%"
    failed = [row(11.0), row("no edge")]
    for ordered in (failed, failed[::-1]):
        assert gate.worst_path(ordered)["error"] == "no edge"


def test_the_path_error_is_against_the_chain():
    assert proof.path_error(1.1, 1.0) == pytest.approx(10.0)
    assert proof.path_error(0.9, 1.0) == pytest.approx(-10.0)


# CHAIN CACHE
def chain_with(tmp_path, deck, netlist_text="x"):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(netlist_text)
    return proof.Chain("path 1", "tt_025C_1v80", deck, "clock", "end", "rise", 1.8, 1e-9, 1e-11, 4e-9, 1e-12, 0.5,
                       0.5, (), (str(netlist),), "tt")


def test_a_chain_is_keyed_with_the_project_masked_and_its_netlists_read(tmp_path):
    block = proof.ChainBlock("path 1", [], 1e-4, str(tmp_path / "cache"))
    here = proof.chain_inputs(chain_with(tmp_path, f'.include "{ROOT}/a.spice"'), block, "ngspice-45")
    assert "$ROOT/a.spice" in here["deck"] and str(ROOT) not in here["deck"]
    other = proof.chain_inputs(chain_with(tmp_path, f'.include "{ROOT}/a.spice"', "y"), block, "ngspice-45")
    assert here != other
    assert proof.chain_inputs(chain_with(tmp_path, ".include b"), block, "ngspice-45") != here
