import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
MAP_SCRIPT = HERE / "map.tcl"
PATHS_SCRIPT = HERE / "paths.tcl"
SDF_SCRIPT = HERE / "sdf.tcl"
DIGITS = 6
TIMEOUT = 600  # seconds for one Yosys or OpenSTA run
EDGES = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+(?:\.\d+)?"
POINT_LINE = re.compile(rf"^((?:{NUMBER}\s+)+)(\^|v) (\S+) \((\S+)\)$")
CLOCK_LINES = re.compile(r"^(?:[-\d.\s]*)(?:clock \S+ \((?:rise|fall) edge\)|clock network delay \(ideal\))$")
ARRIVAL_LINE = re.compile(rf"^({NUMBER})\s+data arrival time$")
PIN_LINE = re.compile(r"^pin (\S+)/(\S+) (\S+) (input|output|bidirect|tristate) (\S+)$")


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One pin of a timed path as OpenSTA reports it, in ns and pF."""
    instance: str
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float | None = None  # the load of the net that an output pin drives
    fanout: int | None = None


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    points: tuple
    arrival: float

    @property
    def stages(self):
        """Each cell on the path as the pin an edge enters by and the pin it leaves by."""
        return [(self.points[k], self.points[k + 1]) for k in range(0, len(self.points) - 1, 2)]

    @property
    def endpoint(self):
        return self.points[-1]


@dataclass(frozen=True)
class Connections:
    pins: dict  # (instance, pin) -> (cell, direction, net)
    ports: tuple  # output ports, each the name of its net

    def on_net(self, net):
        return sorted(key for key, (_, _, found) in self.pins.items() if found == net)

    def cell_of(self, instance):
        cells = {cell for (name, _), (cell, _, _) in self.pins.items() if name == instance}
        if len(cells) != 1:
            raise TimingError(f"instance {instance} is not in the design's connections")
        return cells.pop()


# YOSYS
def map_design(design, top, liberty, folder, cells):
    """The design mapped onto the library, with its cell counts; a cell that is not one of the library's fails."""
    if not shutil.which("yosys"):
        raise TimingError("Yosys (yosys) is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, stat, log = folder / f"{top}.v", folder / "stat.json", folder / "yosys.log"
    for path in (netlist, stat, log):
        path.unlink(missing_ok=True)
    environment = dict(os.environ, OXDROOP_DESIGN=str(Path(design).resolve()), OXDROOP_TOP=top,
                       OXDROOP_LIBERTY=str(Path(liberty).resolve()), OXDROOP_STAT=str(stat.resolve()),
                       OXDROOP_NETLIST=str(netlist.resolve()))
    finished = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(MAP_SCRIPT)], capture_output=True, text=True,
                              env=environment, cwd=folder, timeout=TIMEOUT)
    text = log.read_text() if log.is_file() else finished.stdout + finished.stderr
    if finished.returncode != 0 or re.search(r"^ERROR", text, flags=re.MULTILINE):
        lines = [line for line in text.splitlines() if "ERROR" in line] or text.splitlines()[-3:]
        raise TimingError(f"Yosys could not map {Path(design).name} onto {liberty}: {' | '.join(lines)}")
    return netlist, mapped_cells(stat, top, cells, liberty)


def mapped_cells(stat, top, cells, liberty):
    if not Path(stat).is_file():
        raise TimingError(f"Yosys wrote no {stat}")
    try:
        counts = json.loads(Path(stat).read_text())["modules"][f"\\{top}"]["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TimingError(f"{stat} holds no cell count of {top}: {error}") from None
    internal = sorted(name for name in counts if name.startswith("$"))
    if internal:
        raise TimingError(f"Yosys left the internal cells {', '.join(internal)} in {top} after mapping onto {liberty}")
    foreign = sorted(name for name in counts if name not in cells)
    if foreign:
        raise TimingError(f"{top} mapped onto {liberty} holds {', '.join(foreign)}, which the library lacks")
    if not counts:
        raise TimingError(f"{top} mapped onto {liberty} holds no cell")
    return dict(sorted(counts.items()))


# OPENSTA
def run_sta(script, settings, folder, name):
    if not shutil.which("sta"):
        raise TimingError("OpenSTA (sta) is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.tcl"
    lines = [f"set {key} {{{value}}}" for key, value in settings.items()]
    command.write_text("\n".join(lines + [f"source {{{script}}}", "exit"]) + "\n")
    finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(command)], capture_output=True,
                              text=True, timeout=TIMEOUT, cwd=folder)
    text = finished.stdout + finished.stderr
    (folder / f"{name}.log").write_text(text)
    problems = [line for line in text.splitlines() if re.match(r"(Error|Warning)\b", line)]
    if finished.returncode != 0 or problems or "== end" not in text:
        shown = " | ".join(problems) or " | ".join(text.splitlines()[-3:])
        raise TimingError(f"OpenSTA {name} on {settings['library']} ended with status {finished.returncode}: {shown}")
    return text


def sta_settings(library, netlist, top, timing, sdf, paths):
    return {"library": Path(library).resolve(), "netlist": Path(netlist).resolve(), "top": top,
            "clock": timing["clock"], "period": repr(float(timing["period_ns"])),
            "clock_slew": repr(float(timing["clock_slew_ns"])), "input_slew": repr(float(timing["input_slew_ns"])),
            "output_load": repr(float(timing["output_load_pf"])), "paths": paths, "digits": DIGITS,
            "sdf": Path(sdf).resolve()}


def time_design(library, netlist, top, timing, folder, paths):
    """The design's connections and worst paths, with the SDF written from the same session."""
    sdf = Path(folder) / f"{top}.sdf"
    sdf.unlink(missing_ok=True)
    text = run_sta(PATHS_SCRIPT, sta_settings(library, netlist, top, timing, sdf, paths), folder, "paths")
    if not sdf.is_file():
        raise TimingError(f"OpenSTA wrote no {sdf}")
    connections = parse_connections(section(text, "connections", "paths"), "paths.log")
    timed = parse_paths(section(text, "paths", "end"), "paths.log")
    return connections, timed, sdf


def read_back(library, netlist, top, timing, folder, sdf, paths):
    """The same paths timed in a fresh session with the SDF annotated."""
    if not Path(sdf).is_file():
        raise TimingError(f"{sdf} is missing")
    text = run_sta(SDF_SCRIPT, sta_settings(library, netlist, top, timing, sdf, paths), folder, "sdf")
    return parse_paths(section(text, "paths", "end"), "sdf.log")


def section(text, first, last):
    begin, end = f"== {first}\n", f"== {last}"
    if begin not in text or end not in text:
        raise TimingError(f"OpenSTA printed no section {first}")
    return text.split(begin, 1)[1].split(end, 1)[0]


def number_of(text, source, line):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"{source} line {line}: {text!r} is no number") from None


def parse_connections(text, source):
    pins, ports = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = PIN_LINE.match(line)
        if found:
            instance, pin, cell, direction, net = found.groups()
            if (instance, pin) in pins:
                raise TimingError(f"{source} line {number}: pin {instance}/{pin} twice")
            pins[(instance, pin)] = (cell, direction, net)
        elif line.startswith("port ") and len(line.split()) == 2:
            ports.append(line.split()[1])
        else:
            raise TimingError(f"{source} line {number}: {line!r} is no pin or port")
    if not pins:
        raise TimingError(f"{source}: no connection was printed")
    return Connections(pins, tuple(ports))


def parse_paths(text, source):
    """Every path of a report_checks text with its pins, edges, slews, loads and arrival."""
    paths, points, start, end, inside = [], [], None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("Startpoint:"):
            if inside:
                raise TimingError(f"{source} line {number}: a path starts before the last one ended")
            start, end, points = line.split()[1], None, []
            continue
        if line.startswith("Endpoint:"):
            end = line.split()[1]
            continue
        if line.startswith("---") and start is not None and end is not None and not points and not inside:
            inside = True
            continue
        if not inside:
            continue
        found = ARRIVAL_LINE.match(line)
        if found:
            paths.append(closed(start, end, points, number_of(found.group(1), source, number), source, number))
            start, end, points, inside = None, None, [], False
            continue
        found = POINT_LINE.match(line)
        if found:
            values = [number_of(value, source, number) for value in found.group(1).split()]
            instance, _, pin = found.group(3).rpartition("/")
            if len(values) == 3:
                slew, delay, time = values
                cap = fanout = None
            elif len(values) == 5:
                fanout, cap, slew, delay, time = values
                fanout = int(fanout)
            else:
                raise TimingError(f"{source} line {number}: {len(values)} figures where 3 or 5 belong")
            if not instance:
                raise TimingError(f"{source} line {number}: {found.group(3)} is no instance pin")
            points.append(Point(instance, pin, found.group(4), EDGES[found.group(2)], slew, delay, time, cap, fanout))
            continue
        if CLOCK_LINES.match(line):
            continue
        raise TimingError(f"{source} line {number}: {line!r} is not a line of a timed path")
    if inside or start is not None:
        raise TimingError(f"{source}: the last path has no data arrival time")
    if not paths:
        raise TimingError(f"{source}: no path was reported")
    return paths


def closed(start, end, points, arrival, source, number):
    if len(points) < 3 or not len(points) % 2:
        raise TimingError(f"{source} line {number}: a path of {len(points)} pins is not pairs of an input and an "
                          "output pin and its endpoint")
    if points[0].instance != start or points[-1].instance != end or points[-1].cap is not None:
        raise TimingError(f"{source} line {number}: the path from {start} to {end} runs from "
                          f"{points[0].instance} to {points[-1].instance}")
    for entering, leaving in zip(points[0:-1:2], points[1:-1:2]):
        if entering.instance != leaving.instance or entering.cap is not None or leaving.cap is None:
            raise TimingError(f"{source} line {number}: {entering.instance}/{entering.pin} is not followed by an "
                              "output pin of its own cell")
    if abs(points[-1].time - arrival) > 10 ** -DIGITS:
        raise TimingError(f"{source} line {number}: arrival {arrival} differs from the last pin's {points[-1].time}")
    return TimedPath(start, end, tuple(points), arrival)
