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
        with open(self.path, "rb") as handle:
            self.data = tomllib.load(handle)
        self.kit = self.data["kit"]
        self.library = self.data["library"]
        self.cells = dict(self.data["cells"])
        self.fractions = list(self.data["ecsm"]["fractions"])
        self.seeds = dict(self.data["seeds"])
        self.bench = dict(self.data["bench"])
        self.supply_tolerance = self._positive("bench", "supply_tolerance_mv") / 1000.0  # volts
        self.accuracy = dict(self.data["accuracy"])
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
                raise ConfigError(f"sweep family {name} is not a corner of {self.path.name}")
            if self._corners[name].role != "kit":
                raise ConfigError(f"sweep family {name} has role {self._corners[name].role}, not kit")

        # DIRECT DROPS
        sweep = self.data["sweep"]
        swept = {round(sweep["step_mv"] * k, 6) for k in range(1, int(sweep["steps"]) + 1)}
        shared = sorted(drop for drop in sweep["direct_drops_mv"] if round(drop, 6) in swept)
        if shared:
            raise ConfigError(f"direct drops {shared} mV are steps of the fit, so they would not check it")

        # STEP CORNERS
        # Each step of a family is a corner of its own, named as the kit names corners, with the family's
        # process and temperature and its own supply.
        for name in self.families:
            base = self._corners[name]
            for k in range(1, int(sweep["steps"]) + 1):
                step = step_corner(base, k * sweep["step_mv"])
                if step.name in self._corners:
                    raise ConfigError(f"step {step.name} of {name} is also a corner of {self.path.name}")
                self._corners[step.name] = step

        # REFINEMENT
        self.refinement_passes = self.data["refinement"]["passes"]
        if isinstance(self.refinement_passes, bool) or not isinstance(self.refinement_passes, int) or \
                self.refinement_passes < 0:
            raise ConfigError(f"passes in [refinement] of {self.path.name} must be a count, "
                              f"not {self.refinement_passes!r}")

    def _positive(self, section, key):
        value = self.data[section].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ConfigError(f"{key} in [{section}] of {self.path.name} must be a positive number, not {value!r}")
        return float(value)

    def corner(self, name):
        if name not in self._corners:
            raise ConfigError(f"corner {name} is not in {self.path.name}")
        return self._corners[name]

    def scope(self, name):
        scopes = self.data.get("scope", {})
        if name not in scopes:
            raise ConfigError(f"scope {name} is not in {self.path.name}")
        entry = scopes[name]
        for cell in entry["cells"]:
            if cell not in self.cells:
                raise ConfigError(f"scope {name} names {cell}, which has no class")
        return list(entry["cells"]), [self.corner(corner) for corner in entry["corners"]]

    def steps(self, name):
        """The step corners of a scope, each a step of a family that the scope builds."""
        _, corners = self.scope(name)
        steps = [self.corner(step) for step in self.data["scope"][name].get("steps", [])]
        for step in steps:
            if step.role != "step" or step.family not in {corner.name for corner in corners}:
                raise ConfigError(f"scope {name} names {step.name} as a step, which is not a step of one of its "
                                  "corners")
        return steps

    def refines(self, name):
        self.scope(name)
        value = self.data["scope"][name].get("refine", False)
        if not isinstance(value, bool):
            raise ConfigError(f"refine of scope {name} is {value!r}, not true or false")
        return value

    def cells_at(self, name, corner):
        """The cells of a scope built at a corner: all of them, but for cells the scope limits to some corners."""
        cells, corners = self.scope(name)
        limited = self.data["scope"][name].get("limited", {})
        built = self.data["scope"][name]["corners"] + self.data["scope"][name].get("steps", [])
        for cell, names in limited.items():
            if cell not in self.data["scope"][name]["cells"] or any(other not in built for other in names):
                raise ConfigError(f"scope {name} limits {cell} to {names}, which are not its cells and corners")
        return [cell for cell in cells if cell not in limited or corner.name in limited[cell]]

    def pairs(self, name):
        _, corners = self.scope(name)
        return [(cell, corner) for corner in corners for cell in self.cells_at(name, corner)]

    def step_pairs(self, name):
        return [(cell, step) for step in self.steps(name) for cell in self.cells_at(name, step)]

    def sweep_pattern(self, name):
        self.scope(name)
        pattern = self.data["scope"][name].get("sweep_points", "grid")
        if pattern not in ("grid", "diagonal"):
            raise ConfigError(f"sweep_points of scope {name} is {pattern!r}, not grid or diagonal")
        return pattern

    def cell_class(self, cell):
        return self.cells[short_name(cell)]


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
