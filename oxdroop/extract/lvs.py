import subprocess
import tempfile
from pathlib import Path

from oxdroop.extract import (
    HERE, TOOL_TIMEOUT, full_name, kit_paths, require_tool, run_parallel, short_name,
)
from oxdroop.extract.reduce import NetlistError, reduce_text

MATCH = "Circuits match uniquely."


def verdict(report):
    parts = report.split("Final result:")
    if len(parts) != 2:
        return None
    lines = [line.strip() for line in parts[1].splitlines()]
    return " ".join(line for line in lines if line and line != ".")


def lvs_cell(cell, folder, paths=None):
    paths = paths or kit_paths()
    name = full_name(cell)
    netlist = Path(folder) / f"{name}.spice"
    if not netlist.is_file():
        return False, f"netlist not found: {netlist}"
    try:
        reduced = reduce_text(netlist.read_text(), str(netlist), mosfet_elements=True)
    except NetlistError as error:
        return False, f"reducer failed: {error}"

    with tempfile.TemporaryDirectory(prefix="oxdroop-lvs-") as work:
        work = Path(work)
        (work / "reduced.spice").write_text(reduced)
        (work / "setup.tcl").write_text(
            f"source {{{paths['netgen_setup']}}}\nsource {{{HERE / 'cdl_devices.tcl'}}}\n"
        )
        command = [
            "netgen", "-batch", "lvs", f"reduced.spice {name}", f"{paths['cdl']} {name}", "setup.tcl", "report",
        ]
        try:
            result = subprocess.run(
                command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TOOL_TIMEOUT,
            )
        except subprocess.TimeoutExpired:
            return False, f"netgen did not finish in {TOOL_TIMEOUT} s"
        report = work / "report"
        if result.returncode != 0:
            tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
            return False, f"netgen exited with {result.returncode}: {tail}"
        if not report.is_file():
            return False, "netgen wrote no report"
        found = verdict(report.read_text())

    if found is None:
        return False, "no final verdict in the netgen report"
    return found == MATCH, found


def lvs_cells(cells, folder):
    require_tool("netgen")
    paths = kit_paths()
    return run_parallel(lambda cell: (short_name(cell), *lvs_cell(cell, folder, paths)), cells)
