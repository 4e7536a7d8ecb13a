import shutil

from oxdroop.bench import cache, runner
from oxdroop.characterise import MODELS

NETLIST = "tests/cases/cells/sky130_fd_sc_hd__inv_1.spice"


def block(root):
    netlist = f"{root}/{NETLIST}"
    return {"deck": f"title\n.include \"{netlist}\"\n.end\n", "root": str(root), "netlist": netlist,
            "family": "tt_025C_1v80", "models": str(MODELS), "process": "tt"}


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
