from dataclasses import dataclass, field

import numpy

from .. import function
from ..config import short_name

EDGES = ("rise", "fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAYS = ("cell_rise", "cell_fall")

# TIMING TYPES
COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
RISING_EDGE = "rising_edge"
CLEAR = "clear"


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class State:
    assignment: dict
    sense: str
    edge: str | None = None  # three-state arcs: the one output edge this state gives


@dataclass
class Arc:
    cell: str
    output: str
    related: str
    sense: str
    states: list
    index_1: numpy.ndarray
    index_2: numpy.ndarray
    timing_type: str = COMBINATIONAL
    tables: dict = field(default_factory=dict)
    ecsm: dict = field(default_factory=dict)
    slowest: dict = field(default_factory=dict)  # by output edge, the state of the largest delay at each point
    slowest_transition: dict = field(default_factory=dict)  # and the state of the largest transition
    precursor: dict = field(default_factory=dict)
    heldout: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    sweep_axes: tuple | None = None  # positions of the kit grid's first, middle and last points in a refined grid

    @property
    def name(self):
        kind = "" if self.timing_type == COMBINATIONAL else f"/{self.timing_type}"
        return f"{short_name(self.cell)}/{self.related}-{self.output}/{self.sense}{kind}"

    @property
    def table_names(self):
        """The tables simulated for this arc; a disable arc's transitions are written as scalar zeros."""
        if self.timing_type == DISABLE:
            return DELAYS
        return tuple(name for name in TABLES if any(edge in name for edge in self.edges))

    @property
    def edges(self):
        """The output edges of the arc; a clear only ever moves Q to its cleared level."""
        return ("fall",) if self.timing_type == CLEAR else EDGES

    @property
    def has_ecsm(self):
        return self.timing_type != DISABLE


def measured_edges(arc, results):
    """Each state with each edge of its run, leaving out the runs that failed."""
    for state, result in zip(arc.states, results):
        if not result.failed:
            for edge in result.edges:
                yield state, edge


def input_pins(kit_cell):
    return sorted(name for name, pin in kit_cell.pins.items() if pin.direction == "input")


def grid_of(kit, corner, cell, output, related, refined):
    """The refined grid of the family committed in flow.toml, or else the kit's grid of the family.

    A step corner has the grid of its family's base, where the kit ships the tables. The loads are those outside
    the cell, which differ from the written index on a three-state output (liberty.writer)."""
    grid = refined.get(short_name(cell), {}).get(corner.family, {}).get(f"{output}.{related}")
    if grid:
        return numpy.array(grid["index_1"], float), numpy.array(grid["index_2"], float)
    index_1, index_2 = kit.load_grid(corner.family, cell, output, related)
    return numpy.array(index_1, float), numpy.array(index_2, float)


def parsed(text, where):
    try:
        return function.parse(text)
    except function.FunctionError as error:
        raise ArcError(f"{where}: {error}") from error
