from dataclasses import dataclass, replace
from pathlib import Path
from types import MappingProxyType

from ..kit import KitError, Parser, capacitive_load_unit, read_cell, read_templates, unit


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


def read_written(path):
    """A library the project wrote, with its cells read as the kit's are. The ECSM waveforms inside the
    transition tables are left out, because the kit's table reader takes no nested group."""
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

    where = f"library of {path}"
    cells = {}
    for group in library.children("cell"):
        cell = read_cell(without(group, "ecsm_waveform"), str(path))
        if cell.name in cells:
            raise KitError(f"{path} holds cell {cell.name} twice")
        cells[cell.name] = cell
    return Written(str(path), unit(library, "time_unit", "s", where), capacitive_load_unit(library, where),
                   MappingProxyType(read_templates(library, where)), MappingProxyType(cells))
