import csv
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..arcs import COMBINATIONAL, DISABLE, ENABLE
from ..bench.runner import run_blocks
from ..config import short_name
from ..planning import block_for, cell_circuit, point_request, three_state_outputs
from ..tables import TableError, slowest_figures
from ..validation import table_error

SCRIPT = Path(__file__).with_name("dcalc.tcl")
TOP = "oxdroop_dcalc"
INSTANCE = "u1"
DIGITS = 6
TIMEOUT = 300  # seconds for one OpenSTA run of one cell
ARC_TYPES = {"combinational": COMBINATIONAL, "tristate enable": ENABLE, "tristate disable": DISABLE}
TO_EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}
COLUMNS = ["corner", "cell", "arc", "table", "slew", "load", "net_load", "sta", "simulated", "error", "bound"]
EDGE_LINE = re.compile(r"^(\S+) (\^|v) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)$")
VALUE_LINE = re.compile(r"^(Delay|Slew) = (\S+)$")
LOAD_LINE = re.compile(r"total_output_net_capacitance = (\S+)")


class DcalcError(Exception):
    pass


@dataclass(frozen=True)
class Lookup:
    """What OpenSTA gives for one edge of one timing group."""
    related: str
    output: str
    timing_type: str
    edge: str
    delay: float
    slew: float
    net_load: float


# OPENSTA
def netlist_text(kit_cell):
    pins = sorted(name for name, pin in kit_cell.pins.items() if pin.direction in ("input", "output"))
    lines = [f"module {TOP} ({', '.join(pins)});"]
    lines += [f"  {kit_cell.pins[name].direction} {name};" for name in pins]
    connections = ", ".join(f".{name}({name})" for name in pins)
    lines += [f"  {kit_cell.name} {INSTANCE} ({connections});", "endmodule"]
    return "\n".join(lines) + "\n"


def run_sta(library, kit_cell, output, related_pins, slew, load, folder):
    """OpenSTA's report_dcalc of each related pin into the output, as its text."""
    if not shutil.which("sta"):
        raise DcalcError("OpenSTA (sta) is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{short_name(kit_cell.name)}.v"
    netlist.write_text(netlist_text(kit_cell))
    script = folder / f"{short_name(kit_cell.name)}.tcl"
    settings = {"library": Path(library).resolve(), "netlist": netlist.resolve(), "top": TOP, "instance": INSTANCE,
                "output": output, "related_pins": " ".join(related_pins), "load": repr(float(load)),
                "slew": repr(float(slew)), "digits": DIGITS}
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    script.write_text("\n".join(lines + [f"source {{{SCRIPT}}}", "exit"]) + "\n")
    finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, timeout=TIMEOUT)
    text = finished.stdout + finished.stderr
    (folder / f"{short_name(kit_cell.name)}.log").write_text(text)
    if finished.returncode != 0 or re.search(r"^(Error|Warning)", text, flags=re.MULTILINE):
        raise DcalcError(f"OpenSTA on {library} for {kit_cell.name} ended with status {finished.returncode}:\n"
                         f"{text[-2000:]}")
    return text


def parse_dcalc(text, source="report_dcalc"):
    """Every edge of every timing group in report_dcalc's text; a group or an edge with a missing value fails."""
    lookups, timing_type, edge, values = [], None, None, {}

    def close():
        if edge is None:
            return
        missing = [name for name in ("Delay", "Slew", "load") if name not in values]
        if missing:
            raise DcalcError(f"{source}: {edge[0]} to {edge[2]} {edge[3]} has no {', '.join(missing)}")
        lookups.append(Lookup(edge[0], edge[2], timing_type, TO_EDGES[edge[3]], values["Delay"], values["Slew"],
                              values["load"]))

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("Arc type:"):
            close()
            edge, values = None, {}
            kind = line.split(":", 1)[1].strip()
            if kind not in ARC_TYPES:
                raise DcalcError(f"{source} line {number}: arc type {kind!r} is not one the library writes")
            timing_type = ARC_TYPES[kind]
            continue
        found = EDGE_LINE.match(line)
        if found:
            close()
            if timing_type is None:
                raise DcalcError(f"{source} line {number}: an edge before any arc type")
            edge, values = found.groups(), {}
            continue
        found = LOAD_LINE.search(line)
        if found and edge is not None:
            values["load"] = number_of(found.group(1), source, number)
            continue
        found = VALUE_LINE.match(line)
        if found and edge is not None:
            if found.group(1) in values:
                raise DcalcError(f"{source} line {number}: a second {found.group(1)} for one edge")
            values[found.group(1)] = number_of(found.group(2), source, number)
    close()
    if not lookups:
        raise DcalcError(f"{source}: no arc was reported")
    return lookups


def number_of(text, source, line):
    try:
        return float(text)
    except ValueError:
        raise DcalcError(f"{source} line {line}: {text!r} is no number") from None


# THE POINT
def check_point(kit_grid):
    """The kit's second slew and the middle of its first two external loads: a light load, where a pin
    capacitance counted twice or not at all moves the delay most."""
    slews, loads = kit_grid
    return float(slews[1]), float(0.5 * (loads[0] + loads[1]))


def checked_arcs(model):
    outputs = three_state_outputs(model.kit_cell)
    return [arc for arc in model.arcs if arc.output in outputs and arc.timing_type != DISABLE]


# COMPARISON
def compare(corner, cell, arcs, lookups, simulated, slew, load, bound_pct, bound_time):
    """OpenSTA's delay and slew of each table against the transistor-level run at the same external load."""
    rows = []
    for arc in arcs:
        for table in arc.table_names:
            edge = "rise" if "rise" in table else "fall"
            found = [lookup for lookup in lookups if (lookup.related, lookup.output, lookup.timing_type, lookup.edge)
                     == (arc.related, arc.output, arc.timing_type, edge)]
            if len(found) != 1:
                raise DcalcError(f"{cell} at {corner}: OpenSTA reported {len(found)} {edge} edges of {arc.name}")
            value = found[0].delay if table.startswith("cell_") else found[0].slew
            figure = simulated[(arc.name, table)]
            error, bound = table_error(value, figure, bound_pct, bound_time)
            rows.append({"corner": corner, "cell": short_name(cell), "arc": arc.name, "table": table, "slew": slew,
                         "load": load, "net_load": found[0].net_load, "sta": value, "simulated": figure,
                         "error": error, "bound": bound})
    return rows


def misses(rows):
    return [row for row in rows if row["error"] > row["bound"]]


def describe(row):
    return (f"{row['cell']} {row['corner']} {row['arc']} {row['table']} at slew {row['slew']:g} ns and external "
            f"load {row['load']:g} pF: OpenSTA {row['sta']:.5f} ns at a net load of {row['net_load']:g} pF, "
            f"ngspice {row['simulated']:.5f} ns, error {row['error'] * 1e3:.2f} ps against {row['bound'] * 1e3:.2f} ps")


# TRANSISTOR LEVEL
def simulation_blocks(flow, corner, header, model, slew, load):
    kit_cell = model.kit_cell
    deck = cell_circuit(kit_cell, corner, flow).deck
    points, owners = [], []
    for arc in checked_arcs(model):
        for state_index, state in enumerate(arc.states):
            points.append(point_request(arc, kit_cell, state, slew, load, header, f"{arc.name}/{state_index}/dcalc"))
            owners.append(arc)
    block = block_for(f"{short_name(kit_cell.name)} {corner.name} report_dcalc point", kit_cell.name, corner, header,
                      deck, points, flow)
    return block, owners


def simulated_figures(owners, results, header):
    """The slowest state's delay and slew of each table, in the library's time unit."""
    by_arc = {}
    for arc, result in zip(owners, results):
        by_arc.setdefault(id(arc), (arc, []))[1].append(result)
    figures = {}
    for arc, arc_results in by_arc.values():
        try:
            found = slowest_figures(arc_results, header, arc)
        except TableError as error:
            raise DcalcError(f"{arc.name}: the transistor-level run at the check point failed: {error}") from error
        figures.update({(arc.name, table): value for table, value in found.items()})
    return figures


# STAGE
def check(flow, kit, out, corners, headers, models, jobs, library_of):
    """report_dcalc on each unreleased library against transistor-level runs, for every measured cell with a
    three-state output."""
    folder = out / "sta"
    shutil.rmtree(folder, ignore_errors=True)
    bound_pct, bound_ps = float(flow.accuracy["table_pct"]), float(flow.accuracy["table_ps"])
    work = []
    for corner in corners:
        for model in models:
            if model.corner != corner.name or model.errors or not checked_arcs(model):
                continue
            arcs = checked_arcs(model)
            slew, load = check_point(kit.load_grid(corner.family, model.cell, arcs[0].output, arcs[0].related))
            block, owners = simulation_blocks(flow, corner, headers[corner.name], model, slew, load)
            work.append((corner, model, arcs, slew, load, block, owners))
    results = run_blocks([item[5] for item in work], jobs, out / "run", "report_dcalc points") if work else []
    rows = []
    for (corner, model, arcs, slew, load, _, owners), values in zip(work, results):
        header = headers[corner.name]
        simulated = simulated_figures(owners, values, header)
        output = arcs[0].output
        text = run_sta(library_of(corner), model.kit_cell, output, sorted({arc.related for arc in arcs}), slew, load,
                       folder / corner.name)
        lookups = parse_dcalc(text, f"report_dcalc of {short_name(model.cell)} at {corner.name}")
        rows += compare(corner.name, model.cell, arcs, lookups, simulated, slew, load, bound_pct,
                        bound_ps * 1e-12 / header.time_unit)
    write_rows(folder / "dcalc.csv", rows)
    return rows


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=COLUMNS)
        table.writeheader()
        for row in rows:
            table.writerow({name: row[name] if isinstance(row[name], str) else repr(float(row[name]))
                            for name in COLUMNS})
