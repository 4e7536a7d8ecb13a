from types import SimpleNamespace

import pytest

from oxdroop import cli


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
