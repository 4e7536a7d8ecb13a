import csv
import fnmatch
import json
import math
import re
import statistics
from collections import Counter
from dataclasses import dataclass, field

from .arcs import DISABLE, cell_arcs
from .config import ROOT, full_name, short_name
from .kit import Kit, KitError, kit_load
from .liberty.check import HeaderError, header_problems
from .planning import corner_points, three_state_outputs
from .playback import PLAYBACK_COLUMNS, RECEIVER_COLUMNS
from .proof import MAPPING_COLUMNS, PATH_COLUMNS, path_error
from .sweep import SweepPoint, delay_column, every_supply, judge, supplies, swept_arcs, swept_corners, sweep_points
from .arcs.sequential import constraints as flop_constraints
from .refine import COLUMNS as MIDPOINT_COLUMNS, midpoint_count
from .sta import COLUMNS as DCALC_COLUMNS
from .validation import CONSTRAINT_HELDOUT, disable_miss, second_miss, table_error

AGREEMENT = 0.01  # percentage points between our median and signoff's
LOAD_MATCH = 1e-9  # pF between a three-state entry's kit load and its external load plus the kit's pin capacitance
TOOL = "tool: three-state output"


class ReleaseError(Exception):
    pass


def library_path(out, stage, corner, flow):
    return out / stage / corner / f"{flow.library}__{corner}.lib"


# FIGURE FILES
HELDOUT_COLUMNS = ["corner", "cell", "arc", "table", "slew", "load", "table_value", "simulated", "error", "bound"]
CONVERGENCE_COLUMNS = ["corner", "cell", "arc", "table", "point", "base", "tight", "difference", "bound"]
ERROR_COLUMNS = ["corner", "cell", "arc", "error"]
PRECURSOR_COLUMNS = ["corner", "cell", "arc", "edge", "volts", "state", "slew", "load"]
DISABLE_COLUMNS = ["corner", "cell", "arc", "table", "slew", "load", "table_value", "second", "other"]
DERATE_COLUMNS = ["cell", "family", "arc", "edge", "point", "status"]  # and the delay of each supply
CONSTRAINT_HELDOUT_COLUMNS = ["corner", "cell", "arc", "table", "related", "constrained", "table_value", "simulated",
                              "error", "bound"]
CONSTRAINT_SECOND_COLUMNS = ["corner", "cell", "arc", "table", "related", "constrained", "table_value", "second",
                             "other"]
SEARCH_COLUMNS = ["corner", "cell", "arc", "table", "point", "state", "value_s", "evaluations", "on_floor",
                  "bounded", "reference_s", "error"]
THREE_STATE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "slew", "load", "kit_load", "own_ps", "kit_ps"]


def read_csv(path, columns):
    if not path.is_file():
        raise ReleaseError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ReleaseError(f"{path} has columns {reader.fieldnames}, not {columns}")
        rows = list(reader)
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None for value in row.values()):
            raise ReleaseError(f"{path}:{number} does not have one field per column")
    return rows


def figure(text, path):
    """A stored figure as a number, or the failure text of a run that gave none."""
    try:
        value = float(text)
    except ValueError:
        if not text.strip():
            raise ReleaseError(f"{path} holds an empty figure") from None
        return text
    if not math.isfinite(value):
        raise ReleaseError(f"{path} holds the figure {text}")
    return value


def number(text, path):
    value = figure(text, path)
    if isinstance(value, str):
        raise ReleaseError(f"{path} holds {text!r} where a number belongs")
    return value


@dataclass
class Figures:
    errors: list = field(default_factory=list)
    heldout: list = field(default_factory=list)
    convergence: list = field(default_factory=list)
    disable: list = field(default_factory=list)
    constraint_heldout: list = field(default_factory=list)
    constraint_second: list = field(default_factory=list)
    midpoints: list = field(default_factory=list)
    median: tuple | None = None
    derate_misses: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    three_state: bool = False
    dcalc: list = field(default_factory=list)
    dcalc_problems: list = field(default_factory=list)
    playback: list = field(default_factory=list)
    paths: list = field(default_factory=list)


def read_figures(flow, kit, out, pairs, pattern="grid", scope=None):
    """Every stored figure of the scope, per cell and corner, judged again from the values themselves."""
    corners = list(dict.fromkeys(corner for _, corner in pairs))
    figures = {(full_name(cell), corner.name): Figures() for cell, corner in pairs}

    def entry(cell, corner, path):
        key = (full_name(cell), corner)
        if key not in figures:
            raise ReleaseError(f"{path} names {short_name(cell)} at {corner}, which is not in the scope")
        return figures[key]

    validate = out / "validate"
    path = validate / "errors.csv"
    for row in read_csv(path, ERROR_COLUMNS):
        entry(row["cell"], row["corner"], path).errors.append(f"{row['arc']}: {row['error']}")

    # HELD-OUT AND CONVERGENCE
    bound_pct, bound_ps = float(flow.accuracy["table_pct"]), float(flow.accuracy["table_ps"])
    tolerance_pct = float(flow.bench["convergence_tolerance_pct"])
    tolerance_ps = float(flow.bench["convergence_tolerance_ps"])
    units = {corner.name: kit.header(corner.family).time_unit for corner in corners}
    path = validate / "heldout.csv"
    for row in read_csv(path, HELDOUT_COLUMNS):
        item = located(row, path)
        if isinstance(figure(row["error"], path), str):
            item["error"] = row["error"]
        else:
            table_value, simulated = number(row["table_value"], path), number(row["simulated"], path)
            item["error"], item["bound"] = table_error(table_value, simulated, bound_pct,
                                                       bound_ps * 1e-12 / units[row["corner"]])
        entry(row["cell"], row["corner"], path).heldout.append(item)
    path = validate / "convergence.csv"
    for row in read_csv(path, CONVERGENCE_COLUMNS):
        item = {"arc": row["arc"], "table": row["table"], "point": row["point"]}
        if isinstance(figure(row["difference"], path), str):
            item["error"] = row["difference"]
        else:
            base, tight = number(row["base"], path), number(row["tight"], path)
            item["difference"], item["bound"] = table_error(base, tight, tolerance_pct,
                                                            tolerance_ps * 1e-12 / units[row["corner"]])
        entry(row["cell"], row["corner"], path).convergence.append(item)

    path = validate / "disable.csv"
    for row in read_csv(path, DISABLE_COLUMNS):
        item = located(row, path)
        if isinstance(figure(row["table_value"], path), str):
            item["error"] = row["table_value"]
        else:
            item.update(table_value=number(row["table_value"], path), second=number(row["second"], path),
                        other=number(row["other"], path))
            item["miss"] = disable_miss(item["table_value"], item["second"], item["other"], bound_pct,
                                        bound_ps * 1e-12 / units[row["corner"]])
        entry(row["cell"], row["corner"], path).disable.append(item)

    # CONSTRAINTS
    path = validate / "constraint_heldout.csv"
    for row in read_csv(path, CONSTRAINT_HELDOUT_COLUMNS):
        item = constraint_located(row, path)
        if isinstance(figure(row["table_value"], path), str):
            item["error"] = row["table_value"]
        else:
            item["table_value"], item["simulated"] = number(row["table_value"], path), number(row["simulated"], path)
            item["error"], item["bound"] = table_error(item["table_value"], item["simulated"], bound_pct,
                                                       bound_ps * 1e-12 / units[row["corner"]])
        entry(row["cell"], row["corner"], path).constraint_heldout.append(item)
    path = validate / "constraint_second.csv"
    for row in read_csv(path, CONSTRAINT_SECOND_COLUMNS):
        item = constraint_located(row, path)
        if isinstance(figure(row["table_value"], path), str):
            item["error"] = row["table_value"]
        else:
            other = number(row["other"], path) if row["other"].strip() else None
            item.update(table_value=number(row["table_value"], path), second=number(row["second"], path), other=other)
            item["miss"] = second_miss(item["table_value"], item["second"], other, bound_pct,
                                       bound_ps * 1e-12 / units[row["corner"]])
        entry(row["cell"], row["corner"], path).constraint_second.append(item)

    # MIDPOINTS OF THE LAST REFINEMENT CHECK
    refined = scope is not None and flow.refines(scope)
    if refined:
        path = out / "refine" / "midpoints.csv"
        for row in read_csv(path, MIDPOINT_COLUMNS):
            item = {"arc": row["arc"], "table": row["table"]}
            if isinstance(figure(row["table_value"], path), str):
                item["error"] = row["table_value"]
            else:
                item.update(located(row, path), axis=int(number(row["axis"], path)),
                            table_value=number(row["table_value"], path), simulated=number(row["simulated"], path))
                item["error"], item["bound"] = table_error(item["table_value"], item["simulated"], bound_pct,
                                                           bound_ps * 1e-12 / units[row["corner"]])
            entry(row["cell"], row["corner"], path).midpoints.append(item)

    # KIT MEDIANS
    # signoff pairs a three-state output's entries by index, so those cells take theirs at equal external load.
    for (cell, name), item in figures.items():
        item.three_state = bool(three_state_outputs(kit.cell(flow.corner(name).family, cell)))
    for corner in corners:
        path = out / "reference" / f"reference.{corner.name}.csv"
        if path.is_file():
            for (cell, _), median in cell_medians(path, corner.name).items():
                item = entry(cell, corner.name, path)
                if not item.three_state:
                    item.median = median
        path = out / "reference" / f"three_state.{corner.name}.csv"
        if path.is_file():
            for line, row in enumerate(read_csv(path, THREE_STATE_COLUMNS), start=2):
                problem = pairing_problem(kit.cell(corner.family, row["cell"]), row, path, line)
                if problem:
                    entry(row["cell"], corner.name, path).missing.append(problem)
            for (cell, _), median in cell_medians(path, corner.name).items():
                item = entry(cell, corner.name, path)
                if not item.three_state:
                    item.missing.append(f"{path.name} holds entries of {short_name(cell)}, which has no three-state "
                                        "output")
                item.median = median

    # OPENSTA'S LOOKUP OF THREE-STATE OUTPUTS
    path = out / "sta" / "dcalc.csv"
    if any(item.three_state and not item.errors for item in figures.values()):
        for row in read_csv(path, DCALC_COLUMNS):
            item = {"arc": row["arc"], "table": row["table"], "slew": number(row["slew"], path),
                    "load": number(row["load"], path), "net_load": number(row["net_load"], path),
                    "sta": number(row["sta"], path), "simulated": number(row["simulated"], path)}
            item["error"], item["bound"] = table_error(item["sta"], item["simulated"], bound_pct,
                                                       bound_ps * 1e-12 / units[row["corner"]])
            entry(row["cell"], row["corner"], path).dcalc.append(item)

    # ECSM PLAYBACK
    # The least load of each corner and edge follows from the receiver's capacitance, so it is taken again.
    path = out / "playback" / "receiver.csv"
    least = {}
    for row in read_csv(path, RECEIVER_COLUMNS):
        least[(row["corner"], row["edge"])] = float(flow.playback["load_margin"]) * \
            number(row["threshold_capacitance_pf"], path)
    path = validate / "playback.csv"
    for row in read_csv(path, PLAYBACK_COLUMNS):
        item = {"arc": row["arc"], "edge": row["edge"], "check": row["check"], "slew": number(row["slew"], path),
                "load": number(row["load"], path), "state": row["state"]}
        if row["check"] not in ("chain", "table"):
            raise ReleaseError(f"{path} holds the check {row['check']!r}, which is neither chain nor table")
        if row["error"].strip():
            item["error"] = row["error"]
        else:
            item.update(predicted=number(row["predicted"], path), chain=number(row["chain"], path),
                        capacitance=number(row["receiver_capacitance"], path))
            item["error"], item["bound"] = table_error(item["predicted"], item["chain"], bound_pct,
                                                       bound_ps * 1e-12 / units[row["corner"]])
            if (row["corner"], row["edge"]) not in least:
                raise ReleaseError(f"{path} has a row at {row['corner']}, whose receiver is not in receiver.csv")
            if item["load"] < least[(row["corner"], row["edge"])] * (1.0 - 1e-9):
                entry(row["cell"], row["corner"], path).missing.append(
                    f"playback {row['arc']} {row['edge']} at load {item['load']:g}, below the least load "
                    f"{least[(row['corner'], row['edge'])]:g}")
        entry(row["cell"], row["corner"], path).playback.append(item)

    # TIMED PATHS
    # Every cell on a path is judged by it, the flops at both ends included.
    path = out / "proof" / "mapping.csv"
    mapped = {}
    for row in read_csv(path, MAPPING_COLUMNS):
        if row["stage"] == "unreleased":
            mapped[row["corner"]] = row["mapped"] == "yes"
    lacking = sorted({corner.name for corner in corners} - set(mapped))
    if lacking:
        raise ReleaseError(f"{path} has no row of {', '.join(lacking)}")
    path = out / "proof" / "paths.csv"
    timed = Counter()
    bound = float(flow.proof["bound_pct"])
    for row in read_csv(path, PATH_COLUMNS):
        timed[row["corner"]] += 1
        if not mapped.get(row["corner"]):
            raise ReleaseError(f"{path} times a path at {row['corner']}, where acc4 was not mapped")
        item = {"corner": row["corner"], "path": row["path"], "start": row["start"], "end": row["end"],
                "sta": number(row["sta_ns"], path), "bound": bound}
        if row["failure"].strip():
            item["error"] = row["failure"]
        else:
            item["chain"] = number(row["chain_ns"], path)
            item["error"] = path_error(item["sta"], item["chain"])
        for cell in sorted({entry_cell.split(":", 1)[1] for entry_cell in row["cells"].split()}):
            if (full_name(cell), row["corner"]) not in figures:
                raise ReleaseError(f"{path} puts {cell} on a path at {row['corner']}, where the scope does not "
                                   "build it")
            entry(full_name(cell), row["corner"], path).paths.append(item)
    for corner, done in mapped.items():
        if done and timed[corner] != int(flow.proof["paths"]):
            raise ReleaseError(f"{path} holds {timed[corner]} paths at {corner}, not {flow.proof['paths']}")

    # DERATES
    swept = {corner.name for corner in swept_corners(flow, corners)}
    path = out / "sweep" / "derates.csv"
    sweep_rows = Counter()
    for row in read_csv(path, DERATE_COLUMNS + ["ramp_tail_s"]):
        item = entry(row["cell"], row["family"], path)
        sweep_rows[(full_name(row["cell"]), row["family"])] += 1
        miss = derate_miss(flow, flow.corner(row["family"]), row, path)
        if miss:
            item.derate_misses.append(f"derate {row['arc']} {row['edge']} at point {row['point']}: {miss}")

    # COUNTS
    for cell, corner in pairs:
        item = figures[(full_name(cell), corner.name)]
        if item.errors:
            continue
        kit_cell, arcs = cell_arcs(kit, corner, cell, flow.refined)
        item.missing += count_problems(arcs, item, int(flow.accuracy["heldout_points"]))
        item.missing += playback_problems(arcs, item, int(flow.playback["points"]))
        if item.three_state:
            item.dcalc_problems = dcalc_problems(kit_cell, arcs, item)
        if refined and corner.role == "kit":
            item.missing += midpoint_problems(arcs, item)
        elif corner.role == "kit":
            item.midpoints += committed_misses(flow, cell, corner, arcs, bound_pct, bound_ps * 1e-12 / units[corner.name])
        item.missing += constraint_problems(flop_constraints(kit, corner, kit_cell), item)
        # signoff's reference check compares no three_state_disable group.
        expected = sum(len(arc.table_names) * len(arc.index_1) * len(arc.index_2) for arc in arcs
                       if arc.timing_type != DISABLE)
        if item.median is not None and item.median[0] != expected:
            item.missing.append(f"reference has {item.median[0]} entries, not {expected}")
        if corner.name in swept:
            _, swept_cell = swept_arcs(flow, kit, corner, cell)
            expected = sum(len(arc.edges) * len(sweep_points(arc, pattern)) for arc in swept_cell)
            found = sweep_rows[(full_name(cell), corner.name)]
            if found != expected:
                item.missing.append(f"derates.csv has {found} rows, not {expected}")
    return figures


def pairing_problem(kit_cell, row, path, line):
    """A three-state entry whose kit value was not read at the external load plus the kit's own capacitance."""
    output = row["arc"].rpartition("-")[2]
    if output not in kit_cell.pins:
        return f"{path.name}:{line} names output {output}, which {short_name(kit_cell.name)} does not have"
    try:
        wanted = kit_load(kit_cell, output, number(row["load"], path))
    except KitError as error:
        return f"{path.name}:{line}: {error}"
    found = number(row["kit_load"], path)
    if abs(found - wanted) > LOAD_MATCH:
        return (f"{path.name}:{line} reads the kit at {found:g} pF for the external load {row['load']}, "
                f"not at {wanted:g} pF")
    return None


def dcalc_problems(kit_cell, arcs, item):
    """Every delay and slew table of a three-state output has its report_dcalc row, and each lies within the
    table bound of the transistor-level run."""
    problems = []
    outputs = three_state_outputs(kit_cell)
    wanted = [(arc.name, table) for arc in arcs if arc.output in outputs and arc.timing_type != DISABLE
              for table in arc.table_names]
    found = Counter((row["arc"], row["table"]) for row in item.dcalc)
    for key in wanted:
        if found[key] != 1:
            problems.append(f"report_dcalc has {found[key]} rows for {key[0]} {key[1]}, not 1")
    problems += [f"report_dcalc has a row for {key[0]} {key[1]}, which is not a table of a three-state output"
                 for key in sorted(set(found) - set(wanted))]
    for row in item.dcalc:
        if row["error"] > row["bound"]:
            problems.append(f"report_dcalc {row['arc']} {row['table']} at slew {row['slew']:.4g} external load "
                            f"{row['load']:.4g}: OpenSTA {row['sta'] * 1000:.2f} ps at a net load of "
                            f"{row['net_load']:.4g} pF, ngspice {row['simulated'] * 1000:.2f} ps, "
                            f"{describe(row, 'error')}")
    return problems


def playback_problems(arcs, item, points):
    """Every arc and edge with ECSM waveforms has its off-grid chain points, and no row names another arc."""
    problems = []
    names = {arc.name for arc in arcs if arc.has_ecsm}
    problems += [f"playback rows name {name}, which is not an arc of the cell with ECSM waveforms"
                 for name in sorted({row["arc"] for row in item.playback} - names)]
    for arc in arcs:
        if not arc.has_ecsm:
            continue
        for edge in arc.edges:
            found = sum(1 for row in item.playback if row["arc"] == arc.name and row["edge"] == edge
                        and row["check"] == "chain")
            if found != points:
                problems.append(f"{arc.name} {edge} has {found} playback points, not {points}")
    return problems


def constraint_located(row, path):
    constrained = row["constrained"].strip()
    return {"arc": row["arc"], "table": row["table"], "related": number(row["related"], path),
            "constrained": number(constrained, path) if constrained else None}


def constraint_problems(constraints, item):
    """Every constraint table has its two held-out points, and each kind its second-method rows."""
    problems = []
    names = {constraint.name for constraint in constraints}
    for kind, rows in (("constraint held-out", item.constraint_heldout),
                       ("constraint second-method", item.constraint_second)):
        problems += [f"{kind} rows name {name}, which is not a constraint of the cell"
                     for name in sorted({row["arc"] for row in rows} - names)]
    kinds = set()
    for constraint in constraints:
        for table in constraint.table_names:
            found = [row for row in item.constraint_heldout if row["arc"] == constraint.name and row["table"] == table]
            if len(found) != CONSTRAINT_HELDOUT:
                problems.append(f"{constraint.name} {table} has {len(found)} held-out points, not {CONSTRAINT_HELDOUT}")
        if constraint.timing_type in kinds:
            continue
        kinds.add(constraint.timing_type)
        tables = sorted(row["table"] for row in item.constraint_second if row["arc"] == constraint.name)
        if tables != sorted(constraint.table_names):
            problems.append(f"{constraint.name} has second-method rows {tables}, not {sorted(constraint.table_names)}")
    return problems


def midpoint_problems(arcs, item):
    """The last refinement check holds every midpoint of every table on the grids now committed."""
    problems = []
    names = {arc.name for arc in arcs}
    problems += [f"midpoint rows name {name}, which is not an arc of the cell"
                 for name in sorted({row["arc"] for row in item.midpoints} - names)]
    for arc in arcs:
        rows = [row for row in item.midpoints if row["arc"] == arc.name]
        if any("bound" not in row for row in rows):
            continue
        sites = midpoint_count(arc)
        if len(rows) != sites * len(arc.table_names):
            problems.append(f"{arc.name} has {len(rows)} midpoint rows, not {sites * len(arc.table_names)}")
    return problems


def committed_misses(flow, cell, corner, arcs, bound_pct, bound_time):
    """The worst midpoint of each committed grid whose last refinement check missed the table bound, judged again."""
    rows = []
    grids = flow.refined.get(short_name(cell), {}).get(corner.family, {})
    for arc in arcs:
        held = grids.get(f"{arc.output}.{arc.related}", {}).get("missed")
        if held is None or held.get("arc") != arc.name:
            continue
        row = {"arc": arc.name, "table": held.get("table", "all")}
        if "table_value" in held:
            row.update(slew=held["slew"], load=held["load"], table_value=held["table_value"],
                       simulated=held["simulated"])
            row["error"], row["bound"] = table_error(held["table_value"], held["simulated"], bound_pct, bound_time)
        else:
            row["error"] = str(held.get("error", "a midpoint of the last refinement check missed"))
        rows.append(row)
    return rows


def midpoint_misses(item):
    return [row for row in item.midpoints if "bound" not in row or row["error"] > row["bound"]]


def located(row, path):
    return {"arc": row["arc"], "table": row["table"], "slew": number(row["slew"], path),
            "load": number(row["load"], path)}


def derate_miss(flow, corner, row, path):
    """The reason of a sweep point that misses, judged again from its stored delays, or None."""
    steps, direct = supplies(flow, corner)
    point = SweepPoint(row["cell"], "", row["arc"], row["edge"], corner.name, row["point"], 0.0, 0.0,
                       ramp_tail=number(row["ramp_tail_s"], path))
    for drop, vdd in every_supply(flow, corner):
        column = delay_column(drop)
        if column not in row:
            raise ReleaseError(f"{path} has no column {column}")
        if not row[column].strip():
            return f"its runs failed ({row['status']})"
        point.delays[vdd] = number(row[column], path)
    judge(point, steps, direct)
    if point.reason and not point.reason.startswith("ramp-dominated"):
        return point.reason
    return None


def count_problems(arcs, item, heldout_points):
    problems = []
    names = {arc.name for arc in arcs}
    for kind, rows in (("held-out", item.heldout), ("convergence", item.convergence), ("disable", item.disable)):
        problems += [f"{kind} rows name {name}, which is not an arc of the cell"
                     for name in sorted({row["arc"] for row in rows} - names)]
    for arc in arcs:
        points = {}
        for row in item.heldout:
            if row["arc"] == arc.name:
                points.setdefault((row["slew"], row["load"]), []).append(row["table"])
        if len(points) != heldout_points:
            problems.append(f"{arc.name} has {len(points)} held-out points, not {heldout_points}")
        problems += [f"{arc.name} lacks held-out tables at slew {slew:g} load {load:g}"
                     for (slew, load), tables in points.items()
                     if sorted(tables) != sorted(arc.table_names) and tables != ["all"]]
        expected = {f"{i} {j}" for i, j in corner_points(arc)}
        points = {}
        for row in item.convergence:
            if row["arc"] == arc.name:
                points.setdefault(row["point"], []).append(row)
        if set(points) != expected:
            problems.append(f"{arc.name} has convergence points {sorted(points)}, not {sorted(expected)}")
        problems += [f"{arc.name} lacks convergence tables at point {where}" for where, rows in points.items()
                     if sorted(row["table"] for row in rows) != sorted(arc.table_names)
                     and not any("error" in row for row in rows)]
        if arc.timing_type == DISABLE:
            tables = sorted(row["table"] for row in item.disable if row["arc"] == arc.name)
            if tables != sorted(arc.table_names):
                problems.append(f"{arc.name} has second-method rows {tables}, not {sorted(arc.table_names)}")
    return problems


# KIT MEDIANS OF A REFERENCE FILE
def rows_by_cell(path, constraints=False):
    """Errors against the kit by cell, of the delay and slew tables or of the constraint tables."""
    errors = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"cell", "table", "own_ps", "kit_ps"} <= set(rows[0]):
        raise ReleaseError(f"{path} has no cell, table, own_ps and kit_ps columns")
    # Scaled by the kit value's magnitude, as signoff scales it, because the kit has
    # negative delays where a slow input ramp meets a light load.
    for row in rows:
        if row["table"].endswith("_constraint") != constraints:
            continue
        own, kit = float(row["own_ps"]), float(row["kit_ps"])
        errors.setdefault(row["cell"], []).append(abs(own - kit) / max(abs(kit), 1e-3) * 100.0)
    return errors


def cell_medians(path, corner, constraints=False):
    return {(cell, corner): (len(values), statistics.median(values))
            for cell, values in rows_by_cell(path, constraints).items()}


# VERDICTS
def worst(rows, key="error"):
    """The row with the largest ratio of error to bound, or None for no rows."""
    chosen = None
    for row in rows:
        if isinstance(row.get(key), str):
            return row
        if chosen is None or row[key] / row["bound"] > chosen[key] / chosen["bound"]:
            chosen = row
    return chosen


def heldout_misses(item):
    return [row for row in item.heldout if isinstance(row["error"], str) or row["error"] > row["bound"]]


def convergence_misses(item):
    return [row for row in item.convergence if isinstance(row.get("error"), str) or row["difference"] > row["bound"]]


def disable_misses(item):
    return [row for row in item.disable if "error" in row or row["miss"]]


def playback_misses(item):
    return [row for row in item.playback if "bound" not in row or row["error"] > row["bound"]]


def path_misses(item):
    return [row for row in item.paths if isinstance(row["error"], str) or abs(row["error"]) > row["bound"]]


def path_figure(row):
    if isinstance(row["error"], str):
        return row["error"]
    return f"{abs(row['error']):.2f}% against {row['bound']:.2f}%"


def worst_path(rows):
    """The failed path first, then the path of the largest error, whatever its sign."""
    return max(rows, key=lambda row: (isinstance(row["error"], str),
                                      0.0 if isinstance(row["error"], str) else abs(row["error"])))


def playback_where(row):
    return f"{row['arc']} {row['edge']} at slew {row['slew']:.4g} load {row['load']:.4g}"


def constraint_heldout_misses(item):
    return [row for row in item.constraint_heldout if "bound" not in row or row["error"] > row["bound"]]


def constraint_second_misses(item):
    return [row for row in item.constraint_second if "error" in row or row["miss"]]


def constraint_where(row):
    where = f"at related slew {row['related']:.4g}"
    return where if row["constrained"] is None else f"{where} constrained slew {row['constrained']:.4g}"


def gate_failures(item):
    failures = list(item.errors)
    for row in disable_misses(item):
        failures.append(f"second method {row['arc']} {row['table']} at slew {row['slew']:.4g} load "
                        f"{row['load']:.4g}: {row.get('error') or row['miss']}")
    for row in heldout_misses(item):
        failures.append(f"held-out {row['arc']} {row['table']} at slew {row['slew']:.4g} load {row['load']:.4g}: "
                        f"{describe(row, 'error')}")
    for row in convergence_misses(item):
        failures.append(f"convergence {row['arc']} {row.get('table', '')} at {row['point']}: "
                        f"{describe(row, 'difference')}")
    for row in constraint_heldout_misses(item):
        failures.append(f"constraint held-out {row['arc']} {row['table']} {constraint_where(row)}: "
                        f"{describe(row, 'error')}")
    for row in constraint_second_misses(item):
        failures.append(f"constraint second method {row['arc']} {row['table']} {constraint_where(row)}: "
                        f"{row.get('error') or row['miss']}")
    for row in playback_misses(item):
        failures.append(f"playback {playback_where(row)}: {describe(row, 'error')}")
    for row in path_misses(item):
        failures.append(f"path {row['path']} {row['start']} to {row['end']} at {row['corner']}: {path_figure(row)}")
    for row in midpoint_misses(item):
        where = f" at slew {row['slew']:.4g} load {row['load']:.4g}" if "bound" in row else ""
        failures.append(f"midpoint {row['arc']} {row['table']}{where} after the last refinement pass: "
                        f"{describe(row, 'error')}")
    if not item.errors and (not item.heldout or not item.convergence):
        failures.append("held-out or convergence sample missing")
    return failures


def describe(row, key, digits=2):
    value = row.get(key, row.get("error"))
    if isinstance(value, str):
        return value
    return f"{value * 1000:.{digits}f} ps against {row['bound'] * 1000:.{digits}f} ps"


def median_failures(item, median, bound):
    if item.errors:
        return []
    if median is None:
        return ["signoff gave no kit median"]
    # Held back by the rounding of signoff's reference file, within which ours is checked to agree.
    if median[1] > bound - AGREEMENT:
        return [f"kit median {median[1]:.2f}% over {bound:g}%"]
    return []


def quoted_figures(item, bound, kit_corner=True):
    """The short figures that a pending row must quote for a left-out cell."""
    if item.errors:
        return ["not measured"]
    words = []
    if kit_corner and item.median is None:
        words.append("no kit median")
    elif kit_corner and median_failures(item, item.median, bound):
        words.append(f"kit median {item.median[1]:.2f}%")
    missed = heldout_misses(item)
    if missed:
        words.append(f"held-out {describe(worst(missed), 'error')}")
    missed = convergence_misses(item)
    if missed:
        words.append(f"convergence {describe(worst(missed, 'difference'), 'difference', 3)}")
    if not item.heldout or not item.convergence:
        words.append("no held-out or convergence sample")
    missed = disable_misses(item)
    if missed:
        words.append(f"disable second method {missed[0].get('error') or missed[0]['miss']}")
    missed = constraint_heldout_misses(item)
    if missed:
        words.append(f"constraint held-out {describe(worst(missed), 'error')}")
    missed = constraint_second_misses(item)
    if missed:
        words.append(f"constraint second method {missed[0].get('error') or missed[0]['miss']}")
    missed = midpoint_misses(item)
    if missed:
        words.append(f"midpoint {describe(worst(missed), 'error')}")
    missed = playback_misses(item)
    if missed:
        words.append(f"playback {describe(worst(missed), 'error')}")
    missed = path_misses(item)
    if missed:
        words.append(f"path {path_figure(worst_path(missed))}")
    if item.derate_misses:
        words.append(item.derate_misses[0].split(": ", 1)[1])
    if item.missing:
        words.append("figures missing")
    if item.three_state:
        words.append(TOOL)
    return words


def tool_reasons(item):
    """A three-state output's tables are indexed as OpenSTA looks them up, which signoff's arcs check does not
    follow, so such a cell is never released whatever its figures."""
    if not item.three_state:
        return []
    return [f"{TOOL}: signoff's arcs check puts the whole load index on the output as an external capacitor, "
            "while OpenSTA adds the pin's own capacitance to the external load"]


def verdict(cell, corner, item, bound):
    reasons = gate_failures(item) + median_failures(item, item.median, bound) + item.derate_misses + item.missing + \
        tool_reasons(item)
    return {"cell": cell, "corner": corner, "released": not reasons, "measured": not item.errors,
            "median_pct": None if item.median is None else round(item.median[1], 2),
            "figures": quoted_figures(item, bound) if reasons else [], "reasons": reasons,
            "tool": item.three_state, "dcalc": item.dcalc_problems, "playback": playback_worst(item)}


def playback_worst(item):
    """The playback point of the largest error over its bound, as the datasheet gives it."""
    row = worst(item.playback)
    return None if row is None else f"{describe(row, 'error')} ({playback_where(row)})"


def base_figures(item, family, bound):
    """What a family base hands to its steps, which the same netlist, grid and bench measure: a missed kit median
    and a grid that misses between its points.

    The kit ships no table at a step, so a cell that misses its kit median at the base is not measured there. A
    step has no midpoint check, so a cell whose grid misses between points at the base is not measured there
    either."""
    if item is None or item.errors:
        return [f"not measured at {family}"]
    if item.median is None:
        return [f"no kit median at {family}"]
    carried = []
    if median_failures(item, item.median, bound):
        carried.append(f"kit median {item.median[1]:.2f}% at {family}")
    missed = midpoint_misses(item)
    if missed:
        carried.append(f"midpoint {describe(worst(missed), 'error')} at {family}")
    return carried


def step_verdict(cell, corner, item, carried, bound):
    if carried:
        stray = bool(item.errors or item.heldout or item.convergence or item.disable or item.constraint_heldout
                     or item.playback)
        return {"cell": cell, "corner": corner, "released": False, "measured": False, "median_pct": None,
                "figures": carried + ([TOOL] if item.three_state else []),
                "reasons": [f"left out at its family base: {', '.join(carried)}"] + tool_reasons(item),
                "stray": stray, "tool": item.three_state, "dcalc": [], "playback": None}
    reasons = gate_failures(item) + item.missing + tool_reasons(item)
    return {"cell": cell, "corner": corner, "released": not reasons, "measured": not item.errors,
            "median_pct": None, "figures": quoted_figures(item, bound, kit_corner=False) if reasons else [],
            "reasons": reasons, "tool": item.three_state, "dcalc": item.dcalc_problems,
            "playback": playback_worst(item)}


def step_pairs(flow, scope, models, medians, units):
    """The scope's cells at its steps, leaving out those whose family base missed its kit median or whose grid
    there missed between points at the last refinement check (`missed` of the grids in flow.toml). units gives
    each kit corner's time unit in s."""
    bound = float(flow.accuracy["kit_median_pct"])
    bound_pct, bound_ps = float(flow.accuracy["table_pct"]), float(flow.accuracy["table_ps"])
    items = {}
    for model in models:
        corner = flow.corner(model.corner)
        midpoints = [] if corner.role != "kit" else committed_misses(
            flow, model.cell, corner, model.arcs, bound_pct, bound_ps * 1e-12 / units[corner.name])
        items[(model.cell, model.corner)] = Figures(errors=list(model.errors), midpoints=midpoints,
                                                    median=medians.get((model.cell, model.corner)))
    pairs = []
    for cell, step in flow.step_pairs(scope):
        if not base_figures(items.get((full_name(cell), step.family)), step.family, bound):
            pairs.append((cell, step))
    return pairs


def verdicts(flow, scope, out, kit=None):
    bound = float(flow.accuracy["kit_median_pct"])
    pairs = flow.pairs(scope) + flow.step_pairs(scope)
    figures = read_figures(flow, kit or Kit(flow.kit), out, pairs, flow.sweep_pattern(scope), scope)
    judged = {}
    for (cell, name), item in figures.items():
        corner = flow.corner(name)
        if corner.role == "step":
            carried = base_figures(figures.get((cell, corner.family)), corner.family, bound)
            judged[(cell, name)] = step_verdict(cell, name, item, carried, bound)
        else:
            judged[(cell, name)] = verdict(cell, name, item, bound)
    return judged


# GATE
def pending_rows(path=ROOT / "signoff" / "pending"):
    if not path.is_file():
        raise ReleaseError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def pending_keys(path=ROOT / "signoff" / "pending"):
    return set(pending_rows(path))


def names_cell(clause, cell):
    pattern = rf"(?<!\w)({re.escape(full_name(cell))}|{re.escape(short_name(cell))})(?!\w)"
    return re.search(pattern, clause) is not None


def row_lists(reason, cell, figures, by_corner, cells):
    """The reason quotes every failing figure of the cell in clauses that name no other cell.

    A corner row must name the cell in each such clause, because it lists several cells."""
    if not figures:
        return False
    taken = []
    for clause in reason.split(";"):
        named = {other for other in cells if names_cell(clause, other)}
        if named == {short_name(cell)} or (not by_corner and not named):
            taken.append(clause)
    return all(any(word in clause for clause in taken) for word in figures)


def library_cells(path):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', path.read_text(), flags=re.MULTILINE))


def read_claims(path):
    if not path.is_file():
        raise ReleaseError(f"{path} is missing")
    try:
        claims = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReleaseError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(claims, list) or not all(isinstance(claim, dict) for claim in claims):
        raise ReleaseError(f"{path} does not hold a list of verdicts")
    for claim in claims:
        if not isinstance(claim.get("cell"), str) or not isinstance(claim.get("corner"), str) or \
                not isinstance(claim.get("released"), bool):
            raise ReleaseError(f"{path} holds a verdict without cell, corner and released: {claim}")
    return claims


def library_problems(flow, out, corners, judged):
    problems = []
    names = {corner.name for corner in corners}
    for stage in ("lib", "unreleased"):
        if (out / stage).is_dir():
            problems += [f"{stage}/{folder.name} is not a corner of the scope"
                         for folder in sorted((out / stage).iterdir()) if folder.name not in names]
    for corner in corners:
        released = {cell for (cell, name), item in judged.items() if name == corner.name and item["released"]}
        measured = {cell for (cell, name), item in judged.items() if name == corner.name and item["measured"]}
        for stage, expected in (("lib", released), ("unreleased", measured)):
            path = library_path(out, stage, corner.name, flow)
            found = library_cells(path) if path.is_file() else None
            if found is not None:
                try:
                    problems += [f"{path.relative_to(out)}: {problem}" for problem in header_problems(path, corner)]
                except HeaderError as error:
                    problems.append(str(error))
            if not expected and found is not None:
                problems.append(f"{path.relative_to(out)} exists, but no cell belongs in it")
            elif expected and found is None:
                problems.append(f"{path.relative_to(out)} is missing")
            elif expected and found != expected:
                problems += [f"{path.relative_to(out)} lacks {short_name(cell)}" for cell in sorted(expected - found)]
                problems += [f"{path.relative_to(out)} holds {short_name(cell)}, which does not belong in it"
                             for cell in sorted(found - expected)]
    return problems


def reasons_for(rows, keys):
    """The reasons of the rows whose key is one of the keys, or matches one where the row's key holds a * (as
    signoff reads them, so that one row can stand for the six steps of a family)."""
    return [reason for pattern, reason in rows.items()
            if any(fnmatch.fnmatchcase(key, pattern.replace("[", "[[]").replace("?", "[?]")) for key in keys)]


def pending_problems(flow, scope, corners, judged, rows):
    problems = []
    names = (flow.library, f"{flow.library}-{scope}")
    for corner in corners:
        items = [item for (cell, name), item in sorted(judged.items()) if name == corner.name]
        left = [item for item in items if not item["released"]]
        empty = len(left) == len(items)
        missing = []
        for item in left:
            cell_keys = [f"{name}:liberty:{item['cell']}/{corner.name}/present" for name in names]
            corner_keys = [f"{name}:liberty:{corner.name}/present" for name in names] if empty else []
            # A cell that signoff cannot judge stands on a row whose reason starts with 'tool:'
            if not any(row_lists(reason, item["cell"], item["figures"], False, flow.cells)
                       for reason in reasons_for(rows, cell_keys)
                       if reason.startswith("tool:") or not item.get("tool")) \
                    and not any(row_lists(reason, item["cell"], item["figures"], True, flow.cells)
                                for reason in reasons_for(rows, corner_keys)):
                missing.append(item)
        problems += [f"{short_name(item['cell'])} at {corner.name} is left out, and no row of signoff/pending "
                     f"names it with its own figures ({', '.join(item['figures'])})" for item in missing]

        # ROWS TO COPY
        if missing and empty:
            clauses = "; ".join(f"{short_name(item['cell'])} {', '.join(item['figures'])}" for item in left)
            problems.append(f"a row that lists them: {flow.library}-{scope}:liberty:{corner.name}/present   "
                            f"no cell passed; {clauses}")
        elif missing:
            problems += [f"a row that lists it: {flow.library}-{scope}:liberty:{item['cell']}/{corner.name}/present   "
                         f"{', '.join(item['figures'])}" for item in missing]
    return problems


def gate(flow, scope, out):
    _, corners = flow.scope(scope)
    corners = corners + flow.steps(scope)
    claims = read_claims(out / "release.json")
    judged = verdicts(flow, scope, out)
    problems = []

    # VERDICTS AGAINST THE SCOPE
    seen = {}
    for claim in claims:
        key = (claim["cell"], claim["corner"])
        seen[key] = seen.get(key, 0) + 1
    problems += [f"release.json has {count} verdicts for {short_name(cell)} at {corner}"
                 for (cell, corner), count in sorted(seen.items()) if count > 1]
    problems += [f"release.json names {short_name(cell)} at {corner}, which is not in scope {scope}"
                 for cell, corner in sorted(seen) if (cell, corner) not in judged]
    problems += [f"release.json has no verdict for {short_name(cell)} at {corner}"
                 for cell, corner in sorted(judged) if (cell, corner) not in seen]
    for claim in claims:
        item = judged.get((claim["cell"], claim["corner"]))
        if item is not None and claim["released"] != item["released"]:
            problems.append(f"release.json says {short_name(claim['cell'])} at {claim['corner']} is "
                            f"{'released' if claim['released'] else 'left out'}, but its figures say otherwise")

    problems += [f"{short_name(cell)} at {corner} has figures, but its family base left it out of the steps"
                 for (cell, corner), item in sorted(judged.items()) if item.get("stray")]
    problems += library_problems(flow, out, corners, judged)
    problems += [f"{short_name(cell)} at {corner}: {problem}" for (cell, corner), item in sorted(judged.items())
                 for problem in item.get("dcalc", [])]
    problems += pending_problems(flow, scope, corners, judged, pending_rows())

    print("\nrelease verdicts, recomputed from the stored figures")
    for (cell, corner), item in sorted(judged.items()):
        word = "released" if item["released"] else f"left out ({', '.join(item['figures'])})"
        print(f"  {short_name(cell)} {corner}: {word}")
    for problem in problems:
        print(f"  gate: {problem}")
    return 1 if problems else 0
