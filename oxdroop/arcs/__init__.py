from .base import (CLEAR, COMBINATIONAL, DELAYS, DISABLE, EDGES, ENABLE, RISING_EDGE, TABLES, Arc, ArcError, State,
                   grid_of, input_pins, measured_edges, parsed)
from .combinational import combinational_arcs
from .sequential import delay_arcs
from .three_state import three_state_arcs


def cell_arcs(kit, corner, cell, refined):
    """Every arc of the cell that the bench measures, from the kit's function and three_state strings."""
    kit_cell = kit.cell(corner.family, cell)
    arcs = combinational_arcs(kit, corner, kit_cell, refined) + three_state_arcs(kit, corner, kit_cell, refined) + \
        delay_arcs(kit, corner, kit_cell, refined)
    return kit_cell, arcs
