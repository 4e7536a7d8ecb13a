from functools import partial
from types import SimpleNamespace

import pytest

from oxdroop import cli
from oxdroop.config import ROOT, Flow


def plant(out):
    (out / "lib" / "ss_n40C_1v28").mkdir(parents=True)
    (out / "lib" / "ss_n40C_1v28" / "oxdroop_hd__ss_n40C_1v28.lib").write_text("library (x) {}\n")
    (out / "unreleased" / "tt_025C_1v80").mkdir(parents=True)
    (out / "release.json").write_text("[]")


# STALE OUTPUT
def test_a_run_that_fails_at_its_first_stage_leaves_no_earlier_output(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    plant(tmp_path / "ci")

    def broken(out, cells=None):
        raise RuntimeError("extraction failed")
    monkeypatch.setattr(cli, "extract", broken)
    with pytest.raises(RuntimeError, match="extraction failed"):
        cli.libs("ci", workers=1)
    assert sorted(path.name for path in (tmp_path / "ci").iterdir()) == []


def test_gate_after_a_failed_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    (tmp_path / "ci").mkdir()
    assert cli.gate("ci") == 1
    assert "release.json is missing" in capsys.readouterr().out


# FAILED RUNS
def model(cell, errors):
    arc = SimpleNamespace(name=f"{cell}/A-Y/negative_unate", errors=errors)
    return SimpleNamespace(cell=f"sky130_fd_sc_hd__{cell}", corner="tt_025C_1v80", arcs=[arc], errors=list(errors))


def test_failures_are_printed_by_cell_corner_arc_and_point(capsys):
    errors = [f"inv_1/A-Y/negative_unate [none] slew 0.01 load {load}: load failed: unknown model" for load in range(5)]
    assert cli.print_failures([model("nand2_1", []), model("inv_1", errors)]) == 1
    printed = capsys.readouterr().out
    assert "inv_1 tt_025C_1v80: no table, 5 failed runs" in printed
    assert "slew 0.01 load 0: load failed: unknown model" in printed
    assert "and 2 more of inv_1/A-Y/negative_unate" in printed
    assert "nand2_1" not in printed


def test_no_failures_exit_zero(capsys):
    assert cli.print_failures([model("inv_1", [])]) == 0
    assert capsys.readouterr().out == ""


# WRONG SETTINGS
def flow_with(tmp_path, monkeypatch, old, new):
    text = (ROOT / "flow.toml").read_text()
    assert old in text
    path = tmp_path / "flow.toml"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(cli, "Flow", partial(Flow, path))


def one_line(capsys):
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1
    return printed.err.strip()


@pytest.mark.parametrize("command", ["libs", "bench", "gate"])
def test_an_unknown_scope_is_one_line_and_status_two(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert cli.main([command, "--scope", "nosuch"]) == 2
    assert one_line(capsys) == "flow.toml: [scope.nosuch]: no such scope; the scopes are ci, full, study"


@pytest.mark.parametrize("old, new, message", [
    ('cells = ["clkbuf_8", "a221oi_2"', 'cells = ["clkbuf_9", "a221oi_2"',
     "flow.toml: [scope.ci] cells: clkbuf_9 has no class in [cells]"),
    ("heldout = 1808\n", "heldout = 1808\nheldot = 3\n", "flow.toml: [seeds] heldot: unknown key"),
    ("heldout = 1808\n", "", "flow.toml: [seeds] heldout: missing"),
    ('sweep_points = "diagonal"', 'sweep_points = "corners"',
     "flow.toml: [scope.ci] sweep_points: must be grid or diagonal, not 'corners'"),
], ids=["scope cell", "unknown key", "missing key", "sweep points"])
def test_a_wrong_setting_is_one_line_and_status_two(tmp_path, monkeypatch, capsys, old, new, message):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    flow_with(tmp_path, monkeypatch, old, new)
    for command in ("libs", "bench", "gate"):
        assert cli.main([command, "--scope", "ci"]) == 2
        assert one_line(capsys) == message


def test_a_wrong_setting_found_during_a_run_is_status_two(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setenv("OXDROOP_JOBS", "0")
    assert cli.main(["libs", "--scope", "ci"]) == 2
    assert one_line(capsys) == "OXDROOP_JOBS must be a positive integer, not '0'"


def test_other_errors_are_not_settings(monkeypatch):
    def broken(scope):
        raise KeyError("heldout")
    monkeypatch.setattr(cli, "libs", broken)
    with pytest.raises(KeyError, match="heldout"):
        cli.main(["libs", "--scope", "ci"])
