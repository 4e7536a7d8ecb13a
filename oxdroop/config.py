import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_sc_hd__"


class ConfigError(Exception):
    pass


# KNOWN KEYS
# The tables keyed by names (cells, the ngspice options, refined grids, a scope's limited cells) are checked
# for their shape instead of their keys.
TOP_KEYS = ("kit", "library")
TOP_TABLES = ("cells", "sweep", "ecsm", "seeds", "bench", "refinement", "accuracy", "playback", "proof")
TOP_OPTIONAL = ("scope", "spice", "refined")
SETTINGS = {
    "sweep": ("step_mv", "steps", "families", "direct_drops_mv"),
    "ecsm": ("fractions",),
    "seeds": ("heldout", "playback"),
    "bench": ("convergence_tolerance_pct", "convergence_tolerance_ps", "supply_tolerance_mv", "window_doublings"),
    "refinement": ("passes",),
    "accuracy": ("table_pct", "table_ps", "heldout_points", "kit_median_pct"),
    "playback": ("receiver", "receiver_load_ff", "points", "load_margin"),
    "proof": ("design", "top", "flop", "clock", "period_ns", "clock_slew_ns", "input_slew_ns", "output_load_pf",
              "paths", "bound_pct"),
}
OPTIONAL_SETTINGS = {"spice": ("options",)}
CORNER = ("name", "process", "temp", "vdd", "role")
SCOPE = ("cells", "corners")
OPTIONAL_SCOPE = ("steps", "limited", "sweep_points", "refine", "ramp_points")
GRID = ("passes", "index_1", "index_2")
MISSED = ("arc", "table", "slew", "load", "table_value", "simulated", "error", "bound")  # a grid's worst midpoint


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    role: str
    family: str


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_file(*parts):
    return pdk_root() / "sky130A" / Path(*parts)


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell):
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


class Flow:
    def __init__(self, path=None):
        self.path = Path(path) if path else ROOT / "flow.toml"
        if not self.path.is_file():
            raise ConfigError(f"no flow file at {self.path}")
        try:
            with open(self.path, "rb") as handle:
                self.data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{self.path.name}: {error}") from None
        self._check_keys()
        self._check_values()
        self.kit = self.data["kit"]
        self.library = self.data["library"]
        self.cells = dict(self.data["cells"])
        self.fractions = list(self.data["ecsm"]["fractions"])
        self.seeds = dict(self.data["seeds"])
        self.bench = dict(self.data["bench"])
        self.supply_tolerance = self._positive("bench", "supply_tolerance_mv") / 1000.0  # volts
        self.accuracy = dict(self.data["accuracy"])
        self.playback = dict(self.data["playback"])
        self.proof = dict(self.data["proof"])
        self.refined = self.data.get("refined", {})
        self._corners = {}
        for entry in self.data["corner"]:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]),
                            float(entry["vdd"]), entry["role"], entry["name"])
            self._corners[corner.name] = corner

        # SWEPT FAMILIES
        self.families = list(self.data["sweep"]["families"])
        for name in self.families:
            if name not in self._corners:
                raise self._error("[sweep] families", f"{name} is not a corner")
            if self._corners[name].role != "kit":
                raise self._error("[sweep] families", f"{name} has role {self._corners[name].role}, not kit")
            if not re.search(r"_\d+v\d\d$", name):
                raise self._error("[sweep] families", f"{name} does not end in its voltage as the kit writes it")

        # DIRECT DROPS
        sweep = self.data["sweep"]
        swept = {round(sweep["step_mv"] * k, 6) for k in range(1, int(sweep["steps"]) + 1)}
        shared = sorted(drop for drop in sweep["direct_drops_mv"] if round(drop, 6) in swept)
        if shared:
            raise self._error("[sweep] direct_drops_mv",
                              f"{shared} mV are steps of the fit, so they would not check it")

        # LOWEST SUPPLIES
        for name in self.families:
            base = self._corners[name]
            lowest = base.vdd - int(sweep["steps"]) * sweep["step_mv"] / 1000.0
            if not lowest > 0:
                raise self._error("[sweep] steps", f"{sweep['steps']} steps of {sweep['step_mv']} mV take {name} to "
                                  f"{lowest:.3f} V")
            for drop in sweep["direct_drops_mv"]:
                if not base.vdd - drop / 1000.0 > 0:
                    raise self._error("[sweep] direct_drops_mv", f"{drop} mV takes {name} to "
                                      f"{base.vdd - drop / 1000.0:.3f} V")

        # STEP CORNERS
        # Each step of a family is a corner of its own, named as the kit names corners, with the family's
        # process and temperature and its own supply.
        for name in self.families:
            base = self._corners[name]
            for k in range(1, int(sweep["steps"]) + 1):
                try:
                    step = step_corner(base, k * sweep["step_mv"])
                except ConfigError as error:
                    raise self._error("[sweep] step_mv", str(error)) from None
                if step.name in self._corners:
                    raise self._error("[sweep] steps", f"{step.name}, a step of {name}, is also a corner")
                self._corners[step.name] = step

        # ROLES
        # A step is made from its family here, so a corner written in the file is a kit corner.
        for name, corner in self._corners.items():
            if corner.role not in ("kit", "step"):
                raise self._error(f"[[corner]] {name} role", f"must be kit, not {corner.role!r}")
            if corner.role == "step" and corner.family == name:
                raise self._error(f"[[corner]] {name} role", "must be kit, not 'step'; steps are made from [sweep]")

        # REFINEMENT
        self.refinement_passes = self.data["refinement"]["passes"]
        self._check_refined()

    def _error(self, place, problem):
        return ConfigError(f"{self.path.name}: {place}: {problem}")

    def _table(self, place, value):
        if not isinstance(value, dict):
            raise self._error(place, f"must be a table, not {value!r}")
        return value

    def _list(self, place, value):
        if not isinstance(value, list):
            raise self._error(place, f"must be a list, not {value!r}")
        return value

    def _known(self, place, table, required, optional=()):
        self._table(place, table)
        for key in table:
            if key not in required and key not in optional:
                raise self._error(f"{place} {key}", "unknown key")
        for key in required:
            if key not in table:
                raise self._error(f"{place} {key}", "missing")

    def _check_keys(self):
        data = self.data

        # TOP LEVEL
        for key, value in data.items():
            if key not in TOP_KEYS + TOP_TABLES + TOP_OPTIONAL + ("corner",):
                if isinstance(value, dict):
                    raise self._error(f"[{key}]", "unknown table")
                raise self._error(key, "unknown key")
        for key in TOP_KEYS:
            if key not in data:
                raise self._error(key, "missing")
        for key in TOP_TABLES + ("corner",):
            if key not in data:
                raise self._error(f"[[{key}]]" if key == "corner" else f"[{key}]", "missing")
        for key in TOP_TABLES + TOP_OPTIONAL:
            self._table(f"[{key}]", data.get(key, {}))

        # SETTINGS
        for name in [*SETTINGS, *OPTIONAL_SETTINGS]:
            if name in data:
                self._known(f"[{name}]", data[name], SETTINGS.get(name, ()), OPTIONAL_SETTINGS.get(name, ()))
        corners = data["corner"]
        if not isinstance(corners, list) or not all(isinstance(entry, dict) for entry in corners):
            raise self._error("[[corner]]", "must be an array of tables")
        for number, entry in enumerate(corners, 1):
            self._known(f"[[corner]] #{number}", entry, CORNER)
            for key in ("temp", "vdd"):
                if not is_number(entry[key]):
                    raise self._error(f"[[corner]] #{number} {key}", f"must be a number, not {entry[key]!r}")
        for name, entry in data.get("scope", {}).items():
            self._known(f"[scope.{name}]", entry, SCOPE, OPTIONAL_SCOPE)

        # NAMED ENTRIES
        # The ngspice options are checked by name against ngspice itself when a run starts.
        for cell, kind in data["cells"].items():
            if not isinstance(kind, str):
                raise self._error(f"[cells] {cell}", f"must name a class, not {kind!r}")
        self._table("[spice] options", data.get("spice", {}).get("options", {}))

    def _check_values(self):
        data = self.data
        for key in TOP_KEYS:
            if not isinstance(data[key], str) or not re.fullmatch(r"[A-Za-z]\w*", data[key]):
                raise self._error(key, f"must be a name, not {data[key]!r}")

        # CORNERS
        for number, entry in enumerate(data["corner"], 1):
            place = f"[[corner]] #{number}"
            for key in ("name", "process", "role"):
                if not isinstance(entry[key], str) or not re.fullmatch(r"\w+", entry[key]):
                    raise self._error(f"{place} {key}", f"must be a name, not {entry[key]!r}")
            self._positive_value(f"{place} vdd", entry["vdd"])
            if not math.isfinite(entry["temp"]):
                raise self._error(f"{place} temp", f"must be a finite number, not {entry['temp']!r}")

        # SWEEP
        sweep = data["sweep"]
        self._positive("sweep", "step_mv")
        # The drop derate is fitted with two terms.
        self._count("[sweep] steps", sweep["steps"], 2)
        for name in self._list("[sweep] families", sweep["families"]):
            if not isinstance(name, str):
                raise self._error("[sweep] families", f"must name corners, not {name!r}")
        for drop in self._list("[sweep] direct_drops_mv", sweep["direct_drops_mv"]):
            self._positive_value("[sweep] direct_drops_mv", drop)

        # ECSM FRACTIONS
        fractions = self._list("[ecsm] fractions", data["ecsm"]["fractions"])
        if len(fractions) < 2:
            raise self._error("[ecsm] fractions", f"must hold at least two fractions, not {fractions!r}")
        for fraction in fractions:
            if not is_number(fraction) or not 0 < fraction < 1:
                raise self._error("[ecsm] fractions", f"must lie between 0 and 1, not {fraction!r}")
        increasing(fractions, self._error, "[ecsm] fractions")

        # SEEDS
        for key, seed in data["seeds"].items():
            if not is_count(seed):
                raise self._error(f"[seeds] {key}", f"must be an integer of 0 or more, not {seed!r}")

        # BOUNDS AND COUNTS
        for key in ("convergence_tolerance_pct", "convergence_tolerance_ps", "supply_tolerance_mv"):
            self._positive("bench", key)
        self._count("[bench] window_doublings", data["bench"]["window_doublings"], 0)
        self._count("[refinement] passes", data["refinement"]["passes"], 0)
        for key in ("table_pct", "table_ps", "kit_median_pct"):
            self._positive("accuracy", key)
        # The draw of off-grid points always takes the last and the first interval.
        self._count("[accuracy] heldout_points", data["accuracy"]["heldout_points"], 2)
        playback = data["playback"]
        if playback["receiver"] not in data["cells"]:
            raise self._error("[playback] receiver", f"must be a cell of [cells], not {playback['receiver']!r}")
        self._positive("playback", "receiver_load_ff")
        self._count("[playback] points", playback["points"], 2)
        proof = data["proof"]
        for key in ("design", "top", "clock"):
            if not isinstance(proof[key], str) or not proof[key]:
                raise self._error(f"[proof] {key}", f"must be a name, not {proof[key]!r}")
        if proof["flop"] not in data["cells"]:
            raise self._error("[proof] flop", f"must be a cell of [cells], not {proof['flop']!r}")
        for key in ("period_ns", "clock_slew_ns", "input_slew_ns", "output_load_pf", "bound_pct"):
            self._positive("proof", key)
        self._count("[proof] paths", proof["paths"], 1)

        # A margin of 1 or less would take a negative capacitor off the receiver's input.
        margin = self._positive("playback", "load_margin")
        if not margin > 1:
            raise self._error("[playback] load_margin", f"must be more than 1, not {playback['load_margin']!r}")

    def _count(self, place, value, least):
        if not is_count(value) or value < least:
            raise self._error(place, f"must be an integer of {least} or more, not {value!r}")
        return value

    def _positive_value(self, place, value):
        if not is_number(value) or not 0 < value < math.inf:
            raise self._error(place, f"must be a positive number, not {value!r}")
        return float(value)

    def _check_refined(self):
        for cell, families in self.refined.items():
            if cell not in self.cells:
                raise self._error(f"[refined.{cell}]", f"{cell} has no class in [cells]")
            for family, grids in self._table(f"[refined.{cell}]", families).items():
                place = f"[refined.{cell}.{family}]"
                if family not in self._corners or self._corners[family].role != "kit":
                    raise self._error(place, f"{family} is not a corner of role kit")
                for key, grid in self._table(place, grids).items():
                    if not re.fullmatch(r"\w+\.\w+", key):
                        raise self._error(f'{place} "{key}"', "must name a grid as OUTPUT.RELATED")
                    self._known(f'{place} "{key}"', grid, GRID, ("missed",))
                    self._known(f'{place} "{key}".missed', grid.get("missed", {}), (), MISSED)
                    if not is_count(grid["passes"]) or grid["passes"] > self.refinement_passes:
                        raise self._error(f'{place} "{key}".passes',
                                          f"must be a count of at most [refinement] passes "
                                          f"({self.refinement_passes}), not {grid['passes']!r}")
                    for axis in ("index_1", "index_2"):
                        values = grid[axis]
                        if not isinstance(values, list) or len(values) < 2 or not all(map(is_number, values)):
                            raise self._error(f'{place} "{key}".{axis}', f"must be a list of two or more numbers, "
                                              f"not {values!r}")
                        for value in values:
                            self._positive_value(f'{place} "{key}".{axis}', value)
                        increasing(values, self._error, f'{place} "{key}".{axis}')

    def _positive(self, section, key):
        return self._positive_value(f"[{section}] {key}", self.data[section].get(key))

    def _scope(self, name):
        scopes = self.data.get("scope", {})
        if name not in scopes:
            known = ", ".join(scopes) or "none"
            raise self._error(f"[scope.{name}]", f"no such scope; the scopes are {known}")
        return f"[scope.{name}]", scopes[name]

    def corner(self, name):
        if name not in self._corners:
            raise self._error("[[corner]]", f"{name} is neither a corner nor a step of a family in [sweep]")
        return self._corners[name]

    def scope(self, name):
        place, entry = self._scope(name)
        for cell in self._list(f"{place} cells", entry["cells"]):
            if cell not in self.cells:
                raise self._error(f"{place} cells", f"{cell} has no class in [cells]")
        for corner in self._list(f"{place} corners", entry["corners"]):
            if corner not in self._corners:
                named = ", ".join(other.name for other in self._corners.values() if other.role != "step")
                raise self._error(f"{place} corners", f"{corner} is not a corner; the corners are {named}")
        return list(entry["cells"]), [self._corners[corner] for corner in entry["corners"]]

    def steps(self, name):
        """The step corners of a scope, each a step of a family that the scope builds."""
        self.scope(name)
        place, entry = self._scope(name)
        for step in self._list(f"{place} steps", entry.get("steps", [])):
            if step not in self._corners:
                raise self._error(f"{place} steps", f"{step} is not a step of a family in [sweep]")
            if self._corners[step].role != "step" or self._corners[step].family not in entry["corners"]:
                raise self._error(f"{place} steps", f"{step} is not a step of one of the scope's corners")
        return [self._corners[step] for step in entry.get("steps", [])]

    def refines(self, name):
        place, entry = self._scope(name)
        if not isinstance(entry.get("refine", False), bool):
            raise self._error(f"{place} refine", f"must be true or false, not {entry['refine']!r}")
        return entry.get("refine", False)

    def cells_at(self, name, corner):
        """The cells of a scope built at a corner: all of them, but for cells the scope limits to some corners."""
        cells, _ = self.scope(name)
        place, entry = self._scope(name)
        limited = self._table(f"{place} limited", entry.get("limited", {}))
        built = entry["corners"] + entry.get("steps", [])
        for cell, names in limited.items():
            if cell not in cells:
                raise self._error(f"{place} limited", f"{cell} is not a cell of the scope")
            outside = [other for other in self._list(f"{place} limited.{cell}", names) if other not in built]
            if outside:
                raise self._error(f"{place} limited", f"{cell} names {', '.join(outside)}, which the scope does "
                                  "not build")
        return [cell for cell in cells if cell not in limited or corner.name in limited[cell]]

    def pairs(self, name):
        _, corners = self.scope(name)
        return [(cell, corner) for corner in corners for cell in self.cells_at(name, corner)]

    def step_pairs(self, name):
        return [(cell, step) for step in self.steps(name) for cell in self.cells_at(name, step)]

    def _choice(self, name, key, choices):
        """A scope's setting of one of a few words, the first of them by default."""
        place, entry = self._scope(name)
        value = entry.get(key, choices[0])
        if value not in choices:
            raise self._error(f"{place} {key}", f"must be {' or '.join(choices)}, not {value!r}")
        return value

    def sweep_pattern(self, name):
        return self._choice(name, "sweep_points", ("grid", "diagonal"))

    def ramp_pattern(self, name):
        return self._choice(name, "ramp_points", ("table", "sweep"))

    def check_scope(self, name):
        """Every setting of a scope, so that a run finds none wrong after its first stages."""
        self.steps(name)
        self.pairs(name)
        self.step_pairs(name)
        self.refines(name)
        self.sweep_pattern(name)
        self.ramp_pattern(name)

    def cell_class(self, cell):
        return self.cells[short_name(cell)]


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def is_count(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 0


def increasing(values, error, place):
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise error(place, f"must increase strictly, not {before!r} then {after!r}")


def step_corner(base, drop_mv):
    """The corner at a drop below a family's base, its voltage in the name as the kit writes it (1v77)."""
    vdd = round(base.vdd - drop_mv / 1000.0, 6)
    written = f"{vdd:.2f}"
    if abs(float(written) - vdd) > 1e-9:
        raise ConfigError(f"a step of {drop_mv} mV below {base.name} gives {vdd} V, which a corner name cannot hold")
    if not re.search(r"_\d+v\d\d$", base.name):
        raise ConfigError(f"corner {base.name} does not end in its voltage as the kit writes it")
    name = re.sub(r"\d+v\d\d$", written.replace(".", "v"), base.name)
    return Corner(name, base.process, base.temp, vdd, "step", base.name)


def jobs():
    value = os.environ.get("OXDROOP_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise ConfigError(f"OXDROOP_JOBS must be a positive integer, not {value!r}")
    return int(value)
