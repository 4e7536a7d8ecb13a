import csv
import shutil
import sys
from dataclasses import dataclass, field

import numpy

from . import interp
from .arcs import ENABLE, cell_arcs, parsed
from .bench import circuit, work
from .bench.reduce import MeasureError, fraction_time
from .bench.runner import run_blocks
from .config import full_name, short_name
from .kit import KitError
from .liberty.reader import read_waveforms, read_written
from .planning import (MODELS, PlanError, bench_options, block_for, cell_circuit, full_ramp, heldout_points,
                       kit_guess, netlist_path, point_request, thresholds)
from .sweep import sweep_points, swept_arcs
from .validation import interval_ends, table_error

MATCH_TIME = 1e-15  # seconds, between a waveform's crossing and the table value it was written beside
LOAD_MATCH = 1e-9  # pF, between a written load index and the arc's external loads plus the pin's own

PLAYBACK_COLUMNS = ["corner", "cell", "arc", "edge", "check", "slew", "load", "receiver_capacitance", "state",
                    "predicted", "chain", "error"]
RAMP_COLUMNS = ["corner", "cell", "pin", "related_pin", "timing_sense", "timing_type", "edge", "point", "slew", "load",
                "table_delay_s", "transition", "ecsm_s", "ramp_s", "error"]
# the side states of each table point with the largest delay and with the largest transition
STATE_COLUMNS = ["corner", "cell", "arc", "edge", "point", "state", "transition_state"]
RECEIVER_COLUMNS = ["corner", "cell", "load_pf", "slew", "edge", "threshold_capacitance_pf", "swing_capacitance_pf",
                    "least_load_pf"]


class PlaybackError(Exception):
    pass


# WAVEFORMS
def waveform_at(waveforms, slew, load):
    """The crossing time of each fraction, interpolated bilinearly at an off-grid point."""
    return [interp.bilinear(waveforms.index_1, waveforms.index_2, waveforms.times[:, :, position], slew, load)
            for position in range(len(waveforms.fractions))]


def monotone_problem(fractions, times, rising):
    steps = numpy.diff(numpy.asarray(times, float))
    if rising and numpy.all(steps > 0) or not rising and numpy.all(steps < 0):
        return None
    return (f"the waveform's times {[f'{value * 1e12:.3f}' for value in times]} ps do not "
            f"{'rise' if rising else 'fall'} with the fractions {list(fractions)}")


def pwl_points(fractions, times, rising):
    """The waveform in time order as (time, share of the supply), from the rail before its first fraction to the
    rail after its last, each reached along the slope of the segment next to it."""
    problem = monotone_problem(fractions, times, rising)
    if problem:
        raise PlaybackError(problem)
    points = sorted((float(moment), float(fraction)) for moment, fraction in zip(times, fractions))
    start, end = (0.0, 1.0) if rising else (1.0, 0.0)
    (t_first, v_first), (t_next, v_next) = points[0], points[1]
    (t_before, v_before), (t_last, v_last) = points[-2], points[-1]
    before = t_first - (v_first - start) * (t_next - t_first) / (v_next - v_first)
    after = t_last + (end - v_last) * (t_last - t_before) / (v_last - v_before)
    return [(before, start)] + points + [(after, end)]


def crossing(points, level):
    """When a waveform in time order first reaches a level."""
    for (t_a, v_a), (t_b, v_b) in zip(points, points[1:]):
        if min(v_a, v_b) <= level <= max(v_a, v_b) and v_a != v_b:
            return t_a + (level - v_a) * (t_b - t_a) / (v_b - v_a)
    raise PlaybackError(f"the waveform never reaches {level:g} of the supply")


def ramp_times(fractions, ramp, rising):
    """A straight ramp of a full swing over ramp seconds, as crossing times of the fractions."""
    return [fraction * ramp if rising else (1.0 - fraction) * ramp for fraction in fractions]


# RECEIVER
@dataclass(frozen=True)
class Setup:
    flow: object
    kit: object
    receiver: circuit.Receiver
    load: float  # farads on the receiver's output
    count: int
    margin: float
    seed: int


def setup_of(flow, kit, corner):
    settings = flow.playback
    cell = full_name(settings["receiver"])
    kit_cell = kit.cell(corner.family, cell)
    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or \
            [parsed(kit_cell.pins[outputs[0]].function, cell).evaluate({inputs[0]: level}) for level in (0, 1)] != \
            [0, 1]:
        raise PlaybackError(f"{short_name(cell)} is not a buffer of one input, so it cannot be the receiver")
    receiver = circuit.Receiver(cell, str(netlist_path(cell)), inputs[0], circuit.RECEIVER_OUTPUT)
    return Setup(flow, kit, receiver, float(settings["receiver_load_ff"]) * 1e-15, int(settings["points"]),
                 float(settings["load_margin"]), int(flow.seeds["playback"]))


def receiver_arc(setup, corner):
    kit_cell, arcs = cell_arcs(setup.kit, corner, setup.receiver.cell, setup.flow.refined)
    return kit_cell, arcs[0]


def playback_deck(setup, corner):
    base = setup.flow.corner(corner.family)
    return circuit.playback_circuit(setup.receiver, base.name, str(MODELS), base.process, base.temp, base.vdd,
                                    bench_options(setup.flow), len(setup.flow.fractions) + 2).deck


def playback_request(setup, corner, header, points, name, table):
    """A run of a waveform of (time, share) points into the receiver, sized from the kit's receiver tables."""
    lower, upper, input_threshold, _ = thresholds(header)
    kit_cell, arc = receiver_arc(setup, corner)
    start = points[0][0]
    slew = abs(crossing(points, upper) - crossing(points, lower)) / header.slew_derate_from_library / header.time_unit
    delay, transition = kit_guess(kit_cell, arc, slew, setup.load / header.capacitive_load_unit)
    params = {"cload_receiver": setup.load}
    for position, (moment, level) in enumerate(points, start=1):
        params[f"d{position}"] = moment - start
        params[f"l{position}"] = level
    return work.Request(name=name, table=table, params=params, ramp=points[-1][0] - start, input=setup.receiver.input,
                        output=setup.receiver.output, input_threshold=input_threshold,
                        precursor_limit=min(lower, 1.0 - upper), delay_guess=delay * header.time_unit,
                        transition_guess=transition * header.time_unit, kind=work.PLAYBACK)


def stage_delay(value, header):
    """The receiver's delay from its input's threshold crossing to its output's, and the input's charge until
    its threshold crossing."""
    if value.failed:
        raise PlaybackError(value.error)
    if len(value.edges) != 1:
        raise PlaybackError(f"the playback run has {len(value.edges)} edges, not 1")
    edge = value.edges[0]
    _, _, _, output_threshold = thresholds(header)
    return fraction_time(edge.crossings, output_threshold) - edge.input_time, edge


@dataclass
class Receiving:
    corner: object
    header: object
    capacitance: dict = field(default_factory=dict)  # by driver output edge: threshold charge over its voltage
    swing: dict = field(default_factory=dict)  # the bench's own measure: charge over the whole swing
    slew: float = 0.0


def receiver_blocks(setup, corners, headers):
    blocks, owners = [], []
    for corner in corners:
        header = headers[corner.name]
        kit_cell, arc = receiver_arc(setup, corner)
        slew = float(arc.index_1[0])
        ramp = full_ramp(slew, header)
        points = []
        for edge in ("rise", "fall"):
            waveform = pwl_points(setup.flow.fractions, ramp_times(setup.flow.fractions, ramp, edge == "rise"),
                                  edge == "rise")
            points.append(playback_request(setup, corner, header, waveform,
                                           f"receiver {edge} at slew {slew:g} {corner.name}", f"receiver/{corner.name}"))
        blocks.append(block_for(f"receiver {corner.name}", setup.receiver.cell, corner, header,
                                playback_deck(setup, corner), points, setup.flow))
        owners.append(Receiving(corner, header, slew=slew))
    return blocks, owners


def receiving(owners, results):
    for owner, values in zip(owners, results):
        _, _, input_threshold, _ = thresholds(owner.header)
        for edge, value in zip(("rise", "fall"), values):
            _, measured = stage_delay(value, owner.header)
            owner.capacitance[edge] = measured.threshold_charge / (value.supply * input_threshold)
            owner.swing[edge] = measured.charge / value.supply
    return {owner.corner.name: owner for owner in owners}


# POINTS
def least_load(setup, received, edge, header):
    """The least load in library units that the chain can build: a margin over the receiver's capacitance."""
    return setup.margin * received.capacitance[edge] / header.capacitive_load_unit


def drawn_points(setup, arc, edge, corner, least):
    """Off-grid points of one table and edge, drawn as the held-out points are, on the loads above the least."""
    loads = [least] + [float(load) for load in arc.index_2 if load > least]
    if len(loads) < 2:
        raise PlaybackError(f"{arc.name}: no load of the grid lies above {least:g}, the least the chain can build")
    return heldout_points(arc.index_1, numpy.array(loads), setup.count, setup.seed,
                          f"{arc.name}/{edge}/{corner.name}/playback")


def not_played(arc, least):
    """The load intervals of a table that lie below the least load, whole or in part."""
    below = [float(load) for load in arc.index_2 if load < least]
    return (below[0], least) if below else None


# CELLS
@dataclass
class Table:
    """One arc and output edge of a written cell, with what its playback needs."""
    cell: str
    corner: object
    arc: object
    edge: str
    waveforms: object
    delays: numpy.ndarray  # the written cell_rise or cell_fall, in seconds
    transitions: numpy.ndarray  # the written transition, in the library's unit
    own: float  # what the written load index adds to the external load

    @property
    def label(self):
        return f"{short_name(self.cell)} {self.arc.related} to {self.arc.output} {self.edge} at {self.corner.name}"


def written_tables(setup, corner, path):
    """Every arc and edge with ECSM waveforms of every cell in a written library."""
    try:
        written = read_written(path)
        waveforms = read_waveforms(path)
    except KitError as error:
        raise PlaybackError(str(error)) from None
    tables = []
    for cell in sorted(written.cells):
        own_cell = written.cells[cell]
        kit_cell, arcs = swept_arcs(setup.flow, setup.kit, corner, cell)
        for arc in arcs:
            groups = [timing for timing in own_cell.timing.get(arc.output, ())
                      if timing.related_pin == arc.related and timing.timing_sense == arc.sense
                      and timing.timing_type == arc.timing_type]
            if len(groups) != 1:
                raise PlaybackError(f"{path}: {arc.name} has {len(groups)} timing groups, not 1")
            for edge in arc.edges:
                key = (cell, arc.output, arc.related, arc.sense, arc.timing_type, edge)
                if key not in waveforms:
                    raise PlaybackError(f"{path}: {short_name(cell)} {arc.related} to {arc.output} {arc.sense} "
                                        f"{arc.timing_type} has no ECSM waveforms in its {edge}_transition")
                own = 0.0
                if kit_cell.pins[arc.output].three_state:
                    own = getattr(own_cell.pins[arc.output], f"{edge}_capacitance")
                found = waveforms[key]
                if found.fractions != tuple(setup.flow.fractions) or \
                        found.times.shape[:2] != (len(arc.index_1), len(arc.index_2)) or \
                        not numpy.allclose(found.index_1, arc.index_1, rtol=1e-9, atol=0.0) or \
                        not numpy.allclose(found.index_2 - own, arc.index_2, rtol=0.0, atol=LOAD_MATCH):
                    raise PlaybackError(f"{path}: the ECSM waveforms of {arc.name} {edge} are not on the arc's grid "
                                        "and the flow's fractions")
                timing = groups[0]
                delays = numpy.asarray(timing.tables[f"cell_{edge}"].values) * written.time_unit
                transitions = numpy.asarray(timing.tables[f"{edge}_transition"].values)
                tables.append(Table(cell, corner, arc, edge, found, delays, transitions, own))
    return tables


def grid_problems(table, header):
    """Grid points whose waveform does not cross the delay and slew thresholds at the values of the tables
    written beside it, which a scaled, swapped or transposed waveform would not."""
    lower, upper, _, output_threshold = thresholds(header)
    fractions = list(table.waveforms.fractions)
    problems = []
    for i, j in numpy.ndindex(*table.delays.shape):
        points = sorted(zip(table.waveforms.times[i, j], fractions))
        delay = crossing(points, output_threshold)
        slew = abs(crossing(points, upper) - crossing(points, lower)) / header.slew_derate_from_library
        written_slew = table.transitions[i, j] * header.time_unit
        if abs(delay - table.delays[i, j]) > MATCH_TIME or abs(slew - written_slew) > MATCH_TIME:
            problems.append({"slew": float(table.arc.index_1[i]), "load": float(table.arc.index_2[j]),
                             "error": f"the waveform at point {i} {j} crosses the delay threshold at "
                                      f"{delay * 1e12:.4f} ps and spans {slew * 1e12:.4f} ps between the slew "
                                      f"thresholds, where cell_{table.edge} holds {table.delays[i, j] * 1e12:.4f} ps "
                                      f"and {table.edge}_transition {written_slew * 1e12:.4f} ps"})
    return problems


def ramp_positions(arc, pattern, sweep_pattern):
    """Where the ramp error is found: every point of a table, or the sweep's points."""
    if pattern == "table":
        return list(numpy.ndindex(len(arc.index_1), len(arc.index_2)))
    return sweep_points(arc, sweep_pattern)


# CHAIN
def chain_deck(setup, table, netlists=None):
    kit_cell = setup.kit.cell(table.corner.family, table.cell)
    return cell_circuit(kit_cell, table.corner, setup.flow, netlists, setup.receiver, table.arc.output).deck


def chain_request(setup, table, header, state, slew, extra, name):
    """The driver's own run at the point with the receiver on its output, timed at the receiver's output."""
    kit_cell = setup.kit.cell(table.corner.family, table.cell)
    request = point_request(table.arc, kit_cell, state, slew, extra, header, name)
    receiver_cell, receiving_arc = receiver_arc(setup, table.corner)
    delay, transition = kit_guess(receiver_cell, receiving_arc, request.transition_guess / header.time_unit,
                                  setup.load / header.capacitive_load_unit)
    return request.but(output=setup.receiver.output, params={**request.params, "cload_receiver": setup.load},
                       delay_guess=request.delay_guess + delay * header.time_unit,
                       transition_guess=max(request.transition_guess, transition * header.time_unit))


def read_states(path):
    """The side states of every table point with the largest delay and with the largest transition, by corner, cell,
    arc and edge, as characterisation found them."""
    if not path.is_file():
        raise PlaybackError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != STATE_COLUMNS:
            raise PlaybackError(f"{path}:1 has the columns {reader.fieldnames}, not {STATE_COLUMNS}")
        for line, row in enumerate(reader, start=2):
            try:
                i, j = (int(value) for value in row["point"].split())
                states = (int(row["state"]), int(row["transition_state"]))
            except (AttributeError, TypeError, ValueError):
                raise PlaybackError(f"{path}:{line} does not give a point as two indices and two states") from None
            found.setdefault((row["corner"], row["cell"], row["arc"], row["edge"]), {})[(i, j)] = states
    return found


def chain_states(table, slew, load, slowest):
    """The side states that were slowest for a table at the four grid points around an off-grid point, for its
    edge."""
    grid = slowest.get((table.corner.name, table.cell, table.arc.name, table.edge))
    if grid is None:
        raise PlaybackError(f"validate/states.csv holds no slowest states of {table.label}")
    around = [(i, j) for i in interval_ends(table.arc.index_1, slew) for j in interval_ends(table.arc.index_2, load)]
    if any(point not in grid for point in around):
        raise PlaybackError(f"validate/states.csv lacks a point around slew {slew:g} load {load:g} of {table.label}")
    numbers = sorted({number for point in around for number in grid[point]})
    if any(number >= len(table.arc.states) for number in numbers):
        raise PlaybackError(f"validate/states.csv names a state that {table.arc.name} does not have")
    return [(number, table.arc.states[number]) for number in numbers
            if table.arc.timing_type != ENABLE or table.arc.states[number].edge == table.edge]


def slowest_chain(table, header, values):
    """The latest arrival at the receiver's output over the states, and that state's number."""
    _, _, _, output_threshold = thresholds(header)
    failed = [value.error for _, value in values if value.failed]
    if failed:
        raise PlaybackError("; ".join(failed))
    best = None
    for number, value in values:
        for edge in value.edges:
            if edge.name == table.edge:
                arrival = fraction_time(edge.crossings, output_threshold) - edge.input_time
                if best is None or arrival > best[0]:
                    best = (arrival, number)
    if best is None:
        raise PlaybackError(f"no chain run gives a {table.edge} edge")
    return best


def state_label(state):
    return ",".join(f"{pin}={level}" for pin, level in sorted(state.assignment.items())) or "none"


# STAGE
@dataclass
class Played:
    table: Table
    kind: str  # ramp or gate
    where: tuple  # (i, j) of a ramp point, or (slew, load) of an off-grid point
    placed: float = 0.0  # seconds after the driver input's crossing where the waveform crosses its threshold
    runs: dict = field(default_factory=dict)
    error: str = ""
    capacitance: float | None = None
    chain: list = field(default_factory=list)


def playback(flow, scope, kit, out, workers, library_path, corners, log=sys.stderr):
    folder = out / "playback"
    figures = out / "validate" / "playback.csv"
    shutil.rmtree(folder, ignore_errors=True)
    figures.unlink(missing_ok=True)
    if folder.exists() or figures.exists():
        raise PlaybackError(f"{folder} or {figures} could not be removed")
    folder.mkdir(parents=True)
    if not corners:
        raise PlaybackError(f"scope {scope} has no corner to play back")
    settings = setup_of(flow, kit, corners[0])
    pattern, sweep_pattern = flow.ramp_pattern(scope), flow.sweep_pattern(scope)
    headers = {corner.name: kit.header(corner.family) for corner in corners}
    slowest = read_states(out / "validate" / "states.csv")

    # RECEIVER
    present = [corner for corner in corners if library_path(corner.name).is_file()]
    blocks, owners = receiver_blocks(settings, present, headers)
    received = receiving(owners, run_blocks(blocks, workers, out / "run", "receiver"))
    for corner in present:
        owner = received[corner.name]
        print(f"receiver {short_name(settings.receiver.cell)} at {corner.name}: input capacitance "
              f"{owner.capacitance['rise'] * 1e15:.3f} fF rising and {owner.capacitance['fall'] * 1e15:.3f} fF "
              f"falling to its threshold, {owner.swing['rise'] * 1e15:.3f} fF over the swing", file=log, flush=True)

    # WAVEFORMS
    # A block holds a cell's runs at a corner, because each block loads the models once.
    played, problems, groups = [], [], {}
    for corner in present:
        header = headers[corner.name]
        _, _, input_threshold, _ = thresholds(header)
        for table in written_tables(settings, corner, library_path(corner.name)):
            disagree = grid_problems(table, header)
            problems += [(table, row) for row in disagree]
            rising = table.edge == "rise"
            points, entries = groups.setdefault((corner.name, table.cell), ([], []))
            for i, j in ramp_positions(table.arc, pattern, sweep_pattern):
                entry = Played(table, "ramp", (i, j), placed=float(table.delays[i, j]))
                ecsm = pwl_points(flow.fractions, list(table.waveforms.times[i, j]), rising)
                ramp = full_ramp(float(table.transitions[i, j]), header)
                straight = pwl_points(flow.fractions, ramp_times(flow.fractions, ramp, rising), rising)
                for what, waveform in (("ecsm", ecsm), ("ramp", straight)):
                    points.append(playback_request(settings, corner, header, waveform,
                                                   f"{table.label} {what} at point {i} {j}",
                                                   f"{table.label} {what}"))
                    entries.append((entry, what))
                played.append(entry)
            least = least_load(settings, received[corner.name], table.edge, header)
            for slew, load in drawn_points(settings, table.arc, table.edge, corner, least):
                entry = Played(table, "gate", (slew, load))
                played.append(entry)
                if disagree:
                    # A waveform that disagrees with its own tables is not worth a chain.
                    entry.error = (f"not played back, because its waveforms disagree with its tables at "
                                   f"{len(disagree)} grid points")
                    continue
                try:
                    times = waveform_at(table.waveforms, slew, load + table.own)
                    waveform = pwl_points(flow.fractions, times, rising)
                    entry.placed = crossing(waveform, input_threshold)
                except PlaybackError as error:
                    entry.error = f"at slew {slew:g} load {load:g}: {error}"
                    continue
                points.append(playback_request(settings, corner, header, waveform,
                                               f"{table.label} ecsm at slew {slew:g} load {load:g}",
                                               f"{table.label} gate"))
                entries.append((entry, "ecsm"))
    blocks, owners = [], []
    for (name, cell), (points, entries) in groups.items():
        if points:
            corner = flow.corner(name)
            blocks.append(block_for(f"{short_name(cell)} {name} playback", settings.receiver.cell, corner,
                                    headers[name], playback_deck(settings, corner), points, flow))
            owners.append(entries)
    print(f"playback: {sum(len(block.points) for block in blocks)} waveform runs", file=log, flush=True)
    for entries, values in zip(owners, run_blocks(blocks, workers, out / "run", "playback")):
        for (entry, what), value in zip(entries, values):
            entry.runs[what] = value

    # CHAINS
    blocks, owners = [], []
    by_output = {}
    for entry in played:
        if entry.kind == "gate" and not entry.error:
            header = headers[entry.table.corner.name]
            try:
                _, measured = stage_delay(entry.runs["ecsm"], header)
            except PlaybackError as error:
                entry.error = str(error)
                continue
            _, _, input_threshold, _ = thresholds(header)
            entry.capacitance = measured.threshold_charge / (entry.runs["ecsm"].supply * input_threshold)
            by_output.setdefault((entry.table.cell, entry.table.corner.name, entry.table.arc.output), []).append(entry)
    for entries in by_output.values():
        table = entries[0].table
        header = headers[table.corner.name]
        points, slots = [], []
        for entry in entries:
            slew, load = entry.where
            extra = load - entry.capacitance / header.capacitive_load_unit
            if extra < 0:
                entry.error = (f"at slew {slew:g} load {load:g} the receiver takes {entry.capacitance * 1e15:.3f} fF "
                               "to its threshold, more than the load")
                continue
            try:
                requests = [(number, chain_request(settings, entry.table, header, state, slew, extra,
                                                   f"{entry.table.arc.name}/{number}/chain/{entry.table.edge}"))
                            for number, state in chain_states(entry.table, slew, load, slowest)]
            except PlanError as error:
                entry.error = f"at slew {slew:g} load {load:g}: {error}"
                continue
            points += [request for _, request in requests]
            slots += [(entry, number) for number, _ in requests]
        if points:
            blocks.append(block_for(f"{short_name(table.cell)} {table.arc.output} {table.corner.name} chain", table.cell,
                                    table.corner, header, chain_deck(settings, table), points, flow,
                                    receiver=settings.receiver.netlist))
            owners.append(slots)
    print(f"playback: {sum(len(block.points) for block in blocks)} chain runs", file=log, flush=True)
    for slots, values in zip(owners, run_blocks(blocks, workers, out / "run", "chain")):
        for (entry, number), value in zip(slots, values):
            entry.chain.append((number, value))

    rows, ramps = gate_rows(played, problems, headers), ramp_rows(played, headers)
    write_csv(figures, PLAYBACK_COLUMNS, rows)
    write_csv(folder / "ramp.csv", RAMP_COLUMNS, ramps)
    write_csv(folder / "receiver.csv", RECEIVER_COLUMNS, receiver_rows(settings, received, headers))
    write_report(folder / "playback.md", settings, played, rows, received, headers)
    return rows, ramps


# RESULTS
def gate_rows(played, problems, headers):
    rows = []
    for table, problem in problems:
        rows.append([table.corner.name, short_name(table.cell), table.arc.name, table.edge, "table",
                     repr(problem["slew"]), repr(problem["load"]), "", "", "", "", problem["error"]])
    for entry in played:
        if entry.kind != "gate":
            continue
        table, (slew, load) = entry.table, entry.where
        unit = headers[table.corner.name].time_unit
        row = [table.corner.name, short_name(table.cell), table.arc.name, table.edge, "chain", repr(float(slew)),
               repr(float(load))]
        try:
            if entry.error:
                raise PlaybackError(entry.error)
            stage, _ = stage_delay(entry.runs["ecsm"], headers[table.corner.name])
            arrival, number = slowest_chain(table, headers[table.corner.name], entry.chain)
        except (PlaybackError, MeasureError) as error:
            rows.append(row + ["", "", "", "", str(error)])
            continue
        capacitance = entry.capacitance / headers[table.corner.name].capacitive_load_unit
        rows.append(row + [repr(capacitance), state_label(table.arc.states[number]),
                           repr((entry.placed + stage) / unit), repr(arrival / unit), ""])
    return rows


def ramp_rows(played, headers):
    rows = []
    for entry in played:
        if entry.kind != "ramp":
            continue
        table, (i, j) = entry.table, entry.where
        header = headers[table.corner.name]
        row = [table.corner.name, short_name(table.cell), table.arc.output, table.arc.related, table.arc.sense,
               table.arc.timing_type, table.edge, f"{i} {j}", repr(float(table.arc.index_1[i])),
               repr(float(table.arc.index_2[j])), repr(float(table.delays[i, j])), repr(float(table.transitions[i, j]))]
        try:
            ecsm, _ = stage_delay(entry.runs["ecsm"], header)
            ramp, _ = stage_delay(entry.runs["ramp"], header)
        except (PlaybackError, MeasureError) as error:
            rows.append(row + ["", "", str(error)])
            continue
        rows.append(row + [repr(entry.placed + ecsm), repr(entry.placed + ramp), ""])
    return rows


def receiver_rows(setup, received, headers):
    rows = []
    for name, owner in sorted(received.items()):
        unit = headers[name].capacitive_load_unit
        for edge in ("rise", "fall"):
            rows.append([name, short_name(setup.receiver.cell), repr(setup.load / unit), repr(owner.slew), edge,
                         repr(owner.capacitance[edge] / unit), repr(owner.swing[edge] / unit),
                         repr(least_load(setup, owner, edge, headers[name]))])
    return rows


def write_csv(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(columns)
        table.writerows(rows)


# VERDICTS OF THE STORED FIGURES
def judged(row, time_unit, flow):
    """A chain row's error and bound in the library's time unit, or the failure text of a point that has none."""
    if row["error"]:
        return row["error"], None
    return table_error(float(row["predicted"]), float(row["chain"]), float(flow.accuracy["table_pct"]),
                       float(flow.accuracy["table_ps"]) * 1e-12 / time_unit)


def describe_row(row, error, bound):
    where = f"{row['arc']} {row['edge']} at slew {float(row['slew']):.4g} load {float(row['load']):.4g}"
    if bound is None:
        return f"{where}: {error}"
    return (f"{where}: ECSM playback {float(row['predicted']) * 1000:.2f} ps against the chain's "
            f"{float(row['chain']) * 1000:.2f} ps ({row['state']}), {error * 1000:.2f} ps against {bound * 1000:.2f} ps")


def write_report(path, setup, played, rows, received, headers):
    lines = ["# Playback", "",
             f"Each ECSM waveform is played as a PWL source into an extracted {short_name(setup.receiver.cell)} "
             f"loaded by {setup.load * 1e15:g} fF. At {setup.count} off-grid points a table and output edge the "
             "interpolated waveform's arrival at the receiver's output is compared with the transistor-level chain, "
             "the driver's extracted netlist driving the receiver's. The bound is 5% of the chain's arrival or 2 ps, "
             "whichever is larger, and arrivals are timed from the driver input's threshold crossing.", "",
             "## Receiver", "",
             "The input capacitance is the charge into the receiver's input until its threshold crossing, over the "
             "voltage there, for a ramp at the smallest slew of its grid. The whole swing's charge over the supply is "
             "the bench's own measure of a pin. No point is played below the least load, which is "
             f"{setup.margin:g} times the capacitance to the threshold.", "",
             "| corner | edge | slew (ns) | to the threshold (fF) | over the swing (fF) | least load (fF) |",
             "|---|---|---|---|---|---|"]
    for name, owner in sorted(received.items()):
        unit = headers[name].capacitive_load_unit
        for edge in ("rise", "fall"):
            lines.append(f"| {name} | {edge} | {owner.slew:g} | {owner.capacitance[edge] * 1e15:.3f} | "
                         f"{owner.swing[edge] * 1e15:.3f} | "
                         f"{least_load(setup, owner, edge, headers[name]) * unit * 1e15:.3f} |")

    lines += ["", "## Loads not played back", "",
              "The held-out gate covers these loads.", "",
              "| cell | corner | arc | edge | loads (fF) |", "|---|---|---|---|---|"]
    seen = set()
    for entry in played:
        table = entry.table
        key = (table.cell, table.corner.name, table.arc.name, table.edge)
        if key in seen:
            continue
        seen.add(key)
        header = headers[table.corner.name]
        span = not_played(table.arc, least_load(setup, received[table.corner.name], table.edge, header))
        if span:
            low, high = (value * header.capacitive_load_unit * 1e15 for value in span)
            lines.append(f"| {short_name(table.cell)} | {table.corner.name} | {table.arc.name} | {table.edge} | "
                         f"{low:.3f} to {high:.3f} |")

    lines += ["", "## Gate", "",
              "The worst point of each cell and corner, by its error over its bound.", "",
              "| cell | corner | points | past the bound | worst |", "|---|---|---|---|---|"]
    cells = {}
    for row in rows:
        cells.setdefault((row[1], row[0]), []).append(dict(zip(PLAYBACK_COLUMNS, row)))
    for (cell, corner), found in sorted(cells.items()):
        unit = headers[corner].time_unit
        verdicts = [(item,) + judged(item, unit, setup.flow) for item in found]
        missed = [entry for entry in verdicts if entry[2] is None or entry[1] > entry[2]]
        worst = next((entry for entry in verdicts if entry[2] is None), None) or \
            max(verdicts, key=lambda entry: entry[1] / entry[2])
        lines.append(f"| {cell} | {corner} | {len(found)} | {len(missed)} | {describe_row(*worst)} |")
    path.write_text("\n".join(lines) + "\n")


def misses(rows, headers, flow):
    """Every stored row past its bound or without a figure, as a line."""
    found = []
    for row in rows:
        item = dict(zip(PLAYBACK_COLUMNS, row))
        error, bound = judged(item, headers[item["corner"]].time_unit, flow)
        if bound is None or error > bound:
            found.append(f"{item['cell']} {item['corner']} {describe_row(item, error, bound)}")
    return found
