import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list[str]
    model: str
    parameters: list[str]


@dataclass
class Circuit:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[tuple[str, str, str]] = field(default_factory=list)  # (name, node, node)
    capacitors: list[tuple[str, str, str]] = field(default_factory=list)


SUFFIX = re.compile(r"\.[tn]\d+$")
TERMINAL = re.compile(r"\.t\d+$")  # Magic's name for a device terminal inside a resistor network


def joined_lines(text):
    """Element lines with each + continuation appended, comment and blank lines left out."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse(text, source="netlist"):
    circuit = None
    ended = False
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        tokens = line.split()
        keyword = tokens[0].lower()

        # SUBCIRCUIT BOUNDS
        if keyword == ".subckt":
            if circuit is not None:
                raise NetlistError(f"{where}: a second .subckt, only one subcircuit is expected")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            circuit = Circuit(tokens[1], tokens[2:])
            continue
        if keyword == ".ends":
            if circuit is None or ended:
                raise NetlistError(f"{where}: .ends without an open .subckt")
            ended = True
            continue
        if keyword == ".end":
            continue
        if circuit is None or ended:
            raise NetlistError(f"{where}: element outside the subcircuit: {line}")

        # ELEMENTS
        letter = keyword[0]
        if letter == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            parameters = [token for token in tokens[1:] if "=" in token]
            if len(positional) < 3 or tokens[1:1 + len(positional)] != positional:
                raise NetlistError(f"{where}: device call needs nodes, a model and then parameters: {line}")
            circuit.devices.append(Device(tokens[0], positional[:-1], positional[-1], parameters))
        elif letter in "rc":
            if len(tokens) < 4 or "=" in "".join(tokens[1:4]):
                raise NetlistError(f"{where}: {tokens[0]} needs two terminals and a value: {line}")
            element = (tokens[0], tokens[1], tokens[2])
            (circuit.resistors if letter == "r" else circuit.capacitors).append(element)
        else:
            raise NetlistError(f"{where}: unexpected element {tokens[0]}")

    if circuit is None:
        raise NetlistError(f"{source}: no .subckt found")
    if not ended:
        raise NetlistError(f"{source}: .subckt {circuit.name} is never closed by .ends")
    if not circuit.devices:
        raise NetlistError(f"{source}: .subckt {circuit.name} holds no device")
    return circuit


def merge_groups(resistors):
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, first, second in resistors:
        first, second = root(first), root(second)
        if first != second:
            parent[max(first, second)] = min(first, second)

    groups = {}
    for node in sorted(parent):
        groups.setdefault(root(node), []).append(node)
    return list(groups.values())


def net_names(circuit):
    groups = merge_groups(circuit.resistors)
    grouped = {node for group in groups for node in group}
    device_nodes = {node for device in circuit.devices for node in device.nodes}
    taken = (device_nodes | set(circuit.ports)) - grouped

    # NAME EACH GROUP
    names = {}
    for group in groups:
        ports = [port for port in circuit.ports if port in group]
        if len(ports) > 1:
            raise NetlistError(f"{circuit.name}: resistors join the ports {', '.join(ports)}")
        name = group[0]
        bases = {SUFFIX.sub("", node) for node in group}
        if ports:
            name = ports[0]
        elif len(bases) == 1:
            base = bases.pop()
            if base not in taken and (base in group or base not in grouped):
                name = base
        taken.add(name)
        names.update((node, name) for node in group)
    return names


def reduce(circuit):
    names = net_names(circuit)
    devices = [
        Device(device.name, [names.get(node, node) for node in device.nodes], device.model, device.parameters)
        for device in circuit.devices
    ]
    return Circuit(circuit.name, list(circuit.ports), devices)


def is_mosfet(device):
    return len(device.nodes) == 4 and "fet_" in device.model


def terminal_squares(circuit, source="netlist"):
    touched = {node for _, first, second in circuit.resistors for node in (first, second)}
    zeroed = set()
    for device in circuit.devices:
        if not is_mosfet(device):
            continue
        given = sorted({parameter.split("=", 1)[0].lower() for parameter in device.parameters} & {"nrd", "nrs"})
        if given:
            raise NetlistError(f"{source}: {device.name} already sets {' and '.join(given)}")
        if not circuit.resistors:
            continue

        # Magic's network starts each terminal at the channel edge and already holds its diffusion
        # and licons, so the model's own terminal resistance is turned off. A terminal outside the
        # network would lose its access resistance, so it stops the extraction.
        outside = [f"{role} {node}" for role, node in (("drain", device.nodes[0]), ("source", device.nodes[2]))
                   if not (TERMINAL.search(node) and node in touched)]
        if outside:
            raise NetlistError(f"{source}: {device.name} {' and '.join(outside)} lies outside the resistor network")
        zeroed.add(device.name)
    return zeroed


def format_circuit(circuit, mosfet_elements=False):
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        name = device.name
        # netgen reads a call to an undefined model as a black box with numbered pins, which
        # never matches the CDL's M transistors, so netgen gets the transistors as M elements.
        if mosfet_elements and is_mosfet(device):
            name = "M" + name[1:]
        lines.append(" ".join([name, *device.nodes, device.model, *device.parameters]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def reduce_text(text, source="netlist", mosfet_elements=False):
    return format_circuit(reduce(parse(text, source)), mosfet_elements)
