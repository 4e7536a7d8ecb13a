import contextlib
import importlib.util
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
