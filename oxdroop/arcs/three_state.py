from .. import function
from .base import DISABLE, ENABLE, Arc, ArcError, State, grid_of, input_pins, measured_edges, parsed

OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def three_state_arcs(kit, corner, kit_cell, refined):
    """The enable and disable arcs of each pin of a three_state string.

    The disable arc takes the sense of the three_state string in that pin, and the enable arc
    the opposite one. A state gives one output edge: the driven value for an enable, and for a
    disable the value it leaves (0 to Z is Liberty's rise)."""
    arcs = []
    inputs = input_pins(kit_cell)
    for output, pin in sorted(kit_cell.pins.items()):
        if pin.direction != "output" or not pin.three_state:
            continue
        where = f"{kit_cell.name} pin {output}"
        if not pin.function:
            raise ArcError(f"{where} has a three_state string and no function")
        expression = parsed(pin.function, f"function of {where}")
        off = parsed(pin.three_state, f"three_state of {where}")
        for related in off.inputs:
            try:
                off_sense = function.arc_sense(off, inputs, related)
            except function.FunctionError as error:
                raise ArcError(f"three_state of {where}: {error}") from error
            if off_sense not in OPPOSITE:
                raise ArcError(f"three_state of {where} is {off_sense} in {related}, which the bench does not handle")
            driving = 0 if off_sense == "positive_unate" else 1
            enable, disable = [], []
            for state in function.side_states(off, inputs, related):
                value = expression.evaluate({**state.assignment, related: driving})
                enable.append(State(state.assignment, OPPOSITE[off_sense], "rise" if value else "fall"))
                disable.append(State(state.assignment, off_sense, "fall" if value else "rise"))
            index_1, index_2 = grid_of(kit, corner, kit_cell.name, output, related, refined)
            arcs.append(Arc(kit_cell.name, output, related, OPPOSITE[off_sense], enable, index_1, index_2, ENABLE))
            arcs.append(Arc(kit_cell.name, output, related, off_sense, disable, index_1.copy(), index_2.copy(),
                            DISABLE))
    return arcs


def enabling_level(arc):
    """The level of the related pin that drives the output."""
    return 0 if (arc.timing_type == DISABLE) == (arc.sense == "positive_unate") else 1


def hold_level(arc, state):
    """The far rail for Z: opposite to the level an enable drives it to, and to the level a disable leaves."""
    if arc.timing_type == DISABLE:
        return 1 if state.edge == "rise" else 0
    return 0 if state.edge == "rise" else 1


def wrong_direction(arc, results):
    """An output edge that is not the one its state gives, or a disable current of the wrong sign."""
    wrong = []
    for state, edge in measured_edges(arc, results):
        if edge.name != state.edge:
            wrong.append(f"{arc.name} [{state.assignment}]: the output gave a {edge.name} edge where the "
                         f"state gives {state.edge}")
        # ngspice's branch current is positive into the source's + node, so a pull-down
        # draws a negative current out of a source held at VDD.
        if arc.timing_type == DISABLE and (edge.driven_current < 0) != (state.edge == "rise"):
            wrong.append(f"{arc.name} [{state.assignment}]: the holding source carried "
                         f"{edge.driven_current * 1e3:.4g} mA, of the wrong sign for {state.edge}")
    return wrong
