import hashlib
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from numpy.random import PCG64, Generator

from . import function, interp
from .bench import circuit
from .bench.reduce import fraction_time, level_voltage
from .bench.runner import edge_figures, run_blocks
from .config import ROOT, full_name, kit_file, short_name
from .kit import Kit

MODELS = kit_file("libs.tech", "combined", "sky130.lib.spice")
EDGES = ("rise", "fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
STATES_PER_BLOCK = 3


class CharacteriseError(Exception):
    pass


@dataclass
class Arc:
    cell: str
    output: str
    related: str
    sense: str
    states: list
    index_1: numpy.ndarray
    index_2: numpy.ndarray
    tables: dict = field(default_factory=dict)
    ecsm: dict = field(default_factory=dict)
    slowest: dict = field(default_factory=dict)
    precursor: dict = field(default_factory=dict)
    heldout: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    @property
    def name(self):
        return f"{short_name(self.cell)}/{self.related}-{self.output}/{self.sense}"


@dataclass
class CellModel:
    cell: str
    corner: str
    kit_cell: object
    arcs: list
    capacitance: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    heldout: list = field(default_factory=list)
    convergence: list = field(default_factory=list)
    transients: int = 0


# SETTINGS
def thresholds(header):
    lower = header.slew_lower_threshold_pct_rise / 100.0
    upper = header.slew_upper_threshold_pct_rise / 100.0
    if (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) != \
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise):
        raise CharacteriseError("rise and fall slew thresholds differ, which the bench does not handle")
    if header.input_threshold_pct_rise != header.input_threshold_pct_fall or \
            header.output_threshold_pct_rise != header.output_threshold_pct_fall:
        raise CharacteriseError("rise and fall delay thresholds differ, which the bench does not handle")
    return lower, upper, header.input_threshold_pct_rise / 100.0, header.output_threshold_pct_rise / 100.0


def full_ramp(slew, header):
    lower, upper, _, _ = thresholds(header)
    return slew * header.time_unit * header.slew_derate_from_library / (upper - lower)


NETLISTS = ROOT / "tests" / "cases" / "cells"


def netlist_path(cell, folder=None):
    return (Path(folder or NETLISTS) / f"{full_name(cell)}.spice").resolve()


def bench_options(flow):
    return dict(flow.data.get("spice", {}).get("options", {}))


# ARCS
def combinational_arcs(kit, corner, cell, refined):
    kit_cell = kit.cell(corner.name, cell)
    arcs = []
    for output, pin in sorted(kit_cell.pins.items()):
        if pin.direction != "output" or not pin.function:
            continue
        expression = function.parse(pin.function)
        inputs = sorted(name for name, other in kit_cell.pins.items() if other.direction == "input")
        for related in expression.inputs:
            states = function.side_states(expression, inputs, related)
            key = f"{output}.{related}"
            grid = refined.get(short_name(cell), {}).get(corner.name, {}).get(key)
            if grid:
                index_1, index_2 = numpy.array(grid["index_1"]), numpy.array(grid["index_2"])
            else:
                index_1, index_2 = kit.grid(corner.name, cell, output, related)
            for sense in ("positive_unate", "negative_unate"):
                chosen = [state for state in states if state.sense == sense]
                if chosen:
                    arcs.append(Arc(kit_cell.name, output, related, sense, chosen,
                                    numpy.array(index_1, float), numpy.array(index_2, float)))
    return kit_cell, arcs


def kit_guess(kit_cell, arc, slew, load):
    delays, transitions = [], []
    for timing in kit_cell.timing.get(arc.output, []):
        if timing.related_pin != arc.related:
            continue
        for name, table in timing.tables.items():
            if table.index_1 is None or table.index_2 is None:
                continue
            value = interp.bilinear(table.index_1, table.index_2, table.values, slew, load)
            (delays if name.startswith("cell_") else transitions).append(value)
    if not delays or not transitions:
        raise CharacteriseError(f"{arc.name}: the kit has no table to size the window from")
    return max(delays), max(transitions)


def point_request(arc, kit_cell, state, slew, load, header, corner, table, extra=None):
    lower, upper, input_threshold, _ = thresholds(header)
    params = {}
    for pin, level in state.assignment.items():
        params[f"from_{pin.lower()}"] = float(level)
        params[f"to_{pin.lower()}"] = float(level)
    params[f"from_{arc.related.lower()}"] = 0.0
    params[f"to_{arc.related.lower()}"] = 1.0
    for pin, other in kit_cell.pins.items():
        if other.direction == "output":
            params[f"cload_{pin.lower()}"] = (load if pin == arc.output else 0.0) * header.capacitive_load_unit
    delay, transition = kit_guess(kit_cell, arc, slew, load)
    state_name = ",".join(f"{pin}={level}" for pin, level in sorted(state.assignment.items())) or "none"
    request = {
        "name": f"{arc.name} [{state_name}] slew {slew:g} load {load:g}",
        "table": table, "params": params, "ramp": full_ramp(slew, header),
        "input": arc.related, "output": arc.output,
        "input_threshold": input_threshold, "precursor_limit": min(lower, 1.0 - upper),
        "delay_guess": delay * header.time_unit, "transition_guess": transition * header.time_unit,
    }
    if extra:
        request.update(extra)
    return request


def block_for(name, cell, corner, header, deck, points, flow, netlists=None):
    lower, upper, _, output_threshold = thresholds(header)
    return {"name": name, "deck": deck, "root": str(ROOT), "points": points, "family": corner.family,
            "process": corner.process, "vdd": corner.vdd, "models": str(MODELS),
            "netlist": str(netlist_path(cell, netlists)), "cache": os.environ.get("OXDROOP_CACHE", str(ROOT / "build" / "cache")),
            "doublings": int(flow.bench["window_doublings"]), "supply_tolerance": flow.supply_tolerance,
            "slew_lower": lower, "slew_upper": upper, "output_threshold": output_threshold}


def cell_circuit(kit_cell, corner, flow, netlists=None):
    inputs = sorted(name for name, pin in kit_cell.pins.items() if pin.direction == "input")
    outputs = sorted(name for name, pin in kit_cell.pins.items() if pin.direction == "output")
    return circuit.comb_circuit(kit_cell.name, corner.name, str(netlist_path(kit_cell.name, netlists)), str(MODELS),
                                corner.process, corner.temp, corner.vdd, inputs, outputs,
                                bench_options(flow))


# TABLES
def slowest(results, output_rising, figures):
    """Pick the state whose edge of the given direction has the largest delay."""
    best = None
    for state_index, result in enumerate(results):
        for edge in result["edges"]:
            if edge["output_rising"] != output_rising:
                continue
            delay, transition = figures(edge)
            if best is None or delay > best[0]:
                best = (delay, transition, state_index, edge, result["supply"])
    if best is None:
        raise CharacteriseError("no edge of that direction in the runs")
    return best


def wrong_direction(arc, results):
    wrong = []
    for state, result in zip(arc.states, results):
        if "error" in result:
            continue
        for edge in result["edges"]:
            expected = edge["input_rising"] == (arc.sense == "positive_unate")
            if edge["output_rising"] != expected:
                wrong.append(f"{arc.name} [{state.assignment}]: the output moved against the {arc.sense} sense")
    return wrong


def ecsm_times(edge, fractions, supply, time_unit):
    times = []
    for fraction in fractions:
        moment = fraction_time(edge["crossings"], fraction)
        readback = level_voltage(edge["crossings"], supply, moment)
        if abs(readback - fraction * supply) > 1e-3 * fraction * supply:
            raise CharacteriseError(f"ECSM crossing at {fraction} reads back {readback:.6f} V, "
                                    f"not {fraction * supply:.6f} V")
        times.append((moment - edge["input_time"]) / time_unit)
    return times


def fill_arc(arc, grid_results, header, fractions):
    lower, upper, _, output_threshold = thresholds(header)
    derate = header.slew_derate_from_library

    def figures(edge):
        return edge_figures(edge, lower, upper, output_threshold)

    shape = (len(arc.index_1), len(arc.index_2))
    for name in TABLES:
        arc.tables[name] = numpy.zeros(shape)
    for edge_name in EDGES:
        arc.ecsm[edge_name] = [[None] * shape[1] for _ in range(shape[0])]
        arc.slowest[edge_name] = numpy.zeros(shape, dtype=int)
    for (i, j), results in grid_results.items():
        failed = [result["error"] for result in results if "error" in result]
        failed += wrong_direction(arc, results)
        if failed:
            arc.errors.extend(failed)
            continue
        for state_index, result in enumerate(results):
            for edge in result["edges"]:
                edge_name = "rise" if edge["output_rising"] else "fall"
                held = arc.precursor.get(edge_name)
                if held is None or edge["precursor"] > held["volts"]:
                    arc.precursor[edge_name] = {"volts": edge["precursor"], "state": state_index,
                                                "slew": float(arc.index_1[i]), "load": float(arc.index_2[j])}
        for edge_name in EDGES:
            delay, transition, state_index, edge, supply = slowest(results, edge_name == "rise", figures)
            arc.tables[f"cell_{edge_name}"][i, j] = delay / header.time_unit
            arc.tables[f"{edge_name}_transition"][i, j] = transition / derate / header.time_unit
            arc.ecsm[edge_name][i][j] = ecsm_times(edge, fractions, supply, header.time_unit)
            arc.slowest[edge_name][i, j] = state_index


# HELD-OUT POINTS
def heldout_points(index_1, index_2, count, seed, label):
    digest = hashlib.sha256(label.encode()).digest()
    generator = Generator(PCG64([seed, int.from_bytes(digest[:8], "little")]))
    points = []

    def inside(index, interval):
        low, high = index[interval], index[interval + 1]
        return low + (high - low) * generator.uniform(0.1, 0.9)

    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    points.append((inside(index_1, last_1), inside(index_2, last_2)))
    points.append((inside(index_1, 0), inside(index_2, 0)))
    while len(points) < count:
        points.append((inside(index_1, int(generator.integers(0, last_1 + 1))),
                       inside(index_2, int(generator.integers(0, last_2 + 1)))))
    return points


def table_error(table_value, simulated, bound_pct, bound_time):
    error = abs(table_value - simulated)
    return error, max(bound_pct / 100.0 * abs(simulated), bound_time)


# PIPELINE
@dataclass
class Plan:
    flow: object
    header: object
    corner: object
    kit_cell: object
    arcs: list
    deck: str
    blocks: list
    owners: list
    netlists: object


def plan_cell(flow, kit, header, corner, cell, netlists=None):
    kit_cell, arcs = combinational_arcs(kit, corner, cell, flow.refined)
    deck = cell_circuit(kit_cell, corner, flow, netlists).deck
    seed = int(flow.seeds["heldout"])
    count = int(flow.accuracy["heldout_points"])
    blocks, owners = [], []
    for arc in arcs:
        arc.heldout = heldout_points(arc.index_1, arc.index_2, count, seed, f"{arc.name}/{corner.name}")
        # Three side states a block at most, so that one arc with many states (C1 of a221oi_2)
        # does not hold the last worker long after the others have finished.
        for first in range(0, len(arc.states), STATES_PER_BLOCK):
            points, block_owners = [], []
            for state_index in range(first, min(first + STATES_PER_BLOCK, len(arc.states))):
                state = arc.states[state_index]
                for i, slew in enumerate(arc.index_1):
                    for j, load in enumerate(arc.index_2):
                        table = f"{arc.name}/{state_index}"
                        points.append(point_request(arc, kit_cell, state, slew, load, header, corner, table))
                        block_owners.append((arc, "grid", (i, j), state_index))
                for position, (slew, load) in enumerate(arc.heldout):
                    table = f"{arc.name}/{state_index}/heldout"
                    points.append(point_request(arc, kit_cell, state, slew, load, header, corner, table))
                    block_owners.append((arc, "heldout", position, state_index))
            blocks.append(block_for(f"{arc.name} states {first}+ {corner.name}", kit_cell.name, corner, header,
                                    deck, points, flow, netlists))
            owners.append(block_owners)
    return Plan(flow, header, corner, kit_cell, arcs, deck, blocks, owners, netlists)


def assemble(plan, block_results, validate):
    collected = {}
    for block_owners, results in zip(plan.owners, block_results):
        for (arc, kind, where, state_index), value in zip(block_owners, results):
            slots = collected.setdefault((id(arc), kind), {})
            slots.setdefault(where, [None] * len(arc.states))[state_index] = value
    total = sum(len(block["points"]) for block in plan.blocks)
    model = CellModel(plan.kit_cell.name, plan.corner.name, plan.kit_cell, plan.arcs, transients=total)
    for arc in plan.arcs:
        fill_arc(arc, collected[(id(arc), "grid")], plan.header, plan.flow.fractions)
        model.errors.extend(arc.errors)
    model.capacitance = pin_capacitance(plan.arcs, {id(arc): collected[(id(arc), "grid")] for arc in plan.arcs})
    if not model.errors and validate:
        model.heldout = compare_heldout(plan.arcs, collected, plan.header, plan.flow)
    return model


def run_plans(plans, jobs, run_root, log, validate=True):
    for plan in plans:
        total = sum(len(block["points"]) for block in plan.blocks)
        print(f"{short_name(plan.kit_cell.name)} {plan.corner.name}: {total} transients", file=log, flush=True)
    blocks = [block for plan in plans for block in plan.blocks]
    results = iter(run_blocks(blocks, jobs, run_root))
    models = [assemble(plan, [next(results) for _ in plan.blocks], validate) for plan in plans]
    if validate:
        checked = [(plan, model) for plan, model in zip(plans, models) if not model.errors]
        samples = [convergence_blocks(plan) for plan, _ in checked]
        results = iter(run_blocks([block for blocks, _ in samples for block in blocks], jobs, run_root,
                                  "convergence"))
        for (plan, model), (blocks, owners) in zip(checked, samples):
            values = [value for _ in blocks for value in next(results)]
            model.convergence = convergence_rows(plan, owners, values)
            model.transients += len(owners)
    return models


def characterise(flow, cells, corners, jobs, out_root, log=sys.stderr):
    kit = Kit(flow.kit)
    plans = [plan_cell(flow, kit, kit.header(corner.name), corner, cell) for corner in corners for cell in cells]
    return run_plans(plans, jobs, out_root / "run", log)


def characterise_cell(flow, kit, header, corner, cell, jobs, run_root, log, netlists=None, validate=True):
    return run_plans([plan_cell(flow, kit, header, corner, cell, netlists)], jobs, run_root, log, validate)[0]


def slowest_figures(results, header):
    lower, upper, _, output_threshold = thresholds(header)
    failed = [result["error"] for result in results if "error" in result]
    if failed:
        raise CharacteriseError("; ".join(failed))
    figures = {}
    for edge_name in EDGES:
        delay, transition, _, _, _ = slowest(
            results, edge_name == "rise", lambda edge: edge_figures(edge, lower, upper, output_threshold))
        figures[f"cell_{edge_name}"] = delay / header.time_unit
        figures[f"{edge_name}_transition"] = transition / header.slew_derate_from_library / header.time_unit
    return figures


def compare_heldout(arcs, collected, header, flow):
    rows = []
    bound_pct = float(flow.accuracy["table_pct"])
    bound_time = float(flow.accuracy["table_ps"]) * 1e-12 / header.time_unit
    for arc in arcs:
        for position, (slew, load) in enumerate(arc.heldout):
            results = collected[(id(arc), "heldout")][position]
            try:
                simulated = slowest_figures(results, header)
            except CharacteriseError as error:
                rows.append({"arc": arc.name, "table": "all", "slew": slew, "load": load, "error": str(error)})
                continue
            for table in TABLES:
                predicted = interp.bilinear(arc.index_1, arc.index_2, arc.tables[table], slew, load)
                error, bound = table_error(predicted, simulated[table], bound_pct, bound_time)
                rows.append({"arc": arc.name, "table": table, "slew": slew, "load": load,
                             "table_value": predicted, "simulated": simulated[table],
                             "error": error, "bound": bound})
    return rows


def convergence_blocks(plan):
    options = bench_options(plan.flow)
    tight = {"reltol": float(options.get("reltol", 1e-3)) / 10.0}
    blocks, owners = [], []
    for arc in plan.arcs:
        points = []
        last_1, last_2 = len(arc.index_1) - 1, len(arc.index_2) - 1
        for i, j in ((0, 0), (0, last_2), (last_1, 0), (last_1, last_2)):
            states = sorted({int(arc.slowest[edge][i, j]) for edge in EDGES})
            for state_index in states:
                table = f"{arc.name}/{state_index}/convergence"
                points.append(point_request(arc, plan.kit_cell, arc.states[state_index], arc.index_1[i],
                                            arc.index_2[j], plan.header, plan.corner, table,
                                            {"step_scale": 0.5, "options": tight}))
                owners.append((arc, i, j, state_index))
        blocks.append(block_for(f"{arc.name} {plan.corner.name} convergence", plan.kit_cell.name, plan.corner,
                                plan.header, plan.deck, points, plan.flow, plan.netlists))
    return blocks, owners


def convergence_rows(plan, owners, results):
    header, flow = plan.header, plan.flow
    tolerance_pct = float(flow.bench["convergence_tolerance_pct"])
    tolerance_time = float(flow.bench["convergence_tolerance_ps"]) * 1e-12 / header.time_unit
    lower, upper, _, output_threshold = thresholds(header)
    rows = []
    for (arc, i, j, state_index), value in zip(owners, results):
        if "error" in value:
            rows.append({"arc": arc.name, "point": [i, j], "error": value["error"]})
            continue
        for edge in value["edges"]:
            edge_name = "rise" if edge["output_rising"] else "fall"
            if int(arc.slowest[edge_name][i, j]) != state_index:
                continue
            delay, transition = edge_figures(edge, lower, upper, output_threshold)
            pairs = ((f"cell_{edge_name}", delay / header.time_unit),
                     (f"{edge_name}_transition", transition / header.slew_derate_from_library / header.time_unit))
            for table, tight_value in pairs:
                base = arc.tables[table][i, j]
                difference, bound = table_error(base, tight_value, tolerance_pct, tolerance_time)
                rows.append({"arc": arc.name, "table": table, "point": [i, j], "base": base,
                             "tight": tight_value, "difference": difference, "bound": bound})
    return rows


def pin_capacitance(arcs, grids):
    charges = {}
    for arc in arcs:
        results = grids[id(arc)].get((0, 0), [])
        for result in results:
            if result is None or "error" in result:
                continue
            for edge in result["edges"]:
                key = "rise" if edge["input_rising"] else "fall"
                charges.setdefault(arc.related, {}).setdefault(key, []).append(edge["charge"] / result["supply"])
    return {pin: {key: float(numpy.mean(values)) for key, values in edges.items()}
            for pin, edges in charges.items()}
