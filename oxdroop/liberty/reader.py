from dataclasses import dataclass, replace
from pathlib import Path
from types import MappingProxyType

import numpy

from ..kit import KitError, Parser, capacitive_load_unit, numbers, read_cell, read_templates, required, unit

TRANSITIONS = {"rise_transition": "rise", "fall_transition": "fall"}


@dataclass(frozen=True, eq=False)
class Written:
    path: str
    time_unit: float  # s
    capacitive_load_unit: float  # F
    templates: dict
    cells: dict


def without(group, kind):
    """The group with every nested group of one kind left out."""
    return replace(group, groups=[without(child, kind) for child in group.groups if child.kind != kind])


@dataclass(frozen=True, eq=False)
class Waveforms:
    """The ECSM waveforms of one transition table, one row of crossing times a table point."""
    index_1: numpy.ndarray  # in the library's units
    index_2: numpy.ndarray
    fractions: tuple
    times: numpy.ndarray  # seconds after the driver input's threshold crossing, by (i, j, fraction)


def library_group(path):
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from None
    parser = Parser(text, str(path))
    library = parser.group()
    if library.kind != "library":
        raise KitError(f"{path} does not start with a library group")
    kind, found, position = parser.next()
    if kind != "end":
        parser.fail(f"{found!r} follows the library group", position)
    return library


def read_written(path):
    """A library the project wrote, with its cells read as the kit's are. The ECSM waveforms inside the
    transition tables are left out, because the kit's table reader takes no nested group."""
    library = library_group(path)
    where = f"library of {path}"
    cells = {}
    for group in library.children("cell"):
        cell = read_cell(without(group, "ecsm_waveform"), str(path))
        if cell.name in cells:
            raise KitError(f"{path} holds cell {cell.name} twice")
        cells[cell.name] = cell
    return Written(str(path), unit(library, "time_unit", "s", where), capacitive_load_unit(library, where),
                   MappingProxyType(read_templates(library, where)), MappingProxyType(cells))


# ECSM
def ecsm_table(group, time_unit, where):
    """The waveforms of one transition table, every point's group present once and on the same fractions."""
    index_1 = group.complex_values("index_1")
    index_2 = group.complex_values("index_2")
    if not index_1 or not index_2:
        raise KitError(f"{where} has no index_1 and index_2")
    index_1 = numpy.array(numbers(index_1[0], f"index_1 of {where}"))
    index_2 = numpy.array(numbers(index_2[0], f"index_2 of {where}"))
    count = index_1.size * index_2.size
    rows, fractions = {}, None
    for waveform in group.children("ecsm_waveform"):
        label = f"ecsm_waveform ({', '.join(waveform.args)}) of {where}"
        if len(waveform.args) != 1 or not waveform.args[0].isdigit() or int(waveform.args[0]) >= count:
            raise KitError(f"{label} is not a point of its {index_1.size} by {index_2.size} table")
        position = int(waveform.args[0])
        if position in rows:
            raise KitError(f"{label} is written twice")
        found = waveform.complex_values("index_1")
        values = waveform.complex_values("values")
        if len(found) != 1 or len(values) != 1:
            raise KitError(f"{label} has no single index_1 and values")
        levels = numbers(found[0], f"index_1 of {label}")
        if fractions is None:
            fractions = levels
        elif levels != fractions:
            raise KitError(f"{label} has the fractions {levels}, not {fractions}")
        row = numbers(values[0], f"values of {label}")
        if len(row) != len(levels):
            raise KitError(f"{label} has {len(row)} times for {len(levels)} fractions")
        rows[position] = row
    missing = sorted(set(range(count)) - set(rows))
    if missing:
        raise KitError(f"{where} has no ecsm_waveform for the points {missing}")
    times = numpy.array([rows[position] for position in range(count)], float) * time_unit
    return Waveforms(index_1, index_2, fractions, times.reshape(index_1.size, index_2.size, len(fractions)))


def read_waveforms(path):
    """Every ECSM group of a written library, by cell, pin, related pin, timing_sense, timing_type and edge."""
    library = library_group(path)
    time_unit = unit(library, "time_unit", "s", f"library of {path}")
    found = {}
    for cell in library.children("cell"):
        name = cell.args[0] if cell.args else "?"
        for pin in cell.children("pin"):
            pin_name = pin.args[0] if pin.args else "?"
            for timing in pin.children("timing"):
                related = required(timing, "related_pin", f"timing group of {name} pin {pin_name}")
                arc = (name, pin_name, related, timing.value("timing_sense") or "", timing.value("timing_type") or "")
                for table in timing.groups:
                    if table.kind not in TRANSITIONS or table.args == ("scalar",):
                        continue
                    where = f"{table.kind} of {name} {related} to {pin_name} {arc[3]} {arc[4]}".rstrip()
                    key = arc + (TRANSITIONS[table.kind],)
                    if key in found:
                        raise KitError(f"{path}: {where} is written twice")
                    found[key] = ecsm_table(table, time_unit, f"{path}: {where}")
    return MappingProxyType(found)
