from . import interp
from .arcs import COMBINATIONAL, DISABLE
from .kit import kit_load


class PlanError(Exception):
    pass


# SETTINGS
def thresholds(header):
    lower = header.slew_lower_threshold_pct_rise / 100.0
    upper = header.slew_upper_threshold_pct_rise / 100.0
    if (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) != \
            (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise):
        raise PlanError("rise and fall slew thresholds differ, which the bench does not handle")
    if header.input_threshold_pct_rise != header.input_threshold_pct_fall or \
            header.output_threshold_pct_rise != header.output_threshold_pct_fall:
        raise PlanError("rise and fall delay thresholds differ, which the bench does not handle")
    return lower, upper, header.input_threshold_pct_rise / 100.0, header.output_threshold_pct_rise / 100.0


def full_ramp(slew, header):
    lower, upper, _, _ = thresholds(header)
    return slew * header.time_unit * header.slew_derate_from_library / (upper - lower)


# WINDOW GUESSES
def kit_guess(kit_cell, arc, slew, load):
    delays, transitions = [], []
    for timing in kit_cell.timing.get(arc.output, []):
        if timing.related_pin != arc.related or (timing.timing_type or COMBINATIONAL) != arc.timing_type:
            continue
        for name, table in timing.tables.items():
            if table.index_1 is None or table.index_2 is None:
                continue
            value = interp.bilinear(table.index_1, table.index_2, table.values, slew,
                                    kit_load(kit_cell, arc.output, load))
            (delays if name.startswith("cell_") else transitions).append(value)
    if not delays or (not transitions and arc.timing_type != DISABLE):
        raise PlanError(f"{arc.name}: the kit has no table to size the window from")
    # A disable run has no output edge, and its window covers the ramp and the turn-off after it.
    return max(delays), max(transitions) if transitions else None
