import csv
import math
import os
import re
import shutil
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .arcs import COMBINATIONAL, cell_arcs
from .bench import cache as result_cache
from .bench import circuit, runner
from .bench.session import SETUP_COMMANDS, SessionError
from .config import ROOT, full_name, short_name
from .guesses import full_ramp, thresholds
from .kit import KitError
from .liberty.reader import read_written
from .planning import MODELS, bench_options, netlist_path
from .playback import read_states, write_csv
from .sta import timing
from .validation import interval_ends

MAPPING_COLUMNS = ["corner", "stage", "mapped", "cells", "lacking"]
PATH_COLUMNS = ["corner", "path", "start", "end", "launch_edge", "end_edge", "cells", "states", "sta_ns", "chain_ns",
                "error_pct", "bound_pct", "failure"]
SDF_COLUMNS = ["corner", "path", "end", "arrival_ns", "sdf_arrival_ns", "difference_ns", "bound_ns"]
CAP_TOLERANCE = 1e-6  # pF, the report's last digit
RAIL_BAND = 0.1  # of the supply, where a node counts as at a rail
SETTLE = 2.0  # clock spacing over OpenSTA's arrival
LEAST_SPACING = 1e-9  # seconds between clock edges
STEPS_PER_RAMP = 25
NEEDED = (("INV",), ("BUF",), ("NAND", "NOR"))  # classes that abc needs, beside the mapped flop
# A chain's stored delay holds its measurement, so this file is keyed beside the bench's own.
CHAIN_CODE = [*runner.CODE_FILES, Path(__file__).resolve()]


class ProofError(Exception):
    pass


# MAPPING
def library_cells(path):
    """The full names of the cells in a written library."""
    if not path.is_file():
        raise ProofError(f"{path} is missing")
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", path.read_text(), flags=re.MULTILINE))


def lacking(flow, cells, flop):
    """The cells or classes that a library lacks to map the design."""
    classes = {flow.cells.get(short_name(cell)) for cell in cells}
    missing = ["/".join(choice) for choice in NEEDED if not classes & set(choice)]
    if full_name(flop) not in cells:
        missing.append(short_name(flop))
    return missing


# NET LOADS
def pin_capacitance(written, cell, pin, edge):
    try:
        found = written.cells[cell].pins[pin]
    except KeyError:
        raise ProofError(f"{written.path} has no pin {pin} of {cell}") from None
    value = found.rise_capacitance if edge == "rise" else found.fall_capacitance
    value = found.capacitance if value is None else value
    if value is None:
        raise ProofError(f"{written.path}: {cell} pin {pin} has no capacitance")
    return float(value) * written.capacitive_load_unit / 1e-12


def check_net_loads(written, connections, path, output_load):
    """Each net on the path loads its driver with its pins' capacitance for the edge and no wire."""
    for point in path.points[1:-1:2]:
        net = connections.pins[(point.instance, point.pin)][2]
        loads = [(instance, pin) for instance, pin in connections.on_net(net)
                 if connections.pins[(instance, pin)][1] == "input"]
        total = sum(pin_capacitance(written, connections.pins[key][0], key[1], point.edge) for key in loads)
        total += output_load * connections.ports.count(net)
        if abs(total - point.cap) > CAP_TOLERANCE:
            raise ProofError(f"net {net} loads {point.instance}/{point.pin} with {point.cap:.6f} pF in OpenSTA's "
                             f"report, and its pins' {point.edge} capacitance sums to {total:.6f} pF")


# SIDE STATES
def stage_arc(arcs, entering, leaving):
    sense = "positive_unate" if entering.edge == leaving.edge else "negative_unate"
    found = [arc for arc in arcs if arc.related == entering.pin and arc.output == leaving.pin
             and arc.timing_type == COMBINATIONAL and arc.sense == sense]
    if len(found) != 1:
        raise ProofError(f"{leaving.cell} has {len(found)} {sense} arcs from {entering.pin} to {leaving.pin}")
    return found[0]


def stage_state(arc, edge, slew, load, slowest, corner):
    """The side state of the largest delay at most of the four table points around OpenSTA's slew and load, and at
    the nearest of them where two are slowest as often."""
    grid = slowest.get((corner, arc.cell, arc.name, edge))
    if grid is None:
        raise ProofError(f"validate/states.csv holds no slowest states of {arc.name} {edge} at {corner}")
    around = [(i, j) for i in interval_ends(arc.index_1, slew) for j in interval_ends(arc.index_2, load)]
    if any(point not in grid for point in around):
        raise ProofError(f"validate/states.csv lacks a point around slew {slew:g} load {load:g} of {arc.name}")

    def distance(point):
        i, j = point
        return math.hypot(math.log(arc.index_1[i] / slew), math.log(arc.index_2[j] / load))
    counts = Counter(grid[point][0] for point in around)
    nearest = {grid[point][0]: distance(point) for point in sorted(around, key=distance, reverse=True)}
    number = max(counts, key=lambda state: (counts[state], -nearest[state]))
    if number >= len(arc.states):
        raise ProofError(f"validate/states.csv names a state that {arc.name} does not have")
    return number, arc.states[number]


# CHAIN
@dataclass(frozen=True)
class Chain:
    name: str
    corner: str
    deck: str
    clock_node: str
    end_node: str
    end_edge: str
    vdd: float
    spacing: float
    clock_ramp: float
    stop: float
    max_step: float
    input_threshold: float
    output_threshold: float
    states: tuple
    netlists: tuple  # every extracted netlist the deck includes
    process: str


@dataclass
class ChainBlock:
    name: str
    points: list
    supply_tolerance: float
    cache: str
    runs_per_point: int = 1


def node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def tied(level):
    return "vpwr" if level else "vgnd"


def flop_pins(kit_cell):
    """The clock, data and active-low or active-high clear pins of a flop whose next state is one pin."""
    flop = kit_cell.ff
    if flop is None or not re.fullmatch(r"\w+", flop.next_state or "") or not re.fullmatch(r"\w+", flop.clocked_on):
        raise ProofError(f"{kit_cell.name} is not a flop whose next state is one pin on a rising clock")
    clear = None
    if flop.clear:
        found = re.fullmatch(r"(!?)(\w+)", flop.clear.strip())
        if not found:
            raise ProofError(f"{kit_cell.name} has the clear {flop.clear!r}, which the chain cannot drive")
        clear = (found.group(2), found.group(1) == "!")
    return flop.clocked_on, flop.next_state, clear


def idle_levels(kit_cell):
    """A cell's inputs held still: low, and a flop's clear inactive."""
    levels = {name: 0 for name, pin in kit_cell.pins.items() if pin.direction == "input"}
    if kit_cell.ff is not None and kit_cell.ff.clear:
        pin, active_low = flop_pins(kit_cell)[2]
        levels[pin] = 1 if active_low else 0
    return levels


def instance_line(name, cell, netlist, nodes):
    ports = circuit.subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nodes and port not in circuit.SUPPLY_PORTS]
    if missing:
        raise ProofError(f"{name}: no node for {', '.join(missing)} of {cell}")
    return f"X_{name} " + " ".join(nodes.get(port, port.lower()) for port in ports) + f" {cell}"


def pwl(points):
    return " ".join(f"{time!r} {{vdd*{level}}}" for time, level in points)


def build_chain(flow, kit, corner, header, path, connections, slowest, arcs_of, label):
    """The path as extracted cells: the launching flop clocked three times, every cell on the path with its side
    inputs held, every other pin on a path net as its own cell with its other inputs held still, the capturing flop's
    data pin, and the output port loads."""
    launch, capture = path.points[0], path.endpoint
    lower, upper, input_threshold, output_threshold = thresholds(header)
    on_path = {launch.instance} | {entering.instance for entering, _ in path.stages[1:]}
    path_nets = {connections.pins[(leaving.instance, leaving.pin)][2]: leaving for _, leaving in path.stages}
    netlists, lines, beside, states = {}, [], [], []

    def netlist_of(cell):
        netlists.setdefault(cell, str(netlist_path(cell)))
        return netlists[cell]

    def nodes_of(instance, cell, fixed):
        nodes = {}
        for (name, pin), (_, direction, net) in connections.pins.items():
            if name != instance or pin in fixed:
                continue
            nodes[pin] = node(net) if net in path_nets else (f"{node(instance)}_{pin.lower()}"
                                                              if direction != "input" else None)
        return nodes

    # LAUNCHING FLIP-FLOP
    kit_flop = kit.cell(corner.family, launch.cell)
    clock_pin, data_pin, clear = flop_pins(kit_flop)
    if launch.pin != clock_pin:
        raise ProofError(f"{label} starts at {launch.instance}/{launch.pin}, not at its clock {clock_pin}")
    nodes = nodes_of(launch.instance, launch.cell, set())
    nodes.update({clock_pin: "clock_launch", data_pin: "data_launch"})
    if clear:
        nodes[clear[0]] = "clear_launch"
    idle = idle_levels(kit_flop)
    nodes = {pin: value if value is not None else tied(idle.get(pin, 0)) for pin, value in nodes.items()}
    lines.append(instance_line(launch.instance, launch.cell, netlist_of(launch.cell), nodes))

    # CELLS ON THE PATH
    for entering, leaving in path.stages[1:]:
        kit_cell = kit.cell(corner.family, leaving.cell)
        arc = stage_arc(arcs_of(leaving.cell), entering, leaving)
        number, state = stage_state(arc, leaving.edge, entering.slew, leaving.cap, slowest, corner.name)
        states.append(f"{leaving.instance}:{number}")
        nodes = nodes_of(leaving.instance, leaving.cell, set())
        for pin, level in state.assignment.items():
            net = connections.pins[(leaving.instance, pin)][2]
            # A side input on a net of the path follows the path, as it does in the design.
            if net not in path_nets:
                nodes[pin] = tied(level)
        if nodes.get(entering.pin) != node(connections.pins[(entering.instance, entering.pin)][2]):
            raise ProofError(f"{label}: {entering.instance}/{entering.pin} is not on a net of the path")
        missing = [pin for pin, value in nodes.items() if value is None]
        if missing:
            raise ProofError(f"{label}: {leaving.instance} pins {', '.join(missing)} are neither on the path nor "
                             f"in the state of {arc.name}")
        lines.append(instance_line(leaving.instance, leaving.cell, netlist_of(leaving.cell), nodes))

    # CELLS BESIDE THE PATH
    # The capturing flop is a copy of its own where it also launches, so that only the launching one drives Q.
    others = sorted({name for net in path_nets for name, _ in connections.on_net(net)} - on_path - {capture.instance})
    for instance in others + [capture.instance]:
        cell = connections.cell_of(instance)
        idle = idle_levels(kit.cell(corner.family, cell))
        nodes = nodes_of(instance, cell, set())
        name = instance
        if instance == capture.instance:
            nodes = {pin: None if connections.pins[(instance, pin)][1] == "input" else f"{node(instance)}_{pin.lower()}"
                     for pin in nodes}
            nodes[capture.pin] = node(connections.pins[(capture.instance, capture.pin)][2])
            name = f"{instance}_capture" if instance in on_path else instance
        nodes = {pin: value if value is not None else tied(idle.get(pin, 0)) for pin, value in nodes.items()}
        beside.append(instance_line(name, cell, netlist_of(cell), nodes))

    # OUTPUT PORT LOADS
    loads = [f"C_{node(port)} {node(port)} 0 {float(flow.proof['output_load_pf']) * 1e-12!r}"
             for port in connections.ports if port in path_nets]

    # STIMULUS
    spacing = max(LEAST_SPACING, round(SETTLE * path.arrival * 1e-9, 10))
    clock_ramp = full_ramp(float(flow.proof["clock_slew_ns"]), header)
    data_ramp = full_ramp(float(flow.proof["input_slew_ns"]), header)
    final = 1 if path.points[1].edge == "rise" else 0
    clock = [(0.0, 0)]
    for edge in (1, 2, 3):
        start = edge * spacing
        clock += [(start, 0), (start + clock_ramp, 1)]
        if edge < 3:
            clock += [(start + spacing / 2, 1), (start + spacing / 2 + clock_ramp, 0)]
    data = [(0.0, final), (1.5 * spacing, final), (1.5 * spacing + data_ramp, 1 - final),
            (2.5 * spacing, 1 - final), (2.5 * spacing + data_ramp, final)]
    sources = [f"V_CLOCK clock_launch 0 PWL({pwl(clock)})", f"V_DATA data_launch 0 PWL({pwl(data)})"]
    if clear:
        active = 0 if clear[1] else 1
        release = [(0.0, active), (0.5 * spacing, active), (0.5 * spacing + data_ramp, 1 - active)]
        sources.append(f"V_CLEAR clear_launch 0 PWL({pwl(release)})")
    slews = [point.slew for point in path.points if point.slew > 0]
    smallest = full_ramp(min(slews), header) if slews else clock_ramp
    max_step = max(1e-13, min(clock_ramp, smallest) / STEPS_PER_RAMP)

    base = flow.corner(corner.family)
    deck = circuit.template("path.sp").format(
        name=label, models=MODELS, process=base.process, temp=corner.temp,
        includes="\n".join(f'.include "{path}"' for path in netlists.values()),
        options=" ".join(f"{key}={value}" for key, value in sorted(bench_options(flow).items())), vdd=corner.vdd,
        sources="\n".join(sources), path_cells="\n".join(lines), beside_cells="\n".join(beside),
        port_loads="\n".join(loads) or "* none on the path")
    return Chain(label, corner.name, deck, "clock_launch", node(connections.pins[(capture.instance, capture.pin)][2]),
                 capture.edge, corner.vdd, spacing, clock_ramp, 4 * spacing, max_step, input_threshold,
                 output_threshold, tuple(states), tuple(netlists.values()), base.process)


# MEASUREMENT
def crossing(times, values, level, rising, after):
    """The first time after a moment at which a waveform crosses a level in one direction."""
    start = int(numpy.searchsorted(times, after, side="left"))
    for k in range(max(start, 1), len(times)):
        before, now = values[k - 1], values[k]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (now - before)
    return None


def measure_chain(chain, times, clock, end):
    """The delay from the third clock edge's threshold at the launching flop to the threshold at the capturing
    flop's data pin, on an edge that leaves one rail and settles at the other."""
    vdd = chain.vdd
    at_clock = crossing(times, clock, chain.input_threshold * vdd, True, 3 * chain.spacing)
    if at_clock is None:
        raise ProofError("the clock never crosses its threshold after its third edge")
    rising = chain.end_edge == "rise"
    start_rail, end_rail = (0.0, vdd) if rising else (vdd, 0.0)
    before = float(numpy.interp(at_clock, times, end))
    after = float(end[-1])
    if abs(before - start_rail) > RAIL_BAND * vdd or abs(after - end_rail) > RAIL_BAND * vdd:
        raise ProofError(f"no {chain.end_edge} edge at D, which reads {before:.3f} V at the clock edge and "
                         f"{after:.3f} V at the end")
    at_end = crossing(times, end, chain.output_threshold * vdd, rising, at_clock)
    if at_end is None:
        raise ProofError(f"no {chain.end_edge} edge at D after the clock edge")
    return at_end - at_clock


def chain_inputs(chain, block, version):
    """The cache key of a chain, with the project's folder masked in its deck, as the bench keys its runs."""
    return result_cache.key_inputs(
        deck=chain.deck.replace(str(ROOT), "$ROOT"), params={"max_step": chain.max_step, "stop": chain.stop,
                                                            "supply_tolerance": block.supply_tolerance},
        netlist=Path(chain.netlists[0]), corner=chain.corner, ngspice_version=version, lib_path=Path(MODELS),
        section=chain.process, init=list(SETUP_COMMANDS), options={}, code_files=CHAIN_CODE,
        included=[Path(path) for path in chain.netlists])


def chain_block(block):
    """Each chain of a block, from the cache or loaded and run in the worker's session; a failure is the text of
    its chain and is never stored."""
    try:
        session = runner._session()
    except SessionError as error:
        return [f"{chain.name}: {error}" for chain in block.points]
    store = result_cache.Cache(Path(block.cache))
    results = []
    for chain in block.points:
        try:
            inputs = chain_inputs(chain, block, session.version)
            hit = store.get(inputs)
            if hit is not None:
                results.append(float(hit["delay"]))
                continue
            runner._load(session, chain.deck)
            # The deck's own .options line holds the bench options.
            run = session.tran(chain.max_step, chain.stop, chain.max_step, [chain.clock_node, chain.end_node],
                               ("vpwr", chain.vdd), supply_tolerance=block.supply_tolerance)
            vectors = run.vectors
            delay = float(measure_chain(chain, vectors["time"], vectors[chain.clock_node], vectors[chain.end_node]))
            store.put(inputs, {"delay": delay})
            results.append(delay)
        except (SessionError, ProofError, result_cache.CacheError) as error:
            results.append(f"{chain.name}: {error}")
    return results


# FIGURES
def path_error(sta, chain):
    return 100.0 * (sta - chain) / chain


@dataclass
class Mapped:
    corner: object
    library: object
    netlist: object
    counts: dict
    paths: list = field(default_factory=list)


def map_libraries(flow, corners, library_of, folder, stage):
    """Each library mapped where it holds what the design needs, and listed with what it lacks where it does not."""
    rows, mapped = [], []
    flop = flow.proof["flop"]
    for corner in corners:
        library = library_of(corner.name)
        if not library.is_file():
            rows.append([corner.name, stage, "no", "", "a library, because no cell was written there"])
            continue
        cells = library_cells(library)
        missing = lacking(flow, cells, flop)
        if missing:
            rows.append([corner.name, stage, "no", " ".join(sorted(short_name(cell) for cell in cells)),
                         " ".join(missing)])
            continue
        try:
            netlist, counts = timing.map_design(ROOT / flow.proof["design"], flow.proof["top"], library,
                                                folder / stage / corner.name, cells)
        except timing.TimingError as error:
            raise ProofError(str(error)) from None
        rows.append([corner.name, stage, "yes", " ".join(f"{short_name(cell)}={count}"
                                                         for cell, count in counts.items()), ""])
        mapped.append(Mapped(corner, library, netlist, counts))
    return rows, mapped


def proof(flow, kit, out, workers, library_of, corners):
    """acc4 mapped with each unreleased library, its worst paths timed by OpenSTA and by ngspice, and its SDF read
    back."""
    folder = out / "proof"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    settings = flow.proof
    rows, mapped = map_libraries(flow, corners, library_of, folder, "unreleased")
    slowest = read_states(out / "validate" / "states.csv")
    chains, sdf_rows, owners = [], [], []
    for item in mapped:
        corner = item.corner
        work = folder / "unreleased" / corner.name
        try:
            connections, paths, sdf = timing.time_design(item.library, item.netlist, settings["top"], settings,
                                                         work, int(settings["paths"]))
            back = timing.read_back(item.library, item.netlist, settings["top"], settings, work, sdf,
                                    int(settings["paths"]))
        except timing.TimingError as error:
            raise ProofError(str(error)) from None
        sdf_rows += sdf_figures(corner, paths, back)
        try:
            written = read_written(item.library)
        except KitError as error:
            raise ProofError(str(error)) from None
        header = kit.header(corner.family)
        arcs = {}

        def arcs_of(cell):
            if cell not in arcs:
                arcs[cell] = cell_arcs(kit, corner, cell, flow.refined)[1]
            return arcs[cell]
        for rank, path in enumerate(paths, 1):
            check_net_loads(written, connections, path, float(settings["output_load_pf"]))
            label = f"{corner.name} path {rank} {path.start} to {path.end}"
            chains.append(build_chain(flow, kit, corner, header, path, connections, slowest, arcs_of, label))
            owners.append((corner, rank, path))
    write_csv(folder / "mapping.csv", MAPPING_COLUMNS, rows)
    write_csv(folder / "sdf.csv", SDF_COLUMNS, sdf_rows)
    missed = sdf_misses(sdf_rows)
    if missed:
        raise ProofError("the SDF read back moves an arrival past its rounding: " + "; ".join(
            f"{row[0]} path {row[1]} to {row[2]} by {float(row[5]):.2e} ns" for row in missed))

    cache = os.environ.get("OXDROOP_CACHE", str(ROOT / "build" / "cache"))
    blocks = [ChainBlock(chain.name, [chain], flow.supply_tolerance, cache) for chain in chains]
    results = runner.run_blocks(blocks, workers, out / "run", "path chains", block_function=chain_block) \
        if blocks else []
    path_rows = []
    for (corner, rank, path), chain, (result,) in zip(owners, chains, results):
        cells = " ".join(f"{point.instance}:{short_name(point.cell)}" for point in path.points[0::2])
        row = [corner.name, rank, path.start, path.end, path.points[1].edge, path.endpoint.edge, cells,
               " ".join(chain.states), repr(path.arrival)]
        if isinstance(result, str):
            row += ["", "", repr(float(settings["bound_pct"])), result]
        else:
            chain_ns = float(result) * 1e9
            row += [repr(chain_ns), repr(path_error(path.arrival, chain_ns)), repr(float(settings["bound_pct"])), ""]
        path_rows.append(row)
    write_csv(folder / "paths.csv", PATH_COLUMNS, path_rows)
    write_report(folder, rows, path_rows, sdf_rows)
    return rows, path_rows


def map_released(flow, out, library_of, corners):
    """Each released library mapped where it can map the design; the others listed with what they lack."""
    folder = out / "proof"
    rows, _ = map_libraries(flow, corners, library_of, folder, "released")
    write_csv(folder / "released.csv", MAPPING_COLUMNS, rows)
    return rows


def sdf_figures(corner, paths, back):
    if [(path.start, path.end) for path in paths] != [(path.start, path.end) for path in back]:
        raise ProofError(f"{corner.name}: the SDF session reports other paths than the first session")
    rows = []
    for rank, (path, annotated) in enumerate(zip(paths, back), 1):
        # Each arc's SDF value is rounded to the report's last digit.
        bound = 0.5 * 10 ** -timing.DIGITS * len(path.points)
        rows.append([corner.name, rank, path.end, repr(path.arrival), repr(annotated.arrival),
                     repr(annotated.arrival - path.arrival), repr(bound)])
    return rows


def sdf_misses(rows):
    return [row for row in rows if abs(float(row[5])) > float(row[6])]


def write_report(folder, mapping, paths, sdf):
    lines = ["# Proof", "", "## Mapping of acc4", "", "| Corner | Library | Mapped | Cells | Lacks |",
             "|---|---|---|---|---|"]
    lines += [f"| {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[4]} |" for row in mapping]
    lines += ["", "## Timed paths", "", "| Corner | Path | From | To | Edges | OpenSTA | ngspice | Error | Bound |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in paths:
        chain = f"{float(row[9]):.4f} ns" if row[9] else row[12]
        error = f"{float(row[10]):+.2f}%" if row[10] else "failed"
        lines.append(f"| {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[4]} to {row[5]} | "
                     f"{float(row[8]):.4f} ns | {chain} | {error} | {float(row[11]):.1f}% |")
    lines += ["", "## SDF read back", "", "| Corner | Path | Without SDF | With SDF | Difference | Bound |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {row[0]} | {row[1]} | {float(row[3]):.6f} ns | {float(row[4]):.6f} ns | {float(row[5]):.1e} ns | "
              f"{float(row[6]):.1e} ns |" for row in sdf]
    (folder / "proof.md").write_text("\n".join(lines) + "\n")
