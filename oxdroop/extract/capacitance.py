import math
import re
from collections import defaultdict
from decimal import Decimal

from oxdroop.extract.reduce import SUFFIX, NetlistError, logical_lines, merge_groups, parse

CAPACITANCE = re.compile(r"(\d+(?:\.(\d*))?)f")  # femtofarads as Magic and this module print them
# Magic prints a capacitor below its fifth decimal of a femtofarad as a bare 0.
MAGIC_ZERO_BOUND = 0.000005


def net_name(node):
    """The net a node belongs to, as the capacitance-only netlist names it, without Magic's trailing #."""
    return SUFFIX.sub("", node).removesuffix("#")


def capacitor_lines(text, source="netlist"):
    """(first node, second node, femtofarads, half a unit of the last printed digit) of every C line."""
    found = []
    for number, line in logical_lines(text, source):
        fields = line.split()
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise NetlistError(f"{source}:{number}: {fields[0]} needs two nodes and a value: {line}")
        if fields[3] == "0":
            found.append((fields[1], fields[2], 0.0, MAGIC_ZERO_BOUND))
            continue
        match = CAPACITANCE.fullmatch(fields[3])
        if match is None:
            raise NetlistError(f"{source}:{number}: {fields[0]} value {fields[3]} is not a plain femtofarad figure")
        decimals = len(match.group(2) or "")
        half_unit = float(Decimal(5).scaleb(-decimals - 1))
        found.append((fields[1], fields[2], float(match.group(1)), half_unit))
    return found


def node_nets(circuit):
    """Every node of the circuit mapped to its net: a resistor-joined group takes its port's name or its nodes' one base."""
    nets = {}
    for group in merge_groups(circuit.resistors):
        ports = sorted(set(group) & set(circuit.ports))
        bases = sorted({net_name(node) for node in group})
        if len(ports) > 1:
            raise NetlistError(f"{circuit.name}: resistors join the ports {', '.join(ports)}")
        if not ports and len(bases) > 1:
            raise NetlistError(f"{circuit.name}: resistors join the nodes of {', '.join(bases)}")
        name = ports[0] if ports else bases[0]
        nets.update((node, name) for node in group)
    return nets


def net_totals(text, source="netlist"):
    """Total capacitance of every net in fF, a coupling capacitor counted once on each of its two nets,
    with the sum of the printed rounding of its capacitors."""
    circuit = parse(text, source)
    nets = node_nets(circuit)
    totals = defaultdict(list)
    bounds = defaultdict(list)
    for first, second, value, half_unit in capacitor_lines(text, source):
        for net in {nets.get(first, net_name(first)), nets.get(second, net_name(second))}:
            totals[net].append(value)
            bounds[net].append(half_unit)
    return {net: (math.fsum(totals[net]), math.fsum(bounds[net])) for net in totals}
