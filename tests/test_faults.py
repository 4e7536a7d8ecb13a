import subprocess
import tomllib

import pytest

from oxdroop.config import ROOT

FAULTS = tomllib.loads((ROOT / "signoff" / "oxdroop_hd.toml").read_text())["fault"]


@pytest.mark.parametrize("patch", sorted({fault["patch"] for fault in FAULTS}))
def test_every_planted_fault_applies_to_the_tree(patch):
    finished = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(ROOT / patch)], cwd=ROOT,
                              capture_output=True, text=True)
    assert finished.returncode == 0, finished.stdout + finished.stderr


@pytest.mark.parametrize("patch", sorted({fault["patch"] for fault in FAULTS}))
def test_every_planted_fault_says_so_first(patch):
    assert (ROOT / patch).read_text().startswith("Deliberate test bug")
