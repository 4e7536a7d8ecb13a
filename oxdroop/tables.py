from dataclasses import dataclass

import numpy

from .arcs import CLEAR, COMBINATIONAL, RISING_EDGE, combinational, sequential, three_state
from .bench.reduce import fraction_time, level_voltage
from .bench.runner import edge_figures
from .constraints import most_restrictive
from .planning import thresholds


READBACK_LIMIT = 1e-3  # of the crossing's level


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Slowest:
    """The tables' values at one point and output edge: each the largest over the side states that give the edge."""
    delay: float
    transition: float
    delay_state: int
    transition_state: int
    edges: tuple  # (edge, supply) of every state that gives the edge, whose latest crossings the ECSM waveform follows


def slowest(results, output_rising, figures):
    """Each table takes the state that is slowest for it: the largest delay, and apart from it the largest
    transition, so that a table does not jump between states whose delays tie."""
    found = []
    for state_index, result in enumerate(results):
        for edge in result.edges:
            if edge.output_rising != output_rising:
                continue
            delay, transition = figures(edge)
            found.append((delay, transition, state_index, edge, result.supply))
    if not found:
        raise TableError("no edge of that direction in the runs")
    # The first of equal values is taken, so the choice does not hang on the order of the comparison.
    by_delay = max(range(len(found)), key=lambda k: (found[k][0], -k))
    by_transition = max(range(len(found)), key=lambda k: (found[k][1], -k))
    return Slowest(found[by_delay][0], found[by_transition][1], found[by_delay][2], found[by_transition][2],
                   tuple((edge, supply) for _, _, _, edge, supply in found))


def wrong_direction(arc, results):
    if arc.timing_type == COMBINATIONAL:
        return combinational.wrong_direction(arc, results)
    if arc.timing_type in (RISING_EDGE, CLEAR):
        return sequential.wrong_direction(arc, results)
    return three_state.wrong_direction(arc, results)


def readback_miss(fraction, readback, supply):
    """An ECSM crossing's level, read back from its edge, against that fraction of the run's own supply."""
    wanted = fraction * supply
    if abs(readback - wanted) > READBACK_LIMIT * wanted:
        return (f"ECSM crossing at {fraction} reads back {readback:.6f} V, not {wanted:.6f} V of the run's "
                f"{supply:.6f} V supply")
    return None


def ecsm_times(edge, fractions, supply, time_unit):
    times = []
    for fraction in fractions:
        moment = fraction_time(edge.crossings, fraction)
        miss = readback_miss(fraction, level_voltage(edge.crossings, supply, moment), supply)
        if miss:
            raise TableError(miss)
        times.append((moment - edge.input_time) / time_unit)
    return times


def slowest_waveform(found, fractions, time_unit, levels):
    """The ECSM waveform of a point, which crosses the delay threshold at the delay table and spans the transition
    table between the slew thresholds. After its delay threshold crossing, each fraction is crossed at the latest
    time of any side state. Before it, the latest times are drawn away from the delay threshold by one factor, so
    that the span between the slew thresholds is the transition table's. With one side state it is that state's
    waveform as it was run. levels are the lower and upper slew thresholds and the output threshold."""
    lower, upper, threshold = levels
    rising = found.edges[0][0].output_rising
    near, far = (lower, upper) if rising else (upper, lower)

    def latest(shares):
        # ecsm_times reads every crossing of every state back against its level.
        return numpy.max([ecsm_times(edge, shares, supply, time_unit) for edge, supply in found.edges], axis=0)

    delay, transition = found.delay / time_unit, found.transition / time_unit
    near_time, far_time = latest([near, far])
    spread = (delay - (far_time - transition)) / (delay - near_time)
    times = []
    for fraction, moment in zip(fractions, latest(fractions)):
        before = fraction < threshold if rising else fraction > threshold
        times.append(float(delay - spread * (delay - moment)) if before else float(moment))
    return times


def slowest_states(arc, points):
    """The states that were slowest for any table of either output edge at the grid points."""
    return sorted({int(states[edge][point]) for states in (arc.slowest, arc.slowest_transition)
                   for edge in arc.edges for point in points})


def figures_of(header):
    lower, upper, _, output_threshold = thresholds(header)
    return lambda edge: edge_figures(edge, lower, upper, output_threshold)


def slowest_figures(results, header, arc):
    """The tables' values at one point, from the runs of every side state there."""
    failed = [result.error for result in results if result.failed]
    if failed:
        raise TableError("; ".join(failed))
    figures = {}
    for edge_name in arc.edges:
        found = slowest(results, edge_name == "rise", figures_of(header))
        figures[f"cell_{edge_name}"] = found.delay / header.time_unit
        figures[f"{edge_name}_transition"] = found.transition / header.slew_derate_from_library / header.time_unit
    return {name: value for name, value in figures.items() if name in arc.table_names}


def fill_arc(arc, grid_results, header, fractions):
    lower, upper, _, output_threshold = thresholds(header)
    levels = (lower, upper, output_threshold)
    shape = (len(arc.index_1), len(arc.index_2))
    for name in arc.table_names:
        arc.tables[name] = numpy.zeros(shape)
    for edge_name in arc.edges:
        if arc.has_ecsm:
            arc.ecsm[edge_name] = [[None] * shape[1] for _ in range(shape[0])]
        arc.slowest[edge_name] = numpy.zeros(shape, dtype=int)
        arc.slowest_transition[edge_name] = numpy.zeros(shape, dtype=int)
    for (i, j), results in grid_results.items():
        failed = [result.error for result in results if result.failed]
        failed += wrong_direction(arc, results)
        if failed:
            arc.errors.extend(failed)
            continue
        for state_index, result in enumerate(results):
            for edge in result.edges:
                if edge.off_time is not None:
                    continue
                held = arc.precursor.get(edge.name)
                if held is None or edge.precursor > held["volts"]:
                    arc.precursor[edge.name] = {"volts": edge.precursor, "state": state_index,
                                                "slew": float(arc.index_1[i]), "load": float(arc.index_2[j])}
        for edge_name in arc.edges:
            try:
                found = slowest(results, edge_name == "rise", figures_of(header))
            except TableError as error:
                arc.errors.append(f"{arc.name} slew {arc.index_1[i]:g} load {arc.index_2[j]:g}: {error}")
                continue
            arc.tables[f"cell_{edge_name}"][i, j] = found.delay / header.time_unit
            if arc.has_ecsm:
                arc.tables[f"{edge_name}_transition"][i, j] = \
                    found.transition / header.slew_derate_from_library / header.time_unit
                try:
                    arc.ecsm[edge_name][i][j] = slowest_waveform(found, fractions, header.time_unit, levels)
                except TableError as error:
                    arc.errors.append(f"{arc.name} slew {arc.index_1[i]:g} load {arc.index_2[j]:g}: {error}")
                    continue
            arc.slowest[edge_name][i, j] = found.delay_state
            # An arc without transition tables (a disable arc) has no state of its own for them.
            arc.slowest_transition[edge_name][i, j] = found.transition_state if arc.has_ecsm else found.delay_state


def pin_capacitance(arcs, grids, held=()):
    """Charge over swing: inputs from the first grid point of their arcs, a three-state output from its own runs.

    An enable pin moves one way in each of its arcs, so its rise comes from the disable runs and its fall
    from the enable runs (or the other way round for an active-high enable)."""
    charges = {}
    for arc in arcs:
        # A flop's inputs are pulsed on their own with the flop held, so its arcs give no charge.
        if arc.timing_type in (RISING_EDGE, CLEAR):
            continue
        for result in grids[id(arc)].get((0, 0), []):
            if result is None or result.failed:
                continue
            for edge in result.edges:
                key = "rise" if edge.input_rising else "fall"
                charges.setdefault(arc.related, {}).setdefault(key, []).append(edge.charge / result.supply)
    for pin, result in held:
        if result.failed:
            raise TableError(result.error)
        for edge in result.edges:
            key = "rise" if edge.input_rising else "fall"
            charges.setdefault(pin, {}).setdefault(key, []).append(edge.charge / result.supply)
    return {pin: {key: float(numpy.mean(values)) for key, values in edges.items()}
            for pin, edges in charges.items()}


# CONSTRAINTS
def fill_constraint(constraint, found, time_unit):
    """Each point's most restrictive value over the states, in the library's time unit."""
    for edge in constraint.edges:
        name = f"{edge}_constraint"
        constraint.tables[name] = numpy.zeros(constraint.shape)
        constraint.slowest[edge] = numpy.zeros(constraint.shape, dtype=int)
        constraint.floor[edge] = numpy.zeros(constraint.shape, dtype=bool)
        for point in numpy.ndindex(*constraint.shape):
            searched = found[(edge, point)]
            failed = ["a search gave no result" if result is None else result.error for result in searched
                      if result is None or result.failed]
            if failed:
                constraint.errors.extend(failed)
                continue
            value, index = most_restrictive([result.value for result in searched])
            constraint.tables[name][point] = value / time_unit
            constraint.slowest[edge][point] = index
            constraint.floor[edge][point] = searched[index].on_floor
    constraint.searched = found
