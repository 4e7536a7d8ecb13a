import math
import numbers
from dataclasses import dataclass

import numpy as np


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Found:
    value: float  # the passing offset
    evaluations: int
    failing: float | None  # None when the floor passes
    on_floor: bool = False


# CHECKS

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SearchError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SearchError(f"{name} is {value}, not a finite number")
    return value


def arguments(low, high, tolerance, limit):
    low = number(low, "low offset")
    high = number(high, "high offset")
    tolerance = number(tolerance, "tolerance")
    if isinstance(limit, bool) or not isinstance(limit, numbers.Integral) or limit < 1:
        raise SearchError(f"limit is {limit!r}, not a positive count of evaluations")
    if tolerance <= 0.0:
        raise SearchError(f"tolerance is {tolerance:.6g} s, not positive")
    if low >= high:
        raise SearchError(f"low offset {low:.6g} s is not below high offset {high:.6g} s")

    # A tolerance finer than a few ulps would let a step land on the point it left.
    resolution = 4.0 * float(np.spacing(max(abs(low), abs(high))))
    if tolerance < resolution:
        raise SearchError(f"tolerance {tolerance:.6g} s is below the floating-point "
                          f"resolution {resolution:.6g} s of the bracket")
    return low, high, tolerance, int(limit)


def reading(criterion, offset):
    value = criterion(offset)
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SearchError(f"criterion at {offset:.6g} s returned {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SearchError(f"criterion at {offset:.6g} s returned {value}")
    return value


def bracketed(low, low_value, high, high_value):
    if low_value <= 0.0 or high_value > 0.0:
        raise SearchError(f"unbracketed, the criterion is {low_value:.6g} at the low offset "
                          f"{low:.6g} s, which must fail (> 0), and {high_value:.6g} at the "
                          f"high offset {high:.6g} s, which must pass (<= 0)")


def ordinal(count):
    if count % 100 in (11, 12, 13):
        suffix = "th"
    else:
        suffix = {1: "st", 2: "nd", 3: "rd"}.get(count % 10, "th")
    article = "an" if str(count).startswith("8") or count in (11, 18) else "a"
    return f"{article} {count}{suffix}"


def exhausted(limit, failing=None, passing=None, tolerance=None):
    message = f"needs {ordinal(limit + 1)} evaluation with the limit at {limit}"
    if failing is not None:
        message += (f", the bracket from {min(failing, passing):.6g} s to "
                    f"{max(failing, passing):.6g} s is still {abs(passing - failing):.6g} s "
                    f"wide against a tolerance of {tolerance:.6g} s")
    return SearchError(message)


# BRENT

def interpolated(current, current_value, previous, previous_value, opposite, opposite_value):
    if previous == opposite:
        return -current_value * (current - previous) / (current_value - previous_value)
    previous_slope = (previous_value - current_value) / (previous - current)
    opposite_slope = (opposite_value - current_value) / (opposite - current)
    denominator = opposite_slope * previous_slope * (opposite_value - previous_value)
    if denominator == 0.0:
        return None
    return -current_value * (opposite_value * opposite_slope
                             - previous_value * previous_slope) / denominator


def brent(criterion, low, high, tolerance, limit=10, close=0.0, plateau=math.inf):
    """The root of the criterion, ended by the width of the bracket, or by a passing offset whose criterion is
    within `close` of zero. A value at or above `plateau` says only that the offset failed, so no step is
    interpolated through it."""
    low, high, tolerance, limit = arguments(low, high, tolerance, limit)
    close = number(close, "closeness")
    if close < 0.0:
        raise SearchError(f"closeness {close:.6g} is negative")
    if limit < 2:
        raise exhausted(limit)

    # BRACKET ENDS
    low_value = reading(criterion, low)
    high_value = reading(criterion, high)
    evaluations = 2
    bracketed(low, low_value, high, high_value)

    # ITERATION
    previous, previous_value = low, low_value
    current, current_value = high, high_value
    opposite, opposite_value = low, low_value
    step = earlier = high - low
    minimum = tolerance / 2.0
    while True:
        if (previous_value > 0.0) != (current_value > 0.0):
            opposite, opposite_value = previous, previous_value
            step = earlier = current - previous
        if abs(opposite_value) < abs(current_value):
            previous, current, opposite = current, opposite, current
            previous_value, current_value, opposite_value = (current_value, opposite_value,
                                                             current_value)

        if abs(opposite - current) <= tolerance or -close <= current_value <= 0.0 < opposite_value:
            break
        half = (opposite - current) / 2.0

        # An interpolated step must point into the bracket and shrink fast enough, else bisect.
        trial = None
        flat = max(current_value, previous_value, opposite_value) >= plateau
        if abs(earlier) > minimum and abs(current_value) < abs(previous_value) and not flat:
            trial = interpolated(current, current_value, previous, previous_value,
                                 opposite, opposite_value)
        if (trial is not None and trial * half >= 0.0
                and 2.0 * abs(trial) < min(abs(earlier), 3.0 * abs(half) - minimum)):
            earlier, step = step, trial
        else:
            earlier = step = half

        if evaluations == limit:
            raise exhausted(limit, current, opposite, tolerance)
        previous, previous_value = current, current_value
        current += step if abs(step) > minimum else math.copysign(minimum, half)
        current_value = reading(criterion, current)
        evaluations += 1

    if current_value > 0.0:
        return Found(opposite, evaluations, current)
    return Found(current, evaluations, opposite)


# BISECTION

def bisection(criterion, low, high, tolerance, limit):
    low, high, tolerance, limit = arguments(low, high, tolerance, limit)
    if limit < 2:
        raise exhausted(limit)

    low_value = reading(criterion, low)
    high_value = reading(criterion, high)
    evaluations = 2
    bracketed(low, low_value, high, high_value)

    failing, passing = low, high
    while passing - failing > tolerance:
        if evaluations == limit:
            raise exhausted(limit, failing, passing, tolerance)
        middle = failing + (passing - failing) / 2.0
        evaluations += 1
        if reading(criterion, middle) > 0.0:
            failing = middle
        else:
            passing = middle
    return Found(passing, evaluations, failing)


# PULSE WIDTH

def pulse_search(search, criterion, floor, high, tolerance, limit=10):
    floor, high, tolerance, limit = arguments(floor, high, tolerance, limit)
    floor_value = reading(criterion, floor)
    if floor_value <= 0.0:
        return Found(floor, 1, None, on_floor=True)

    # The search opens on the floor again, so it is handed the reading already taken.
    pending = [floor_value]

    def remembered(offset):
        if pending and offset == floor:
            return pending.pop()
        return criterion(offset)

    return search(remembered, floor, high, tolerance, limit)


# WIDENING

def widening(search):
    """The search, run on a bracket that is first moved outward, by its own width and then by twice as much each
    time, until it holds a fail and a pass. Every move is an evaluation under the same limit."""

    def widened(criterion, low, high, tolerance, limit=10):
        low, high, tolerance, limit = arguments(low, high, tolerance, limit)
        readings = {}

        def read(offset):
            if offset not in readings:
                readings[offset] = reading(criterion, offset)
            return readings[offset]

        width = high - low
        low_value, high_value = read(low), read(high)
        spent = 2
        while low_value <= 0.0 or high_value > 0.0:
            if spent >= limit:
                raise SearchError(f"unbracketed after {spent} evaluations from {low:.6g} s to {high:.6g} s, the "
                                  f"criterion is {low_value:.6g} and {high_value:.6g} there")
            if high_value > 0.0:
                low, low_value, high = high, high_value, high + width
                high_value = read(high)
            else:
                high, high_value, low = low, low_value, low - width
                low_value = read(low)
            width *= 2.0
            spent += 1

        # The search opens on the two ends again, which it is handed from the readings already taken.
        def remembered(offset):
            return readings.pop(offset) if offset in readings and offset in (low, high) else criterion(offset)

        try:
            found = search(remembered, low, high, tolerance, limit - (spent - 2))
        except SearchError as error:
            if spent == 2 or "evaluation with the limit" not in str(error):
                raise
            raise SearchError(f"{exhausted(limit)}, {spent - 2} of them spent widening the bracket ({error})") from error
        return Found(found.value, found.evaluations + spent - 2, found.failing, found.on_floor)

    return widened


# SIDE STATES

def most_restrictive(values):
    values = [number(value, f"constraint value {index}") for index, value in enumerate(values)]
    if not values:
        raise SearchError("no constraint values to choose from")
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index
