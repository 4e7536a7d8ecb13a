from dataclasses import dataclass, field

import numpy

from .. import function
from ..config import short_name
from .base import CLEAR, RISING_EDGE, Arc, ArcError, State, grid_of, input_pins, parsed

# TIMING TYPES
SETUP = "setup_rising"
HOLD = "hold_rising"
RECOVERY = "recovery_rising"
REMOVAL = "removal_rising"
PULSE_WIDTH = "min_pulse_width"
CONSTRAINT_TYPES = (SETUP, HOLD, RECOVERY, REMOVAL, PULSE_WIDTH)


@dataclass(frozen=True)
class ClockState(State):
    """A capture of the clock arc: the data pin goes to 1 for the rising Q edge and to 0 for the falling one,
    or the other way round for a negative_unate state, with the other data pins at `assignment`."""
    data: str = ""

    def levels(self, value):
        level = value if self.sense == "positive_unate" else 1 - value
        return {**self.assignment, self.data: level}


@dataclass(frozen=True)
class ClearState(State):
    """A clear with the clock held at `clock` and the data pins at `assignment`, which capture a 1 beforehand."""
    clock: int = 0


@dataclass(frozen=True)
class ConstraintState:
    """Levels of the data pins that are not moved, and the levels Q starts from and must end at."""
    assignment: dict
    start: int
    end: int


@dataclass
class Constraint:
    cell: str
    pin: str
    related: str
    timing_type: str
    edges: tuple  # of the constrained pin, or of the pulse for min_pulse_width
    states: dict  # edge: [ConstraintState]
    index_1: numpy.ndarray  # related pin transition
    index_2: numpy.ndarray | None  # constrained pin transition; none for min_pulse_width
    tables: dict = field(default_factory=dict)
    slowest: dict = field(default_factory=dict)
    floor: dict = field(default_factory=dict)  # min_pulse_width: the points at the shortest buildable pulse
    heldout: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    searched: dict = field(default_factory=dict)  # (edge, point): the search of each state

    @property
    def name(self):
        return f"{short_name(self.cell)}/{self.related}-{self.pin}/{self.timing_type}"

    @property
    def table_names(self):
        return tuple(f"{edge}_constraint" for edge in self.edges)

    @property
    def shape(self):
        return (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))


@dataclass(frozen=True)
class Flop:
    clock: str
    clear: str | None
    clear_level: int  # the level of the clear pin that clears
    data: tuple  # inputs of next_state
    next_state: object

    def captures(self, levels):
        return self.next_state.evaluate({pin: levels[pin] for pin in self.data})


def flop_of(kit_cell):
    """The clock, clear and next_state of the kit's ff group, or None for a cell with none."""
    flop = kit_cell.ff
    if flop is None:
        return None
    where = f"ff group of {kit_cell.name}"
    inputs = input_pins(kit_cell)
    clocked = parsed(flop.clocked_on, f"clocked_on of {where}")
    if clocked.operator != "name" or clocked.name not in inputs:
        raise ArcError(f"clocked_on {flop.clocked_on!r} of {where} is not a rising input, which the bench handles")
    if flop.preset:
        raise ArcError(f"{where} has a preset, which the bench does not handle")
    clear, clear_level = None, None
    if flop.clear:
        expression = parsed(flop.clear, f"clear of {where}")
        if len(expression.inputs) != 1 or expression.inputs[0] not in inputs:
            raise ArcError(f"clear {flop.clear!r} of {where} is not a single input")
        clear = expression.inputs[0]
        clear_level = next(level for level in (0, 1) if expression.evaluate({clear: level}))
        if expression.evaluate({clear: 1 - clear_level}):
            raise ArcError(f"clear {flop.clear!r} of {where} is always true")
    next_state = parsed(flop.next_state, f"next_state of {where}")
    data = tuple(next_state.inputs)
    if set(data) & set(flop.variables):
        raise ArcError(f"next_state {flop.next_state!r} of {where} reads the stored state, which the bench does not "
                       "handle")
    if flop.variables[0] not in [pin.function for pin in kit_cell.pins.values() if pin.direction == "output"]:
        raise ArcError(f"no output of {kit_cell.name} is the ff variable {flop.variables[0]}")
    if clocked.name in data or clear in data:
        raise ArcError(f"next_state of {where} reads the clock or the clear pin")
    return Flop(clocked.name, clear, clear_level, data, next_state)


def flop_output(kit_cell):
    outputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "output"
               and pin.function == kit_cell.ff.variables[0]]
    if len(outputs) != 1:
        raise ArcError(f"{kit_cell.name} has {len(outputs)} outputs that are {kit_cell.ff.variables[0]}")
    return outputs[0]


def assignments(pins):
    return [dict(zip(pins, values)) for values in numpy.ndindex(*(2,) * len(pins))] if pins else [{}]


# CLOCK AND CLEAR ARCS
def clock_states(flop):
    """Pairs of captures that cover every level of the data pins once: each state gives Q a rise and a fall."""
    states, covered = [], set()
    for pin in flop.data:
        for side in function.side_states(flop.next_state, list(flop.data), pin):
            state = ClockState(side.assignment, side.sense, data=pin)
            pair = {tuple(sorted(state.levels(value).items())) for value in (0, 1)}
            if not pair <= covered:
                states.append(state)
                covered |= pair
    if len(covered) != 2 ** len(flop.data):
        raise ArcError(f"next_state over {flop.data} leaves levels that no capture reaches")
    return states


def first_one(flop):
    """The levels of the data pins with fewest ones, then in binary order, that capture a 1."""
    for levels in sorted(assignments(list(flop.data)), key=lambda levels: sum(levels.values())):
        if flop.captures(levels):
            return levels
    raise ArcError("next_state is never 1, so Q cannot be set before a clear")


def clock_sense(flop):
    """A rising clock moves Q either way, as next_state gives it, so the clock arc is non_unate."""
    levels = {flop.captures(each) for each in assignments(list(flop.data))}
    if levels != {0, 1}:
        raise ArcError(f"next_state is always {levels.pop()}, so the clock never moves Q both ways")
    return "non_unate"


def unconditional(kit_cell):
    """The bench writes each flop arc once, with no when, so a kit arc with a when stops the derivation."""
    for pin, timings in kit_cell.timing.items():
        for timing in timings:
            if timing.when:
                raise ArcError(f"{kit_cell.name} pin {pin}: the kit's {timing.timing_type} arc from "
                               f"{timing.related_pin} holds when {timing.when!r}, which the bench does not write")


def delay_arcs(kit, corner, kit_cell, refined):
    flop = flop_of(kit_cell)
    if flop is None:
        return []
    unconditional(kit_cell)
    output = flop_output(kit_cell)
    arcs = []
    index_1, index_2 = grid_of(kit, corner, kit_cell.name, output, flop.clock, refined)
    arcs.append(Arc(kit_cell.name, output, flop.clock, clock_sense(flop), clock_states(flop), index_1, index_2,
                    RISING_EDGE))
    if flop.clear:
        # Q follows the clear pin when the clear is active low.
        sense = "positive_unate" if flop.clear_level == 0 else "negative_unate"
        preset = first_one(flop)
        states = [ClearState(preset, sense, "fall", clock=level) for level in (0, 1)]
        index_1, index_2 = grid_of(kit, corner, kit_cell.name, output, flop.clear, refined)
        arcs.append(Arc(kit_cell.name, output, flop.clear, sense, states, index_1, index_2, CLEAR))
    return arcs


def wrong_direction(arc, results):
    """A clocked run whose first capture does not raise Q and whose second does not lower it, or a clear that
    does not lower Q."""
    wrong = []
    expected = ("rise", "fall") if arc.timing_type == RISING_EDGE else ("fall",)
    for state, result in zip(arc.states, results):
        if result.failed:
            continue
        found = tuple(edge.name for edge in result.edges)
        if found != expected:
            wrong.append(f"{arc.name} [{state.assignment}]: Q gave {', '.join(found) or 'no edge'} where the "
                         f"run gives {', '.join(expected)}")
    return wrong


# CONSTRAINTS
def data_states(flop, pin, edge):
    """Side states of next_state in a data pin: Q starts at the value captured before the pin moves."""
    old, new = (0, 1) if edge == "rise" else (1, 0)
    states = []
    for side in function.side_states(flop.next_state, list(flop.data), pin):
        before = flop.captures({**side.assignment, pin: old})
        after = flop.captures({**side.assignment, pin: new})
        states.append(ConstraintState(side.assignment, before, after))
    return states


def capture_state(flop):
    """The clear's and the clock pulse's constraints race the clock against the clear or against itself, with the
    data path settled long before, so one level that captures a 1 sensitises them (Q rises from its cleared 0)."""
    return [ConstraintState(first_one(flop), 0, 1)]


def constraint_plan(flop):
    """Each constraint the ff group implies: (pin, related, timing_type, edges, states per edge)."""
    planned = []
    for pin in flop.data:
        for timing_type in (SETUP, HOLD):
            planned.append((pin, flop.clock, timing_type, ("rise", "fall"),
                            {edge: data_states(flop, pin, edge) for edge in ("rise", "fall")}))
    captures = capture_state(flop)
    if flop.clear:
        release = "rise" if flop.clear_level == 0 else "fall"
        for timing_type in (RECOVERY, REMOVAL):
            planned.append((flop.clear, flop.clock, timing_type, (release,), {release: captures}))
    # A high clock pulse captures, and a low one lets the first latch take the new level before the edge.
    planned.append((flop.clock, flop.clock, PULSE_WIDTH, ("rise", "fall"), {"rise": captures, "fall": captures}))
    if flop.clear:
        pulse = "fall" if flop.clear_level == 0 else "rise"
        preset = first_one(flop)
        planned.append((flop.clear, flop.clear, PULSE_WIDTH, (pulse,),
                        {pulse: [ConstraintState({**preset, flop.clock: level}, 1, 0) for level in (0, 1)]}))
    return planned


def kit_constraints(kit_cell):
    """The constraint groups the kit ships: (pin, related, timing_type) with the table names of each."""
    shipped = {}
    for pin, timings in kit_cell.timing.items():
        for timing in timings:
            if timing.timing_type in CONSTRAINT_TYPES:
                names = tuple(sorted(name for name in timing.tables if name.endswith("_constraint")))
                shipped[(pin, timing.related_pin, timing.timing_type)] = names
    return shipped


def constraint_grid(kit, corner, kit_cell, pin, related):
    index_1, index_2 = kit.grid(corner.family, kit_cell.name, pin, related)
    return numpy.array(index_1, float), None if index_2 is None else numpy.array(index_2, float)


def constraints(kit, corner, kit_cell):
    """The constraints of a flop, checked against the groups the kit ships, on the kit's grids."""
    flop = flop_of(kit_cell)
    if flop is None:
        return []
    planned = constraint_plan(flop)
    ours = {(pin, related, timing_type): tuple(sorted(f"{edge}_constraint" for edge in edges))
            for pin, related, timing_type, edges, _ in planned}
    shipped = kit_constraints(kit_cell)
    if ours != shipped:
        missing = sorted(set(shipped.items()) - set(ours.items()))
        extra = sorted(set(ours.items()) - set(shipped.items()))
        raise ArcError(f"{kit_cell.name} at {corner.name}: the ff group gives constraints that the kit does not "
                       f"ship ({extra}) or lacks some it ships ({missing})")
    found = []
    for pin, related, timing_type, edges, states in planned:
        index_1, index_2 = constraint_grid(kit, corner, kit_cell, pin, related)
        if (index_2 is None) != (timing_type == PULSE_WIDTH):
            raise ArcError(f"{kit_cell.name} {related} to {pin} {timing_type}: the kit's grid has "
                           f"{'no' if index_2 is None else 'a'} constrained-pin index")
        for edge in edges:
            if not states[edge]:
                raise ArcError(f"{kit_cell.name} {related} to {pin} {timing_type} {edge}: no state moves Q")
        found.append(Constraint(kit_cell.name, pin, related, timing_type, edges, states, index_1, index_2))
    return found
