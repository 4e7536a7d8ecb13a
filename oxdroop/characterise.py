import sys
from dataclasses import dataclass, field

import numpy

from . import sequences
from .arcs import cell_arcs
from .arcs.sequential import constraints as flop_constraints
from .bench.runner import run_blocks
from .search import measure_or_search
from .config import short_name
from .kit import Kit
from .planning import (block_for, bench_options, capacitance_requests, cell_circuit, grid_requests, heldout_points,
                       point_request, state_groups, three_state_outputs)
from .tables import TableError, fill_arc, fill_constraint, pin_capacitance
from .validation import (compare_heldout, constraint_blocks, constraint_rows, convergence_blocks, convergence_rows,
                         disable_blocks, disable_rows, reference_misses)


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
    disable: list = field(default_factory=list)
    constraints: list = field(default_factory=list)
    constraint_heldout: list = field(default_factory=list)
    constraint_second: list = field(default_factory=list)
    transients: int = 0


@dataclass(frozen=True)
class Owner:
    arc: object
    kind: str  # grid, heldout, capacitance or constraint
    where: object
    state: int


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
    constraints: list
    load: float | None = None  # of Q in every constraint search


# PLAN
def plan_cell(flow, kit, header, corner, cell, netlists=None):
    kit_cell, arcs = cell_arcs(kit, corner, cell, flow.refined)
    deck = cell_circuit(kit_cell, corner, flow, netlists).deck
    seed = int(flow.seeds["heldout"])
    count = int(flow.accuracy["heldout_points"])
    blocks, owners = [], []
    for arc in arcs:
        arc.heldout = heldout_points(arc.index_1, arc.index_2, count, seed, f"{arc.name}/{corner.name}")
        for group in state_groups(arc):
            points, block_owners = [], []
            for state_index in group:
                state = arc.states[state_index]
                for request, where in grid_requests(arc, kit_cell, state_index, header):
                    points.append(request)
                    block_owners.append(Owner(arc, "grid", where, state_index))
                for position, (slew, load) in enumerate(arc.heldout):
                    table = f"{arc.name}/{state_index}/heldout"
                    points.append(point_request(arc, kit_cell, state, slew, load, header, table))
                    block_owners.append(Owner(arc, "heldout", position, state_index))
            blocks.append(block_for(f"{arc.name} states {group[0]}+ {corner.name}", kit_cell.name, corner, header,
                                    deck, points, flow, netlists))
            owners.append(block_owners)

    # The pin capacitance of a three-state output is taken with its driver off.
    for output in three_state_outputs(kit_cell):
        slew = min(arc.index_1[0] for arc in arcs if arc.output == output)
        requests = capacitance_requests(kit_cell, output, slew, header)
        blocks.append(block_for(f"{short_name(kit_cell.name)} {output} capacitance {corner.name}", kit_cell.name,
                                corner, header, deck, requests, flow, netlists))
        owners.append([Owner(None, "capacitance", output, number) for number in range(len(requests))])

    # FLOPS
    constraints = flop_constraints(kit, corner, kit_cell)
    load = None
    if kit_cell.ff is not None:
        requests = sequences.capacitance_requests(kit_cell, header)
        blocks.append(block_for(f"{short_name(kit_cell.name)} capacitance {corner.name}", kit_cell.name, corner,
                                header, deck, requests, flow, netlists))
        owners.append([Owner(None, "capacitance", request.input, number) for number, request in enumerate(requests)])
        load = float(next(arc for arc in arcs if arc.output == sequences.flop_output(kit_cell)).index_2[0])
        # A table's points and states are searched in order in one block, so that each search is bracketed
        # around the results next to it.
        for constraint in constraints:
            for edge in constraint.edges:
                table = f"{constraint.name}/{edge}"
                points, block_owners = [], []
                for point in numpy.ndindex(*constraint.shape):
                    constrained = None if constraint.index_2 is None else constraint.index_2[point[1]]
                    for state_index in range(len(constraint.states[edge])):
                        points.append(sequences.search_for(constraint, kit_cell, header, edge, state_index,
                                                           constraint.index_1[point[0]], constrained, load, table,
                                                           point, split=sequences.split_threshold(flow)))
                        block_owners.append(Owner(constraint, "constraint", (edge, point), state_index))
                blocks.append(block_for(f"{table} {corner.name}", kit_cell.name, corner, header, deck, points, flow,
                                        netlists).but(runs_per_point=sequences.SEARCH_LIMIT))
                owners.append(block_owners)
    return Plan(flow, header, corner, kit_cell, arcs, deck, blocks, owners, netlists, constraints, load)


# ASSEMBLY
def assemble(plan, block_results, validate):
    collected, held, found = {}, [], {}
    for block_owners, results in zip(plan.owners, block_results):
        for owner, value in zip(block_owners, results):
            if owner.kind == "capacitance":
                held.append((owner.where, value))
                continue
            if owner.kind == "constraint":
                slots = found.setdefault(id(owner.arc), {})
                edge = owner.where[0]
                slots.setdefault(owner.where, [None] * len(owner.arc.states[edge]))[owner.state] = value
                continue
            slots = collected.setdefault((id(owner.arc), owner.kind), {})
            slots.setdefault(owner.where, [None] * len(owner.arc.states))[owner.state] = value
    total = sum(transients(block, results) for block, results in zip(plan.blocks, block_results))
    model = CellModel(plan.kit_cell.name, plan.corner.name, plan.kit_cell, plan.arcs, transients=total,
                      constraints=plan.constraints)
    for arc in plan.arcs:
        fill_arc(arc, collected[(id(arc), "grid")], plan.header, plan.flow.fractions)
        model.errors.extend(arc.errors)
    for constraint in plan.constraints:
        fill_constraint(constraint, found[id(constraint)], plan.header.time_unit)
        model.errors.extend(constraint.errors)
    if plan.constraints and not model.errors:
        model.errors.extend(reference_misses(plan.arcs, plan.constraints, sequences.flop_output(plan.kit_cell),
                                             plan.load, plan.header, plan.flow))
    try:
        model.capacitance = pin_capacitance(plan.arcs, {id(arc): collected[(id(arc), "grid")] for arc in plan.arcs},
                                            held)
    except TableError as error:
        model.errors.append(str(error))
    if not model.errors and validate:
        model.heldout = compare_heldout(plan.arcs, collected, plan.header, plan.flow)
    return model


def transients(block, results):
    """Runs of a block: one a point, or a search's evaluations and its reference run."""
    if block.runs_per_point == 1:
        return len(block.points)
    return sum(result.evaluations + 1 for result in results if not result.failed)


# PIPELINE
def run_plans(plans, jobs, run_root, log, validate=True):
    for plan in plans:
        runs = sum(len(block.points) for block in plan.blocks if block.runs_per_point == 1)
        searches = sum(len(block.points) for block in plan.blocks if block.runs_per_point > 1)
        print(f"{short_name(plan.kit_cell.name)} {plan.corner.name}: {runs} transients and {searches} constraint "
              "searches", file=log, flush=True)
    blocks = [block for plan in plans for block in plan.blocks]
    results = iter(run_blocks(blocks, jobs, run_root, block_function=measure_or_search))
    models = [assemble(plan, [next(results) for _ in plan.blocks], validate) for plan in plans]
    if validate:
        checked = [(plan, model) for plan, model in zip(plans, models) if not model.errors]
        samples = [convergence_blocks(plan, bench_options(plan.flow)) + disable_blocks(plan) + constraint_blocks(plan)
                   for plan, _ in checked]
        blocks = [block for sample in samples for block in sample[0] + sample[2] + sample[4]]
        results = iter(run_blocks(blocks, jobs, run_root, "convergence, pull and second method",
                                  block_function=measure_or_search))
        for (plan, model), (tight, tight_owners, pull, pull_owners, second, second_owners) in zip(checked, samples):
            values = [value for _ in tight for value in next(results)]
            model.convergence = convergence_rows(plan, tight_owners, values)
            values = [value for _ in pull for value in next(results)]
            model.disable = disable_rows(plan, pull_owners, values)
            second_results = [next(results) for _ in second]
            values = [value for values in second_results for value in values]
            model.constraint_heldout, model.constraint_second = constraint_rows(plan, second_owners, values)
            model.transients += len(tight_owners) + len(pull_owners) + \
                sum(transients(block, values) for block, values in zip(second, second_results))
    return models


def characterise(flow, pairs, jobs, out_root, log=sys.stderr):
    kit = Kit(flow.kit)
    plans = [plan_cell(flow, kit, kit.header(corner.family), corner, cell) for cell, corner in pairs]
    return run_plans(plans, jobs, out_root / "run", log)


def characterise_cell(flow, kit, header, corner, cell, jobs, run_root, log, netlists=None, validate=True):
    return run_plans([plan_cell(flow, kit, header, corner, cell, netlists)], jobs, run_root, log, validate)[0]
