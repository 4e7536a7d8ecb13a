import math
import os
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

    def cells_at(self, name, corner):
        """The cells of a scope built at a corner: all of them, but for cells the scope limits to some corners."""
        cells, corners = self.scope(name)
        limited = self.data["scope"][name].get("limited", {})
        for cell, names in limited.items():
            if cell not in self.data["scope"][name]["cells"] or \
                    any(other not in self.data["scope"][name]["corners"] for other in names):
                raise ConfigError(f"scope {name} limits {cell} to {names}, which are not its cells and corners")
        return [cell for cell in cells if cell not in limited or corner.name in limited[cell]]

    def pairs(self, name):
        _, corners = self.scope(name)
        return [(cell, corner) for corner in corners for cell in self.cells_at(name, corner)]

    def sweep_pattern(self, name):
        self.scope(name)
        pattern = self.data["scope"][name].get("sweep_points", "grid")
        if pattern not in ("grid", "diagonal"):
            raise ConfigError(f"sweep_points of scope {name} is {pattern!r}, not grid or diagonal")
        return pattern

    def cell_class(self, cell):
        return self.cells[short_name(cell)]


def jobs():
    value = os.environ.get("OXDROOP_JOBS")
    if value is None:
        return os.cpu_count() or 1
    if not value.isdigit() or int(value) < 1:
        raise ConfigError(f"OXDROOP_JOBS must be a positive integer, not {value!r}")
    return int(value)
