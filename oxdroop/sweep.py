import csv
import math
import sys
from dataclasses import dataclass, field

import numpy

from . import interp
from .arcs import COMBINATIONAL, DISABLE, cell_arcs
from .bench.runner import run_blocks
from .config import short_name
from .kit import external_loads
from .planning import block_for, cell_circuit, full_ramp, point_request, state_groups, thresholds
from .tables import figures_of, slowest

RESIDUAL_LIMIT = 0.001  # on the log of the delay ratio
DIRECT_LIMIT = 0.005  # on the ratio
CLASS_ORDER = ("INV", "BUF", "NAND", "XOR", "NOR", "MUX", "DFF", "AOI", "FA", "TRI")


class SweepError(Exception):
    pass


@dataclass
class Fit:
    a: float
    b: float
    residual: float

    def ratio(self, x):
        return math.exp(self.a * x + self.b * x * x)

    @property
    def derate(self):
        return self.ratio(1.0)


@dataclass
class SweepPoint:
    cell: str
    cell_class: str
    arc: str
    edge: str
    family: str
    point: tuple
    slew: float
    load: float
    delays: dict = field(default_factory=dict)
    transitions: dict = field(default_factory=dict)
    ramp_tail: float = 0.0
    fit: Fit | None = None
    direct: dict = field(default_factory=dict)
    reason: str = ""
    sense: str = ""
    timing_type: str = COMBINATIONAL


# FIT
def fit_log_ratio(x, ratios):
    """Least squares of log(ratio) = a*x + b*x*x through the origin, x the drop in units of 10 mV."""
    x = numpy.asarray(x, float)
    ratios = numpy.asarray(ratios, float)
    if x.size < 2 or x.size != ratios.size:
        raise SweepError("the fit needs at least two steps, one ratio each")
    if not numpy.all(numpy.isfinite(ratios)) or numpy.any(ratios <= 0):
        raise SweepError(f"delay ratios {ratios} are not all positive numbers")
    logs = numpy.log(ratios)
    matrix = numpy.column_stack([x, x * x])
    (a, b), *_ = numpy.linalg.lstsq(matrix, logs, rcond=None)
    residual = float(numpy.max(numpy.abs(matrix @ numpy.array([a, b]) - logs)))
    return Fit(float(a), float(b), residual)


def class_worst(points):
    """The point of largest derate per class, with cell, arc, edge, family and point as tie-breakers."""
    worst = {}
    for point in points:
        if point.fit is None or point.reason:
            continue
        key = (point.fit.derate, point.cell, point.arc, point.edge, point.family, point.point)
        held = worst.get((point.family, point.cell_class))
        if held is None or key[0] > held[0] or (key[0] == held[0] and key[1:] < held[1:]):
            worst[(point.family, point.cell_class)] = key + (point,)
    return {name: entry[-1] for name, entry in worst.items()}


# PLAN
PATTERNS = ("grid", "diagonal")


def sweep_indices(index):
    return sorted({0, len(index) // 2, len(index) - 1})


def kit_positions(index, kit_index):
    """Where the kit grid's first, middle and last points lie in a grid that holds them all."""
    chosen = (kit_index[0], kit_index[len(kit_index) // 2], kit_index[-1])
    found = interp.positions(index, chosen)
    for value, place in zip(chosen, found):
        if place is None:
            raise SweepError(f"the grid {list(index)} does not hold the kit's point {value:g} once")
    return sorted(set(found))


def sweep_points(arc, pattern):
    """The first, middle and last point of the kit's grid on both axes, all nine pairs or the three on the diagonal.

    A refined grid is swept at the kit's points, so that each has a shipped value to drift from."""
    slews, loads = arc.sweep_axes or (sweep_indices(arc.index_1), sweep_indices(arc.index_2))
    if pattern == "grid":
        return [(i, j) for i in slews for j in loads]
    if pattern == "diagonal":
        return list(zip(slews, loads))
    raise SweepError(f"sweep points {pattern!r} are not one of {', '.join(PATTERNS)}")


def swept_corners(flow, corners):
    return [corner for corner in corners if corner.name in flow.families]


def supplies(flow, corner):
    """The supply at each step and at each direct check, both keyed by the drop in mV."""
    step = flow.data["sweep"]["step_mv"]
    count = int(flow.data["sweep"]["steps"])
    steps = {k * step: round(corner.vdd - k * step / 1000.0, 6) for k in range(count + 1)}
    direct = {drop: round(corner.vdd - drop / 1000.0, 6) for drop in flow.data["sweep"]["direct_drops_mv"]}
    return steps, direct


def swept_arcs(flow, kit, corner, cell):
    """Every arc but the disable arcs, whose delay is the driver turning off and has no output edge to derate."""
    kit_cell, arcs = cell_arcs(kit, corner, cell, flow.refined)
    arcs = [arc for arc in arcs if arc.timing_type != DISABLE]
    for arc in arcs:
        kit_index_1, kit_index_2 = kit.load_grid(corner.family, kit_cell.name, arc.output, arc.related)
        arc.sweep_axes = (kit_positions(arc.index_1, kit_index_1), kit_positions(arc.index_2, kit_index_2))
    return kit_cell, arcs


def plan_sweep(flow, kit, header, corner, cell, pattern):
    kit_cell, arcs = swept_arcs(flow, kit, corner, cell)
    deck = cell_circuit(kit_cell, corner, flow).deck
    steps, direct = supplies(flow, corner)
    voltages = sorted(set(steps.values()) | set(direct.values()), reverse=True)
    blocks, owners = [], []
    for arc in arcs:
        for group in state_groups(arc):
            points, block_owners = [], []
            for state_index in group:
                for i, j in sweep_points(arc, pattern):
                    for vdd in voltages:
                        table = f"{arc.name}/{state_index}/sweep/{vdd}"
                        points.append(point_request(arc, kit_cell, arc.states[state_index], arc.index_1[i],
                                                    arc.index_2[j], header, table, supply=vdd))
                        block_owners.append((arc, (i, j), state_index, vdd))
            blocks.append(block_for(f"{arc.name} states {group[0]}+ {corner.name} sweep", kit_cell.name, corner,
                                    header, deck, points, flow))
            owners.append(block_owners)
    return kit_cell, arcs, blocks, owners, steps, direct


# ASSEMBLY
def collect(flow, kit_cell, arcs, owners, results, header, corner, steps, direct, pattern):
    _, _, input_threshold, _ = thresholds(header)
    figures = figures_of(header)

    table = {}
    for block_owners, block_results in zip(owners, results):
        for (arc, where, state_index, vdd), value in zip(block_owners, block_results):
            table.setdefault((id(arc), where, vdd), []).append(value)
    points = []
    for arc in arcs:
        for i, j in sweep_points(arc, pattern):
            for edge_name in arc.edges:
                slew, load = arc.index_1[i], arc.index_2[j]
                point = SweepPoint(kit_cell.name, flow.cell_class(kit_cell.name), f"{arc.related}-{arc.output}",
                                   edge_name, corner.name, (i, j), slew, load, sense=arc.sense,
                                   timing_type=arc.timing_type)
                point.ramp_tail = full_ramp(slew, header) * (1.0 - input_threshold)
                for vdd in sorted(set(steps.values()) | set(direct.values()), reverse=True):
                    values = table[(id(arc), (i, j), vdd)]
                    failed = [value.error for value in values if value.failed]
                    if failed:
                        point.reason = failed[0]
                        break
                    found = slowest(values, edge_name == "rise", figures)
                    point.delays[vdd] = found.delay
                    point.transitions[vdd] = found.transition / header.slew_derate_from_library
                points.append(point)
    for point in points:
        judge(point, steps, direct)
    return points


def judge(point, steps, direct):
    if point.reason:
        return
    base = point.delays[steps[0]]
    least = min(point.delays[vdd] for vdd in steps.values())
    if least <= point.ramp_tail:
        point.reason = (f"ramp-dominated: delay {least * 1e12:.1f} ps against the input's "
                        f"{point.ramp_tail * 1e12:.1f} ps from its threshold to the end of its ramp")
        return
    drops = sorted(drop for drop in steps if drop > 0)
    point.fit = fit_log_ratio([drop / 10.0 for drop in drops], [point.delays[steps[drop]] / base for drop in drops])
    if point.fit.residual >= RESIDUAL_LIMIT:
        point.reason = f"fit residual {point.fit.residual:.5f} in the log, limit {RESIDUAL_LIMIT}"
        return
    for drop, vdd in direct.items():
        measured = point.delays[vdd] / base
        fitted = point.fit.ratio(drop / 10.0)
        point.direct[drop] = (fitted, measured)
        if abs(fitted - measured) > DIRECT_LIMIT:
            point.reason = f"at {drop} mV the fit gives {fitted:.4f} and direct runs {measured:.4f}"


# DRIFT
def drift_rows(points, kit_cell, steps, time_unit):
    """The extracted delay and transition at each dropped step against the shipped table of the family base."""
    rows = []
    for point in points:
        if any(vdd not in point.delays for vdd in steps.values()):
            continue
        for timing in kit_cell.timing.get(point.arc.split("-")[1], []):
            # A split arc has a timing group of each sense on the same pin, and each is compared with its own.
            if timing.related_pin != point.arc.split("-")[0] or timing.timing_sense != point.sense or \
                    (timing.timing_type or COMBINATIONAL) != point.timing_type:
                continue
            shipped = {f"cell_{point.edge}": timing.tables.get(f"cell_{point.edge}"),
                       f"{point.edge}_transition": timing.tables.get(f"{point.edge}_transition")}
            for name, kit_table in shipped.items():
                if kit_table is None or kit_table.index_2 is None:
                    continue
                # The sweep runs at the kit's own points, paired by the load outside the cell.
                (row_at,), (column_at,) = (interp.positions(kit_table.index_1, [point.slew]),
                                           interp.positions(external_loads(kit_cell, point.arc.split("-")[1],
                                                                           kit_table.index_2), [point.load]))
                if row_at is None or column_at is None:
                    raise SweepError(f"{point.cell} {point.arc} {name}: slew {point.slew:g} and load {point.load:g} "
                                     "are not a point of the kit's table")
                kit_value = float(kit_table.values[row_at, column_at]) * time_unit
                for drop, vdd in sorted(steps.items()):
                    own = point.delays[vdd] if name.startswith("cell_") else point.transitions[vdd]
                    rows.append({"cell": point.cell, "arc": point.arc, "sense": point.sense,
                                 "timing_type": point.timing_type, "table": name, "family": point.family,
                                 "step_mv": drop, "point": point.point, "slew": point.slew, "load": point.load,
                                 "own_ps": own * 1e12,
                                 "kit_ps": kit_value * 1e12,
                                 "error_pct": 100.0 * (own - kit_value) / max(abs(kit_value), 1e-15)})
    return rows


def worst_first(rows):
    return sorted(rows, key=lambda row: (-abs(row["error_pct"]), row["cell"], row["arc"], row["sense"], row["table"],
                                         row["family"], row["point"], row["step_mv"]))


# PIPELINE
def sweep(flow, kit, pairs, jobs, out, pattern, log=sys.stderr):
    plans = []
    swept = {corner.name for corner in swept_corners(flow, [corner for _, corner in pairs])}
    for cell, corner in pairs:
        if corner.name in swept:
            header = kit.header(corner.name)
            plans.append((corner, header) + plan_sweep(flow, kit, header, corner, cell, pattern))
    blocks = [block for plan in plans for block in plan[4]]
    print(f"sweep: {sum(len(block.points) for block in blocks)} transients", file=log, flush=True)
    results = iter(run_blocks(blocks, jobs, out / "run", "sweep"))
    points, drift = [], []
    for corner, header, kit_cell, arcs, plan_blocks, owners, steps, direct in plans:
        block_results = [next(results) for _ in plan_blocks]
        found = collect(flow, kit_cell, arcs, owners, block_results, header, corner, steps, direct, pattern)
        points += found
        drift += drift_rows(found, kit_cell, steps, header.time_unit)
    write_reports(out / "sweep", points, worst_first(drift), flow)
    return points, sum(len(block.points) for block in blocks)


def every_supply(flow, corner):
    steps, direct = supplies(flow, corner)
    return sorted({**steps, **direct}.items())


def delay_column(drop):
    return f"delay_{drop:g}mv_s"


def delay_columns(flow, corner):
    """The delay at every swept supply, by its drop, kept at full precision so that the gate can fit again."""
    return [delay_column(drop) for drop, _ in every_supply(flow, corner)]


def write_reports(folder, points, drift, flow):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "derates.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "class", "arc", "sense", "timing_type", "edge", "family", "point", "slew", "load", "a", "b",
                        "derate_per_10mv", "residual",
                        *[f"{kind}_{drop:g}mv" for drop in sorted(flow.data["sweep"]["direct_drops_mv"])
                          for kind in ("fit", "direct")], "status", "ramp_tail_s",
                        *delay_columns(flow, flow.corner(flow.families[0]))])
        for point in points:
            delays = [repr(float(point.delays[vdd])) if vdd in point.delays else ""
                      for _, vdd in every_supply(flow, flow.corner(point.family))]
            fit = point.fit
            direct = [f"{value:.5f}" for drop in sorted(point.direct) for value in point.direct[drop]]
            direct += [""] * (2 * len(flow.data["sweep"]["direct_drops_mv"]) - len(direct))
            table.writerow([short_name(point.cell), point.cell_class, point.arc, point.sense, point.timing_type,
                            point.edge, point.family,
                            f"{point.point[0]} {point.point[1]}", f"{point.slew:g}", f"{point.load:g}",
                            f"{fit.a:.6f}" if fit else "", f"{fit.b:.7f}" if fit else "",
                            f"{fit.derate:.5f}" if fit else "", f"{fit.residual:.6f}" if fit else "",
                            *direct, point.reason or "used", repr(float(point.ramp_tail)), *delays])
    worst = class_worst(points)
    families = sorted({point.family for point in points}, key=lambda name: -float(name[-4:].replace("v", ".")))
    classes = [name for name in CLASS_ORDER if any(key[1] == name for key in worst)]
    with open(folder / "classes.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["family"] + list(classes))
        for family in families:
            table.writerow([family] + [f"{worst[(family, name)].fit.derate:.5f}" if (family, name) in worst else ""
                                       for name in classes])
    with open(folder / "class_worst.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["family", "class", "derate_per_10mv", "cell", "arc", "sense", "edge", "point"])
        for (family, name), point in sorted(worst.items()):
            table.writerow([family, name, f"{point.fit.derate:.5f}", short_name(point.cell), point.arc, point.sense,
                            point.edge, f"{point.point[0]} {point.point[1]}"])
    with open(folder / "drift.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "arc", "sense", "timing_type", "table", "family", "step_mv", "point", "slew", "load",
                        "own_ps", "kit_ps", "error_pct"])
        for row in drift:
            table.writerow([short_name(row["cell"]), row["arc"], row["sense"], row["timing_type"], row["table"],
                            row["family"], row["step_mv"], f"{row['point'][0]} {row['point'][1]}", repr(float(row["slew"])),
                            repr(float(row["load"])), f"{row['own_ps']:.4f}", f"{row['kit_ps']:.4f}",
                            f"{row['error_pct']:.3f}"])
