import csv
import json
import math
import re
import sys
from dataclasses import dataclass

import numpy

from . import interp
from .arcs import cell_arcs
from .bench.runner import run_blocks
from .config import MISSED, short_name
from .kit import Kit
from .planning import block_for, cell_circuit, grid_requests, point_request, state_groups
from .tables import TableError, fill_arc, slowest_figures, slowest_states
from .validation import table_error

MARKER = "# REFINED INDICES"
DIGITS = 7  # significant digits of an added index point, one more than the kit writes
SITES_PER_BLOCK = 42  # half the midpoints of a 7 by 7 grid, so that one arc does not hold the last worker
COLUMNS = ["corner", "cell", "arc", "grid", "passes", "axis", "interval", "at", "table", "slew", "load",
           "table_value", "simulated", "error", "bound"]


class RefineError(Exception):
    pass


@dataclass(frozen=True)
class Site:
    """A midpoint of one interval of the grid, on a line of the other axis."""
    axis: int  # 1 halves a slew interval, 2 a load interval
    interval: int
    at: int
    slew: float
    load: float
    states: tuple


# MIDPOINTS
def midpoint_sites(arc):
    """Every interval midpoint of both axes, in the states that were slowest for a table at either neighbouring
    point."""
    sites = []
    for i in range(len(arc.index_1) - 1):
        for j in range(len(arc.index_2)):
            slew = 0.5 * (arc.index_1[i] + arc.index_1[i + 1])
            states = tuple(slowest_states(arc, [(i, j), (i + 1, j)]))
            sites.append(Site(1, i, j, float(slew), float(arc.index_2[j]), states))
    for i in range(len(arc.index_1)):
        for j in range(len(arc.index_2) - 1):
            load = 0.5 * (arc.index_2[j] + arc.index_2[j + 1])
            states = tuple(slowest_states(arc, [(i, j), (i, j + 1)]))
            sites.append(Site(2, j, i, float(arc.index_1[i]), float(load), states))
    return sites


def midpoint_count(arc):
    return (len(arc.index_1) - 1) * len(arc.index_2) + len(arc.index_1) * (len(arc.index_2) - 1)


def judge_site(arc, site, results, header, bound_pct, bound_time):
    """The table's interpolation at the midpoint against the slowest of its runs, at half the table bound."""
    where = {"arc": arc.name, "axis": site.axis, "interval": site.interval, "at": site.at, "slew": site.slew,
             "load": site.load}
    try:
        simulated = slowest_figures(results, header, arc)
    except TableError as error:
        return [dict(where, table="all", error=str(error))]
    rows = []
    for table in arc.table_names:
        predicted = interp.bilinear(arc.index_1, arc.index_2, arc.tables[table], site.slew, site.load)
        error, bound = table_error(predicted, simulated[table], bound_pct / 2.0, bound_time / 2.0)
        rows.append(dict(where, table=table, table_value=predicted, simulated=simulated[table], error=error,
                         bound=bound))
    return rows


def missed(row):
    """A midpoint past the whole table bound, twice the bound that a split answers, or one whose run failed."""
    return "bound" not in row or row["error"] > 2.0 * row["bound"]


def next_grid(arc, rows):
    """The grid with the midpoint of every interval that one of the rows misses in, or None for no miss.

    A midpoint whose run failed gives no interval, so the grid stays and the row stands as the miss."""
    intervals = {1: set(), 2: set()}
    for row in rows:
        if "bound" in row and row["error"] > row["bound"]:
            intervals[row["axis"]].add(row["interval"])
    if not intervals[1] and not intervals[2]:
        return None
    return split(arc.index_1, intervals[1]), split(arc.index_2, intervals[2])


def split(index, intervals):
    """The index with the midpoint of each named interval added."""
    index = [float(value) for value in index]
    added = [float(f"{0.5 * (index[k] + index[k + 1]):.{DIGITS}g}") for k in sorted(set(intervals))]
    return sorted(index + added)


# GRIDS
def grid_key(arc):
    return f"{arc.output}.{arc.related}"


def grid_entry(arc, passes):
    return {"passes": passes, "index_1": [float(value) for value in arc.index_1],
            "index_2": [float(value) for value in arc.index_2]}


def refined_text(grids, source):
    lines = [MARKER,
             f"# Written by the refine stage of `python -m oxdroop libs --scope {source}`: each grid is the kit's",
             "# with the interval midpoints that bilinear interpolation missed by more than half the table bound."]
    for cell in sorted(grids):
        for family in sorted(grids[cell]):
            entries = {key: entry for key, entry in grids[cell][family].items()
                       if entry["passes"] > 0 or "missed" in entry}
            if not entries:
                continue
            lines += ["", f"[refined.{cell}.{family}]"]
            for key, entry in sorted(entries.items()):
                index_1 = ", ".join(repr(value) for value in entry["index_1"])
                index_2 = ", ".join(repr(value) for value in entry["index_2"])
                missed_text = ""
                if "missed" in entry:
                    fields = ", ".join(f"{name} = {json.dumps(value) if isinstance(value, str) else repr(float(value))}"
                                       for name, value in entry["missed"].items())
                    missed_text = f", missed = {{{fields}}}"
                lines.append(f'"{key}" = {{passes = {entry["passes"]}, index_1 = [{index_1}], '
                             f'index_2 = [{index_2}]{missed_text}}}')
    return "\n".join(lines) + "\n"


def write_grids(path, grids, scope):
    text = path.read_text()
    if text.count(MARKER) != 1:
        raise RefineError(f"{path.name} must hold the line {MARKER!r} once, above its refined indices")
    head = text[:text.index(MARKER)]
    if re.search(r"^\[refined[.\]]", head, flags=re.MULTILINE):
        raise RefineError(f"{path.name} has refined indices above {MARKER!r}")
    path.write_text(head + refined_text(grids, scope))


# PASSES
def grid_blocks(flow, header, corner, kit_cell, arcs, deck):
    blocks, owners = [], []
    for arc in arcs:
        for group in state_groups(arc):
            points, block_owners = [], []
            for state_index in group:
                for request, where in grid_requests(arc, kit_cell, state_index, header):
                    points.append(request)
                    block_owners.append((arc, where, state_index))
            blocks.append(block_for(f"{arc.name} states {group[0]}+ {corner.name} grid", kit_cell.name, corner,
                                    header, deck, points, flow))
            owners.append(block_owners)
    return blocks, owners


def site_blocks(flow, header, corner, kit_cell, arcs, deck):
    blocks, owners = [], []
    for arc in arcs:
        sites = midpoint_sites(arc)
        for first in range(0, len(sites), SITES_PER_BLOCK):
            points, block_owners = [], []
            for site in sites[first:first + SITES_PER_BLOCK]:
                for state_index in site.states:
                    points.append(point_request(arc, kit_cell, arc.states[state_index], site.slew, site.load,
                                                header, f"{arc.name}/{state_index}/midpoint"))
                    block_owners.append((arc, site))
            blocks.append(block_for(f"{arc.name} {corner.name} midpoints {first}+", kit_cell.name, corner, header,
                                    deck, points, flow))
            owners.append(block_owners)
    return blocks, owners


def refine(flow, scope, jobs, out, log=sys.stderr, flow_path=None):
    """Midpoint passes over the grids of the scope's kit corners, until they hold or their passes are spent."""
    kit = Kit(flow.kit)
    limit = flow.refinement_passes
    bound_pct, bound_ps = float(flow.accuracy["table_pct"]), float(flow.accuracy["table_ps"])
    grids = {cell: {family: dict(entries) for family, entries in families.items()}
             for cell, families in flow.refined.items()}
    open_keys = None  # every grid at the first pass
    final = {}
    checks = transients = 0
    while True:
        work = []
        for cell, corner in flow.pairs(scope):
            header = kit.header(corner.family)
            kit_cell, arcs = cell_arcs(kit, corner, cell, grids)
            arcs = [arc for arc in arcs
                    if open_keys is None or (short_name(cell), corner.family, grid_key(arc)) in open_keys]
            if arcs:
                deck = cell_circuit(kit_cell, corner, flow).deck
                work.append((cell, corner, header, kit_cell, arcs, deck))
        if not work:
            break
        checks += 1
        print(f"refine: check {checks}, {len(work)} cells and corners", file=log, flush=True)

        # GRID, THEN MIDPOINTS IN THE SLOWEST STATES
        planned = [grid_blocks(flow, header, corner, kit_cell, arcs, deck)
                   for _, corner, header, kit_cell, arcs, deck in work]
        blocks = [block for blocks, _ in planned for block in blocks]
        transients += sum(len(block.points) for block in blocks)
        results = iter(run_blocks(blocks, jobs, out / "run", f"refine check {checks}, grid"))
        filled = []
        for (cell, corner, header, kit_cell, arcs, deck), (blocks, owners) in zip(work, planned):
            collected = {}
            for block_owners in owners:
                for (arc, where, state_index), value in zip(block_owners, next(results)):
                    collected.setdefault(id(arc), {}).setdefault(where, [None] * len(arc.states))[state_index] = value
            usable = []
            for arc in arcs:
                fill_arc(arc, collected[id(arc)], header, flow.fractions)
                if arc.errors:
                    final[(short_name(cell), corner.name, arc.name)] = [
                        {"arc": arc.name, "axis": "", "interval": "", "at": "", "slew": "", "load": "",
                         "table": "all", "error": arc.errors[0]}]
                else:
                    usable.append(arc)
            filled.append((cell, corner, header, kit_cell, usable, deck))
        planned = [site_blocks(flow, header, corner, kit_cell, arcs, deck)
                   for _, corner, header, kit_cell, arcs, deck in filled]
        blocks = [block for blocks, _ in planned for block in blocks]
        transients += sum(len(block.points) for block in blocks)
        results = iter(run_blocks(blocks, jobs, out / "run", f"refine check {checks}, midpoints"))

        # JUDGE AND SPLIT
        bound_time = bound_ps * 1e-12
        misses = {}
        for (cell, corner, header, kit_cell, arcs, deck), (blocks, owners) in zip(filled, planned):
            by_site = {}
            for block_owners in owners:
                for (arc, site), value in zip(block_owners, next(results)):
                    by_site.setdefault((id(arc), site), (arc, site, []))[2].append(value)
            rows = {}
            for arc, site, values in by_site.values():
                rows.setdefault(arc.name, (arc, []))[1].extend(
                    judge_site(arc, site, values, header, bound_pct, bound_time / header.time_unit))
            for arc, arc_rows in rows.values():
                key = (short_name(cell), corner.family, grid_key(arc))
                passes = grids.get(key[0], {}).get(key[1], {}).get(key[2], {}).get("passes", 0)
                final[(short_name(cell), corner.name, arc.name)] = [dict(row, grid=key[2], passes=passes)
                                                                    for row in arc_rows]
                if passes < limit:
                    held = misses.setdefault(key, {"arc": arc, "passes": passes, "rows": []})
                    held["rows"] += arc_rows
        open_keys = set()
        for (cell, family, key), held in misses.items():
            grid = next_grid(held["arc"], held["rows"])
            if grid is None:
                continue
            entry = {"passes": held["passes"] + 1, "index_1": grid[0], "index_2": grid[1]}
            grids.setdefault(cell, {}).setdefault(family, {})[key] = entry
            open_keys.add((cell, family, key))
            print(f"refine: {cell} {family} {key} pass {entry['passes']}: "
                  f"{len(entry['index_1'])} by {len(entry['index_2'])}", file=log, flush=True)
        if not open_keys:
            break

    record_misses(flow, kit, scope, grids, final)
    write_grids(flow_path or flow.path, grids, scope)
    write_rows(out / "refine" / "midpoints.csv", final)
    return transients


def record_misses(flow, kit, scope, grids, final):
    """A grid whose last check still misses keeps its worst midpoint in flow.toml, so that the ci scope, which
    runs no refinement, leaves the cell out there too."""
    # Every grid of the scope was checked again, so a miss that an earlier run recorded goes first.
    for cell, corner in flow.pairs(scope):
        for entry in grids.get(short_name(cell), {}).get(corner.family, {}).values():
            entry.pop("missed", None)
    for (cell, corner, _), rows in final.items():
        failing = [row for row in rows if missed(row) and "grid" in row]
        if failing:
            family = flow.corner(corner).family
            worst = max(failing, key=held_ratio)
            entry = grids.setdefault(cell, {}).setdefault(family, {}).setdefault(worst["grid"], {})
            arc = next(arc for arc in cell_arcs(kit, flow.corner(corner), cell, grids)[1]
                       if grid_key(arc) == worst["grid"])
            entry.update(grid_entry(arc, entry.get("passes", 0)))
            held = entry.get("missed")
            if held is None or held_ratio(held) < held_ratio(worst):
                entry["missed"] = {name: worst[name] for name in MISSED if name in worst}


def held_ratio(row):
    return row["error"] / (2.0 * row["bound"]) if "bound" in row else math.inf


def plain(value):
    return value if isinstance(value, str) else repr(float(value))


def write_rows(path, final):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        for (cell, corner, _), rows in sorted(final.items()):
            for row in rows:
                if "bound" in row:
                    figures = [plain(row["table_value"]), plain(row["simulated"]), plain(row["error"]),
                               plain(row["bound"])]
                else:
                    figures = [row["error"], "", "", ""]
                table.writerow([corner, cell, row["arc"], row.get("grid", ""), row.get("passes", ""), row["axis"],
                                row["interval"], row["at"], row["table"],
                                "" if row["slew"] == "" else plain(row["slew"]),
                                "" if row["load"] == "" else plain(row["load"])] + figures)
