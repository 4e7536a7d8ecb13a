import math
from dataclasses import dataclass
from functools import partial

from . import constraints, sequences
from .bench import cache as result_cache
from .bench import work
from .bench.reduce import MeasureError
from .bench.runner import LoadError, Sized, _measure, _session, measure_block
from .bench.session import SessionError

PUSHOUT = 0.10  # clock-to-Q may grow by this share of its value at an ample offset
SETTLED = 0.10  # of the supply, between Q's end and the rail it must reach
STAYED = 0.10  # of the supply, the most Q may move where it must hold
FAILED = 1.0  # the criterion of a probe whose capture went wrong
PLACED = 0.1e-12  # seconds, between a shifted move's crossing in the run and where the schedule put it


@dataclass(frozen=True)
class Searched:
    value: float | None = None
    evaluations: int = 0
    failing: float | None = None
    on_floor: bool = False
    reference: float | None = None  # Q's delay from the related edge at the ample offset
    error: str | None = None
    bounded: bool = False  # passed at another state's value at the same point, which this state cannot exceed
    expect: int | None = None  # the level Q ends at in the reference run

    @property
    def failed(self):
        return self.error is not None


def margin(edge, search, reference):
    """Below or at zero where the flop passes: Q ends at the right rail no later than 10% past its delay at an
    ample offset, or Q stays within 10% of its rail where it must hold."""
    if edge.final is None or edge.peak is None:
        raise constraints.SearchError("the probe holds no reading of Q")
    if not search.moves:
        # Q that has gone all the way is a capture, which says no more about how near the offset was.
        return FAILED if edge.peak >= 1.0 - SETTLED else edge.peak - STAYED
    if abs(edge.final - search.expect) >= SETTLED or edge.output_time is None:
        return FAILED
    return (edge.output_time - edge.input_time) / reference - (1.0 + PUSHOUT)


def probe(session, block, search, tau):
    request = sequences.timed(search, tau)
    value = _measure(session, block, Sized(request, request.delay_guess, request.transition_guess),
                     request.step_scale)
    if value.failed:
        raise constraints.SearchError(value.error)
    edge = value.edges[0]
    # A parameter that did not take would leave the move where an earlier run put it.
    if edge.placed is None or edge.placed > PLACED:
        raise constraints.SearchError(f"{request.name} at {tau * 1e12:.2f} ps: the shifted move crossed "
                                      f"{(edge.placed or 0.0) * 1e12:.3f} ps from its place")
    return edge


def reference_delay(session, block, search, ample):
    """Q's delay at the ample offset, where the flop must pass, or None where Q must hold. A second run 1 ns later
    must give the same delay, or the offset was not ample."""
    first = one_reference(session, block, search, ample)
    later = one_reference(session, block, search, ample + sequences.REFERENCE_LATER)
    if first is not None and abs(first - later) > sequences.REFERENCE_AGREEMENT * later:
        raise constraints.SearchError(f"the reference delay is {first * 1e12:.2f} ps at the ample offset "
                                      f"{ample * 1e12:.1f} ps and {later * 1e12:.2f} ps 1 ns later, "
                                      f"{100.0 * abs(first - later) / later:.2f}% apart")
    return first


def one_reference(session, block, search, ample):
    edge = probe(session, block, search, ample)
    if not search.moves:
        if edge.peak >= STAYED:
            raise constraints.SearchError(f"at the ample offset {ample * 1e12:.1f} ps Q moves "
                                          f"{edge.peak:.3f} of the supply, where it must hold")
        return None
    if abs(edge.final - search.expect) >= SETTLED or edge.output_time is None:
        raise constraints.SearchError(f"at the ample offset {ample * 1e12:.1f} ps Q ends at {edge.final:.3f} "
                                      f"of the supply, not at {search.expect}")
    return edge.output_time - edge.input_time


def run_search(session, block, search, found):
    low, high, ample = sequences.bracket(search, *sequences.centred(search, found))
    reference = reference_delay(session, block, search, ample)

    # A state that passes at the value another state set at this point cannot raise the table there.
    best = sequences.most_restrictive_here(search, found)
    if best is not None and search.method == "brent" and best >= (search.floor or -math.inf):
        if margin(probe(session, block, search, best), search, reference) <= 0.0:
            return Searched(best, 1, None, False, reference, bounded=True, expect=search.expect)
        # This state needs more than the other, so its bracket starts from the kit's value or above the other's.
        low, high, _ = sequences.bracket(search, max(search.kit, best + search.spread), search.spread)

    def criterion(tau):
        return margin(probe(session, block, search, tau), search, reference)

    if search.method == "brent":
        method = constraints.widening(partial(constraints.brent, close=search.close, plateau=FAILED))
    else:
        method = constraints.widening(constraints.bisection)
    if search.floor is not None:
        found = constraints.pulse_search(method, criterion, search.floor, high, search.tolerance, search.limit)
    else:
        found = method(criterion, low, high, search.tolerance, search.limit)
    return Searched(found.value, found.evaluations, found.failing, found.on_floor, reference, expect=search.expect)


def search_block(block):
    results = []
    found = {}
    try:
        session = _session()
    except SessionError as error:
        return [Searched(error=f"{block.name}: {error}") for _ in block.points]
    for number, search in enumerate(block.points):
        try:
            result = run_search(session, block, search, found)
            found[(search.table, search.point, search.state)] = (search.kit, result.value)
            results.append(result)
        except LoadError as error:
            results.append(Searched(error=f"{search.name}: {error}"))
            results += [Searched(error=f"{later.name}: not run after the failed deck {error}")
                        for later in block.points[number + 1:]]
            break
        except (constraints.SearchError, MeasureError, SessionError, result_cache.CacheError,
                work.WorkError) as error:
            results.append(Searched(error=f"{search.name}: {error}"))
    return results


def measure_or_search(block):
    """The worker's entry for a pool that serves both kinds of block."""
    if block.points and isinstance(block.points[0], sequences.Search):
        return search_block(block)
    return measure_block(block)
