import re

import numpy
import pytest

from oxdroop.bench.reduce import (MeasureError, ShortWindow, edge_crossings, edge_precursor, fraction_time, level_voltage,
                                  off_time, threshold_time)

SUPPLY = 1.8
NS = 1e-9
STOP = 12 * NS
LIMIT = 0.2  # the kit's lower slew threshold


def piecewise(corners, count=4001):
    times = [corner[0] for corner in corners]
    values = [corner[1] for corner in corners]
    time = numpy.union1d(numpy.linspace(0.0, STOP, count), times)
    return time, numpy.interp(time, times, values)


def ramp(final=1.0, begin=2 * NS, end=6 * NS):
    return piecewise([(0.0, 0.0), (begin, 0.0), (end, final * SUPPLY), (STOP, final * SUPPLY)])


def flipped(time, voltage):
    return time, SUPPLY - voltage


def glitch_amplitude(error):
    return float(re.search(r"glitch of (\S+) V", error.value.reason).group(1))


# CLEAN EDGES

def test_rising_edge_matches_analytic():
    time, voltage = ramp()
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
    expected = 2 * NS + numpy.arange(1, 100) / 100 * 4 * NS
    numpy.testing.assert_allclose(crossings, expected, rtol=0, atol=1e-21)


def test_falling_edge_matches_analytic():
    time, voltage = flipped(*ramp())
    crossings = edge_crossings(time, voltage, SUPPLY, False, 0.0, STOP, LIMIT)
    expected = 2 * NS + (1 - numpy.arange(1, 100) / 100) * 4 * NS
    numpy.testing.assert_allclose(crossings, expected, rtol=0, atol=1e-21)
    assert crossings[0] > crossings[-1]


@pytest.mark.parametrize("rising", [True, False])
def test_miller_bump_beyond_start_rail_passes(rising):
    time, voltage = piecewise([(0.0, 0.0), (1 * NS, -0.05), (2 * NS, 0.0), (6 * NS, SUPPLY), (STOP, SUPPLY)])
    if not rising:
        time, voltage = flipped(time, voltage)
    crossings = edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    assert fraction_time(crossings, 0.5) == pytest.approx(4 * NS, rel=1e-12)


def test_exponential_tail_to_995_passes():
    tau = 1 * NS
    time = numpy.linspace(0.0, 2 * NS + tau * numpy.log(200.0), 20001)
    voltage = SUPPLY * (1 - numpy.exp(-numpy.clip(time - 2 * NS, 0.0, None) / tau))
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, time[-1], LIMIT)
    assert fraction_time(crossings, 0.5) == pytest.approx(2 * NS + tau * numpy.log(2.0), rel=1e-6)


def test_small_wiggle_between_levels_passes():
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (4 * NS, 0.503 * SUPPLY), (4.1 * NS, 0.501 * SUPPLY),
                               (6 * NS, SUPPLY), (7 * NS, 1.0004 * SUPPLY), (8 * NS, 0.9996 * SUPPLY), (STOP, SUPPLY)])
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
    assert numpy.all(numpy.diff(crossings) > 0)


# REJECTED EDGES

@pytest.mark.parametrize("rising", [True, False])
def test_glitch_fails_with_amplitude(rising):
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (3 * NS, 0.6 * SUPPLY), (4 * NS, 0.4 * SUPPLY),
                               (6 * NS, SUPPLY), (STOP, SUPPLY)])
    if not rising:
        time, voltage = flipped(time, voltage)
    with pytest.raises(MeasureError, match="glitch") as error:
        edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    assert glitch_amplitude(error) == pytest.approx(0.2 * SUPPLY, rel=1e-3)
    assert "3e-09 s" in error.value.reason


def test_bump_past_five_percent_that_returns_is_a_precursor():
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (3 * NS, 0.051 * SUPPLY), (4 * NS, 0.005 * SUPPLY),
                               (6 * NS, SUPPLY), (STOP, SUPPLY)])
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
    assert fraction_time(crossings, 0.5) == pytest.approx(4 * NS + 0.495 / 0.995 * 2 * NS, rel=1e-9)
    assert edge_precursor(time, voltage, SUPPLY, True, 0.0, STOP) == pytest.approx(0.051 * SUPPLY, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_feedthrough_bump_and_dip_before_the_edge_pass_with_the_bump_reported(rising):
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (2.4 * NS, 0.09 * SUPPLY), (2.8 * NS, -0.05 * SUPPLY),
                               (3.2 * NS, 0.0), (7 * NS, SUPPLY), (STOP, SUPPLY)])
    if not rising:
        time, voltage = flipped(time, voltage)
    crossings = edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    assert fraction_time(crossings, 0.5) == pytest.approx(5.1 * NS, rel=1e-9)
    assert edge_precursor(time, voltage, SUPPLY, rising, 0.0, STOP) == pytest.approx(0.09 * SUPPLY, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("height, passes", [(0.199, True), (0.201, False)])
def test_precursor_just_below_and_just_past_the_limit(rising, height, passes):
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (3 * NS, height * SUPPLY), (4 * NS, 0.0),
                               (6 * NS, SUPPLY), (STOP, SUPPLY)])
    if not rising:
        time, voltage = flipped(time, voltage)
    if passes:
        edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
        return
    with pytest.raises(MeasureError, match="precursor") as error:
        edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    assert glitch_amplitude(error) == pytest.approx(height * SUPPLY, rel=1e-3)


def test_full_pulse_back_to_the_band_before_the_edge_is_a_glitch():
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (3 * NS, 0.995 * SUPPLY), (4 * NS, 0.0),
                               (6 * NS, SUPPLY), (STOP, SUPPLY)])
    with pytest.raises(MeasureError, match="glitch"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


def test_clean_edge_has_no_precursor():
    time, voltage = ramp()
    assert edge_precursor(time, voltage, SUPPLY, True, 0.0, STOP) == 0.0


@pytest.mark.parametrize("limit", [0.0, 1.0, -0.2])
def test_precursor_limit_outside_the_swing_fails(limit):
    time, voltage = ramp()
    with pytest.raises(MeasureError, match="precursor limit"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, limit)


def test_short_window_is_its_own_error():
    time, voltage = ramp()
    with pytest.raises(ShortWindow):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, 5.9 * NS, LIMIT)
    with pytest.raises(ShortWindow):
        edge_crossings(time, numpy.zeros_like(voltage), SUPPLY, True, 0.0, STOP, LIMIT)


@pytest.mark.parametrize("rising", [True, False])
def test_coupling_dip_back_in_band_before_edge_passes(rising):
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (2.5 * NS, 0.049 * SUPPLY), (3 * NS, 0.0),
                               (3.5 * NS, -0.03 * SUPPLY), (4 * NS, 0.0), (8 * NS, SUPPLY), (STOP, SUPPLY)])
    if not rising:
        time, voltage = flipped(time, voltage)
    crossings = edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    assert fraction_time(crossings, 0.5) == pytest.approx(6 * NS, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_tail_stuck_at_98_fails(rising):
    time, voltage = ramp(final=0.98)
    if not rising:
        time, voltage = flipped(time, voltage)
    with pytest.raises(MeasureError, match="did not reach 99%"):
        edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)


def test_edge_ending_at_989_fails():
    time, voltage = ramp(final=0.989)
    with pytest.raises(MeasureError, match="did not reach 99%"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


def test_edge_ending_at_991_passes():
    time, voltage = ramp(final=0.991)
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
    assert crossings[-1] == pytest.approx(2 * NS + 0.99 / 0.991 * 4 * NS, rel=1e-12)


def test_edge_reaching_99_after_stop_fails():
    time, voltage = ramp()
    with pytest.raises(MeasureError, match="did not reach 99%"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, 5.9 * NS, LIMIT)


def test_output_never_leaving_start_band_fails():
    time = numpy.linspace(0.0, STOP, 101)
    voltage = numpy.full_like(time, 0.009 * SUPPLY)
    with pytest.raises(MeasureError, match="never left"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


def test_output_starting_outside_band_fails():
    time, voltage = ramp()
    with pytest.raises(MeasureError, match="outside the 1% band"):
        edge_crossings(time, voltage + 0.011 * SUPPLY, SUPPLY, True, 0.0, STOP, LIMIT)


def test_unequal_lengths_fail():
    time, voltage = ramp()
    with pytest.raises(MeasureError, match="samples"):
        edge_crossings(time, voltage[:-1], SUPPLY, True, 0.0, STOP, LIMIT)


def test_nan_fails():
    time, voltage = ramp()
    voltage[len(voltage) // 2] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


def test_empty_window_fails():
    time, voltage = ramp()
    with pytest.raises(MeasureError, match="fewer than two samples"):
        edge_crossings(time, voltage, SUPPLY, True, 20 * NS, 30 * NS, LIMIT)


def test_unordered_time_fails():
    time, voltage = ramp()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasureError, match="strictly increasing"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


# INPUT THRESHOLD

@pytest.mark.parametrize("rising", [True, False])
def test_threshold_time(rising):
    time, voltage = ramp()
    if not rising:
        time, voltage = flipped(time, voltage)
    assert threshold_time(time, voltage, 0.3 * SUPPLY, rising, 0.0, STOP) == pytest.approx(
        2 * NS + (0.3 if rising else 0.7) * 4 * NS, rel=1e-12)


def test_threshold_without_crossing_fails():
    time, voltage = ramp(final=0.49)
    with pytest.raises(MeasureError, match="no rising crossing"):
        threshold_time(time, voltage, 0.5 * SUPPLY, True, 0.0, STOP)


def test_threshold_in_wrong_direction_fails():
    time, voltage = ramp()
    with pytest.raises(MeasureError, match="no falling crossing"):
        threshold_time(time, voltage, 0.5 * SUPPLY, False, 0.0, STOP)


# READ-BACK

@pytest.mark.parametrize("rising", [True, False])
def test_level_voltage_reads_back(rising):
    time, voltage = ramp()
    if not rising:
        time, voltage = flipped(time, voltage)
    crossings = edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    probe = 3.3 * NS
    assert level_voltage(crossings, SUPPLY, probe) == pytest.approx(numpy.interp(probe, time, voltage), rel=1e-9)


def test_level_voltage_just_outside_span_fails():
    time, voltage = ramp()
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
    assert level_voltage(crossings, SUPPLY, crossings[0]) == pytest.approx(0.01 * SUPPLY)
    with pytest.raises(MeasureError, match="outside the 1% to 99% span"):
        level_voltage(crossings, SUPPLY, crossings[0] - 1e-15)
    with pytest.raises(MeasureError, match="outside the 1% to 99% span"):
        level_voltage(crossings, SUPPLY, crossings[-1] + 1e-15)


def test_level_voltage_rejects_garbled_table():
    with pytest.raises(MeasureError, match="shape"):
        level_voltage(numpy.arange(98.0), SUPPLY, 1.0)
    with pytest.raises(MeasureError, match="monotone"):
        level_voltage(numpy.r_[numpy.arange(50.0), numpy.arange(49.0)], SUPPLY, 1.0)


def test_fraction_time():
    time, voltage = ramp()
    crossings = edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
    assert fraction_time(crossings, 0.29) == crossings[28]
    assert fraction_time(crossings, 0.295) == pytest.approx(2 * NS + 0.295 * 4 * NS, rel=1e-12)
    assert fraction_time(crossings, 0.01) == crossings[0]
    assert fraction_time(crossings, 0.99) == crossings[-1]
    with pytest.raises(MeasureError, match="outside 0.01 to 0.99"):
        fraction_time(crossings, 0.0099)
    with pytest.raises(MeasureError, match="outside 0.01 to 0.99"):
        fraction_time(crossings, 0.9901)


@pytest.mark.parametrize("rising", [True, False])
def test_droop_after_the_far_rail_reports_its_whole_amplitude(rising):
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (5 * NS, SUPPLY), (6 * NS, 0.985 * SUPPLY),
                               (7 * NS, SUPPLY), (STOP, SUPPLY)])
    if not rising:
        time, voltage = flipped(time, voltage)
    with pytest.raises(MeasureError, match="glitch") as error:
        edge_crossings(time, voltage, SUPPLY, rising, 0.0, STOP, LIMIT)
    assert glitch_amplitude(error) == pytest.approx(0.015 * SUPPLY, rel=1e-3)


# Listed miss, see oxdroop:miss:small_reversal_before_edge in signoff/pending.
@pytest.mark.xfail(strict=True, reason="a reversal that stays outside the start band is inside the edge, so it is a glitch")
def test_small_reversal_before_the_disturbance_limit_is_treated_like_a_dip():
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (2.5 * NS, 0.021 * SUPPLY), (3 * NS, 0.019 * SUPPLY),
                               (7 * NS, SUPPLY), (STOP, SUPPLY)])
    edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


@pytest.mark.parametrize("back, passes", [(0.0099, True), (0.0101, False)])
def test_bump_that_comes_back_just_inside_the_band_is_a_precursor_and_just_outside_a_glitch(back, passes):
    time, voltage = piecewise([(0.0, 0.0), (2 * NS, 0.0), (2.5 * NS, 0.08 * SUPPLY), (3 * NS, back * SUPPLY),
                               (3.5 * NS, back * SUPPLY), (7 * NS, SUPPLY), (STOP, SUPPLY)])
    if passes:
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)
        assert edge_precursor(time, voltage, SUPPLY, True, 0.0, STOP) == pytest.approx(0.08 * SUPPLY, rel=1e-9)
        return
    with pytest.raises(MeasureError, match="level crossed more than once"):
        edge_crossings(time, voltage, SUPPLY, True, 0.0, STOP, LIMIT)


# DRIVER TURN-OFF
PS = 1e-12
DRIVEN = -588e-6  # amperes, a pull-down drawing current out of a source at VDD
TIGHT = 1e-3 * PS  # pytest.approx would otherwise allow 1e-12, a whole picosecond


def current(corners, count=2001, stop=1000 * PS):
    """A holding source's current from (time, share of the driven value) corners."""
    times = [corner[0] for corner in corners]
    shares = [corner[1] for corner in corners]
    time = numpy.union1d(numpy.linspace(0.0, stop, count), times)
    return time, DRIVEN * numpy.interp(time, times, shares)


@pytest.mark.parametrize("fall, passes", [(499 * PS, True), (501 * PS, False)])
def test_fall_to_a_tenth_just_inside_and_just_past_the_followed_window(fall, passes):
    # The window from 100 ps to 900 ps follows a fall at 500 ps for as long again as it took.
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (fall - 10 * PS, 0.2), (fall + 10 * PS, 0.0), (1000 * PS, 0.0)])
    if passes:
        moment, driven = off_time(time, values, 100 * PS, 900 * PS, 0.1)
        assert moment == pytest.approx(fall, abs=TIGHT) and driven == pytest.approx(DRIVEN)
    else:
        with pytest.raises(ShortWindow, match="followed only"):
            off_time(time, values, 100 * PS, 900 * PS, 0.1)


def test_fall_just_past_the_end_of_the_window_fails():
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (891 * PS, 0.2), (911 * PS, 0.0), (1000 * PS, 0.0)])
    with pytest.raises(ShortWindow, match="still"):
        off_time(time, values, 100 * PS, 900 * PS, 0.1)


def test_window_that_ends_in_a_dip_is_too_short():
    # A first fall at 180 ps, a tail back to 30% and the last fall at 400 ps: a window ending at
    # 210 ps, inside the dip, would take the first fall, so it is refused.
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (180 * PS, 0.1), (200 * PS, 0.05), (300 * PS, 0.3),
                            (400 * PS, 0.1), (450 * PS, 0.0), (1000 * PS, 0.0)])
    with pytest.raises(ShortWindow, match="followed only"):
        off_time(time, values, 100 * PS, 210 * PS, 0.1)
    assert off_time(time, values, 100 * PS, 1000 * PS, 0.1)[0] == pytest.approx(400 * PS, abs=TIGHT)


def test_current_that_never_falls_to_a_tenth_fails():
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (300 * PS, 0.11), (1000 * PS, 0.11)])
    with pytest.raises(ShortWindow, match="still 11.0%"):
        off_time(time, values, 100 * PS, 1000 * PS, 0.1)


def test_either_sign_of_driven_current_reads_alike():
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (300 * PS, 0.0), (1000 * PS, 0.0)])
    falling = off_time(time, values, 100 * PS, 1000 * PS, 0.1)[0]
    rising = off_time(time, -values, 100 * PS, 1000 * PS, 0.1)[0]
    assert falling == pytest.approx(rising, abs=TIGHT) == pytest.approx(280 * PS, abs=TIGHT)


def test_bump_back_above_a_tenth_takes_the_last_fall():
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (200 * PS, 0.05), (300 * PS, 0.3), (400 * PS, 0.0),
                            (1000 * PS, 0.0)])
    moment, _ = off_time(time, values, 100 * PS, 1000 * PS, 0.1)
    assert moment == pytest.approx(400 * PS - 100 * PS / 3, abs=TIGHT)


def test_feedthrough_above_the_driven_value_does_not_move_the_fall():
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (110 * PS, 2.5), (200 * PS, 0.5), (250 * PS, 0.0),
                            (1000 * PS, 0.0)])
    assert off_time(time, values, 100 * PS, 1000 * PS, 0.1)[0] == pytest.approx(240 * PS, abs=TIGHT)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "fraction", "backwards"])
def test_garbled_disable_current_fails(garble):
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (300 * PS, 0.0), (1000 * PS, 0.0)])
    fraction = 0.1
    if garble == "nan":
        values[500] = numpy.nan
    elif garble == "short":
        values = values[:-1]
    elif garble == "zero":
        values = numpy.zeros_like(values)
    elif garble == "fraction":
        fraction = 1.0
    else:
        time = time[::-1].copy()
    with pytest.raises(MeasureError):
        off_time(time, values, 100 * PS, 1000 * PS, fraction)


def disable_run(vectors):
    from oxdroop.bench.session import Run
    return Run(plot="tran1", vectors=vectors, supply=SUPPLY)


def disable_vectors(fall):
    time, values = current([(0.0, 1.0), (100 * PS, 1.0), (fall - 10 * PS, 0.2), (fall + 10 * PS, 0.0),
                            (1000 * PS, 0.0)])
    enable = numpy.interp(time, [0.0, 100 * PS, 600 * PS, 1000 * PS], [0.0, 0.0, SUPPLY, SUPPLY])
    return {"time": time, "te_b": enable, "z": numpy.full_like(time, SUPPLY), "v_hold#branch": values,
            "v_te_b#branch": numpy.zeros_like(time)}


def disable_request():
    from oxdroop.bench.work import DISABLE, Request
    return Request(name="p", table="t", params={}, ramp=500 * PS, input="TE_B", output="Z", input_threshold=0.5,
                   precursor_limit=0.2, delay_guess=0.0, transition_guess=0.0, kind=DISABLE)


def test_disable_before_the_input_threshold_keeps_its_negative_delay():
    from oxdroop.bench.reduce import reduce_disable
    from oxdroop.bench.runner import edge_figures
    from oxdroop.bench.work import from_stored
    value = reduce_disable(disable_run(disable_vectors(250 * PS)), disable_request(), SUPPLY, 100 * PS, 1000 * PS)
    edge = from_stored(value).edges[0]
    assert edge.input_time == pytest.approx(350 * PS, abs=TIGHT)
    assert edge.output_rising and edge.driven_current == pytest.approx(DRIVEN)
    delay, transition = edge_figures(edge, 0.2, 0.8, 0.5)
    assert delay == pytest.approx(-100 * PS, abs=TIGHT) and transition == 0.0


def test_disable_run_without_its_current_fails():
    from oxdroop.bench.reduce import reduce_disable
    vectors = disable_vectors(250 * PS)
    del vectors["v_hold#branch"]
    with pytest.raises(MeasureError, match="no vector v_hold#branch"):
        reduce_disable(disable_run(vectors), disable_request(), SUPPLY, 100 * PS, 1000 * PS)


@pytest.mark.parametrize("stored", [{"edges": []}, {"supply": 1.8, "edges": [{"input_time": 0.0}]},
                                    {"supply": "high", "edges": []}])
def test_garbled_stored_run_fails(stored):
    from oxdroop.bench.work import WorkError, from_stored
    with pytest.raises(WorkError):
        from_stored(stored)
