from dataclasses import dataclass, field, replace

# RUN KINDS
PULSE = "pulse"  # one input pulse, both output edges
ENABLE = "enable"  # Z released from the far rail, then the enable edge
DISABLE = "disable"  # Z held at the far rail, the driver's current is timed as it turns off
CAPACITANCE = "capacitance"  # the holding source ramps Z with the driver off, or a flop's input is pulsed
CLOCKED = "clocked"  # a flop's clock captures a 1 and then a 0, both Q edges
CLEARED = "cleared"  # a flop set to 1 is cleared
PROBE = "probe"  # one trial of a constraint search: Q's response to the related edge at an offset
PLAYBACK = "playback"  # a waveform on the receiver's input, one edge
KINDS = (PULSE, ENABLE, DISABLE, CAPACITANCE, CLOCKED, CLEARED, PROBE, PLAYBACK)
SEQUENCES = (CLOCKED, CLEARED, PROBE)
BASES = ("zero", "first", "middle", "second")


class WorkError(Exception):
    pass


@dataclass(frozen=True)
class Request:
    name: str
    table: str  # points of one table size each other's windows
    params: dict
    ramp: float
    input: str
    output: str
    input_threshold: float
    precursor_limit: float
    delay_guess: float
    transition_guess: float
    kind: str = PULSE
    step_scale: float = 1.0
    options: dict = field(default_factory=dict)
    # Flop runs: the level of each input at the start, and its moves as (pin, base, offset, ramp, level, shift),
    # each at the base time of the layout plus the offset plus shift times tau.
    initial: tuple = ()
    schedule: tuple = ()
    lead: float = 0.0  # the start of the measured phase
    settle: float = 0.0  # between the two captures of a clocked run
    tau: float = 0.0
    input_rising: bool | None = None  # the related edge that a probe times Q from

    def __post_init__(self):
        if self.kind not in KINDS:
            raise WorkError(f"{self.name}: run kind {self.kind!r} is not one of {', '.join(KINDS)}")
        for move in self.schedule:
            if len(move) != 6 or move[1] not in BASES or move[5] not in (-1, 0, 1):
                raise WorkError(f"{self.name}: {move} is not (pin, base, offset, ramp, level, shift)")

    def but(self, **changes):
        return replace(self, **changes)


@dataclass(frozen=True)
class Block:
    name: str
    deck: str
    root: str
    points: tuple
    family: str
    process: str
    vdd: float
    models: str
    netlist: str
    cache: str
    doublings: int
    supply_tolerance: float
    slew_lower: float
    slew_upper: float
    output_threshold: float
    runs_per_point: int = 1  # a search block's points each take several runs, which orders the pool's work
    receiver: str = ""  # the netlist of a playback chain's receiver, which the deck includes

    def but(self, **changes):
        return replace(self, **changes)


@dataclass(frozen=True)
class Edge:
    input_rising: bool
    output_rising: bool  # for a disable run, True is Liberty's 0 to Z (the pull-down turning off)
    input_time: float
    crossings: tuple = ()
    charge: float = 0.0
    precursor: float = 0.0
    off_time: float | None = None  # disable runs: the driver's current down to 10%
    driven_current: float | None = None
    output_time: float | None = None  # probes: Q's last crossing of its threshold
    final: float | None = None  # probes: Q at the end, as a fraction of the supply
    peak: float | None = None  # probes: Q's largest move from its start, as a fraction of the supply
    placed: float | None = None  # probes: the largest distance of a shifted move's crossing from its place
    threshold_charge: float | None = None  # playback: the input's charge until its threshold crossing

    @property
    def name(self):
        return "rise" if self.output_rising else "fall"


@dataclass(frozen=True)
class Result:
    supply: float = 0.0
    edges: tuple = ()
    window: float | None = None
    error: str | None = None

    @property
    def failed(self):
        return self.error is not None


def from_stored(value, window=None):
    try:
        edges = tuple(Edge(**dict(edge, crossings=tuple(edge.get("crossings", ())))) for edge in value["edges"])
        return Result(float(value["supply"]), edges, window)
    except (KeyError, TypeError, ValueError) as error:
        raise WorkError(f"a stored result does not read back: {error}") from error


def failure(text):
    return Result(error=text)
