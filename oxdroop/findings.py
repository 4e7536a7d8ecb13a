import csv
import shutil
import statistics
from collections import Counter
from dataclasses import dataclass

import numpy

from .arcs import COMBINATIONAL, DISABLE
from .config import ConfigError, full_name, short_name, step_corner
from .kit import KitError, external_loads, number
from .liberty.reader import read_written
from .playback import RAMP_COLUMNS, ramp_positions
from .sweep import swept_arcs
from .validation import table_error

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
KINDS = ("kit", "drift", "ramp")
WORST_SHOWN = 20
INDEX_MATCH = 1e-7  # relative, between an index value of the kit and ours
LOAD_MATCH = 1e-9  # pF, between two external loads
KIT_ROUNDING_PS = 1e-4  # drift.csv prints the kit's value to 0.1 fs

# TEMPLATE VARIABLES
TIME_VARIABLES = {"input_net_transition": "slew", "related_pin_transition": "related slew",
                  "constrained_pin_transition": "constrained slew"}
LOAD_VARIABLES = {"total_output_net_capacitance": "load"}
DRIFT_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

DRIFT_COLUMNS = ["cell", "arc", "sense", "timing_type", "table", "family", "step_mv", "point", "slew", "load", "own_ps",
                 "kit_ps", "error_pct"]
DRIFT_NUMBERS = ("step_mv", "slew", "load", "own_ps", "kit_ps", "error_pct")
RAMP_NUMBERS = ("slew", "load", "table_delay_s", "transition", "ecsm_s", "ramp_s")
OTHER = {"kit": "kit", "drift": "kit", "ramp": "ramp"}  # the side whose value is judged against ours
FINDING_COLUMNS = ["cell", "corner", "step", "drop_mv", "pin", "related_pin", "timing_sense", "timing_type", "when",
                   "table", "edge", "variable_1", "index_1", "variable_2", "index_2", "own_ps", "kit_ps", "error_ps",
                   "error_pct", "kit", "past_in_table"]


class FindingsError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Arc:
    related_pin: str
    pin: str
    timing_sense: str  # empty on a constraint
    timing_type: str
    when: str

    @property
    def label(self):
        words = [f"{self.related_pin} to {self.pin}", self.timing_sense, self.timing_type]
        if self.when:
            words.append(f"when {self.when}")
        return " ".join(word for word in words if word)


@dataclass(frozen=True)
class Point:
    """One table point of the kit against the extracted cell, in seconds."""
    kind: str
    cell: str
    arc: Arc
    table: str
    corner: str  # the kit corner whose table is compared
    step: str  # the dropped step that was simulated, empty for the kit kind
    drop_mv: float
    variables: tuple
    index: tuple  # in the library's units; a three-state output's load is the load outside the cell
    own: float
    kit: float
    bound: float

    @property
    def error(self):
        return self.kit - self.own

    @property
    def error_pct(self):
        return 100.0 * self.error / abs(self.own) if self.own else None

    @property
    def past(self):
        return abs(self.error) > self.bound

    @property
    def edge(self):
        return "rise" if "rise" in self.table else "fall"

    @property
    def output_edge(self):
        """Whether the point times an output edge, so that it enters the rise and fall medians."""
        return not self.table.endswith("_constraint") and self.arc.timing_type != DISABLE

    @property
    def sense(self):
        return "optimistic" if self.error < 0 else "pessimistic"

    @property
    def other(self):
        return OTHER[self.kind]

    @property
    def table_key(self):
        return self.kind, self.cell, self.arc, self.table, self.corner, self.step


def worst_first(points):
    """By absolute error, then cell, arc, edge, corner, step, point and table."""
    return sorted(points, key=lambda point: (-abs(point.error), point.cell, point.arc, point.edge, point.corner,
                                             point.drop_mv, point.index, point.table))


def bound_of(flow, own, kit):
    """The bound on a point, from the extracted value: 5% or 2 ps, whichever is larger."""
    _, bound = table_error(kit, own, float(flow.accuracy["table_pct"]), float(flow.accuracy["table_ps"]) * 1e-12)
    return bound


# KIT DISAGREEMENT
def timing_key(timing, pin):
    return Arc(timing.related_pin, pin, timing.timing_sense or "", timing.timing_type or COMBINATIONAL,
               timing.when or "")


def keyed(cell, pin, where):
    groups = {}
    for timing in cell.timing.get(pin, ()):
        key = timing_key(timing, pin)
        if key in groups:
            raise FindingsError(f"{where}: {short_name(cell.name)} has two timing groups {key.label}")
        groups[key] = timing
    return groups


def axis_variables(templates, table, where):
    if table.template == "scalar":
        return ()
    template = templates.get(table.template)
    if template is None:
        raise FindingsError(f"{where}: template {table.template} is not defined")
    for variable in template.variables:
        if variable not in TIME_VARIABLES and variable not in LOAD_VARIABLES:
            raise FindingsError(f"{where}: template {table.template} has variable {variable}, which this stage "
                                "does not compare")
    return template.variables


def own_capacitance(cell, pin, edge, where):
    value = getattr(cell.pins[pin], f"{edge}_capacitance")
    if value is None:
        raise FindingsError(f"{where}: three-state pin {pin} has no {edge}_capacitance")
    return value


def place(index, value, atol, what):
    found = numpy.flatnonzero(numpy.isclose(index, value, rtol=INDEX_MATCH, atol=atol))
    if found.size != 1:
        raise FindingsError(f"{what}: our table has {found.size} points at the kit's {value:g}, not 1")
    return int(found[0])


def axes(table):
    """A table's indices as a list, and the values as an array of the same rank."""
    if table.index_1 is None:
        return [], table.values[0, 0]
    if table.index_2 is None:
        return [table.index_1], table.values[0]
    return [table.index_1, table.index_2], table.values


def table_points(flow, written, kit_header, own_cell, kit_cell, arc, name, ours, theirs, corner):
    where = f"{short_name(own_cell.name)} {arc.label} {name} at {corner}"
    variables = axis_variables(written.templates, ours, f"{written.path} {where}")
    if variables != axis_variables(kit_header.templates, theirs, f"the kit's {where}"):
        raise FindingsError(f"{where}: our table's variables {variables} are not the kit's")
    own_axes, own_values = axes(ours)
    kit_axes, kit_values = axes(theirs)
    if len(own_axes) != len(variables) or len(kit_axes) != len(variables):
        raise FindingsError(f"{where}: a table's indices do not match its template's {len(variables)} variables")

    # Both sides in the kit's units, a three-state output's loads less the pin's own capacitance
    time_scale = written.time_unit / kit_header.time_unit
    load_scale = written.capacitive_load_unit / kit_header.capacitive_load_unit
    three_state = bool(kit_cell.pins[arc.pin].three_state)
    own_index, kit_index = [], []
    for variable, own_axis, kit_axis in zip(variables, own_axes, kit_axes):
        if variable in TIME_VARIABLES:
            own_index.append(numpy.asarray(own_axis) * time_scale)
            kit_index.append(numpy.asarray(kit_axis))
        elif three_state:
            own = own_capacitance(own_cell, arc.pin, "rise" if "rise" in name else "fall", where)
            own_index.append((numpy.asarray(own_axis) - own) * load_scale)
            try:
                kit_index.append(external_loads(kit_cell, arc.pin, numpy.asarray(kit_axis)))
            except KitError as error:
                raise FindingsError(f"{where}: {error}") from None
        else:
            own_index.append(numpy.asarray(own_axis) * load_scale)
            kit_index.append(numpy.asarray(kit_axis))

    positions = []
    for variable, own_axis, kit_axis in zip(variables, own_index, kit_index):
        atol = LOAD_MATCH * 1e-12 / kit_header.capacitive_load_unit if variable in LOAD_VARIABLES else 0.0
        positions.append([place(own_axis, value, atol, f"{where} {variable}") for value in kit_axis])

    points = []
    for kit_at in numpy.ndindex(*[len(axis) for axis in kit_axes]):
        own_at = tuple(positions[axis][position] for axis, position in enumerate(kit_at))
        own = float(own_values[own_at]) * written.time_unit
        kit = float(kit_values[kit_at]) * kit_header.time_unit
        index = tuple(float(kit_index[axis][position]) for axis, position in enumerate(kit_at))
        points.append(Point("kit", own_cell.name, arc, name, corner, "", 0.0, variables, index, own, kit,
                            bound_of(flow, own, kit)))
    return points


def kit_points(written, kit, corner, flow):
    """Every point of the kit's grid of every table of every arc in one written library, and the arcs and tables
    that only one side has."""
    points, unpaired = [], []
    for name in sorted(written.cells):
        own_cell = written.cells[name]
        try:
            header = kit.header(corner)
            kit_cell = kit.cell(corner, name)
        except KitError as error:
            raise FindingsError(str(error)) from None
        for pin in sorted(set(own_cell.timing) | set(kit_cell.timing)):
            if pin not in kit_cell.pins or pin not in own_cell.pins:
                raise FindingsError(f"{short_name(name)} pin {pin} is not in both libraries at {corner}")
            ours = keyed(own_cell, pin, written.path)
            theirs = keyed(kit_cell, pin, f"the kit at {corner}")
            for arc in sorted(set(ours) | set(theirs)):
                if arc not in theirs or arc not in ours:
                    unpaired.append((name, corner, arc, "", "ours" if arc in ours else "the kit's"))
                    continue
                for table in TABLES:
                    if table in ours[arc].tables and table not in theirs[arc].tables:
                        raise FindingsError(f"the kit's {short_name(name)} {arc.label} has no {table} at {corner}")
                    if table in theirs[arc].tables and table not in ours[arc].tables:
                        unpaired.append((name, corner, arc, table, "the kit's"))
                    elif table in ours[arc].tables:
                        points += table_points(flow, written, header, own_cell, kit_cell, arc, table,
                                               ours[arc].tables[table], theirs[arc].tables[table], corner)
    return points, unpaired


# STORED ROWS
def read_rows(path, columns, numbers, check=None):
    """Every row of a stored file with its numbers read, or the first problem with its line."""
    if not path.is_file():
        raise FindingsError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise FindingsError(f"{path}:1 lacks the columns {', '.join(missing)}")
        rows = []
        for line, row in enumerate(reader, start=2):
            where = f"{path}:{line}"
            if None in row or any(value is None for value in row.values()):
                raise FindingsError(f"{where} does not have one field per column")
            if check:
                check(row, where)
            for column in numbers:
                try:
                    row[column] = number(row[column], f"{where}: {column}")
                except KitError as error:
                    raise FindingsError(str(error)) from None
            row["line"] = where
            rows.append(row)
    return rows


# DRIFT UNDER SAG
def read_drift(path):
    rows = read_rows(path, DRIFT_COLUMNS, DRIFT_NUMBERS)
    for row in rows:
        related, _, pin = row["arc"].partition("-")
        if not related or not pin:
            raise FindingsError(f"{row['line']}: arc {row['arc']!r} is not RELATED-OUTPUT")
        row.update(related=related, pin=pin)
    return rows


def kit_table(kit, row):
    where = row["line"]
    try:
        header = kit.header(row["family"])
        kit_cell = kit.cell(row["family"], row["cell"])
    except KitError as error:
        raise FindingsError(f"{where}: {error}") from None
    found = [timing for timing in kit_cell.timing.get(row["pin"], ())
             if timing.related_pin == row["related"] and (timing.timing_sense or "") == row["sense"]
             and (timing.timing_type or COMBINATIONAL) == row["timing_type"] and not timing.when]
    if len(found) != 1:
        raise FindingsError(f"{where}: the kit has {len(found)} timing groups {row['arc']} {row['sense']} "
                            f"{row['timing_type']} at {row['family']}, not 1")
    table = found[0].tables.get(row["table"])
    if table is None or table.index_2 is None:
        raise FindingsError(f"{where}: the kit has no indexed {row['table']} for {row['arc']} at {row['family']}")
    return header, kit_cell, table


def drift_points(path, kit, flow, families, cells):
    """The extracted value at every dropped step of drift.csv against the shipped table of its family base.

    cells names, per family, the cells whose rows must be there (those measured at the base)."""
    rows = read_drift(path)
    drops = {0.0} | {float(k * flow.data["sweep"]["step_mv"]) for k in range(1, int(flow.data["sweep"]["steps"]) + 1)}
    held = {}
    points = []
    for row in rows:
        where = row["line"]
        if row["family"] not in families:
            raise FindingsError(f"{where}: family {row['family']} is not a swept corner of the scope")
        header, kit_cell, table = kit_table(kit, row)
        row_at = place(table.index_1, row["slew"], 0.0, f"{where} slew")
        try:
            loads = external_loads(kit_cell, row["pin"], table.index_2)
        except KitError as error:
            raise FindingsError(f"{where}: {error}") from None
        column_at = place(loads, row["load"], LOAD_MATCH * 1e-12 / header.capacitive_load_unit, f"{where} load")
        kit_value = float(table.values[row_at, column_at]) * header.time_unit
        if abs(kit_value * 1e12 - row["kit_ps"]) > KIT_ROUNDING_PS:
            raise FindingsError(f"{where}: kit_ps {row['kit_ps']} is not the kit's {kit_value * 1e12:.4f} ps there")
        if row["step_mv"] not in drops:
            raise FindingsError(f"{where}: step_mv {row['step_mv']:g} is not a step of the sweep")
        key = (full_name(row["cell"]), row["family"], row["arc"], row["sense"], row["timing_type"], row["table"],
               row["point"])
        steps = held.setdefault(key, Counter())
        steps[row["step_mv"]] += 1
        if row["step_mv"] == 0.0:
            continue
        try:
            step = step_corner(flow.corner(row["family"]), row["step_mv"]).name
        except ConfigError as error:
            raise FindingsError(f"{where}: {error}") from None
        own = row["own_ps"] * 1e-12
        points.append(Point("drift", full_name(row["cell"]), Arc(row["related"], row["pin"], row["sense"],
                                                                   row["timing_type"], ""),
                            row["table"], row["family"], step, row["step_mv"], DRIFT_VARIABLES,
                            (row["slew"], row["load"]), own, kit_value, bound_of(flow, own, kit_value)))

    # Every point of drift.csv has each step once, and every cell measured at a swept base has its points.
    for key, steps in held.items():
        if set(steps) != drops or any(count != 1 for count in steps.values()):
            raise FindingsError(f"{path}: {short_name(key[0])} {key[2]} {key[5]} at point {key[6]} of {key[1]} has the "
                                f"steps {sorted(steps.elements())} mV, not each of {sorted(drops)} once")
    for family in families:
        found = {key[0] for key in held if key[1] == family}
        for cell in sorted(set(cells.get(family, ())) - found):
            raise FindingsError(f"{path} has no row of {short_name(cell)} at {family}, which was measured there")
    return points


# RAMP ERROR
def unplayed(row, where):
    if row["error"]:
        raise FindingsError(f"{where}: {row['cell']} {row['related_pin']} to {row['pin']} {row['edge']} at "
                            f"{row['corner']} point {row['point']} was not played back: {row['error']}")


def read_ramp(path):
    return read_rows(path, RAMP_COLUMNS, RAMP_NUMBERS, unplayed)


def ramp_points(path, flow, kit, scope, cells):
    """The ramp of each table's slew against its ECSM waveform, both played into the receiver at the table delay.

    cells names, per corner, the cells of its written library, each of whose arcs and edges must have its points."""
    pattern, sweep_pattern = flow.ramp_pattern(scope), flow.sweep_pattern(scope)
    held = Counter()
    points = []
    for row in read_ramp(path):
        where = row["line"]
        if row["corner"] not in cells or full_name(row["cell"]) not in cells[row["corner"]]:
            raise FindingsError(f"{where}: {row['cell']} at {row['corner']} is not in a written library of the scope")
        key = (row["corner"], full_name(row["cell"]), row["pin"], row["related_pin"], row["timing_sense"],
               row["timing_type"], row["edge"])
        held[key + (row["point"],)] += 1
        own, ramp = row["ecsm_s"], row["ramp_s"]
        arc = Arc(row["related_pin"], row["pin"], row["timing_sense"], row["timing_type"], "")
        points.append(Point("ramp", full_name(row["cell"]), arc, f"{row['edge']}_transition", row["corner"], "", 0.0,
                            DRIFT_VARIABLES, (row["slew"], row["load"]), own, ramp, bound_of(flow, own, ramp)))
    repeated = [key for key, count in held.items() if count != 1]
    if repeated:
        raise FindingsError(f"{path} holds {short_name(repeated[0][1])} {repeated[0][3]} to {repeated[0][2]} "
                            f"{repeated[0][6]} at {repeated[0][0]} point {repeated[0][7]} {held[repeated[0]]} times")

    # Every arc and edge of every written cell has each of its points.
    for corner, names in cells.items():
        for cell in names:
            _, arcs = swept_arcs(flow, kit, flow.corner(corner), cell)
            for arc in arcs:
                for edge in arc.edges:
                    wanted = {f"{i} {j}" for i, j in ramp_positions(arc, pattern, sweep_pattern)}
                    key = (corner, cell, arc.output, arc.related, arc.sense, arc.timing_type, edge)
                    found = {point for *head, point in held if tuple(head) == key}
                    if found != wanted:
                        raise FindingsError(f"{path} has the points {sorted(found)} of {short_name(cell)} "
                                            f"{arc.related} to {arc.output} {edge} at {corner}, not {sorted(wanted)}")
    return points


# SUMMARY
def table_counts(points):
    return Counter(point.table_key for point in points if point.past)


def medians(points):
    """The median signed error in % of rising and of falling output edges, per kind, cell and corner or step."""
    split = {}
    for point in points:
        if point.output_edge and point.error_pct is not None:
            split.setdefault((point.kind, point.cell, point.step or point.corner), {}).setdefault(point.edge, []).append(
                point.error_pct)
    return {key: {edge: (len(values), statistics.median(values)) for edge, values in edges.items()}
            for key, edges in split.items()}


def per_cell(points):
    """Findings and compared points per kind, cell and corner (the step for drift)."""
    counts = {}
    for point in points:
        entry = counts.setdefault((point.kind, point.cell, point.step or point.corner), [0, 0, None])
        entry[1] += 1
        if point.past:
            entry[0] += 1
            if entry[2] is None or worst_first([entry[2], point])[0] is point:
                entry[2] = point
    return counts


def sweep_steps(flow, family):
    step = flow.data["sweep"]["step_mv"]
    return [step_corner(flow.corner(family), k * step).name for k in range(1, int(flow.data["sweep"]["steps"]) + 1)]


def datasheet_lines(counts, cell, corner, flow):
    """The datasheet's findings of a cell at a kit corner or a step."""
    lines = []

    def line(kind, where, label):
        total, worst = 0, None
        for name in where:
            found, _, point = counts.get((kind, cell, name), (0, 0, None))
            total += found
            if point is not None and (worst is None or worst_first([worst, point])[0] is point):
                worst = point
        text = f"- {label}: {total} finding{'' if total == 1 else 's'}"
        return text + (f", the worst {describe(worst)}." if worst else ".")

    if corner.role == "kit":
        lines.append(line("kit", [corner.name], "Kit disagreement at this corner"))
        steps = sweep_steps(flow, corner.name) if corner.name in flow.families else []
        if steps:
            lines.append(line("drift", steps, f"Drift under sag at the steps {steps[0]} to {steps[-1]} against "
                                              "this corner's shipped tables"))
    else:
        lines.append("- Kit disagreement: not applicable, because the kit ships no table at this supply.")
        lines.append(line("drift", [corner.name], f"Drift under sag at this step against the shipped tables of "
                                                  f"{corner.family}"))
    lines.append(line("ramp", [corner.name], "Ramp error against the ECSM waveform at this corner"))
    return lines


# REPORT
def point_text(point):
    parts = []
    for variable, value in zip(point.variables, point.index):
        if variable in TIME_VARIABLES:
            parts.append(f"{TIME_VARIABLES[variable]} {value:.6g} ns")
        else:
            parts.append(f"{LOAD_VARIABLES[variable]} {value:.6g} pF")
    return ", ".join(parts) or "scalar"


def percent(value):
    return "" if value is None else f"{value:.2f}"


def describe(point):
    where = f"{point.step} against {point.corner}" if point.step else point.corner
    ours = "the ECSM waveform's " if point.kind == "ramp" else ""
    return (f"{short_name(point.cell)} {point.arc.label} {point.table} at {where}, {point_text(point)}: "
            f"{point.other} {point.kit * 1e12:.2f} ps against {ours}{point.own * 1e12:.2f} ps, "
            f"{point.error * 1e12:+.2f} ps ({percent(point.error_pct)}%), the {point.other} {point.sense}")


def finding_columns(kind):
    if kind != "ramp":
        return FINDING_COLUMNS
    names = {"own_ps": "ecsm_ps", "kit_ps": "ramp_ps", "kit": "ramp"}
    return [names.get(column, column) for column in FINDING_COLUMNS]


def finding_row(point, past):
    indices = []
    for position in range(2):
        if position < len(point.variables):
            indices += [point.variables[position], repr(point.index[position])]
        else:
            indices += ["", ""]
    return [short_name(point.cell), point.corner, point.step, f"{point.drop_mv:g}" if point.step else "",
            point.arc.pin, point.arc.related_pin, point.arc.timing_sense, point.arc.timing_type, point.arc.when,
            point.table, point.edge, *indices, f"{point.own * 1e12:.4f}", f"{point.kit * 1e12:.4f}",
            f"{point.error * 1e12:.4f}", percent(point.error_pct), point.sense, past[point.table_key]]


def write_findings(folder, points, unpaired, scope, needs=()):
    folder.mkdir(parents=True, exist_ok=True)
    past = table_counts(points)
    ordered = worst_first([point for point in points if point.past])
    for kind in KINDS:
        with open(folder / f"{kind}.csv", "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(finding_columns(kind))
            table.writerows(finding_row(point, past) for point in ordered if point.kind == kind)

    counts, split = per_cell(points), medians(points)
    titles = {"kit": "Kit disagreement", "drift": "Drift under sag", "ramp": "Ramp error"}
    sides = {"kit": ("extracted", "kit"), "drift": ("extracted", "kit"), "ramp": ("ECSM", "ramp")}
    lines = [f"# Findings of scope {scope}", "",
             "Each finding is a point of the kit's grid where the shipped table differs from the extracted cell by "
             "more than 5% of the extracted value or 2 ps, whichever is larger. The error is the kit's value less "
             "ours, so a negative error means that the kit is optimistic. Drift compares the extracted value at a "
             "dropped step with the shipped table of its family base, at the sweep's points. A three-state output's "
             "load is the load outside the cell.", "",
             "The ramp error is found at points of our own tables. The ECSM waveform and a ramp of the table's slew "
             "are each played into the playback receiver, placed so that each crosses its threshold at the table's "
             "delay, and timed from the driver input's threshold crossing to the receiver output's. The error is the "
             "ramp's arrival less the waveform's, so a negative error means that a timer which takes the output for a "
             "ramp is optimistic. Its bound is 5% of the waveform's arrival or 2 ps.", ""]
    for kind in KINDS:
        found = [point for point in ordered if point.kind == kind]
        every = sum(1 for point in points if point.kind == kind)
        lines += [f"## {titles[kind]}", "", f"{len(found)} findings over {every} compared points.", "",
                  f"### Worst {WORST_SHOWN}", ""]
        if found:
            ours, other = sides[kind]
            lines += [f"| cell | arc | table | corner | step | point | {ours} (ps) | {other} (ps) | error (ps) | "
                      f"error (%) | {other} | past in table |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
            for point in found[:WORST_SHOWN]:
                lines.append(f"| {short_name(point.cell)} | {point.arc.label} | {point.table} | {point.corner} | "
                             f"{point.step} | {point_text(point)} | {point.own * 1e12:.2f} | {point.kit * 1e12:.2f} | "
                             f"{point.error * 1e12:+.2f} | {percent(point.error_pct)} | {point.sense} | "
                             f"{past[point.table_key]} |")
        else:
            lines.append("No point is past the bound.")
        lines += ["", "### Per cell and step" if kind == "drift" else "### Per cell and corner", "",
                  "The median signed error is taken over every compared point of the delay and transition tables, "
                  "rising and falling output edges apart. Disable and constraint tables are left out of it.", "",
                  "| cell | corner | findings | compared points | median rise (%) | median fall (%) |",
                  "|---|---|---|---|---|---|"]
        for (entry_kind, cell, where), (count, total, _) in sorted(counts.items()):
            if entry_kind != kind:
                continue
            edges = split.get((kind, cell, where), {})
            rise, fall = ([percent(edges[edge][1]) if edge in edges else "" for edge in ("rise", "fall")])
            lines.append(f"| {short_name(cell)} | {where} | {count} | {total} | {rise} | {fall} |")
        lines.append("")
    lines += write_needs(folder, needs)
    lines += ["## Arcs and tables on one side only", ""]
    if unpaired:
        lines += ["| cell | corner | arc | table | only in |", "|---|---|---|---|---|"]
        lines += [f"| {short_name(cell)} | {corner} | {arc.label} | {table or 'every table'} | {side} |"
                  for cell, corner, arc, table, side in unpaired]
    else:
        lines.append("Every arc and table of each cell is in both libraries.")
    (folder / "findings.md").write_text("\n".join(lines) + "\n")


# CONSTRAINT DRIFT
NEED_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")
NEED_COLUMNS = ["cell", "pin", "related_pin", "timing_type", "table", "family", "step", "drop_mv", "variable_1",
                "index_1", "variable_2", "index_2", "base_ps", "step_ps", "change_ps", "change_pct", "need", "kit_ps",
                "past"]


@dataclass(frozen=True)
class Need:
    """A constraint value at a dropped step against the same point of our table at its family base, in seconds.

    A larger value is a larger need for setup, hold, recovery and removal alike, so the change's sign says whether
    the cell's need grows under sag."""
    cell: str
    arc: Arc
    table: str
    family: str
    step: str
    drop_mv: float
    variables: tuple
    index: tuple  # in the library's units
    base: float
    value: float
    kit: float | None  # the kit's value of the family base, where its grid holds the point
    bound: float

    @property
    def change(self):
        return self.value - self.base

    @property
    def past(self):
        return abs(self.change) > self.bound

    @property
    def need(self):
        return "growing" if self.change > 0 else "shrinking"


def need_order(needs):
    return sorted(needs, key=lambda need: (-abs(need.change), need.cell, need.arc, need.table, need.family,
                                           need.drop_mv, need.index))


def kit_value(kit_cell, arc, name, index, time_unit):
    """The kit's value at a point of our grid, or None where the kit's grid does not hold it."""
    found = [timing for timing in kit_cell.timing.get(arc.pin, ()) if timing_key(timing, arc.pin) == arc]
    if len(found) != 1 or name not in found[0].tables:
        return None
    table = found[0].tables[name]
    if table.index_1 is None or table.index_2 is None:
        return None
    rows = numpy.flatnonzero(numpy.isclose(table.index_1, index[0], rtol=INDEX_MATCH, atol=0.0))
    columns = numpy.flatnonzero(numpy.isclose(table.index_2, index[1], rtol=INDEX_MATCH, atol=0.0))
    if rows.size != 1 or columns.size != 1:
        return None
    return float(table.values[rows[0], columns[0]]) * time_unit


def need_points(flow, kit, steps, library_path):
    """Every setup, hold, recovery and removal value of each flop at each dropped step with a library, against our
    value at its family base."""
    needs = []
    for step in steps:
        path = library_path(step.name)
        if not path.is_file():
            continue
        base_path = library_path(step.family)
        try:
            written, base = read_written(path), read_written(base_path)
            kit_header = kit.header(step.family)
        except KitError as error:
            raise FindingsError(str(error)) from None
        for name, cell in sorted(written.cells.items()):
            for pin in sorted(cell.timing):
                groups = {key: timing for key, timing in keyed(cell, pin, path).items()
                          if key.timing_type in NEED_TYPES}
                if not groups:
                    continue
                if name not in base.cells:
                    raise FindingsError(f"{path} holds {short_name(name)}, which {base_path} lacks")
                try:
                    kit_cell = kit.cell(step.family, name)
                except KitError as error:
                    raise FindingsError(str(error)) from None
                at_base = keyed(base.cells[name], pin, base_path)
                for arc, timing in sorted(groups.items()):
                    where = f"{short_name(name)} {arc.label} at {step.name}"
                    if arc not in at_base:
                        raise FindingsError(f"{where}: {base_path} has no such group")
                    for table_name, table in sorted(timing.tables.items()):
                        theirs = at_base[arc].tables.get(table_name)
                        if theirs is None or table.index_2 is None or not (
                                numpy.array_equal(table.index_1, theirs.index_1)
                                and numpy.array_equal(table.index_2, theirs.index_2)):
                            raise FindingsError(f"{where}: {table_name} is not on the grid of its family base")
                        variables = axis_variables(written.templates, table, where)
                        for i, j in numpy.ndindex(*table.values.shape):
                            index = (float(table.index_1[i]), float(table.index_2[j]))
                            base_value = float(theirs.values[i, j]) * base.time_unit
                            value = float(table.values[i, j]) * written.time_unit
                            needs.append(Need(name, arc, table_name, step.family, step.name,
                                              round((flow.corner(step.family).vdd - step.vdd) * 1000.0, 6),
                                              variables, index, base_value, value,
                                              kit_value(kit_cell, arc, table_name, index, kit_header.time_unit),
                                              bound_of(flow, base_value, value)))
    return needs


def need_row(need, past):
    return [short_name(need.cell), need.arc.pin, need.arc.related_pin, need.arc.timing_type, need.table, need.family,
            need.step, f"{need.drop_mv:g}", need.variables[0], repr(need.index[0]), need.variables[1],
            repr(need.index[1]), f"{need.base * 1e12:.4f}", f"{need.value * 1e12:.4f}",
            f"{need.change * 1e12:.4f}", percent(100.0 * need.change / abs(need.base) if need.base else None),
            need.need, "" if need.kit is None else f"{need.kit * 1e12:.4f}", past]


DERATE_COLUMNS = ["cell", "family", "kind", "points", "median_ps_per_10mv", "largest_ps_per_10mv", "arc", "table",
                  "index_1", "index_2"]
DERATE_KINDS = {"setup_rising": "setup", "hold_rising": "hold"}


def need_derates(needs):
    """Each setup and hold point's change in ps per 10 mV of drop, fitted through zero over the steps, and per cell,
    family and kind the median and the largest in size with its point. A ratio would mislead where a value is
    near zero or changes sign."""
    slopes = {}
    for need in needs:
        kind = DERATE_KINDS.get(need.arc.timing_type)
        if kind is None:
            continue
        key = (need.cell, need.family, kind, need.arc, need.table, need.index)
        sums = slopes.setdefault(key, [0.0, 0.0])
        drop = need.drop_mv / 10.0
        sums[0] += drop * need.change * 1e12
        sums[1] += drop * drop
    grouped = {}
    for (cell, family, kind, arc, table, index), (product, square) in slopes.items():
        grouped.setdefault((cell, family, kind), []).append((product / square, arc, table, index))
    rows = []
    for (cell, family, kind), found in sorted(grouped.items()):
        largest = max(found, key=lambda item: (abs(item[0]), item[1], item[2], item[3]))
        rows.append([short_name(cell), family, kind, len(found), f"{statistics.median(item[0] for item in found):.4f}",
                     f"{largest[0]:.4f}", largest[1].label, largest[2], repr(largest[3][0]), repr(largest[3][1])])
    return rows


def write_needs(folder, needs):
    """The constraint drift findings, worst first, and their section of the report."""
    past = Counter((need.cell, need.arc, need.table, need.step) for need in needs if need.past)
    ordered = need_order([need for need in needs if need.past])
    with open(folder / "constraint_drift.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(NEED_COLUMNS)
        table.writerows(need_row(need, past[(need.cell, need.arc, need.table, need.step)]) for need in ordered)
    lines = ["## Constraint drift under sag", "",
             "Each setup, hold, recovery and removal value of a flop at a dropped step is compared with our own "
             "value at the same point of its family base. A change past 5% of the base value or 2 ps is a finding. "
             "A positive change is a need that grows under sag, for every kind of constraint. The kit's value of the "
             "base is given where the kit's grid holds the point.", "",
             f"{len(ordered)} findings over {len(needs)} compared points.", ""]
    if ordered:
        lines += ["| cell | arc | table | step | point | base (ps) | step (ps) | change (ps) | need | kit (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for need in ordered[:WORST_SHOWN]:
            kit = "" if need.kit is None else f"{need.kit * 1e12:.2f}"
            lines.append(f"| {short_name(need.cell)} | {need.arc.label} | {need.table} | {need.step} | "
                         f"{need.index[0]:g}, {need.index[1]:g} | {need.base * 1e12:.2f} | {need.value * 1e12:.2f} | "
                         f"{need.change * 1e12:+.2f} | {need.need} | {kit} |")
    else:
        lines.append("No point is past the bound." if needs else "No flop was measured at a dropped step.")
    derates = need_derates(needs)
    with open(folder / "constraint_derates.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(DERATE_COLUMNS)
        table.writerows(derates)
    lines += ["", "### Setup and hold derate", "",
              "Each point's change is fitted through zero over the steps in ps per 10 mV. The median and the largest "
              "in size are an observation beside the sweep's clock-to-Q derate, and gate nothing.", ""]
    if derates:
        lines += ["| cell | family | kind | points | median (ps/10 mV) | largest (ps/10 mV) | at |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[4]} | {row[5]} | {row[6]} {row[7]} "
                  f"{float(row[8]):g}, {float(row[9]):g} |" for row in derates]
    else:
        lines.append("No setup or hold was measured at a dropped step.")
    return lines + [""]


# STAGE
def findings(flow, scope, kit, out, library_path):
    """Kit disagreement, drift and ramp error of every measured cell of a scope, from what its run stored."""
    folder = out / "findings"
    shutil.rmtree(folder, ignore_errors=True)
    if folder.exists():
        raise FindingsError(f"{folder} could not be removed")

    _, corners = flow.scope(scope)
    points, unpaired, cells = [], [], {}
    for corner in corners:
        path = library_path(corner.name)
        if not path.is_file():
            raise FindingsError(f"{path} is missing")
        try:
            written = read_written(path)
        except KitError as error:
            raise FindingsError(str(error)) from None
        cells[corner.name] = sorted(written.cells)
        found, one_side = kit_points(written, kit, corner.name, flow)
        points += found
        unpaired += one_side
    families = [corner.name for corner in corners if corner.name in flow.families]
    if families:
        points += drift_points(out / "sweep" / "drift.csv", kit, flow, families, cells)

    # A step whose family base left every cell out has no library, and so nothing to play back.
    written_cells = dict(cells)
    for step in flow.steps(scope):
        path = library_path(step.name)
        if path.is_file():
            try:
                written_cells[step.name] = sorted(read_written(path).cells)
            except KitError as error:
                raise FindingsError(str(error)) from None
    points += ramp_points(out / "playback" / "ramp.csv", flow, kit, scope, written_cells)
    needs = need_points(flow, kit, flow.steps(scope), library_path)
    write_findings(folder, points, unpaired, scope, needs)
    return points
