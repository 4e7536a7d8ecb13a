import math
import re
from collections import defaultdict
from decimal import Decimal

from oxdroop.extract.reduce import SUFFIX, NetlistError, joined_lines, logical_lines, merge_groups, parse

CAPACITANCE = re.compile(r"(\d+(?:\.(\d*))?)f")  # femtofarads as Magic and this module print them
# Magic prints a capacitor below 1 aF as a bare 0, so such a capacitor may hold up to 0.001 fF.
MAGIC_ZERO_BOUND = 0.001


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


def misses(netlist, capacitance_only):
    """Nets of two net_totals whose capacitance differs by more than the printed rounding of both, worst first,
    and every net that only one of them holds."""
    found = [(math.inf, f"{net} only in the {'RC' if net in netlist else 'capacitance-only'} netlist")
             for net in sorted(set(netlist) ^ set(capacitance_only))]
    for net in sorted(set(netlist) & set(capacitance_only)):
        (total, bound), (other, other_bound) = netlist[net], capacitance_only[net]
        if abs(total - other) > bound + other_bound:
            found.append((abs(total - other), f"{net} {total:.5f} fF against {other:.5f} fF"))
    return [text for _, text in sorted(found, key=lambda item: -item[0])]


# MAGIC'S CAPACITANCE
def quoted(field):
    return field.strip('"')


def read_ext(text, source="ext"):
    """The substrate net, each net's capacitance to it and the coupling capacitors of a .ext file, in aF."""
    substrate, grounded, couplings = None, {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in ("node", "substrate", "cap"):
            continue
        try:
            if fields[0] == "cap":
                couplings.append((quoted(fields[1]), quoted(fields[2]), float(fields[3])))
                continue
            if len(fields) < 7:
                raise IndexError
            grounded[quoted(fields[1])] = float(fields[3])
        except (IndexError, ValueError):
            raise NetlistError(f"{source}:{number}: unreadable {fields[0]} line: {line}") from None
        if fields[0] == "substrate":
            if substrate is not None:
                raise NetlistError(f"{source}:{number}: a second substrate line")
            substrate = quoted(fields[1])
    if substrate is None:
        raise NetlistError(f"{source}: no substrate line")
    return substrate, grounded, couplings


def read_rnodes(text, source="res.ext"):
    """The capacitance extresist gave each node of its networks, in aF, summed over nodes of one name."""
    shares = defaultdict(list)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "rnode":
            continue
        try:
            shares[quoted(fields[1])].append(float(fields[3]))
        except (IndexError, ValueError):
            raise NetlistError(f"{source}:{number}: unreadable rnode line: {line}") from None
    if not shares:
        raise NetlistError(f"{source}: no rnode line")
    return {node: math.fsum(values) for node, values in shares.items()}


def femtofarads(attofarads):
    return f"{attofarads / 1000:.6f}f"


def rebuild(text, ext_text, res_text, source="netlist"):
    """The netlist with every capacitor of the .ext file once, spread over the resistor networks."""
    circuit = parse(text, source)
    substrate, grounded, couplings = read_ext(ext_text, f"{source} .ext")
    shares = read_rnodes(res_text, f"{source} .res.ext")

    groups = {}
    for group in merge_groups(circuit.resistors):
        for node in group:
            groups[node] = group
    known = set(groups) | set(circuit.ports) | {node for device in circuit.devices for node in device.nodes}
    missing = sorted(set(shares) - known)
    if missing:
        raise NetlistError(f"{source}: extresist gave capacitance to {', '.join(missing)}, which the netlist lacks")

    # NETWORK OF EACH NET
    # extresist spreads a net's coupling capacitance over its nodes by area, so those figures are
    # taken as each node's share of the net. A net that keeps its name holds its capacitors at that
    # node, as ext2spice writes them; a net that extresist renames holds them at its largest share.
    networks = {}
    for net in sorted(set(grounded) | {name for first, second, _ in couplings for name in (first, second)}):
        name = net.removesuffix("#")
        members = [node for node in sorted(known) if net_name(node) == name]
        network = sorted({node for member in members for node in groups.get(member, [member])}) or [name]
        weights = {node: shares[node] for node in network if shares.get(node, 0) > 0}
        anchor = name if name in network else max(network, key=lambda node: (shares.get(node, 0), node))
        networks[net] = (anchor, weights)

    capacitors = []
    ground = networks[substrate][0]
    for net, value in sorted(grounded.items()):
        anchor, weights = networks[net]
        if net == substrate or value == 0:
            continue
        total = math.fsum(weights.values())
        spread = [(node, weight / total) for node, weight in sorted(weights.items())] if total else [(anchor, 1.0)]
        capacitors += [(node, ground, value * share) for node, share in spread]
    capacitors += [(networks[first][0], networks[second][0], value) for first, second, value in couplings]

    lines = [line for line in joined_lines(text) if line[0] not in "Cc"]
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    written = [f"C{index} {first} {second} {femtofarads(value)}"
               for index, (first, second, value) in enumerate(capacitors) if femtofarads(value) != "0.000000f"]
    return "\n".join(lines[:end] + written + lines[end:]) + "\n"
