import copy
import math
import os
import shutil
import signal
import subprocess
import sys
import time
import types
from pathlib import Path

import numpy
import pytest

from oxdroop.bench import cache, circuit, runner, work
from oxdroop.bench.reduce import MeasureError, ShortWindow
from oxdroop.bench.session import Session, SessionError
from oxdroop.planning import MODELS
from oxdroop.config import ROOT

NETLIST = "tests/cases/cells/sky130_fd_sc_hd__inv_1.spice"
PS = 1e-12


def fake_block(tmp_path, points, root=None, **changes):
    root = root or tmp_path
    netlist = f"{root}/{NETLIST}"
    fields = dict(name="inv_1", deck=f"title\n.include \"{netlist}\"\n.end\n", root=str(root), points=tuple(points),
                  family="tt_025C_1v80", process="tt", vdd=1.8, models=str(MODELS), netlist=netlist,
                  cache=str(tmp_path / "cache"), doublings=0, supply_tolerance=1e-4, slew_lower=0.2, slew_upper=0.8,
                  output_threshold=0.5)
    fields.update(changes)
    return work.Block(**fields)


def block(root):
    return fake_block(root, [], root)


def copy_project(source, target):
    (target / "tests/cases/cells").mkdir(parents=True)
    shutil.copy(source / NETLIST, target / NETLIST)


def test_a_copy_of_the_project_keys_alike(tmp_path):
    from oxdroop.config import ROOT
    copy_project(ROOT, tmp_path / "copy")
    params = {"ramp": 1e-11}
    here = cache.cache_key(runner.cache_inputs(block(ROOT), params, {}, "ngspice-45"))
    there = cache.cache_key(runner.cache_inputs(block(tmp_path / "copy"), params, {}, "ngspice-45"))
    assert here == there


def test_a_changed_netlist_in_the_copy_misses(tmp_path):
    from oxdroop.config import ROOT
    copy_project(ROOT, tmp_path / "copy")
    path = tmp_path / "copy" / NETLIST
    path.write_text(path.read_text().replace("l=0.15", "l=0.3", 1))
    params = {"ramp": 1e-11}
    here = cache.cache_key(runner.cache_inputs(block(ROOT), params, {}, "ngspice-45"))
    there = cache.cache_key(runner.cache_inputs(block(tmp_path / "copy"), params, {}, "ngspice-45"))
    assert here != there


def test_window_and_step():
    assert runner.window_for(10e-12, -5e-12, 20e-12) == 10e-12 + 80e-12
    assert runner.max_step_for(100e-12, 50e-12) == 4e-12
    assert runner.max_step_for(50e-12, 100e-12) == 4e-12


# RETRY OF A SHORT WINDOW
def short_until(monkeypatch, needed):
    windows = []

    def simulate(session, block, point, window, step_scale, options):
        windows.append(window)
        if len(windows) <= needed:
            raise ShortWindow("edge not finished by the stop time")
        return {"supply": 1.8, "edges": []}

    monkeypatch.setattr(runner, "_simulate", simulate)
    return windows


def sized(name="p"):
    return runner.Sized(point(name), 20 * PS, 5 * PS)


def counted(doublings):
    return types.SimpleNamespace(doublings=doublings)


def test_short_window_is_doubled_up_to_the_limit(monkeypatch):
    windows = short_until(monkeypatch, 2)
    value = runner._measure(None, counted(2), sized())
    assert windows == pytest.approx([50 * PS, 100 * PS, 200 * PS], abs=1e-3 * PS)
    assert value.window == pytest.approx(200 * PS, abs=1e-3 * PS)

    windows = short_until(monkeypatch, 3)
    value = runner._measure(None, counted(2), sized())
    assert len(windows) == 3
    assert value.error == "p: edge not finished by the stop time after 2 doublings of the window"


def test_glitch_is_not_retried(monkeypatch):
    calls = []

    def simulate(*arguments):
        calls.append(arguments)
        raise MeasureError("glitch of 0.2 V at 1e-10 s, level crossed more than once")

    monkeypatch.setattr(runner, "_simulate", simulate)
    value = runner._measure(None, counted(2), sized())
    assert len(calls) == 1
    assert value.error.startswith("p: glitch of 0.2 V")


@pytest.mark.parametrize("doublings", [-1, 1.5, "2", None])
def test_doublings_that_are_no_count_fail(monkeypatch, doublings):
    short_until(monkeypatch, 0)
    with pytest.raises(ValueError, match="is not a count"):
        runner._measure(None, counted(doublings), sized())


# BLOCKS WITHOUT A SIMULATOR
def crossings(start, length=100 * PS):
    return list(start + numpy.arange(1, 100) / 100.0 * length)


STORED = {"supply": 1.8, "edges": [{"input_rising": True, "output_rising": False, "input_time": 0.0,
                                     "crossings": crossings(50 * PS)}]}


def point(name, table="a", transition=50 * PS, **changes):
    fields = dict(name=name, table=table, params={"cload_y": 1e-15}, ramp=10 * PS, input="A", output="Y",
                  input_threshold=0.5, precursor_limit=0.2, delay_guess=100 * PS, transition_guess=transition)
    fields.update(changes)
    return work.Request(**fields)


@pytest.fixture
def bench(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setattr(runner, "_session", lambda: None)
    measured = []

    def simulate(session, block, point, window, step_scale, options):
        measured.append(point.name)
        if point.name == "broken":
            raise SessionError("tran 1e-13 2e-9: timestep too small")
        return copy.deepcopy(STORED)

    monkeypatch.setattr(runner, "_simulate", simulate)
    return measured


def test_failed_tran_fails_only_its_point(bench, tmp_path):
    results = runner.measure_block(fake_block(tmp_path, [point("broken"), point("next")]))
    assert bench == ["broken", "next"]
    assert results[0].error == "broken: tran 1e-13 2e-9: timestep too small"
    assert not results[1].failed and results[1].edges


@pytest.mark.parametrize("kit_transition", [0.0, -50 * PS, math.nan])
def test_zero_kit_transition_fails_the_next_point_only(bench, tmp_path, kit_transition):
    points = [point("first", transition=kit_transition), point("second"), point("other", table="b")]
    results = runner.measure_block(fake_block(tmp_path, points))
    assert bench == ["first", "other"]
    assert results[1].error == \
        f"second: the window cannot be scaled from first, whose kit transition is {kit_transition:g}"
    assert results[0].edges and results[2].edges


def test_small_kit_transition_scales_the_window(bench, tmp_path):
    points = [point("first", transition=1e-18), point("second", transition=2e-18)]
    results = runner.measure_block(fake_block(tmp_path, points))
    assert results[1].window == pytest.approx(10 * PS + 100 * PS + 4 * 120 * PS, abs=1e-3 * PS)


def test_cache_refusal_fails_only_its_point(monkeypatch, tmp_path):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setattr(runner, "cache_inputs", lambda block, params, options, version: params)

    def get(store, inputs):
        if inputs["cload_y"] > 1e-15:
            raise cache.CacheError("entry was edited, moved aside")
        return copy.deepcopy(STORED)

    monkeypatch.setattr(cache.Cache, "get", get)
    edited = point("edited", params={"cload_y": 2e-15})
    session = types.SimpleNamespace(version="ngspice-45")
    monkeypatch.setattr(runner, "_session", lambda: session)
    results = runner.measure_block(fake_block(tmp_path, [edited, point("kept")]))
    assert results[0].error == "edited: entry was edited, moved aside"
    assert results[1].edges


# THRESHOLDS
def test_threshold_between_whole_percents_is_interpolated():
    # The k% level is crossed at k squared picoseconds.
    edge = work.Edge(True, True, 500 * PS, tuple(numpy.arange(1, 100) ** 2 * PS))
    delay, slew = runner.edge_figures(edge, 0.305, 0.8, 0.505)
    assert delay == pytest.approx((2550.5 - 500) * PS, abs=1e-3 * PS)
    assert slew == pytest.approx((6400 - 930.5) * PS, abs=1e-3 * PS)
    assert runner.edge_figures(edge, 0.01, 0.99, 0.5)[1] == pytest.approx((9801 - 1) * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("lower, upper, threshold", [(0.009, 0.8, 0.5), (0.2, 0.991, 0.5), (0.2, 0.8, 1.5)])
def test_threshold_outside_the_table_fails(lower, upper, threshold):
    edge = work.Edge(True, True, 0.0, tuple(crossings(0.0)))
    with pytest.raises(MeasureError, match="outside 0.01 to 0.99"):
        runner.edge_figures(edge, lower, upper, threshold)


def test_short_crossing_table_fails():
    with pytest.raises(MeasureError, match="shape"):
        runner.edge_figures(work.Edge(True, True, 0.0, tuple(crossings(0.0)[:-1])), 0.2, 0.8, 0.5)


# DECK THAT DOES NOT LOAD
@pytest.fixture
def worker(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    state = {"folder": tmp_path / "worker", "session": None, "deck": None}
    monkeypatch.setattr(runner, "_worker", state)
    yield state
    if state["session"] is not None:
        state["session"].close()


def test_failed_load_stops_the_block(worker, tmp_path, monkeypatch):
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text((ROOT / NETLIST).read_text().replace("nfet_01v8 ", "nfet_01v8_gone "))
    deck = circuit.cell_circuit("sky130_fd_sc_hd__inv_1", "tt_025C_1v80", str(netlist), str(MODELS), "tt", 25, 1.8,
                                ["A"], ["Y"], {}).deck
    loads = []
    load = Session.load
    monkeypatch.setattr(Session, "load", lambda session, text: loads.append(text) or load(session, text))
    block = fake_block(tmp_path, [point("first"), point("second"), point("third")], deck=deck, netlist=str(netlist))
    results = runner.measure_block(block)
    assert len(loads) == 1
    assert results[0].error.startswith("first: load: Error: unknown subckt")
    assert results[2].error.startswith("third: not run after the failed deck load: Error: unknown subckt")
    assert all("sky130_fd_pr__nfet_01v8_gone" in result.error for result in results)


# ENDING THE WORKERS
POOL = """
import sys
sys.path.insert(0, sys.argv[1])
from oxdroop.bench import runner
import types
import sleeping_block

folder = sys.argv[2]
blocks = [types.SimpleNamespace(name=name, points=[{}], folder=folder, runs_per_point=1) for name in sys.argv[3:]]
runner.run_blocks(blocks, 2, folder, block_function=sleeping_block.write_pid_and_sleep)
"""


def poll(condition, tries=600):
    for _ in range(tries):
        if condition():
            return True
        time.sleep(0.1)
    return False


def running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state not in ("Z", "X")


@pytest.mark.parametrize("second, signal_number, status", [("second", signal.SIGTERM, 128 + signal.SIGTERM),
                                                           ("second", signal.SIGKILL, -signal.SIGKILL),
                                                           ("failing", None, 1)])
def test_ended_run_leaves_no_worker(tmp_path, second, signal_number, status):
    with open(tmp_path / "parent.log", "w") as log:
        parent = subprocess.Popen([sys.executable, "-c", POOL, str(ROOT / "tests"), str(tmp_path), "first", second],
                                  stdout=log, stderr=log, cwd=ROOT)
    workers = []
    try:
        assert poll(lambda: len(list(tmp_path.glob("[0-9]*"))) == 2), (tmp_path / "parent.log").read_text()
        workers = [int(path.name) for path in tmp_path.glob("[0-9]*")]
        if signal_number is not None:
            parent.send_signal(signal_number)
        assert poll(lambda: parent.poll() is not None)
        assert parent.returncode == status
        assert poll(lambda: not any(running(pid) for pid in workers))
    finally:
        for pid in [parent.pid, *workers]:
            if running(pid):
                os.kill(pid, signal.SIGKILL)
        parent.wait(10)


def keyed_params(monkeypatch, tmp_path, runs):
    """The keyed parameters of each (block change, point) run, served from a fake cache."""
    keyed = []
    monkeypatch.setattr(runner, "cache_inputs", lambda block, params, options, version: keyed.append(params) or params)
    monkeypatch.setattr(cache.Cache, "get", lambda store, inputs: copy.deepcopy(STORED))
    session = types.SimpleNamespace(version="ngspice-45")
    for changes, request in runs:
        runner._simulate(session, fake_block(tmp_path, [], **changes), request, 100 * PS, 1.0, None)
    return keyed


def test_precursor_limit_and_supply_tolerance_are_keyed(monkeypatch, tmp_path):
    keyed = keyed_params(monkeypatch, tmp_path, [({}, point("p")),
                                                 ({"supply_tolerance": 2e-4}, point("p", precursor_limit=0.1))])
    assert (keyed[0]["precursor_limit"], keyed[0]["supply_tolerance"]) == (0.2, 1e-4)
    assert (keyed[1]["precursor_limit"], keyed[1]["supply_tolerance"]) == (0.1, 2e-4)


def test_kind_of_run_is_keyed(monkeypatch, tmp_path):
    keyed = keyed_params(monkeypatch, tmp_path, [({}, point("p", kind=work.ENABLE)),
                                                 ({}, point("p", kind=work.DISABLE))])
    assert (keyed[0]["kind"], keyed[1]["kind"]) == ("enable", "disable")


def test_output_threshold_is_keyed(monkeypatch, tmp_path):
    keyed = keyed_params(monkeypatch, tmp_path, [({}, point("p")), ({"output_threshold": 0.4}, point("p"))])
    assert (keyed[0]["output_threshold"], keyed[1]["output_threshold"]) == (0.5, 0.4)


# OVERHEAD
def test_a_pool_reports_its_workers_ngspice_time(tmp_path):
    import sleeping_block
    blocks = [types.SimpleNamespace(name=name, points=[{}], runs_per_point=1) for name in ("first", "second")]
    before = len(runner.POOLS)
    runner.run_blocks(blocks, 1, tmp_path, "rc", block_function=sleeping_block.two_runs)
    assert len(runner.POOLS) == before + 1
    pool = runner.POOLS[-1]
    # One worker loads the deck once and keeps it for the second block.
    assert (pool["label"], pool["workers"], pool["trans"], pool["loads"], pool["hits"]) == ("rc", 1, 4, 1, 0)
    assert 0 < pool["tran"] < pool["busy"] <= pool["worker"]
    assert 0 < pool["load"] < pool["busy"]
    assert pool["worker"] == pytest.approx(pool["seconds"])


def record(worker, end, tran, load, trans=10, loads=1, hits=0):
    return {"worker": worker, "end": end, "tran": tran, "trans": trans, "load": load, "loads": loads, "hits": hits}


def test_a_worker_counts_once_with_its_last_totals_in_either_order():
    # Two workers from 0 s to 129 s, with 71 s in tran and 89 s in loads between them, as in the fourth review.
    records = [record(0, 60.0, 20.0, 45.0, trans=100, loads=5), record(0, 120.0, 40.0, 45.0, trans=300, loads=5),
               record(1, 129.0, 31.0, 44.0, trans=252, loads=5, hits=3)]
    for ordered in (records, records[::-1]):
        pool = runner.pool_record("sweep", 2, 0.0, 129.0, ordered)
        assert (pool["worker"], pool["busy"], pool["tran"], pool["load"]) == (258.0, 249.0, 71.0, 89.0)
        assert (pool["trans"], pool["loads"], pool["hits"]) == (552, 10, 3)
        figures = runner.overhead([pool])
        assert figures["idle"] == pytest.approx(9.0)
        assert figures["rest"] == pytest.approx(89.0)
        assert figures["ratio"] == pytest.approx(258.0 / 71.0)


def test_stage_overhead_adds_its_pools():
    first = runner.pool_record("grid", 2, 0.0, 10.0, [record(0, 8.0, 3.0, 2.0), record(1, 10.0, 4.0, 2.0)])
    second = runner.pool_record("midpoints", 1, 20.0, 25.0, [record(0, 25.0, 2.0, 1.0)])
    figures = runner.overhead([first, second])
    assert (figures["worker"], figures["tran"], figures["load"], figures["loads"]) == (25.0, 9.0, 5.0, 3)
    assert figures["idle"] == pytest.approx(2.0)
    assert figures["rest"] == pytest.approx(9.0)
    assert figures["ratio"] == pytest.approx(25.0 / 9.0)


def test_a_stage_with_no_transients_has_no_ratio():
    assert runner.overhead([])["ratio"] is None
    assert runner.overhead([runner.pool_record("cached", 1, 0.0, 2.0, [record(0, 1.0, 0.0, 0.0, hits=9)])])[
        "ratio"] is None


def test_more_workers_than_the_pool_held_fail():
    with pytest.raises(ValueError, match="grid: 2 workers reported, from a pool of 1"):
        runner.pool_record("grid", 1, 0.0, 1.0, [record(0, 1.0, 0.1, 0.1), record(1, 1.0, 0.1, 0.1)])


def test_a_garbled_worker_record_fails():
    with pytest.raises(KeyError, match="loads"):
        runner.pool_record("grid", 1, 0.0, 1.0, [{"worker": 0, "end": 1.0, "tran": 0.1, "trans": 1, "load": 0.1,
                                                  "hits": 0}])
