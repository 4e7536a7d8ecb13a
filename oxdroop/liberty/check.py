from pathlib import Path

from ..kit import FIRST_CELL, KitError, library_group, number, required, required_number

VOLTAGE_TOLERANCE = 1e-9  # V


class HeaderError(Exception):
    pass


# The kit's read_header is not used here because it asks for a normalized_driver_waveform and a
# default_max_transition, which a written library does not carry. Its library group is read the same way.
def read_library(path):
    try:
        text = Path(path).read_text(encoding="ascii")
        cell = FIRST_CELL.search(text)
        return library_group(text[:cell.start()] if cell else text, str(path), until_end=cell is not None)
    except (OSError, UnicodeDecodeError, KitError) as error:
        raise HeaderError(f"cannot read the header of {path}: {error}") from None


def header_problems(path, corner):
    library = read_library(path)
    where = f"library of {path}"
    problems = []

    def compare(attribute, found, wanted, tolerance=0.0):
        if found is None or abs(found - wanted) > tolerance:
            problems.append(f"{attribute} is {'missing' if found is None else found}, wanted {wanted}")

    try:
        # LIBRARY
        name = library.args[0] if library.args else ""
        if not name.endswith(f"__{corner.name}"):
            problems.append(f"library name is {name!r}, wanted a name ending in '__{corner.name}'")
        compare("nom_voltage", required_number(library, "nom_voltage", where), corner.vdd, VOLTAGE_TOLERANCE)
        compare("nom_temperature", required_number(library, "nom_temperature", where), corner.temp)

        # OPERATING CONDITIONS
        default = required(library, "default_operating_conditions", where)
        if default != corner.name:
            problems.append(f"default_operating_conditions is {default!r}, wanted {corner.name!r}")
        conditions = library.children("operating_conditions")
        if len(conditions) != 1:
            raise KitError(f"{where} has {len(conditions)} operating_conditions groups, the check reads exactly one")
        condition = conditions[0]
        label = f"operating_conditions of {where}"
        found = condition.args[0] if condition.args else ""
        if found != corner.name:
            problems.append(f"operating_conditions name is {found!r}, wanted {corner.name!r}")
        compare("operating_conditions voltage", required_number(condition, "voltage", label), corner.vdd,
                VOLTAGE_TOLERANCE)
        compare("operating_conditions temperature", required_number(condition, "temperature", label), corner.temp)

        # VOLTAGE MAP
        voltage_map = {}
        for args in library.complex_values("voltage_map"):
            if len(args) != 2 or args[0] in voltage_map:
                raise KitError(f"voltage_map {args} of {where} is not one (name, value) per rail")
            voltage_map[args[0]] = number(args[1], f"voltage_map {args[0]} of {where}")
        rails = {"VPWR": corner.vdd, "VGND": 0.0, "VPB": corner.vdd, "VNB": 0.0}
        for rail, wanted in rails.items():
            compare(f"voltage_map {rail}", voltage_map.get(rail), wanted, VOLTAGE_TOLERANCE)
        problems += [f"voltage_map {rail} is {voltage_map[rail]}, a rail the cells do not have"
                     for rail in sorted(set(voltage_map) - set(rails))]
    except KitError as error:
        raise HeaderError(f"cannot read the header of {path}: {error}") from None
    return problems
