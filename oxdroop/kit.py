import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType
from typing import NamedTuple

import numpy as np

from .config import pdk_root

PDK = "sky130A"
KITS = ("sky130_fd_sc_hd",)

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_constraint", "fall_constraint")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
RAMP_TOLERANCE = 1e-5  # of the full swing time, the kit prints eight digits


class KitError(Exception):
    pass


# LIBERTY GROUP PARSER

TOKEN = re.compile(r"""
      (?P<space>(?:\s|\\\r?\n)+)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\]|\\.|\\\r?\n)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.S | re.X)
FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.M)
CELL = re.compile(r"^[ \t]*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.M)


@dataclass
class Group:
    kind: str
    args: tuple
    attributes: dict
    complex: list
    groups: list

    def value(self, name):
        return self.attributes.get(name)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_values(self, name):
        return [args for key, args in self.complex if key == name]


class Parser:
    def __init__(self, text, source, start=0):
        self.text = text
        self.source = source
        self.position = start
        self.peeked = None

    def where(self, position):
        line = self.text.count("\n", 0, position) + 1
        return f"{self.source} line {line}"

    def fail(self, message, position):
        raise KitError(f"{self.where(position)}: {message}")

    def scan(self):
        while self.position < len(self.text):
            match = TOKEN.match(self.text, self.position)
            if match is None:
                self.fail(f"cannot read {self.text[self.position:self.position + 20]!r}",
                          self.position)
            start = self.position
            self.position = match.end()
            kind = match.lastgroup
            if kind in ("space", "comment"):
                continue
            text = match.group()
            if kind == "string":
                text = text[1:-1]
                if "\\" in text:
                    text = re.sub(r"\\\r?\n", "", text)
            return kind, text, start
        return "end", "", self.position

    def next(self):
        if self.peeked is not None:
            token, self.peeked = self.peeked, None
            return token
        return self.scan()

    def peek(self):
        if self.peeked is None:
            self.peeked = self.scan()
        return self.peeked

    def expect(self, punct):
        kind, text, position = self.next()
        if kind != "punct" or text != punct:
            self.fail(f"expected {punct!r}, found {text or 'end of file'!r}", position)

    def arguments(self):
        args = []
        kind, text, position = self.next()
        if kind == "punct" and text == ")":
            return tuple(args)
        while True:
            if kind not in ("word", "string"):
                self.fail(f"expected a value, found {text or 'end of file'!r}", position)
            args.append(text)
            kind, text, position = self.next()
            if kind == "punct" and text == ")":
                return tuple(args)
            if kind != "punct" or text != ",":
                self.fail(f"expected ',' or ')', found {text or 'end of file'!r}", position)
            kind, text, position = self.next()

    def body(self, kind, args, until_end=False):
        group = Group(kind, args, {}, [], [])
        while True:
            token, text, position = self.peek()
            if token == "end":
                if until_end:
                    return group
                self.fail(f"group {kind} ({', '.join(args)}) is not closed", position)
            if token == "punct" and text == "}" and not until_end:
                self.next()
                return group
            self.statement(group)

    def statement(self, parent):
        kind, name, position = self.next()
        if kind != "word":
            self.fail(f"expected a name, found {name or 'end of file'!r}", position)
        token, text, where = self.next()

        if token == "punct" and text == ":":
            kind, value, where = self.next()
            if kind not in ("word", "string"):
                self.fail(f"attribute {name} has no value", where)
            self.expect(";")
            if name in parent.attributes:
                self.fail(f"attribute {name} is repeated", position)
            parent.attributes[name] = value
            return

        if token != "punct" or text != "(":
            self.fail(f"expected ':' or '(' after {name}, found {text or 'end of file'!r}", where)
        args = self.arguments()
        kind, text, _ = self.peek()
        if kind == "punct" and text == "{":
            self.next()
            parent.groups.append(self.body(name, args))
            return
        if kind == "punct" and text == ";":
            self.next()
        parent.complex.append((name, args))

    def group(self):
        kind, name, position = self.next()
        if kind != "word":
            self.fail(f"expected a group, found {name or 'end of file'!r}", position)
        self.expect("(")
        args = self.arguments()
        self.expect("{")
        return self.body(name, args)


# FILE ACCESS

# the cache keys carry the file's mtime and size, so an edited file is read again
def stamp(path):
    try:
        status = os.stat(path)
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error
    return status.st_mtime_ns, status.st_size


@lru_cache(maxsize=4)
def file_text(path, version):
    try:
        return Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error


def header_text(path):
    text = ""
    with open(path, encoding="ascii") as handle:
        while True:
            chunk = handle.read(1 << 16)
            if not chunk:
                raise KitError(f"{path} holds no cell group")
            start = max(0, len(text) - 64)
            text += chunk
            match = FIRST_CELL.search(text, start)
            if match:
                return text[:match.start()]


# VALUES

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise KitError(f"{what} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise KitError(f"{what} is {text!r}, not a finite number")
    return value


def numbers(strings, what):
    joined = ",".join(strings)
    return tuple(number(item.strip(), what) for item in joined.split(","))


def required(group, name, where):
    value = group.value(name)
    if value is None:
        raise KitError(f"{where} has no {name}")
    return value


def required_number(group, name, where):
    return number(required(group, name, where), f"{name} of {where}")


def optional_number(group, name, where):
    value = group.value(name)
    return None if value is None else number(value, f"{name} of {where}")


def unit(group, name, base, where):
    text = required(group, name, where)
    match = re.fullmatch(r"(1|10|100)([fpnumk]?)" + base, text)
    if match is None:
        raise KitError(f"{name} {text!r} of {where} is not a unit this reader knows")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitive_load_unit(library, where):
    loads = library.complex_values("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2:
        raise KitError(f"{where} has no single capacitive_load_unit (value, unit)")
    scale, suffix = loads[0]
    if suffix.lower() not in CAPACITANCE_UNITS:
        raise KitError(f"capacitive_load_unit {suffix!r} of {where} "
                       "is not a unit this reader knows")
    return number(scale, f"capacitive_load_unit of {where}") * CAPACITANCE_UNITS[suffix.lower()]


def boolean(text, what):
    if text is None:
        return False
    if text not in ("true", "false"):
        raise KitError(f"{what} is {text!r}, not true or false")
    return text == "true"


# HEADER

@dataclass(frozen=True)
class Template:
    kind: str
    variables: tuple
    indices: tuple


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float


@dataclass(frozen=True)
class Header:
    library: str
    time_unit: float
    capacitive_load_unit: float
    voltage_unit: float
    leakage_power_unit: float
    current_unit: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    default_max_transition: float
    driver_waveform_name: str
    driver_waveform_slews: tuple
    driver_waveform_voltages: tuple
    driver_waveform_times: tuple
    templates: dict
    operating_conditions: OperatingConditions
    voltage_map: dict


def read_templates(library, where):
    templates = {}
    for group in library.groups:
        if group.kind not in ("lu_table_template", "power_lut_template"):
            continue
        if len(group.args) != 1:
            raise KitError(f"{where}: {group.kind} has {len(group.args)} names")
        name = group.args[0]
        if name in templates:
            raise KitError(f"{where}: template {name} is defined twice")
        variables = []
        while group.value(f"variable_{len(variables) + 1}") is not None:
            variables.append(group.value(f"variable_{len(variables) + 1}"))
        indices = []
        for position in range(1, len(variables) + 1):
            found = group.complex_values(f"index_{position}")
            if found:
                indices.append(numbers(found[0], f"index_{position} of template {name}"))
        templates[name] = Template(group.kind, tuple(variables), tuple(indices))
    return templates


def read_driver_waveform(library, where):
    waveforms = library.children("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise KitError(f"{where} has {len(waveforms)} normalized_driver_waveform groups, "
                       "this reader handles exactly one")
    waveform = waveforms[0]
    name = required(waveform, "driver_waveform_name", f"normalized_driver_waveform of {where}")
    label = f"normalized_driver_waveform {name} of {where}"

    slews = waveform.complex_values("index_1")
    voltages = waveform.complex_values("index_2")
    rows = waveform.complex_values("values")
    if not slews or not voltages or not rows:
        raise KitError(f"{label} lacks index_1, index_2 or values")
    slews = numbers(slews[0], f"index_1 of {label}")
    voltages = numbers(voltages[0], f"index_2 of {label}")
    times = tuple(numbers([row], f"values of {label}") for row in rows[0])

    if voltages[0] != 0.0 or voltages[-1] != 1.0 or any(
            lower >= upper for lower, upper in zip(voltages, voltages[1:])):
        raise KitError(f"{label} has normalized voltages {voltages}, not rising from 0 to 1")
    if len(times) != len(slews) or any(len(row) != len(voltages) for row in times):
        raise KitError(f"{label} has values that do not match its indices")

    # a straight ramp has time linear in normalized voltage
    for slew, row in zip(slews, times):
        swing = row[-1] - row[0]
        if swing <= 0.0:
            raise KitError(f"{label} does not rise at slew {slew}")
        for voltage, time in zip(voltages, row):
            if abs(row[0] + swing * voltage - time) > RAMP_TOLERANCE * swing:
                raise KitError(f"{label} is not a straight ramp at slew {slew}, "
                               f"voltage {voltage}")
    return name, slews, voltages, times


def library_group(text, source, until_end=True):
    """The library group's own statements, read up to the end of the text (a header cut before the first cell)."""
    parser = Parser(text, source)
    kind, name, position = parser.next()
    if kind != "word" or name != "library":
        parser.fail("the file does not start with a library group", position)
    parser.expect("(")
    names = parser.arguments()
    parser.expect("{")
    return parser.body("library", names, until_end=until_end)


def read_header(text, source):
    library = library_group(text, source)
    where = f"library of {source}"

    thresholds = {}
    for attribute in THRESHOLDS:
        value = required_number(library, attribute, where)
        if not 0.0 < value < 100.0:
            raise KitError(f"{attribute} of {where} is {value}, outside 0 to 100")
        thresholds[attribute] = value
    for edge in ("rise", "fall"):
        if (thresholds[f"slew_lower_threshold_pct_{edge}"]
                >= thresholds[f"slew_upper_threshold_pct_{edge}"]):
            raise KitError(f"{where} has slew thresholds for {edge} that do not increase")
    derate = required_number(library, "slew_derate_from_library", where)
    if derate <= 0.0:
        raise KitError(f"slew_derate_from_library of {where} is {derate}, not positive")

    capacitance = capacitive_load_unit(library, where)

    conditions = library.children("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{where} has {len(conditions)} operating_conditions groups, "
                       "this reader handles exactly one")
    condition = conditions[0]
    label = f"operating_conditions of {where}"
    operating = OperatingConditions(
        condition.args[0] if condition.args else "",
        required_number(condition, "voltage", label),
        required_number(condition, "process", label),
        required_number(condition, "temperature", label))

    voltage_map = {}
    for args in library.complex_values("voltage_map"):
        if len(args) != 2:
            raise KitError(f"voltage_map {args} of {where} is not (name, value)")
        value = number(args[1], f"voltage_map {args[0]} of {where}")
        if voltage_map.get(args[0], value) != value:
            raise KitError(f"voltage_map {args[0]} of {where} is given two values")
        voltage_map[args[0]] = value

    waveform, slews, voltages, times = read_driver_waveform(library, where)

    return Header(
        library=library.args[0] if library.args else "",
        time_unit=unit(library, "time_unit", "s", where),
        capacitive_load_unit=capacitance,
        voltage_unit=unit(library, "voltage_unit", "V", where),
        leakage_power_unit=unit(library, "leakage_power_unit", "W", where),
        current_unit=unit(library, "current_unit", "A", where),
        **thresholds,
        slew_derate_from_library=derate,
        nom_voltage=required_number(library, "nom_voltage", where),
        nom_temperature=required_number(library, "nom_temperature", where),
        nom_process=required_number(library, "nom_process", where),
        default_max_transition=required_number(library, "default_max_transition", where),
        driver_waveform_name=waveform,
        driver_waveform_slews=slews,
        driver_waveform_voltages=voltages,
        driver_waveform_times=times,
        templates=MappingProxyType(read_templates(library, where)),
        operating_conditions=operating,
        voltage_map=MappingProxyType(voltage_map),
    )


# CELLS

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    function: str | None
    three_state: str | None
    max_capacitance: float | None
    max_transition: float | None
    clock: bool
    related_power_pin: str | None
    related_ground_pin: str | None


@dataclass(frozen=True)
class PgPin:
    name: str
    pg_type: str | None
    voltage_name: str | None


@dataclass(frozen=True)
class FlipFlop:
    variables: tuple
    next_state: str
    clear: str | None
    preset: str | None
    clocked_on: str
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None


class TestPin(NamedTuple):
    __test__ = False  # keeps pytest from collecting the class
    direction: str
    function: str | None
    signal_type: str | None


@dataclass(frozen=True, eq=False)
class TestCell:
    __test__ = False
    ff: FlipFlop
    pins: dict  # name: TestPin


@dataclass(frozen=True)
class Leakage:
    when: str | None
    value: float


@dataclass(frozen=True, eq=False)
class Table:
    template: str
    index_1: np.ndarray | None
    index_2: np.ndarray | None
    values: np.ndarray


@dataclass(frozen=True, eq=False)
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    tables: dict


@dataclass(frozen=True, eq=False)
class KitCell:
    name: str
    area: float
    pins: dict
    pg_pins: dict
    ff: FlipFlop | None
    test_cell: TestCell | None
    leakage: tuple
    timing: dict


def frozen(values):
    array = np.array(values, dtype=float)
    array.setflags(write=False)
    return array


def read_table(group, where):
    label = f"{group.kind} of {where}"
    template = group.args[0] if group.args else ""
    index_1 = group.complex_values("index_1")
    index_2 = group.complex_values("index_2")
    rows = group.complex_values("values")
    if group.groups:
        raise KitError(f"{label} holds a {group.groups[0].kind} group, a brace is missing")
    if len(rows) != 1:
        raise KitError(f"{label} has {len(rows)} values lists")
    values = [numbers([row], f"values of {label}") for row in rows[0]]
    if any(len(row) != len(values[0]) for row in values):
        raise KitError(f"{label} has rows of unequal length")

    index_1 = frozen(numbers(index_1[0], f"index_1 of {label}")) if index_1 else None
    index_2 = frozen(numbers(index_2[0], f"index_2 of {label}")) if index_2 else None
    if index_1 is None and template != "scalar":
        raise KitError(f"{label} has no index_1 of its own and template {template} "
                       "holds only placeholders")
    if index_2 is not None and index_1 is None:
        raise KitError(f"{label} has index_2 without index_1")
    if index_1 is None:
        shape = (1, 1)
    elif index_2 is None:
        shape = (1, len(index_1))
    else:
        shape = (len(index_1), len(index_2))
    if (len(values), len(values[0])) != shape:
        raise KitError(f"{label} has {len(values)} by {len(values[0])} values "
                       f"where its indices give {shape[0]} by {shape[1]}")
    return Table(template, index_1, index_2, frozen(values))


def read_timing(group, where):
    related = required(group, "related_pin", f"timing group of {where}")
    label = f"timing of {where} from {related}"
    tables = {}
    for table in group.groups:
        if table.kind in TABLES:
            if table.kind in tables:
                raise KitError(f"{label} has two {table.kind} tables")
            tables[table.kind] = read_table(table, label)
    return Timing(related, group.value("timing_sense"), group.value("timing_type"),
                  group.value("when"), MappingProxyType(tables))


def read_pin(group, name, where):
    label = f"pin {name} of {where}"
    return Pin(
        name=name,
        direction=required(group, "direction", label),
        capacitance=optional_number(group, "capacitance", label),
        rise_capacitance=optional_number(group, "rise_capacitance", label),
        fall_capacitance=optional_number(group, "fall_capacitance", label),
        function=group.value("function"),
        three_state=group.value("three_state"),
        max_capacitance=optional_number(group, "max_capacitance", label),
        max_transition=optional_number(group, "max_transition", label),
        clock=boolean(group.value("clock"), f"clock of {label}"),
        related_power_pin=group.value("related_power_pin"),
        related_ground_pin=group.value("related_ground_pin"),
    )


def read_flop(group, where):
    flops = group.children("ff")
    if len(flops) > 1:
        raise KitError(f"{where} has {len(flops)} ff groups")
    if not flops:
        return None
    flop = flops[0]
    label = f"ff group of {where}"
    if len(flop.args) != 2:
        raise KitError(f"{label} does not name two variables")
    return FlipFlop(flop.args, required(flop, "next_state", label), flop.value("clear"),
                    flop.value("preset"), required(flop, "clocked_on", label),
                    flop.value("clear_preset_var1"), flop.value("clear_preset_var2"))


def read_test_cell(group, pins, where):
    found = group.children("test_cell")
    if len(found) > 1:
        raise KitError(f"{where} has {len(found)} test_cell groups")
    if not found:
        return None
    test_cell = found[0]
    label = f"test_cell of {where}"
    others = sorted({child.kind for child in test_cell.groups} - {"ff", "pin"})
    if others:
        raise KitError(f"{label} holds {', '.join(others)} groups, which this reader does not handle")
    flop = read_flop(test_cell, label)
    if flop is None:
        raise KitError(f"{label} has no ff group")

    # A test pin's input_voltage and output_voltage are not read, because the writer defines no voltage groups.
    test_pins = {}
    for pin in test_cell.children("pin"):
        for name in pin.args:
            if name in test_pins:
                raise KitError(f"{label} has pin {name} twice")
            if name not in pins:
                raise KitError(f"{label} has pin {name}, which the cell lacks")
            pin_label = f"pin {name} of {label}"
            test_pins[name] = TestPin(required(pin, "direction", pin_label), pin.value("function"),
                                      pin.value("signal_type"))
    return TestCell(flop, MappingProxyType(test_pins))


def read_cell(group, where):
    name = group.args[0] if group.args else ""
    label = f"cell {name} of {where}"
    if group.children("cell"):
        raise KitError(f"{label} holds another cell group, a brace is missing")
    pins = {}
    timing = {}
    for pin in group.children("pin"):
        for pin_name in pin.args:
            if pin_name in pins:
                raise KitError(f"{label} has pin {pin_name} twice")
            pins[pin_name] = read_pin(pin, pin_name, label)
            timing[pin_name] = tuple(read_timing(arc, f"pin {pin_name} of {label}")
                                     for arc in pin.children("timing"))

    pg_pins = {}
    for pin in group.children("pg_pin"):
        for pin_name in pin.args:
            pg_pins[pin_name] = PgPin(pin_name, pin.value("pg_type"), pin.value("voltage_name"))

    leakage = tuple(Leakage(entry.value("when"),
                            required_number(entry, "value", f"leakage_power of {label}"))
                    for entry in group.children("leakage_power"))

    return KitCell(
        name=name,
        area=required_number(group, "area", label),
        pins=MappingProxyType(pins),
        pg_pins=MappingProxyType(pg_pins),
        ff=read_flop(group, label),
        test_cell=read_test_cell(group, pins, label),
        leakage=leakage,
        timing=MappingProxyType(timing),
    )


@lru_cache(maxsize=None)
def cached_header(path, version):
    try:
        text = header_text(path)
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error
    return read_header(text, path)


@lru_cache(maxsize=4)
def cell_offsets(path, version):
    offsets = {}
    for match in CELL.finditer(file_text(path, version)):
        offsets.setdefault(match.group(1), []).append(match.start())
    return offsets


@lru_cache(maxsize=256)
def cached_cell(path, version, name):
    found = cell_offsets(path, version).get(name, [])
    if not found:
        raise KitError(f"cell {name} is not in {path}")
    if len(found) > 1:
        raise KitError(f"cell {name} appears {len(found)} times in {path}")
    return read_cell(Parser(file_text(path, version), path, found[0]).group(), path)


# KIT

@dataclass(frozen=True)
class Kit:
    name: str = "sky130_fd_sc_hd"
    pdk_root: Path | None = None

    def __post_init__(self):
        if self.name not in KITS:
            raise KitError(f"kit {self.name!r} is not supported, the only kit is {KITS[0]}")
        root = self.pdk_root or pdk_root()
        object.__setattr__(self, "pdk_root", Path(root))
        if not self.library_dir.is_dir():
            raise KitError(f"kit {self.name} has no Liberty folder at {self.library_dir}")

    @property
    def pdk(self):
        return PDK

    @property
    def prefix(self):
        return self.name + "__"

    @property
    def library_dir(self):
        return self.pdk_root / PDK / "libs.ref" / self.name / "lib"

    def full_name(self, cell):
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    def corners(self):
        names = sorted(path.name[len(self.prefix):-len(".lib")]
                       for path in self.library_dir.glob(self.prefix + "*.lib"))
        corners = [name for name in names if not name.endswith("_ccsnoise")]
        if not corners:
            raise KitError(f"no corner Liberty files in {self.library_dir}")
        return corners

    def liberty_path(self, corner):
        path = self.library_dir / f"{self.prefix}{corner}.lib"
        if "/" in corner or not path.is_file():
            raise KitError(f"corner {corner!r} of kit {self.name} has no Liberty file "
                           f"({path} is missing)")
        return path

    def header(self, corner):
        path = self.liberty_path(corner)
        return cached_header(str(path), stamp(path))

    def cell(self, corner, name):
        path = self.liberty_path(corner)
        return cached_cell(str(path), stamp(path), self.full_name(name))

    def grid(self, corner, cell, output_pin, related_pin):
        found = self.cell(corner, cell)
        label = f"arc {related_pin} to {output_pin} of {found.name} at {corner}"
        if output_pin not in found.pins:
            raise KitError(f"{found.name} has no pin {output_pin}")
        tables = [table for arc in found.timing[output_pin] if arc.related_pin == related_pin
                  for table in arc.tables.values() if table.index_1 is not None]
        if not tables:
            raise KitError(f"{label} has no indexed table")
        first = tables[0]
        for table in tables[1:]:
            if not same(first.index_1, table.index_1) or not same(first.index_2, table.index_2):
                raise KitError(f"{label} has tables on different grids")
        return first.index_1, first.index_2

    def load_grid(self, corner, cell, output_pin, related_pin):
        """The kit's grid with its loads outside the cell, which the bench puts on the output."""
        index_1, index_2 = self.grid(corner, cell, output_pin, related_pin)
        return index_1, external_loads(self.cell(corner, cell), output_pin, index_2)


# THREE-STATE LOADS
LOAD_DECIMALS = 10  # in the library's capacitance unit, below the kit's seven


def own_load(pin, where):
    """The capacitance that OpenSTA adds to a three-state output's net, one value for both edges."""
    values = {value for value in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) if value is not None}
    if not values:
        raise KitError(f"{where} has no capacitance")
    if len(values) > 1:
        raise KitError(f"{where} has capacitances {sorted(values)}, so its rise and fall tables would hold different "
                       "external loads, which the bench does not handle")
    return values.pop()


def external_loads(kit_cell, output_pin, index_2):
    """A load index less the output's own capacitance where the output is three-state.

    OpenSTA looks a three-state output's tables up at the external load plus the pin's own capacitance, and the
    kit writes its index that way."""
    pin = kit_cell.pins[output_pin]
    if not pin.three_state:
        return index_2
    where = f"{kit_cell.name} pin {output_pin}"
    own = own_load(pin, where)
    if index_2[0] < own:
        raise KitError(f"{where}: load index value {index_2[0]:g} lies below the pin's capacitance {own:g}, "
                       "which would put a negative capacitor on the output")
    return np.round(index_2 - own, LOAD_DECIMALS)


def kit_load(kit_cell, output_pin, load):
    """The kit's index value at an external load: the inverse of external_loads."""
    pin = kit_cell.pins[output_pin]
    return load + own_load(pin, f"{kit_cell.name} pin {output_pin}") if pin.three_state else load


def same(first, second):
    if first is None or second is None:
        return first is None and second is None
    return first.shape == second.shape and bool(np.all(first == second))
