from .. import function
from .base import Arc, State, grid_of, input_pins, measured_edges, parsed


def combinational_arcs(kit, corner, kit_cell, refined):
    """A timing group per related pin and sense, over the side states that keep a three-state output driven."""
    arcs = []
    inputs = input_pins(kit_cell)
    stored = set(kit_cell.ff.variables) if kit_cell.ff else set()
    for output, pin in sorted(kit_cell.pins.items()):
        if pin.direction != "output" or not pin.function:
            continue
        # A flop's output is its stored state, timed by the sequential arcs.
        if stored & set(parsed(pin.function, f"function of {kit_cell.name} pin {output}").inputs):
            continue
        expression = parsed(pin.function, f"function of {kit_cell.name} pin {output}")
        off = parsed(pin.three_state, f"three_state of {kit_cell.name} pin {output}") if pin.three_state else None
        for related in expression.inputs:
            states = [State(state.assignment, state.sense)
                      for state in function.side_states(expression, inputs, related)
                      if off is None or not any(off.evaluate({**state.assignment, related: level}) for level in (0, 1))]
            index_1, index_2 = grid_of(kit, corner, kit_cell.name, output, related, refined)
            for sense in ("positive_unate", "negative_unate"):
                chosen = [state for state in states if state.sense == sense]
                if chosen:
                    arcs.append(Arc(kit_cell.name, output, related, sense, chosen, index_1, index_2))
    return arcs


def wrong_direction(arc, results):
    return [f"{arc.name} [{state.assignment}]: the output moved against the {arc.sense} sense"
            for state, edge in measured_edges(arc, results)
            if edge.output_rising != (edge.input_rising == (arc.sense == "positive_unate"))]
