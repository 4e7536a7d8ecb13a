import contextlib
import importlib.util
import os
import shutil
import subprocess
import sys

from oxdroop.config import ROOT


@contextlib.contextmanager
def planted(tmp_path, patch):
    """A copy of the package with a planted fault applied, importable as 'planted' inside the block."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "oxdroop", copy / "oxdroop", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    spec = importlib.util.spec_from_file_location("planted", copy / "oxdroop" / "__init__.py",
                                                  submodule_search_locations=[str(copy / "oxdroop")])
    package = importlib.util.module_from_spec(spec)
    sys.modules["planted"] = package
    try:
        spec.loader.exec_module(package)
        yield
    finally:
        for name in [name for name in sys.modules if name == "planted" or name.startswith("planted.")]:
            del sys.modules[name]


def write_reference(path, rows):
    """signoff's reference file with one cell_rise entry a row of (cell, own_ps, kit_ps)."""
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"{cell},A-Y,combinational,cell_rise,0 {position},{own},{kit}"
              for position, (cell, own, kit) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


# The bench's tt setup, written out for plain ngspice decks.
TT_SETUP = """.lib "{models}" tt
.include "{netlist}"
.temp 25
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15
V_VPWR vpwr 0 1.8
V_VPB vpb 0 1.8
V_VGND vgnd 0 0
V_VNB vnb 0 0
"""


def measures(folder, deck, names):
    """The named .meas results of a deck run by ngspice in batch mode, one thread."""
    path = folder / "measure.sp"
    path.write_text(deck)
    finished = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    values = {}
    for line in finished.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in names:
            values[fields[0]] = float(fields[2])
    assert len(values) == len(names), finished.stdout[-2000:]
    return values
