import hashlib
import itertools
import os
from pathlib import Path

from numpy.random import PCG64, Generator

from . import interp
from .arcs import CLEAR, COMBINATIONAL, DISABLE, ENABLE, RISING_EDGE, input_pins, parsed
from .arcs.three_state import enabling_level, hold_level
from .bench import circuit, work
from .config import ROOT, full_name, kit_file
from .guesses import PlanError, full_ramp, kit_guess, thresholds
from .sequences import delay_request

MODELS = kit_file("libs.tech", "combined", "sky130.lib.spice")
NETLISTS = ROOT / "tests" / "cases" / "cells"
STATES_PER_BLOCK = 3
HOLD_RESISTANCE = 1e-3  # ohms between the holding source and Z, but for the second disable method
CAPACITANCE_SETTLING = 5e-9  # seconds, a quarter of the least settling time after a capacitance ramp
RUN_KINDS = {COMBINATIONAL: work.PULSE, ENABLE: work.ENABLE, DISABLE: work.DISABLE, RISING_EDGE: work.CLOCKED,
             CLEAR: work.CLEARED}


def netlist_path(cell, folder=None):
    return (Path(folder or NETLISTS) / f"{full_name(cell)}.spice").resolve()


def bench_options(flow):
    return dict(flow.data.get("spice", {}).get("options", {}))


def three_state_outputs(kit_cell):
    return sorted(name for name, pin in kit_cell.pins.items() if pin.direction == "output" and pin.three_state)


def cell_circuit(kit_cell, corner, flow, netlists=None, receiver=None, driven=None):
    inputs = input_pins(kit_cell)
    outputs = sorted(name for name, pin in kit_cell.pins.items() if pin.direction == "output")
    held = three_state_outputs(kit_cell)
    if len(held) > 1:
        raise PlanError(f"{kit_cell.name} has {len(held)} three-state outputs, and the bench holds one")
    # A step runs the deck of its family's base, with its own supply set on every run (block_for), as the sweep
    # sets it.
    base = flow.corner(corner.family)
    return circuit.cell_circuit(kit_cell.name, base.name, str(netlist_path(kit_cell.name, netlists)), str(MODELS),
                                base.process, base.temp, base.vdd, inputs, outputs, bench_options(flow),
                                held[0] if held else None, sequential=kit_cell.ff is not None, receiver=receiver,
                                driven=driven)


# REQUESTS
def point_request(arc, kit_cell, state, slew, load, header, table, supply=None, step_scale=1.0, options=None):
    if arc.timing_type in (RISING_EDGE, CLEAR):
        request = delay_request(arc, kit_cell, state, slew, load, header, table)
        params = dict(request.params, **({} if supply is None else {"vdd": float(supply)}))
        return request.but(params=params, step_scale=step_scale, options=dict(options or {}))
    lower, upper, input_threshold, _ = thresholds(header)
    kind = RUN_KINDS[arc.timing_type]
    if load < 0:
        raise PlanError(f"{arc.name}: a load of {load:g} would put a negative capacitor on {arc.output}")
    params = {}
    for pin, level in state.assignment.items():
        params[f"from_{pin.lower()}"] = float(level)
        params[f"to_{pin.lower()}"] = float(level)
    if kind == work.PULSE:
        start, end = 0.0, 1.0
    else:
        end = float(enabling_level(arc)) if kind == work.ENABLE else 1.0 - enabling_level(arc)
        start = 1.0 - end
    params[f"from_{arc.related.lower()}"] = start
    params[f"to_{arc.related.lower()}"] = end
    for pin, other in kit_cell.pins.items():
        if other.direction == "output":
            params[f"cload_{pin.lower()}"] = (load if pin == arc.output else 0.0) * header.capacitive_load_unit
    if three_state_outputs(kit_cell):
        level = 0.0 if kind == work.PULSE else float(hold_level(arc, state))
        params.update(from_hold=level, to_hold=level, hold_on=0.0 if kind == work.PULSE else 1.0,
                      r_hold=HOLD_RESISTANCE)
    if supply is not None:
        params["vdd"] = float(supply)

    ramp = full_ramp(slew, header)
    delay, transition = kit_guess(kit_cell, arc, slew, load)
    if transition is None:
        transition = max(abs(delay) * header.time_unit, ramp) / 4.0 / header.time_unit
    state_name = ",".join(f"{pin}={level}" for pin, level in sorted(state.assignment.items())) or "none"
    return work.Request(
        name=f"{arc.name} [{state_name}] slew {slew:g} load {load:g}", table=table, params=params, ramp=ramp,
        input=arc.related, output=arc.output, input_threshold=input_threshold,
        precursor_limit=min(lower, 1.0 - upper), delay_guess=delay * header.time_unit,
        transition_guess=transition * header.time_unit, kind=kind, step_scale=step_scale,
        options=dict(options or {}))


def grid_requests(arc, kit_cell, state_index, header):
    """Each grid point of an arc in one side state, slew by slew, with its (i, j)."""
    table = f"{arc.name}/{state_index}"
    return [(point_request(arc, kit_cell, arc.states[state_index], slew, load, header, table), (i, j))
            for i, slew in enumerate(arc.index_1) for j, load in enumerate(arc.index_2)]


def capacitance_requests(kit_cell, output, slew, header):
    """Z ramped by its holding source with the driver off, once for each level of the other inputs, because
    the input that is on links Z to one of the inner nodes of the output stack."""
    lower, upper, input_threshold, _ = thresholds(header)
    off = parsed(kit_cell.pins[output].three_state, f"three_state of {kit_cell.name} pin {output}")
    inputs = input_pins(kit_cell)
    ramp = full_ramp(slew, header)
    requests = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        if not off.evaluate(levels):
            continue
        params = {f"cload_{pin.lower()}": 0.0 for pin, other in kit_cell.pins.items() if other.direction == "output"}
        for pin, level in levels.items():
            params[f"from_{pin.lower()}"] = params[f"to_{pin.lower()}"] = float(level)
        params.update(from_hold=0.0, to_hold=1.0, hold_on=1.0, r_hold=HOLD_RESISTANCE)
        state = ",".join(f"{pin}={level}" for pin, level in sorted(levels.items()))
        # The inner node charges through the input that is on with a slow tail, so the window runs 20 ns past
        # the ramp, where the charge has settled within 1% (the three-state design review).
        requests.append(work.Request(
            name=f"{kit_cell.name} {output} capacitance [{state}] slew {slew:g}",
            table=f"{kit_cell.name}/{output}/capacitance", params=params, ramp=ramp, input="hold", output=output,
            input_threshold=input_threshold, precursor_limit=min(lower, 1.0 - upper), delay_guess=0.0,
            transition_guess=max(ramp, CAPACITANCE_SETTLING), kind=work.CAPACITANCE))
    if not requests:
        raise PlanError(f"{kit_cell.name} pin {output}: three_state {kit_cell.pins[output].three_state} is never true")
    return requests


def block_for(name, cell, corner, header, deck, points, flow, netlists=None, receiver=""):
    lower, upper, _, output_threshold = thresholds(header)
    return work.Block(name=name, deck=deck, root=str(ROOT), points=tuple(points), family=corner.family,
                      process=corner.process, vdd=corner.vdd, models=str(MODELS),
                      netlist=str(netlist_path(cell, netlists)),
                      cache=os.environ.get("OXDROOP_CACHE", str(ROOT / "build" / "cache")),
                      doublings=int(flow.bench["window_doublings"]), supply_tolerance=flow.supply_tolerance,
                      slew_lower=lower, slew_upper=upper, output_threshold=output_threshold, receiver=str(receiver))


def state_groups(arc):
    """Side states in groups of at most three, so that one arc with many states (C1 of a221oi_2)
    does not hold the last worker long after the others have finished."""
    return [range(first, min(first + STATES_PER_BLOCK, len(arc.states)))
            for first in range(0, len(arc.states), STATES_PER_BLOCK)]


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


def corner_points(arc):
    last_1, last_2 = len(arc.index_1) - 1, len(arc.index_2) - 1
    return ((0, 0), (0, last_2), (last_1, 0), (last_1, last_2))

