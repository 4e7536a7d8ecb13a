from dataclasses import dataclass

from . import interp
from .arcs import CLEAR, RISING_EDGE, ArcError
from .arcs.sequential import HOLD, PULSE_WIDTH, RECOVERY, REMOVAL, SETUP, first_one, flop_of, flop_output
from .bench import work
from .guesses import full_ramp, kit_guess, thresholds

SPREAD_DELAY = 0.25  # of the kit's clock-to-Q, the half-width of a bracket around the kit's value
SPREAD_VALUE = 0.25  # of the kit's constraint value, added to it
SPREAD_NEIGHBOUR = 0.25  # of the kit's clock-to-Q, around the result at the neighbouring point
SPREAD_STATE = 0.1  # of the kit's clock-to-Q, around another state's result at the same point
SEARCH_TOLERANCE_PS = 1.0
SEARCH_TOLERANCE_PCT = 1.0  # of the kit's value
SEARCH_TOLERANCE_DELAY_PCT = 0.5  # of the kit's clock-to-Q
SEARCH_LIMIT = 13  # evaluations a point, the bracket's ends among them, three more for the capped tolerance
SECOND_LIMIT = 16  # evaluations of the bisection
SECOND_FINER = 4.0  # the bisection's tolerance is this much finer than the search's, so that it checks the table
CLOSE = 0.005  # of the criterion, where a passing offset ends Brent's search early at the uncapped tolerance
SPLIT_SHARE = 4.0  # the capped tolerance is this share of the local split threshold
PROBE_STEP_SCALE = 4.0  # times the bench's largest time step, for the probes of a search
FLOOR_GAP = 1e-15
SETUP_MARGIN = 1.5  # times the kit's largest setup at the fastest slews
REFERENCE_LATER = 1e-9  # seconds from the ample offset to the second reference run
REFERENCE_AGREEMENT = 0.002  # of the later reference, between the two


@dataclass(frozen=True)
class Search:
    """One constraint point in one state, whose bracket and probe timing the worker places (see `centred`)."""
    name: str
    table: str
    point: tuple
    state: int
    probe: work.Request  # with the set-up moves and the measured moves, before it is timed
    ready: float  # where the set-up moves have settled
    kit: float  # the kit's value here, or the table's where a table is checked
    spread: float  # the bracket's half-width around it
    moves: bool  # Q must move to `expect`; otherwise it must stay where it is
    expect: int
    tolerance: float
    delay: float  # the kit's clock-to-Q, which sizes the window
    ramp: float  # of the set-up moves
    floor: float | None = None  # min_pulse_width: the shortest pulse whose ramps meet
    method: str = "brent"
    limit: int = SEARCH_LIMIT
    close: float = CLOSE  # of the criterion, scaled with the tolerance's cap


# TIMES
@dataclass(frozen=True)
class Times:
    ramp: float  # the fast ramp of every move that sets the flop up
    settle: float  # for Q and the latches to settle after a move that sets the flop up
    delay: float  # the kit's clock-to-Q at the fastest input and lightest load
    transition: float
    setup: float = 0.0  # after a data pin moves and before the clock that captures it


def times_of(kit_cell, header, load=None):
    """Set-up moves at the fastest ramp of the kit's clock-to-Q grid, each followed by twice the kit's clock-to-Q
    delay and transition at that ramp, into the given load or the lightest one, where Q has settled."""
    groups = [timing for timing in kit_cell.timing.get(flop_output(kit_cell), []) if timing.timing_type == RISING_EDGE]
    if len(groups) != 1 or "cell_rise" not in groups[0].tables:
        raise ArcError(f"{kit_cell.name}: the kit has {len(groups)} clock-to-Q groups to size the runs from")
    tables = groups[0].tables
    slew = float(tables["cell_rise"].index_1[0])

    def kit(kind, at):
        return max(interp.bilinear(table.index_1, table.index_2, table.values, slew, at)
                   for name, table in tables.items() if kind in name) * header.time_unit

    lightest = float(tables["cell_rise"].index_2[0])
    delay, transition = kit("cell_", lightest), kit("_transition", lightest)
    settle = 2.0 * (delay + transition)
    if load is not None:
        settle = max(settle, 2.0 * (kit("cell_", load) + kit("_transition", load)))
    # At ss the kit's setup exceeds its clock-to-Q, so a data move waits for the longer of the two.
    setups = [table.values[0][0] for timings in kit_cell.timing.values() for timing in timings
              if timing.timing_type == SETUP for table in timing.tables.values()]
    setup = max(settle, SETUP_MARGIN * max(setups, default=0.0) * header.time_unit)
    return Times(full_ramp(slew, header), settle, delay, transition, setup)


def crossing(ramp, rising, threshold):
    """The time from the start of a ramp to its threshold crossing."""
    return ramp * (threshold if rising else 1.0 - threshold)


def preset(flop, q, clock, data, times, release=True):
    """Start levels and moves that take the cleared flop to Q at `q`, its clock at `clock` and its data pins at
    `data`, and the time at which they have settled. A flop with no clear cannot start from a known state."""
    if flop.clear is None:
        raise ArcError("a flop with no clear has no known state to start from")
    initial = {flop.clear: flop.clear_level}
    moves = []
    moment = times.ramp
    if release:
        # Only the clear's own buffer settles after the release, within the clock-to-Q delay.
        moves.append((flop.clear, "zero", moment, times.ramp, 1 - flop.clear_level, 0))
        moment += times.ramp + times.delay
    if q == 1:
        if not release:
            raise ArcError("Q cannot be set while the clear holds it")
        levels = first_one(flop)
        initial.update(levels)
        initial[flop.clock] = 0
        moves.append((flop.clock, "zero", moment, times.ramp, 1, 0))
        moment += times.ramp + times.settle
        if clock == 0:
            moves.append((flop.clock, "zero", moment, times.ramp, 0, 0))
            moment += times.ramp
        moves += [(pin, "zero", moment, times.ramp, data[pin], 0) for pin in flop.data if data[pin] != levels[pin]]
        moment += times.ramp + times.setup
    else:
        initial.update({pin: data[pin] for pin in flop.data})
        initial[flop.clock] = clock
    return initial, moves, moment


def request(name, table, kind, kit_cell, output, related, ramp, load, header, initial, moves, lead, delay,
            transition, **extra):
    lower, upper, input_threshold, _ = thresholds(header)
    params = {f"cload_{pin.lower()}": (load if pin == output else 0.0) * header.capacitive_load_unit
              for pin, other in kit_cell.pins.items() if other.direction == "output"}
    return work.Request(name=name, table=table, params=params, ramp=ramp, input=related, output=output,
                        input_threshold=input_threshold, precursor_limit=min(lower, 1.0 - upper),
                        delay_guess=delay, transition_guess=transition, kind=kind,
                        initial=tuple(sorted(initial.items())), schedule=tuple(moves), lead=lead, **extra)


# DELAY ARCS
def delay_request(arc, kit_cell, state, slew, load, header, table):
    """A clocked run (Q rises on the first capture and falls on the second) or a clear of a Q set to 1."""
    flop = flop_of(kit_cell)
    times = times_of(kit_cell, header, load)
    ramp = full_ramp(slew, header)
    delay, transition = kit_guess(kit_cell, arc, slew, load)
    state_name = ",".join(f"{pin}={level}" for pin, level in sorted(state.assignment.items())) or "none"
    if arc.timing_type == RISING_EDGE:
        rise, fall = state.levels(1), state.levels(0)
        initial, moves, lead = preset(flop, 0, 0, rise, times)
        moves += [(flop.clock, "first", 0.0, ramp, 1, 0), (flop.clock, "middle", 0.0, ramp, 0, 0),
                  (state.data, "middle", ramp, times.ramp, fall[state.data], 0),
                  (flop.clock, "second", 0.0, ramp, 1, 0)]
        name = f"{arc.name} [{state.data} {state_name}] slew {slew:g} load {load:g}"
        return request(name, table, work.CLOCKED, kit_cell, arc.output, arc.related, ramp, load, header, initial,
                       moves, lead, delay * header.time_unit, transition * header.time_unit, settle=times.setup)
    if arc.timing_type == CLEAR:
        initial, moves, lead = preset(flop, 1, state.clock, state.assignment, times)
        moves.append((flop.clear, "first", 0.0, ramp, flop.clear_level, 0))
        name = f"{arc.name} [{flop.clock}={state.clock} {state_name}] slew {slew:g} load {load:g}"
        return request(name, table, work.CLEARED, kit_cell, arc.output, arc.related, ramp, load, header, initial,
                       moves, lead, delay * header.time_unit, transition * header.time_unit)
    raise ArcError(f"{arc.name}: {arc.timing_type} is not a flop's delay arc")


def capacitance_requests(kit_cell, header):
    """Each input of a flop pulsed at the fastest ramp with the flop cleared and released, clock low."""
    flop = flop_of(kit_cell)
    times = times_of(kit_cell, header)
    output = flop_output(kit_cell)
    requests = []
    for pin in sorted([flop.clock, flop.clear, *flop.data]):
        data = {name: 0 for name in flop.data}
        initial, moves, lead = preset(flop, 0, 0, data, times, release=pin != flop.clear)
        start = initial[pin]
        moves += [(pin, "first", 0.0, times.ramp, 1 - start, 0), (pin, "second", 0.0, times.ramp, start, 0)]
        # The charge is read over each move, so the first window holds the rise of a pin that starts low.
        name = f"{kit_cell.name} {pin} capacitance"
        requests.append(request(name, f"{kit_cell.name}/{pin}/capacitance", work.CAPACITANCE, kit_cell, output, pin,
                                times.ramp, 0.0, header, initial, moves, lead, times.delay, times.transition))
    return requests


# CONSTRAINTS
def kit_value(kit_cell, constraint, edge, related_slew, constrained_slew, header):
    """The kit's constraint at a point, which centres the bracket as the kit's delays size the windows."""
    for timing in kit_cell.timing.get(constraint.pin, []):
        if timing.related_pin != constraint.related or timing.timing_type != constraint.timing_type:
            continue
        table = timing.tables.get(f"{edge}_constraint")
        if table is None:
            continue
        if table.index_2 is None:
            return interp.linear(table.index_1, table.values[0], related_slew) * header.time_unit
        return interp.bilinear(table.index_1, table.index_2, table.values, related_slew,
                               constrained_slew) * header.time_unit
    raise ArcError(f"{constraint.name}: the kit has no {edge}_constraint to centre the search on")


def probe_moves(constraint, flop, state, edge, related_ramp, constrained_ramp, times, threshold):
    """Set-up levels and moves, the measured moves with their shift by the offset, Q's expected end, whether
    Q moves, the related edge Q is timed from, and the floor of a pulse."""
    clock_at = crossing(related_ramp, True, threshold)
    rising = edge == "rise"
    kind = constraint.timing_type
    pin = constraint.pin
    if kind in (SETUP, HOLD):
        old, new = (0, 1) if rising else (1, 0)
        data = {**state.assignment, pin: old}
        start = state.start if kind == SETUP else state.end
        initial, moves, lead = preset(flop, start, 0, data, times)
        shift = -1 if kind == SETUP else 1
        measured = [(flop.clock, "first", 0.0, related_ramp, 1, 0),
                    (pin, "first", clock_at - crossing(constrained_ramp, rising, threshold), constrained_ramp,
                     new, shift)]
        expect = state.end if kind == SETUP else state.start
        return initial, moves, lead, measured, expect, True, (flop.clock, True), None
    if kind in (RECOVERY, REMOVAL):
        initial, moves, lead = preset(flop, 0, 0, state.assignment, times, release=False)
        release = 1 - flop.clear_level
        shift = -1 if kind == RECOVERY else 1
        measured = [(flop.clock, "first", 0.0, related_ramp, 1, 0),
                    (pin, "first", clock_at - crossing(constrained_ramp, release == 1, threshold), constrained_ramp,
                     release, shift)]
        if kind == RECOVERY:
            return initial, moves, lead, measured, 1, True, (flop.clock, True), None
        return initial, moves, lead, measured, 0, False, (flop.clock, True), None
    if kind == PULSE_WIDTH:
        ramp = related_ramp
        if pin == flop.clock:
            # A high pulse captures; a low one must let the first latch take the new level before the rise.
            start = 0 if rising else 1
            initial, moves, lead = preset(flop, 0, start, state.assignment, times)
            expect, timed = 1, (flop.clock, True)
        elif pin == flop.clear:
            levels = {name: state.assignment[name] for name in flop.data}
            initial, moves, lead = preset(flop, 1, state.assignment[flop.clock], levels, times)
            start = 1 - flop.clear_level
            expect, timed = 0, (flop.clear, flop.clear_level == 1)
        else:
            raise ArcError(f"{constraint.name}: a pulse width of {pin} is not one the bench builds")
        first_at = crossing(ramp, start == 0, threshold)
        second_at = crossing(ramp, start == 1, threshold)
        # The two ramps of the shortest pulse meet, 1 fs apart, because a waveform's breakpoints must increase.
        measured = [(pin, "first", 0.0, ramp, 1 - start, 0), (pin, "first", first_at - second_at, ramp, start, 1)]
        floor = ramp + second_at - first_at + FLOOR_GAP
        return initial, moves, lead, measured, expect, True, timed, floor
    raise ArcError(f"{constraint.name}: {kind} is not a constraint the bench builds")


def search_for(constraint, kit_cell, header, edge, state_index, related_slew, constrained_slew, load, table,
               point=None, method="brent", step_scale=PROBE_STEP_SCALE, checked=None, *, split):
    """The search of one point in one state, its probe on the given load of Q. `split` is the table's local
    split threshold, half its bound, as a percentage of the value and a time."""
    flop = flop_of(kit_cell)
    state = constraint.states[edge][state_index]
    times = times_of(kit_cell, header)
    _, _, threshold, _ = thresholds(header)
    related_ramp = full_ramp(related_slew, header)
    constrained_ramp = related_ramp if constrained_slew is None else full_ramp(constrained_slew, header)
    initial, moves, ready, measured, expect, moves_q, timed, floor = probe_moves(
        constraint, flop, state, edge, related_ramp, constrained_ramp, times, threshold)
    kit = kit_value(kit_cell, constraint, edge, related_slew, constrained_slew, header)
    # A check of our own table is bracketed around the table's value, as closely as another state's search is.
    spread = SPREAD_DELAY * times.delay + SPREAD_VALUE * abs(kit)
    if checked is not None:
        kit, spread = checked, SPREAD_STATE * times.delay
    state_name = ",".join(f"{pin}={level}" for pin, level in sorted(state.assignment.items())) or "none"
    where = f"slew {related_slew:g}" + ("" if constrained_slew is None else f" {constrained_slew:g}")
    name = f"{constraint.name} {edge} [{state_name}] {where}"
    probe = request(name, table, work.PROBE, kit_cell, flop_output(kit_cell), timed[0],
                    max(related_ramp, constrained_ramp), load, header, initial, moves + measured, 0.0, 0.0,
                    times.transition, input_rising=timed[1], step_scale=step_scale)
    tolerance = search_tolerance(kit, times.delay, split)
    return Search(name, table, point, state_index, probe, ready, kit, spread, moves_q, expect,
                  tolerance / (1.0 if method == "brent" else SECOND_FINER), times.delay, times.ramp, floor, method,
                  SEARCH_LIMIT if method == "brent" else SECOND_LIMIT,
                  CLOSE * tolerance / search_tolerance(kit, times.delay))


def bracket(search, centre, spread):
    """The bracket around a centre, from the floor up for a pulse, and the ample offset beyond it and beyond the
    bracket around the kit's value, because a bracket placed by another state can lie well below this state's
    value (SCE's two states differ by 2.4 ns at ss). The ample offset also clears the probe's longest ramp, which
    is still moving at its threshold crossing (a 2.5 ns RESET_B ramp at a 1.5 ns slew slows a recovery's Q by 3%)."""
    low, high = centre - spread, centre + spread
    if search.floor is not None:
        low, high = search.floor, max(high, search.floor + spread)
    return low, high, max(high, search.kit + search.spread, 0.0) + search.delay + search.probe.ramp


def timed(search, tau):
    """The probe at one offset, its measured phase placed just after the set-up and its window sized to hold the
    last move and twice the kit's clock-to-Q after it."""
    measured = [move for move in search.probe.schedule if move[1] != "zero"]
    earliest = min(offset + shift * tau for _, _, offset, _, _, shift in measured)
    latest = max(offset + ramp + shift * tau for _, _, offset, ramp, _, shift in measured)
    # Q must hold through a removal, and a late capture after a release near the clock comes up to about twice
    # the clock-to-Q after it, so that window runs longer.
    after = (2.0 if search.moves else 4.0) * search.delay
    return search.probe.but(tau=float(tau), lead=search.ready + max(0.0, -earliest) + search.ramp,
                            delay_guess=latest + after)


def split_threshold(flow):
    """Half the table bound, where a refinement pass splits an interval, as a percentage and a time."""
    return float(flow.accuracy["table_pct"]) / 2.0, float(flow.accuracy["table_ps"]) / 2.0 * 1e-12


def search_tolerance(value, delay, split=None):
    """The search's tolerance, capped at a quarter of the table's local split threshold where one is given, because
    a table entry is the passing end of its search and the split decides the grid."""
    tolerance = max(SEARCH_TOLERANCE_PS * 1e-12, SEARCH_TOLERANCE_PCT / 100.0 * abs(value),
                    SEARCH_TOLERANCE_DELAY_PCT / 100.0 * delay)
    if split is None:
        return tolerance
    split_pct, split_time = split
    return min(tolerance, max(split_pct / 100.0 * abs(value), split_time) / SPLIT_SHARE)


def centred(search, found):
    """The bracket's centre and half-width: another state's result at the same point, or this state's result at
    the neighbouring point moved by the kit's step between the two, or else the kit's value."""
    same = most_restrictive_here(search, found)
    if same is not None:
        return same, SPREAD_STATE * search.delay
    near = found.get((search.table, neighbour_of(search.point), search.state))
    if near is not None:
        return search.kit + near[1] - near[0], SPREAD_NEIGHBOUR * search.delay
    return search.kit, search.spread


def most_restrictive_here(search, found):
    """The largest value that another state has set at this point, or None."""
    values = [value for (table, point, _), (_, value) in found.items() if table == search.table and point == search.point]
    return max(values) if values else None


def neighbour_of(point):
    """The point searched before this one in the same table: to the left, or the row above at the first column."""
    if point is None:
        return None
    if len(point) == 2 and point[1] > 0:
        return (point[0], point[1] - 1)
    if point[0] > 0:
        return (point[0] - 1,) + ((0,) if len(point) == 2 else ())
    return None
