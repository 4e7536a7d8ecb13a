import math

import pytest

from oxdroop import constraints
from oxdroop.constraints import SearchError, Found, bisection, brent, most_restrictive, pulse_search

PS = 1e-12
ROOT = -20 * PS
LOW = -60 * PS
HIGH = 100 * PS


def pushout(root=ROOT, ample=300 * PS, reach=30 * PS):
    # clock-to-Q of ample + strength / (t - cliff) reaches 1.1 * ample exactly at the root
    cliff = root - reach
    strength = 0.1 * ample * reach

    def criterion(offset):
        if offset <= cliff:
            return 1.0
        return (ample + strength / (offset - cliff)) / ample - 1.1
    return criterion


def counted(criterion):
    offsets = []

    def wrapper(offset):
        offsets.append(offset)
        return criterion(offset)
    return wrapper, offsets


# ROOT AND EVALUATION COUNT

@pytest.mark.parametrize("search", [brent, bisection])
def test_root_within_tolerance_on_the_passing_side(search):
    found = search(pushout(), LOW, HIGH, PS, 10)
    assert ROOT <= found.value <= ROOT + PS
    assert found.failing < ROOT
    assert found.value - found.failing <= PS
    assert not found.on_floor


def test_brent_needs_fewer_evaluations_than_bisection():
    criterion, offsets = counted(pushout())
    fast = brent(criterion, LOW, HIGH, PS)
    assert fast.evaluations == len(offsets)
    slow = bisection(pushout(), LOW, HIGH, PS, 10)
    assert fast.evaluations < slow.evaluations


def test_brent_on_a_criterion_that_reaches_exactly_zero():
    found = brent(lambda offset: 0.5 - offset, 0.0, 1.0, 1e-3)
    assert 0.5 <= found.value <= 0.5 + 1e-3
    assert found.evaluations <= 4


# BRACKET EDGES

@pytest.mark.parametrize("search", [brent, bisection])
@pytest.mark.parametrize("root", [HIGH - 1e-3 * PS, LOW + 1e-3 * PS])
def test_root_just_inside_the_bracket_is_found(search, root):
    found = search(pushout(root), LOW, HIGH, PS, 10)
    assert root <= found.value <= root + PS


@pytest.mark.parametrize("search", [brent, bisection])
@pytest.mark.parametrize("root", [HIGH + 1e-3 * PS, LOW - 1e-3 * PS])
def test_root_just_outside_the_bracket_is_unbracketed(search, root):
    with pytest.raises(SearchError, match="unbracketed"):
        search(pushout(root), LOW, HIGH, PS, 10)


@pytest.mark.parametrize("search", [brent, bisection])
@pytest.mark.parametrize("level", [-0.05, 0.05])
def test_both_ends_on_one_side_are_unbracketed(search, level):
    with pytest.raises(SearchError, match="unbracketed"):
        search(lambda offset: level, LOW, HIGH, PS, 10)


# EVALUATION LIMIT

@pytest.mark.parametrize("search", [brent, bisection])
def test_a_search_past_ten_evaluations_fails(search):
    with pytest.raises(SearchError, match="needs an 11th evaluation"):
        search(pushout(), LOW, HIGH, 1e-18, 10)
    found = search(pushout(), LOW, HIGH, 1e-18, 100)
    assert ROOT <= found.value <= ROOT + 1e-18


@pytest.mark.parametrize("search", [brent, bisection])
def test_exactly_the_limit_passes_and_one_less_fails(search):
    needed = search(pushout(), LOW, HIGH, 0.01 * PS, 100).evaluations
    assert search(pushout(), LOW, HIGH, 0.01 * PS, needed).evaluations == needed
    with pytest.raises(SearchError, match=f"needs an? {needed}(st|nd|rd|th) evaluation"):
        search(pushout(), LOW, HIGH, 0.01 * PS, needed - 1)


# GARBAGE

@pytest.mark.parametrize("search", [brent, bisection])
@pytest.mark.parametrize("reading", [math.nan, math.inf, -math.inf, "0.1", None])
def test_a_criterion_that_is_not_a_finite_number_fails(search, reading):
    def criterion(offset):
        return reading if offset > LOW else 1.0
    with pytest.raises(SearchError, match="criterion at"):
        search(criterion, LOW, HIGH, PS, 10)


@pytest.mark.parametrize("search", [brent, bisection])
@pytest.mark.parametrize("low, high, tolerance, limit", [
    (HIGH, LOW, PS, 10),
    (LOW, LOW, PS, 10),
    (LOW, HIGH, 0.0, 10),
    (LOW, HIGH, -PS, 10),
    (LOW, HIGH, math.nan, 10),
    (LOW, HIGH, PS, 0),
    (LOW, HIGH, PS, 2.5),
    (math.inf, HIGH, PS, 10),
])
def test_garbage_arguments_fail(search, low, high, tolerance, limit):
    with pytest.raises(SearchError):
        search(pushout(), low, high, tolerance, limit)


# MINIMUM PULSE WIDTH

def test_pulse_that_works_on_the_floor():
    criterion, offsets = counted(pushout(root=40 * PS))
    found = pulse_search(brent, criterion, 50 * PS, 300 * PS, PS)
    assert found == Found(50 * PS, 1, None, on_floor=True)
    assert offsets == [50 * PS]


@pytest.mark.parametrize("search", [brent, bisection])
def test_pulse_searched_above_the_floor(search):
    criterion, offsets = counted(pushout(root=80 * PS))
    found = pulse_search(search, criterion, 50 * PS, 300 * PS, PS)
    assert 80 * PS <= found.value <= 81 * PS
    assert not found.on_floor
    assert offsets.count(50 * PS) == 1
    assert found.evaluations == len(offsets) <= 10


def test_pulse_floor_counts_toward_the_limit():
    needed = pulse_search(brent, pushout(root=80 * PS), 50 * PS, 300 * PS, PS).evaluations
    assert pulse_search(brent, pushout(root=80 * PS), 50 * PS, 300 * PS, PS, needed).evaluations == needed
    with pytest.raises(SearchError, match=f"needs an? {needed}(st|nd|rd|th) evaluation"):
        pulse_search(brent, pushout(root=80 * PS), 50 * PS, 300 * PS, PS, needed - 1)


# SIDE STATES

def test_most_restrictive_in_both_orders():
    assert most_restrictive([30 * PS, 45 * PS]) == (45 * PS, 1)
    assert most_restrictive([45 * PS, 30 * PS]) == (45 * PS, 0)
    assert most_restrictive([-5 * PS, 12 * PS, 12 * PS]) == (12 * PS, 1)


@pytest.mark.parametrize("values", [[], [10 * PS, math.nan], [math.inf]])
def test_most_restrictive_refuses_empty_or_not_finite(values):
    with pytest.raises(SearchError):
        most_restrictive(values)


# CLOSENESS
def test_brent_stops_at_a_passing_point_close_to_the_criterion():
    calls = []

    def straight(offset):
        calls.append(offset)
        return (100e-12 - offset) / 100e-12

    found = brent(straight, 0.0, 300e-12, 1e-15, limit=10, close=0.01)
    assert -0.01 <= straight(found.value) <= 0.0
    assert found.evaluations < 10
    tight = brent(straight, 0.0, 300e-12, 1e-15, limit=40)
    assert tight.value == pytest.approx(100e-12, abs=1e-15)


@pytest.mark.parametrize("close", [-0.01, float("nan")])
def test_brent_refuses_a_garbled_closeness(close):
    with pytest.raises(SearchError):
        brent(lambda offset: 1.0 - offset * 1e10, 0.0, 3e-10, 1e-12, close=close)


# WIDENING
def test_widening_moves_the_bracket_up_to_a_root_above_it_and_counts_every_evaluation():
    calls = []

    def step(offset):
        calls.append(offset)
        return 1.0 if offset < 250e-12 else -0.1

    found = constraints.widening(bisection)(step, 0.0, 100e-12, 10e-12, limit=10)
    assert 250e-12 <= found.value <= 260e-12
    assert found.evaluations == len(calls)
    assert len(set(calls)) == len(calls)


def test_widening_moves_the_bracket_down_to_a_root_below_it():
    found = constraints.widening(brent)(lambda offset: 1.0 if offset < -120e-12 else -0.1, 0.0, 100e-12, 5e-12)
    assert -120e-12 <= found.value <= -115e-12


def test_widening_fails_on_a_curve_that_never_crosses():
    with pytest.raises(SearchError, match="unbracketed after 10 evaluations"):
        constraints.widening(brent)(lambda offset: 0.5, 0.0, 100e-12, 1e-12, limit=10)


def test_widening_keeps_the_limit_of_the_whole_search():
    def step(offset):
        return 1.0 if offset < 250e-12 else -0.1

    with pytest.raises(SearchError, match="11th evaluation"):
        constraints.widening(bisection)(step, 0.0, 100e-12, 0.5e-12, limit=10)


# PLATEAU
def cliff(offset):
    """A pushout of 0.5 ps over (offset - 185 ps), 10% at 190 ps, and a failed capture scored 1.0 below 186 ps."""
    if offset < 186e-12:
        return 1.0
    return 0.5e-12 / (offset - 185e-12) - 0.1


@pytest.mark.parametrize("low", [0.0, 100e-12])
def test_brent_bisects_through_a_plateau_and_needs_no_more_than_bisection(low):
    with_plateau = brent(cliff, low, 400e-12, 1e-12, limit=20, plateau=1.0)
    plain = bisection(cliff, low, 400e-12, 1e-12, limit=20)
    assert with_plateau.evaluations <= plain.evaluations
    assert cliff(with_plateau.value) <= 0.0 < cliff(with_plateau.value - 1e-12)
