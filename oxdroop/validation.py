import numpy

from . import interp
from .arcs import DISABLE, RISING_EDGE
from .arcs.sequential import CONSTRAINT_TYPES
from .config import short_name
from .bench.runner import edge_figures
from .planning import block_for, corner_points, heldout_points, point_request, thresholds
from .sequences import SECOND_LIMIT, search_for, split_threshold
from .tables import TableError, slowest_figures, slowest_states


def table_error(table_value, simulated, bound_pct, bound_time):
    error = abs(table_value - simulated)
    return error, max(bound_pct / 100.0 * abs(simulated), bound_time)


# HELD-OUT POINTS
def compare_heldout(arcs, collected, header, flow):
    rows = []
    bound_pct = float(flow.accuracy["table_pct"])
    bound_time = float(flow.accuracy["table_ps"]) * 1e-12 / header.time_unit
    for arc in arcs:
        for position, (slew, load) in enumerate(arc.heldout):
            results = collected[(id(arc), "heldout")][position]
            try:
                simulated = slowest_figures(results, header, arc)
            except TableError as error:
                rows.append({"arc": arc.name, "table": "all", "slew": slew, "load": load, "error": str(error)})
                continue
            for table in arc.table_names:
                predicted = interp.bilinear(arc.index_1, arc.index_2, arc.tables[table], slew, load)
                error, bound = table_error(predicted, simulated[table], bound_pct, bound_time)
                rows.append({"arc": arc.name, "table": table, "slew": slew, "load": load,
                             "table_value": predicted, "simulated": simulated[table],
                             "error": error, "bound": bound})
    return rows


# REFERENCE DELAYS
def reference_misses(arcs, constraints, output, load, header, flow):
    """Each search's reference delay against our table of the edge Q makes from the related pin, the clock's or
    the clear's, at the related slew and the probe's load. A removal holds Q and has no reference."""
    bound_pct = float(flow.accuracy["table_pct"])
    bound_time = float(flow.accuracy["table_ps"]) * 1e-12
    misses = []
    for constraint in constraints:
        drivers = [arc for arc in arcs if arc.related == constraint.related and arc.output == output]
        for (edge, point), results in sorted(constraint.searched.items()):
            for number, result in enumerate(results):
                if result is None or result.failed or result.reference is None:
                    continue
                if result.expect not in (0, 1):
                    misses.append(f"{constraint.name} {edge} at point {' '.join(map(str, point))} state {number}: "
                                  "the search gives a reference but no level Q ends at")
                    continue
                table = "cell_rise" if result.expect else "cell_fall"
                found = [arc for arc in drivers if table in arc.tables]
                if len(found) != 1:
                    misses.append(f"{constraint.name} {edge}: {len(found)} arcs from {constraint.related} give "
                                  f"{table} to check the reference against")
                    continue
                slew = float(constraint.index_1[point[0]])
                value = interp.bilinear(found[0].index_1, found[0].index_2, found[0].tables[table], slew, load) * \
                    header.time_unit
                error, bound = table_error(value, result.reference, bound_pct, bound_time)
                if error > bound:
                    misses.append(f"{constraint.name} {edge} at point {' '.join(map(str, point))} state {number}: "
                                  f"reference {result.reference * 1e12:.2f} ps against {found[0].name} {table} "
                                  f"{value * 1e12:.2f} ps, {error * 1e12:.2f} ps against {bound * 1e12:.2f} ps")
    return misses


# STEP CONVERGENCE
def convergence_blocks(plan, options):
    tight = {"reltol": float(options.get("reltol", 1e-3)) / 10.0}
    blocks, owners = [], []
    for arc in plan.arcs:
        points = []
        for i, j in corner_points(arc):
            for state_index in slowest_states(arc, [(i, j)]):
                table = f"{arc.name}/{state_index}/convergence"
                points.append(point_request(arc, plan.kit_cell, arc.states[state_index], arc.index_1[i],
                                            arc.index_2[j], plan.header, table, step_scale=0.5, options=tight))
                owners.append((arc, i, j, state_index))
        blocks.append(block_for(f"{arc.name} {plan.corner.name} convergence", plan.kit_cell.name, plan.corner,
                                plan.header, plan.deck, points, plan.flow, plan.netlists))
    return blocks, owners


def convergence_rows(plan, owners, results):
    header, flow = plan.header, plan.flow
    tolerance_pct = float(flow.bench["convergence_tolerance_pct"])
    tolerance_time = float(flow.bench["convergence_tolerance_ps"]) * 1e-12 / header.time_unit
    lower, upper, _, output_threshold = thresholds(header)
    rows = []
    for (arc, i, j, state_index), value in zip(owners, results):
        if value.failed:
            rows.append({"arc": arc.name, "point": [i, j], "error": value.error})
            continue
        for edge in value.edges:
            delay, transition = edge_figures(edge, lower, upper, output_threshold)
            # Each table is compared with the tight run of the state that was slowest for it.
            pairs = ((f"cell_{edge.name}", delay / header.time_unit, arc.slowest),
                     (f"{edge.name}_transition", transition / header.slew_derate_from_library / header.time_unit,
                      arc.slowest_transition))
            for table, tight_value, slowest in pairs:
                if table not in arc.table_names or int(slowest[edge.name][i, j]) != state_index:
                    continue
                base = arc.tables[table][i, j]
                difference, bound = table_error(base, tight_value, tolerance_pct, tolerance_time)
                rows.append({"arc": arc.name, "table": table, "point": [i, j], "base": base,
                             "tight": tight_value, "difference": difference, "bound": bound})
    return rows


# SECOND METHOD FOR THE DISABLE ARCS
PULL_RESISTANCES = (25.0, 50.0, 100.0, 200.0)  # ohms from Z to the far rail


def disable_point(arc):
    """The slowest input at the lightest load, where the kit's two disable tables of ebufn_4 differ in sign."""
    return len(arc.index_1) - 1, 0


def extrapolated(resistances, delays):
    """The delay at zero resistance, from a quadratic in the pull resistance."""
    resistances = numpy.asarray(resistances, float)
    delays = numpy.asarray(delays, float)
    if resistances.size < 3 or resistances.size != delays.size:
        raise TableError("the extrapolation needs three or more resistances, one delay each")
    if not numpy.all(numpy.isfinite(delays)):
        raise TableError(f"delays {delays} are not all numbers")
    return float(numpy.polyval(numpy.polyfit(resistances, delays, 2), 0.0))


def disable_miss(table_value, second, other, bound_pct, bound_time):
    """Why the table value disagrees with the second method, or why the point could not tell a swap, or None."""
    difference, bound = table_error(table_value, second, bound_pct, bound_time)
    if difference > bound:
        return f"table {table_value:.5g} against {second:.5g} by the pull resistor, {difference:.5g} over {bound:.5g}"
    _, other_bound = table_error(other, second, bound_pct, bound_time)
    if abs(other - second) <= other_bound:
        return f"the other disable table ({other:.5g}) agrees with {second:.5g} as well, so a swap would pass here"
    return None


def disable_blocks(plan):
    blocks, owners = [], []
    for arc in plan.arcs:
        if arc.timing_type != DISABLE:
            continue
        i, j = disable_point(arc)
        points = []
        for state_index, state in enumerate(arc.states):
            for resistance in PULL_RESISTANCES:
                request = point_request(arc, plan.kit_cell, state, arc.index_1[i], arc.index_2[j], plan.header,
                                        f"{arc.name}/{state_index}/pull/{resistance:g}")
                points.append(request.but(name=f"{request.name} pull {resistance:g} ohm",
                                          params={**request.params, "r_hold": resistance}))
                owners.append((arc, state_index, resistance))
        blocks.append(block_for(f"{arc.name} {plan.corner.name} pull", plan.kit_cell.name, plan.corner, plan.header,
                                plan.deck, points, plan.flow, plan.netlists))
    return blocks, owners


def disable_rows(plan, owners, results):
    header, flow = plan.header, plan.flow
    bound_pct = float(flow.accuracy["table_pct"])
    bound_time = float(flow.accuracy["table_ps"]) * 1e-12 / header.time_unit
    runs = {}
    for (arc, state_index, resistance), value in zip(owners, results):
        runs.setdefault(id(arc), (arc, {}))[1].setdefault(state_index, []).append((resistance, value))
    rows = []
    for arc, states in runs.values():
        i, j = disable_point(arc)
        slew, load = float(arc.index_1[i]), float(arc.index_2[j])
        # The edge of each state is read from the sign of its driven current, not from the arc's
        # derivation, so that a swap there is caught too.
        seconds, failures = {}, {}
        for state_index, pairs in sorted(states.items()):
            failed = [value.error for _, value in pairs if value.failed]
            if failed:
                failures[state_index] = "; ".join(failed)
                continue
            edges = {"rise" if value.edges[0].driven_current < 0 else "fall" for _, value in pairs}
            try:
                if len(edges) != 1:
                    raise TableError(f"the pull runs of state {state_index} drive current of both signs")
                delays = [value.edges[0].off_time - value.edges[0].input_time for _, value in pairs]
                seconds.setdefault(edges.pop(), []).append(
                    extrapolated([resistance for resistance, _ in pairs], delays) / header.time_unit)
            except TableError as error:
                failures[state_index] = str(error)
        for edge_name in ("rise", "fall"):
            table = f"cell_{edge_name}"
            row = {"arc": arc.name, "table": table, "slew": slew, "load": load}
            if failures or edge_name not in seconds:
                reason = "; ".join(failures.values()) or f"no pull run drives the {edge_name} table"
                rows.append({**row, "error": reason})
                continue
            second = max(seconds[edge_name])
            other = "cell_fall" if edge_name == "rise" else "cell_rise"
            table_value, other_value = float(arc.tables[table][i, j]), float(arc.tables[other][i, j])
            difference, bound = table_error(table_value, second, bound_pct, bound_time)
            rows.append({**row, "table_value": table_value, "second": second, "other": other_value,
                         "difference": difference, "bound": bound,
                         "miss": disable_miss(table_value, second, other_value, bound_pct, bound_time)})
    return rows


# CONSTRAINTS
CONSTRAINT_HELDOUT = 2  # points a table, one in the last interval of each axis and one in the first
SECOND_POINT = 0  # the first point of each kind's first table, where no pulse sits on its floor


def constraint_points(constraint, seed, corner):
    """Two off-grid points of a constraint table: in the last interval of each axis and in the first."""
    second_axis = constraint.index_2 if constraint.index_2 is not None else numpy.array([0.0, 1.0])
    points = heldout_points(constraint.index_1, second_axis, CONSTRAINT_HELDOUT, seed, f"{constraint.name}/{corner}")
    return [(x, None if constraint.index_2 is None else y) for x, y in points]


def surrounding(constraint, edge, x, y):
    """The states that were the most restrictive at the grid points around an off-grid point."""
    rows = interval_ends(constraint.index_1, x)
    if constraint.index_2 is None:
        return sorted({int(constraint.slowest[edge][i]) for i in rows})
    columns = interval_ends(constraint.index_2, y)
    return sorted({int(constraint.slowest[edge][i, j]) for i in rows for j in columns})


def interval_ends(index, value):
    lower, upper, _ = interp.interval(interp.axis(index, "index"), value)
    return (lower, upper)


def constraint_value(constraint, table, x, y):
    if constraint.index_2 is None:
        return interp.linear(constraint.index_1, constraint.tables[table], x)
    return interp.bilinear(constraint.index_1, constraint.index_2, constraint.tables[table], x, y)


def constraint_blocks(plan):
    """Bisection at two off-grid points of every constraint table, at the search's time step, and at one point of
    each kind of constraint at the bench's own step."""
    if not plan.constraints:
        return [], []
    seed = int(plan.flow.seeds["heldout"])
    load = float(next(arc for arc in plan.arcs if arc.timing_type == RISING_EDGE).index_2[0])
    blocks, owners = [], []
    for constraint in plan.constraints:
        points = []
        for edge in constraint.edges:
            for position, (x, y) in enumerate(constraint_points(constraint, seed, plan.corner.name)):
                predicted = constraint_value(constraint, f"{edge}_constraint", x, y) * plan.header.time_unit
                for state in surrounding(constraint, edge, x, y):
                    table = f"{constraint.name}/{edge}/heldout/{position}"
                    points.append(search_for(constraint, plan.kit_cell, plan.header, edge, state, x, y, load, table,
                                             method="bisection", checked=predicted, split=split_threshold(plan.flow)))
                    owners.append(("heldout", constraint, edge, position, state, x, y))
        blocks.append(block_for(f"{constraint.name} {plan.corner.name} held-out", plan.kit_cell.name, plan.corner,
                                plan.header, plan.deck, points, plan.flow, plan.netlists).but(
            runs_per_point=SECOND_LIMIT))
    points = []
    for kind in CONSTRAINT_TYPES:
        constraint = next((item for item in plan.constraints if item.timing_type == kind), None)
        if constraint is None:
            continue
        point = (SECOND_POINT,) * len(constraint.shape)
        x = float(constraint.index_1[point[0]])
        y = None if constraint.index_2 is None else float(constraint.index_2[point[1]])
        for edge in constraint.edges:
            state = int(constraint.slowest[edge][point])
            table = f"{constraint.name}/{edge}/second"
            points.append(search_for(constraint, plan.kit_cell, plan.header, edge, state, x, y, load, table,
                                     method="bisection", step_scale=1.0, split=split_threshold(plan.flow)))
            owners.append(("second", constraint, edge, point, state, x, y))
    blocks.append(block_for(f"{short_name(plan.kit_cell.name)} {plan.corner.name} second method", plan.kit_cell.name,
                            plan.corner, plan.header, plan.deck, points, plan.flow, plan.netlists).but(
        runs_per_point=SECOND_LIMIT))
    return blocks, owners


def second_miss(table_value, second, other, bound_pct, bound_time):
    """Why a constraint disagrees with the bisection, or why its point could not tell a swap, or None."""
    difference, bound = table_error(table_value, second, bound_pct, bound_time)
    if difference > bound:
        return f"table {table_value:.5g} against {second:.5g} by bisection, {difference:.5g} over {bound:.5g}"
    if other is not None and table_error(other, second, bound_pct, bound_time)[0] <= bound:
        return f"the other edge's table ({other:.5g}) agrees with {second:.5g} as well, so a swap would pass here"
    return None


def constraint_rows(plan, owners, results):
    """Held-out rows of every constraint table and second-method rows of each kind, values in the time unit."""
    header, flow = plan.header, plan.flow
    bound_pct = float(flow.accuracy["table_pct"])
    bound_time = float(flow.accuracy["table_ps"]) * 1e-12 / header.time_unit
    groups = {}
    for owner, value in zip(owners, results):
        kind, constraint, edge, where, state, x, y = owner
        groups.setdefault((kind, id(constraint), edge, where), (constraint, x, y, []))[3].append(value)
    heldout, second = [], []
    for (kind, _, edge, where), (constraint, x, y, values) in groups.items():
        table = f"{edge}_constraint"
        row = {"arc": constraint.name, "table": table, "related": x, "constrained": y}
        failed = [value.error for value in values if value.failed]
        if failed:
            (heldout if kind == "heldout" else second).append({**row, "error": "; ".join(failed)})
            continue
        simulated = max(value.value for value in values) / header.time_unit
        if kind == "heldout":
            predicted = constraint_value(constraint, table, x, y)
            error, bound = table_error(predicted, simulated, bound_pct, bound_time)
            heldout.append({**row, "table_value": predicted, "simulated": simulated, "error": error, "bound": bound})
            continue
        table_value = float(constraint.tables[table][where])
        others = [name for name in constraint.table_names if name != table]
        other = float(constraint.tables[others[0]][where]) if others else None
        second.append({**row, "table_value": table_value, "second": simulated, "other": other,
                       "miss": second_miss(table_value, simulated, other, bound_pct, bound_time)})
    return heldout, second
