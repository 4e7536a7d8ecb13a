import os
import re
import shutil
import signal
import subprocess
import sys
import time
from functools import partial

import pytest

from oxdroop import cli, lock, preflight, study
from oxdroop.config import ROOT, ConfigError, Flow

FLOW = ROOT / "flow.toml"
CLKBUF_TT = '[refined.clkbuf_8.tt_025C_1v80]\n"X.A" = {passes = 2, index_1 = [0.01, 0.0230506, 0.0531329, 0.122474, ' \
            '0.2023925, 0.282311, 0.650743, 1.075371, 1.5], index_2 = [0.0005,'
CI_CELLS = 'cells = ["clkbuf_8", "a221oi_2", "ebufn_4", "inv_1", "nand2_1", "dfrtp_1"]'
NEW_SCOPE = '[scope.new]\ncells = ["clkbuf_8"]\ncorners = ["tt_025C_1v80"]\n\n# BENCH OPTIONS'


def edited(tmp_path, *changes):
    text = FLOW.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "flow.toml"
    path.write_text(text)
    return path


def refused(path, scope="ci", **options):
    with pytest.raises(ConfigError) as caught:
        preflight.check(Flow(path), scope, **options)
    return str(caught.value)


# THE FOURTH REVIEW'S PROBES
def no_run(scope):
    raise AssertionError("a stage ran")


@pytest.fixture
def planted(tmp_path, monkeypatch):
    """A build folder with an earlier output in it, and every command replaced by one that must not run."""
    build = tmp_path / "build"
    (build / "ci").mkdir(parents=True)
    (build / "ci" / "release.json").write_text("[]")
    monkeypatch.setattr(cli, "BUILD", build)
    for name in ("libs", "bench", "gate", "findings", "playback"):
        monkeypatch.setattr(cli, name, no_run)
    return build


def refused_by_main(tmp_path, monkeypatch, capsys, build, changes, scope="ci"):
    monkeypatch.setattr(cli, "Flow", partial(Flow, edited(tmp_path, *changes)))
    lines = set()
    for command in ("libs", "bench", "gate", "findings", "playback"):
        assert cli.main([command, "--scope", scope]) == 2
        printed = capsys.readouterr()
        assert printed.out == "" and len(printed.err.splitlines()) == 1
        lines.add(printed.err.strip())
    assert (build / "ci" / "release.json").read_text() == "[]"
    assert len(lines) == 1
    return lines.pop()


def test_a_new_scope_without_its_signoff_files_is_refused(tmp_path, monkeypatch, capsys, planted):
    line = refused_by_main(tmp_path, monkeypatch, capsys, planted, [("# BENCH OPTIONS", NEW_SCOPE)], "new")
    assert line == ("signoff/scope_new_unreleased.toml: missing; the kit-median stage reads it through "
                    "`signoff run signoff/oxdroop_hd.toml -D scope=new_unreleased`")


def test_a_grid_with_two_values_swapped_is_refused(tmp_path, monkeypatch, capsys, planted):
    line = refused_by_main(tmp_path, monkeypatch, capsys, planted,
                           [(CLKBUF_TT, CLKBUF_TT.replace("0.0230506, 0.0531329", "0.0531329, 0.0230506"))])
    assert line == ('flow.toml: [refined.clkbuf_8.tt_025C_1v80] "X.A".index_1: must increase strictly, not '
                    "0.0531329 then 0.0230506")


def test_a_seed_that_is_no_integer_is_refused(tmp_path, monkeypatch, capsys, planted):
    line = refused_by_main(tmp_path, monkeypatch, capsys, planted, [("heldout = 1808", 'heldout = "abc"')])
    assert line == "flow.toml: [seeds] heldout: must be an integer of 0 or more, not 'abc'"


def test_a_kit_cell_without_its_committed_netlist_is_refused(tmp_path, monkeypatch, capsys, planted):
    line = refused_by_main(tmp_path, monkeypatch, capsys, planted,
                           [('inv_1 = "INV"', 'inv_1 = "INV"\nnand3_1 = "NAND"'),
                            (CI_CELLS, CI_CELLS.replace('"dfrtp_1"]', '"dfrtp_1", "nand3_1"]'))])
    assert line == ("tests/cases/cells/sky130_fd_sc_hd__nand3_1.spice: missing, the committed netlist of nand3_1, "
                    "which scope ci needs; extract it with `python -m oxdroop.extract extract --cells nand3_1 --out "
                    "tests/cases/cells`, check it with `python -m oxdroop.extract lvs --cells nand3_1` and commit it")


def test_a_second_build_of_a_scope_is_refused_and_removes_nothing(planted, monkeypatch, capsys):
    with lock.held(planted / "ci.lock", "build/ci", "oxdroop libs --scope ci"):
        for command in ("libs", "bench", "gate", "findings", "playback"):
            assert cli.main([command, "--scope", "ci"]) == 1
            printed = capsys.readouterr()
            assert printed.out == ""
            assert printed.err.startswith(f"{command}: build/ci is in use by process {os.getpid()} (oxdroop libs "
                                          "--scope ci, started 20")
            assert printed.err.endswith("); nothing was removed\n")
    assert (planted / "ci" / "release.json").read_text() == "[]"


def test_the_committed_flow_and_scopes_pass():
    for scope in ("ci", "full"):
        preflight.check(Flow(), scope)
    for kind in study.KINDS:
        preflight.check(Flow(), "study", study=kind)


# RANGES
def test_a_grid_just_past_the_kits_last_index_fails_and_at_it_passes(tmp_path):
    past = CLKBUF_TT.replace("1.075371, 1.5]", "1.075371, 1.5000001]")
    assert refused(edited(tmp_path, (CLKBUF_TT, past))) == (
        'flow.toml: [refined.clkbuf_8.tt_025C_1v80] "X.A".index_1: must lie inside the kit\'s index from 0.01 to 1.5, '
        "not 1.5000001")
    inside = CLKBUF_TT.replace("1.075371, 1.5]", "1.075371, 1.4999999]")
    preflight.check(Flow(edited(tmp_path, (CLKBUF_TT, inside))), "ci")


def test_a_grid_just_below_the_kits_first_load_fails(tmp_path):
    below = CLKBUF_TT.replace("index_2 = [0.0005,", "index_2 = [0.0004999,")
    assert refused(edited(tmp_path, (CLKBUF_TT, below))).endswith(
        '"X.A".index_2: must lie inside the kit\'s index from 0.0005 to 0.909128, not 0.0004999')


def test_a_three_state_grid_is_held_against_the_kits_loads_outside_the_cell():
    # ebufn_4's kit index starts at 5.70 fF, its own 5.20 fF on Z included, and the committed grid at 0.4999 fF.
    flow = Flow()
    assert flow.refined["ebufn_4"]["tt_025C_1v80"]["Z.A"]["index_2"][0] == 0.0004999
    preflight.check_grids(flow, preflight.check_kit(flow))


@pytest.mark.parametrize("outside, inside", [("0.995]", "0.99]"), ("[0.005,", "[0.01,")])
def test_a_fraction_outside_the_reductions_band_fails(tmp_path, outside, inside):
    fractions = "fractions = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95]"
    old = "0.95]" if outside.endswith("]") else "[0.05,"
    message = refused(edited(tmp_path, (fractions, fractions.replace(old, outside))))
    assert message == (f"flow.toml: [ecsm] fractions: must lie between 0.01 and 0.99, where the reduction finds "
                       f"every crossing, not {outside.strip('[],')}")
    preflight.check(Flow(edited(tmp_path, (fractions, fractions.replace(old, inside)))), "ci")


def test_an_unknown_kit_and_a_cell_outside_the_kit_fail(tmp_path):
    assert refused(edited(tmp_path, ('kit = "sky130_fd_sc_hd"', 'kit = "nokit"'))).startswith(
        "flow.toml: kit: kit 'nokit' is not supported")
    assert refused(edited(tmp_path, ('inv_1 = "INV"', 'inv_1 = "INV"\nnokit_1 = "INV"'))).startswith(
        "flow.toml: [cells] nokit_1: cell sky130_fd_sc_hd__nokit_1 is not in ")


def test_a_receiver_without_its_netlist_fails(tmp_path, monkeypatch):
    netlists = tmp_path / "cells"
    shutil.copytree(ROOT / "tests" / "cases" / "cells", netlists)
    (netlists / "sky130_fd_sc_hd__clkbuf_8.spice").unlink()
    monkeypatch.setattr("oxdroop.planning.NETLISTS", netlists)
    assert refused(FLOW, "full").startswith(f"{netlists / 'sky130_fd_sc_hd__clkbuf_8.spice'}: missing, the committed "
                                            "netlist of clkbuf_8, which scope full needs")


# SIGNOFF SCOPE FILES
@pytest.fixture
def scope_files(tmp_path, monkeypatch):
    folder = tmp_path / "signoff"
    shutil.copytree(ROOT / "signoff", folder)
    monkeypatch.setattr(preflight, "SIGNOFF", folder)
    return folder


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_cells_listed_in_another_order_pass(scope_files):
    rewrite(scope_files / "scope_ci.toml", '["sky130_fd_sc_hd__a221oi_2", "sky130_fd_sc_hd__clkbuf_8"',
            '["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__a221oi_2"')
    preflight.check(Flow(), "ci")


@pytest.mark.parametrize("name, old, new, message", [
    ("scope_ci.toml", '"sky130_fd_sc_hd__clkbuf_8", ', "",
     r"\[library\] cells: lacks sky130_fd_sc_hd__clkbuf_8, which scope ci builds$"),
    ("scope_ci_unreleased.toml", '"sky130_fd_sc_hd__nand2_1"]',
     '"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1"]',
     r"\[library\] cells: names sky130_fd_sc_hd__xor2_1, which scope ci does not build$"),
    ("scope_ci.toml", 'name = "tt_025C_1v77"', 'name = "tt_025C_1v76"',
     r"\[\[corner\]\] names: lacks tt_025C_1v77, which scope ci builds$"),
    ("scope_ci_unreleased.toml", 'name = "ss_n40C_1v28"', 'name = "tt_025C_1v80"',
     r"\[\[corner\]\] names: names tt_025C_1v80 twice$"),
    ("scope_ci_unreleased.toml", "build/ci/unreleased/ss_n40C_1v28/", "build/ci/lib/ss_n40C_1v28/",
     r"\[\[corner\]\] ss_n40C_1v28 lib: must be \['build/ci/unreleased/ss_n40C_1v28/oxdroop_hd__ss_n40C_1v28.lib'\], "
     r"not \['build/ci/lib/ss_n40C_1v28/oxdroop_hd__ss_n40C_1v28.lib'\]$"),
    ("scope_ci.toml", "[library]", "[library", "Expected ']'"),
], ids=["lacks a cell", "extra cell", "lacks a step", "corner twice", "wrong lib", "not toml"])
def test_a_scope_file_that_does_not_match_the_scope_fails(scope_files, name, old, new, message):
    rewrite(scope_files / name, old, new)
    with pytest.raises(ConfigError, match=f"/signoff/{name}: {message}"):
        preflight.check(Flow(), "ci")


def test_a_study_needs_its_own_scope_file(scope_files):
    (scope_files / "scope_study_c.toml").unlink()
    with pytest.raises(ConfigError, match=r"/signoff/scope_study_c.toml: missing; the study's kit medians are read "
                                          r"through `signoff run signoff/oxdroop_hd.toml -D scope=study_c`$"):
        preflight.check(Flow(), "study", study="c")
    with pytest.raises(ConfigError, match=r"scope_study_schematic.toml: \[library\] cells: lacks "
                                          "sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, "
                                          "sky130_fd_sc_hd__dfrtp_1, which scope ci builds$"):
        preflight.check(Flow(), "ci", study="schematic")


# LOCK
HOLDER = """
import sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
from oxdroop import lock
with lock.held(Path(sys.argv[2]), "build/ci", "oxdroop libs --scope ci"):
    print("held", flush=True)
    sys.stdin.readline()
"""


def holding(path):
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(ROOT), str(path)], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline() == "held\n"
    return process


def test_a_second_process_on_a_scope_is_refused_and_another_scope_is_not(tmp_path):
    process = holding(tmp_path / "ci.lock")
    try:
        with pytest.raises(lock.Busy, match=rf"^build/ci is in use by process {process.pid} \(oxdroop libs --scope "
                                            r"ci, started .* UTC\); nothing was removed$"):
            with lock.held(tmp_path / "ci.lock", "build/ci", "oxdroop gate --scope ci"):
                pass
        with lock.held(tmp_path / "full.lock", "build/full", "oxdroop libs --scope full"):
            pass
    finally:
        process.communicate("\n", timeout=30)
    assert process.returncode == 0
    assert (tmp_path / "ci.lock").read_text() == ""


def test_a_lock_left_by_a_killed_process_is_taken_over(tmp_path, capsys):
    process = holding(tmp_path / "ci.lock")
    os.kill(process.pid, signal.SIGKILL)
    process.wait(30)
    with lock.held(tmp_path / "ci.lock", "build/ci", "oxdroop libs --scope ci"):
        assert f'"pid": {os.getpid()}' in (tmp_path / "ci.lock").read_text()
    assert capsys.readouterr().err.startswith(f"build/ci: took over the lock of process {process.pid} (oxdroop libs "
                                              "--scope ci, started ")
    with lock.held(tmp_path / "ci.lock", "build/ci", "oxdroop libs --scope ci"):
        pass
    assert capsys.readouterr().err == ""


def test_a_holder_whose_record_is_not_written_yet_is_named_another_process(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "READ_PAUSE", 0.0)
    process = holding(tmp_path / "ci.lock")
    try:
        # The holder's record is emptied under it, as when it has just taken the lock or is about to let it go.
        (tmp_path / "ci.lock").write_text("")
        started = time.monotonic()
        with pytest.raises(lock.Busy, match="^build/ci is in use by another process; nothing was removed$"):
            with lock.held(tmp_path / "ci.lock", "build/ci", "oxdroop gate --scope ci"):
                pass
        assert time.monotonic() - started < 5
    finally:
        process.communicate("\n", timeout=30)


def test_one_process_takes_its_own_lock_only_once(tmp_path):
    with lock.held(tmp_path / "ci.lock", "build/ci", "oxdroop libs --scope ci"):
        with pytest.raises(lock.Busy):
            with lock.held(tmp_path / "ci.lock", "build/ci", "oxdroop libs --scope ci"):
                pass


# PROOF SETTINGS
@pytest.mark.parametrize("old, outside, inside, message", [
    ("clock_slew_ns = 0.05", "clock_slew_ns = 0.0099", "clock_slew_ns = 0.01",
     r"\[proof\] clock_slew_ns: must lie inside the kit's index of dfrtp_1 at tt_025C_1v80, from 0.01 to 1.5, "
     "not 0.0099"),
    ("output_load_pf = 0.005", "output_load_pf = 0.0004", "output_load_pf = 0.0005",
     r"\[proof\] output_load_pf: must lie inside the kit's index of dfrtp_1 at tt_025C_1v80"),
    ('design = "tests/cases/designs/acc4.v"', 'design = "tests/cases/designs/nokit.v"',
     'design = "tests/cases/designs/two_stage.v"', r"\[proof\] design: 'tests/cases/designs/nokit.v' is missing"),
], ids=["clock slew", "output load", "design"])
def test_a_proof_setting_outside_the_kits_grid_fails(tmp_path, old, outside, inside, message):
    assert re.search(message, refused(edited(tmp_path, (old, outside))))
    preflight.check(Flow(edited(tmp_path, (old, inside))), "ci")
