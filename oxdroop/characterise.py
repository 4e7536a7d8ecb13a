import sys
from dataclasses import dataclass, field

from .arcs import cell_arcs
from .bench.runner import run_blocks
from .config import short_name
from .kit import Kit
from .planning import (block_for, bench_options, capacitance_requests, cell_circuit, heldout_points, point_request,
                       state_groups, three_state_outputs)
from .tables import TableError, fill_arc, pin_capacitance
from .validation import compare_heldout, convergence_blocks, convergence_rows, disable_blocks, disable_rows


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
    transients: int = 0


@dataclass(frozen=True)
class Owner:
    arc: object
    kind: str  # grid, heldout or capacitance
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
                for i, slew in enumerate(arc.index_1):
                    for j, load in enumerate(arc.index_2):
                        table = f"{arc.name}/{state_index}"
                        points.append(point_request(arc, kit_cell, state, slew, load, header, table))
                        block_owners.append(Owner(arc, "grid", (i, j), state_index))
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
    return Plan(flow, header, corner, kit_cell, arcs, deck, blocks, owners, netlists)


# ASSEMBLY
def assemble(plan, block_results, validate):
    collected, held = {}, []
    for block_owners, results in zip(plan.owners, block_results):
        for owner, value in zip(block_owners, results):
            if owner.kind == "capacitance":
                held.append((owner.where, value))
                continue
            slots = collected.setdefault((id(owner.arc), owner.kind), {})
            slots.setdefault(owner.where, [None] * len(owner.arc.states))[owner.state] = value
    total = sum(len(block.points) for block in plan.blocks)
    model = CellModel(plan.kit_cell.name, plan.corner.name, plan.kit_cell, plan.arcs, transients=total)
    for arc in plan.arcs:
        fill_arc(arc, collected[(id(arc), "grid")], plan.header, plan.flow.fractions)
        model.errors.extend(arc.errors)
    try:
        model.capacitance = pin_capacitance(plan.arcs, {id(arc): collected[(id(arc), "grid")] for arc in plan.arcs},
                                            held)
    except TableError as error:
        model.errors.append(str(error))
    if not model.errors and validate:
        model.heldout = compare_heldout(plan.arcs, collected, plan.header, plan.flow)
    return model


# PIPELINE
def run_plans(plans, jobs, run_root, log, validate=True):
    for plan in plans:
        total = sum(len(block.points) for block in plan.blocks)
        print(f"{short_name(plan.kit_cell.name)} {plan.corner.name}: {total} transients", file=log, flush=True)
    blocks = [block for plan in plans for block in plan.blocks]
    results = iter(run_blocks(blocks, jobs, run_root))
    models = [assemble(plan, [next(results) for _ in plan.blocks], validate) for plan in plans]
    if validate:
        checked = [(plan, model) for plan, model in zip(plans, models) if not model.errors]
        samples = [convergence_blocks(plan, bench_options(plan.flow)) + disable_blocks(plan) for plan, _ in checked]
        blocks = [block for sample in samples for block in sample[0] + sample[2]]
        results = iter(run_blocks(blocks, jobs, run_root, "convergence and pull"))
        for (plan, model), (tight, tight_owners, pull, pull_owners) in zip(checked, samples):
            values = [value for _ in tight for value in next(results)]
            model.convergence = convergence_rows(plan, tight_owners, values)
            values = [value for _ in pull for value in next(results)]
            model.disable = disable_rows(plan, pull_owners, values)
            model.transients += len(tight_owners) + len(pull_owners)
    return models


def characterise(flow, cells, corners, jobs, out_root, log=sys.stderr):
    kit = Kit(flow.kit)
    plans = [plan_cell(flow, kit, kit.header(corner.name), corner, cell) for corner in corners for cell in cells]
    return run_plans(plans, jobs, out_root / "run", log)


def characterise_cell(flow, kit, header, corner, cell, jobs, run_root, log, netlists=None, validate=True):
    return run_plans([plan_cell(flow, kit, header, corner, cell, netlists)], jobs, run_root, log, validate)[0]
