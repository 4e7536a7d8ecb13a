from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"
SUPPLY_PORTS = {"VPWR", "VGND", "VPB", "VNB"}
MOVES = 6  # per input of the sequential deck


class CircuitError(Exception):
    pass


def template(name):
    return (DECKS / name).read_text()


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CircuitError(f"{netlist} has no .subckt {cell}")


def node(pin):
    return pin.lower()


@dataclass
class Circuit:
    deck: str
    params: dict
    inputs: list
    outputs: list


def move_params(pin):
    """The sequential deck's parameters of one input, at levels and times that make a valid waveform."""
    params = {f"l{k}_{node(pin)}": 0.0 for k in range(MOVES + 1)}
    for k in range(1, MOVES + 1):
        params[f"t{k}_{node(pin)}"] = k * 1e-9
        params[f"r{k}_{node(pin)}"] = 1e-11
    return params


@dataclass(frozen=True)
class Receiver:
    cell: str
    netlist: str
    input: str  # the receiver's pin on the driven node
    output: str  # the node of the receiver's own output


RECEIVER_OUTPUT = "RCV_OUT"


def receiver_lines(receiver, driven, netlist):
    """The receiver on a driven node, included unless the driver's own netlist already defines it."""
    ports = subckt_ports(receiver.netlist, receiver.cell)
    if receiver.input not in ports or len([pin for pin in ports if pin not in SUPPLY_PORTS]) != 2:
        raise CircuitError(f"{receiver.cell}: ports {ports} are not one input {receiver.input}, one output and "
                           "the supplies")
    nodes = [node(driven) if pin == receiver.input else node(pin) if pin in SUPPLY_PORTS else node(receiver.output)
             for pin in ports]
    same = Path(receiver.netlist).resolve() == Path(netlist).resolve()
    include = f'* {receiver.cell} is defined by the netlist above' if same else f'.include "{receiver.netlist}"'
    return template("receiver.sp").format(include=include, ports=" ".join(nodes), cell=receiver.cell,
                                          output=node(receiver.output)).strip()


def cell_circuit(cell, family, netlist, models, process, temp, vdd, inputs, outputs, options, held=None,
                 sequential=False, receiver=None, driven=None):
    """The combinational deck, the three-state deck when an output is held through a switch, or the
    sequential deck where every input moves by a schedule. A playback chain adds the receiver on the driven
    output."""
    ports = subckt_ports(netlist, cell)
    missing = [pin for pin in inputs + outputs if pin not in ports]
    if missing or not SUPPLY_PORTS <= set(ports):
        raise CircuitError(f"{cell}: ports {ports} lack {missing or sorted(SUPPLY_PORTS - set(ports))}")
    if held is not None and held not in outputs:
        raise CircuitError(f"{cell}: the held pin {held} is not an output")
    params = {"vdd": vdd, "ramp": 1e-11, "t_first": 1e-11, "t_second": 1e-9}
    level_params, sources = [], []
    ramp_line = template("input_ramp.sp").strip()
    for pin in inputs:
        params[f"from_{node(pin)}"] = 0.0
        params[f"to_{node(pin)}"] = 0.0
        level_params.append(f".param from_{node(pin)}=0 to_{node(pin)}=0")
        sources.append(ramp_line.format(pin=pin, node=node(pin)))
    load_params, loads = [], []
    load_line = template("load.sp").strip()
    for pin in outputs:
        params[f"cload_{node(pin)}"] = 1e-15
        load_params.append(f".param cload_{node(pin)}=1e-15")
        loads.append(load_line.format(pin=pin, node=node(pin)))
    fields = dict(
        cell=cell, family=family, models=models, process=process, netlist=netlist,
        temp=temp, options=" ".join(f"{key}={value}" for key, value in sorted(options.items())),
        vdd=vdd, level_params="\n".join(level_params), load_params="\n".join(load_params),
        input_sources="\n".join(sources), ports=" ".join(node(pin) for pin in ports),
        loads="\n".join(loads), receiver="")
    if receiver is not None:
        if driven not in outputs:
            raise CircuitError(f"{cell}: the receiver's node {driven} is not an output")
        fields["receiver"] = receiver_lines(receiver, driven, netlist)
        params["cload_receiver"] = 2e-14
    if sequential:
        if held is not None:
            raise CircuitError(f"{cell}: the sequential deck holds no output")
        params = {"vdd": vdd}
        level_params, sources = [], []
        source_line = template("sequence_source.sp").strip()
        for pin in inputs:
            moves = move_params(pin)
            params.update(moves)
            level_params.append(".param " + " ".join(f"{name}={value!r}" for name, value in moves.items()))
            sources.append(source_line.format(pin=pin, node=node(pin)))
        for pin in outputs:
            params[f"cload_{node(pin)}"] = 1e-15
        fields.update(level_params="\n".join(level_params), input_sources="\n".join(sources))
        return Circuit(template("seq.sp").format(**fields), params, list(inputs), list(outputs))
    if held is None:
        return Circuit(template("comb.sp").format(**fields), params, list(inputs), list(outputs))
    params.update(from_hold=0.0, to_hold=0.0, hold_on=0.0, r_hold=1e-3, t_release=1e-9)
    deck = template("tristate.sp").format(**fields, held=node(held),
                                          hold_source=ramp_line.format(pin="HOLD", node="hold"))
    return Circuit(deck, params, list(inputs), list(outputs))



def playback_circuit(receiver, family, models, process, temp, vdd, options, count):
    """The receiver alone, its input driven by a waveform of count points."""
    # The points start apart, because ngspice refuses a waveform whose times do not increase.
    levels = " ".join(f"d{k}={k}e-12 l{k}=0" for k in range(1, count + 1))
    points = " ".join(f"{{t_first+d{k}}} {{vdd*l{k}}}" for k in range(1, count + 1))
    fields = dict(cell=receiver.cell, family=family, models=models, process=process, netlist=receiver.netlist,
                  temp=temp, options=" ".join(f"{key}={value}" for key, value in sorted(options.items())), vdd=vdd,
                  point_params=f".param {levels}", pin=receiver.input, node=node(receiver.input), points=points,
                  receiver=receiver_lines(receiver, receiver.input, receiver.netlist))
    params = {"vdd": vdd, "t_first": 1e-11, "cload_receiver": 2e-14}
    params.update({f"d{k}": k * 1e-12 for k in range(1, count + 1)})
    params.update({f"l{k}": 0.0 for k in range(1, count + 1)})
    return Circuit(template("playback.sp").format(**fields), params, [receiver.input], [receiver.output])
