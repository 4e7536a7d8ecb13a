from types import MappingProxyType, SimpleNamespace

import numpy
import pytest

from oxdroop.arcs import ArcError
from oxdroop.arcs.sequential import (HOLD, PULSE_WIDTH, RECOVERY, REMOVAL, SETUP, Constraint, ConstraintState,
                                     clock_states, constraints, first_one, flop_of, kit_constraints)
from oxdroop.bench import work
from oxdroop.bench.reduce import MeasureError, last_crossing, reduce_probe
from oxdroop.bench.runner import layout, schedule_params, window_for
from oxdroop.search import FAILED, Searched, margin
from oxdroop.config import Flow
from oxdroop.constraints import SearchError
from oxdroop.kit import FlipFlop, Kit
from oxdroop.planning import thresholds
from oxdroop.sequences import Times, bracket, centred, preset, search_for, timed
from oxdroop.tables import fill_constraint
from oxdroop.validation import constraint_rows, constraint_value, second_miss

KIT = Kit("sky130_fd_sc_hd")
TT = "tt_025C_1v80"
CORNER = Flow().corner(TT)
HEADER = KIT.header(TT)
SPLIT = (2.5, 1e-12)  # half the table bound of flow.toml
SDFRTP = KIT.cell(TT, "sdfrtp_1")
FLOP = flop_of(SDFRTP)
THRESHOLD = thresholds(HEADER)[2]
LOAD = 0.0017
PS = 1e-12
FS = 1e-15
CELL = "sky130_fd_sc_hd__sdfrtp_1"


def constraint_of(pin, timing_type, cell=SDFRTP):
    return next(item for item in constraints(KIT, CORNER, cell) if item.pin == pin and item.timing_type == timing_type)


# SCHEDULES
def probe_at(search, tau):
    point = timed(search, tau)
    times = layout(point, window_for(point.ramp, point.delay_guess, point.transition_guess))
    return point, times, schedule_params(point, times)


def first_measured(point, pin):
    return 1 + sum(1 for move in point.schedule if move[0] == pin and move[1] == "zero")


def move_crossing(params, pin, number):
    node = pin.lower()
    moment, ramp = params[f"t{number}_{node}"], params[f"r{number}_{node}"]
    rising = params[f"l{number}_{node}"] > params[f"l{number - 1}_{node}"]
    return moment + ramp * (THRESHOLD if rising else 1.0 - THRESHOLD)


def measured_crossing(point, params, pin):
    return move_crossing(params, pin, first_measured(point, pin))


def test_setup_probe_puts_data_tau_before_the_clock():
    search = search_for(constraint_of("D", SETUP), SDFRTP, HEADER, "rise", 0, 0.01, 0.01, LOAD, "setup", split=SPLIT)
    point, _, params = probe_at(search, 150 * PS)
    clock = measured_crossing(point, params, "CLK")
    assert measured_crossing(point, params, "D") == pytest.approx(clock - 150 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("tau", [-50 * PS, 80 * PS])
def test_hold_probe_puts_data_tau_after_the_clock(tau):
    search = search_for(constraint_of("D", HOLD), SDFRTP, HEADER, "fall", 1, 0.5, 0.01, LOAD, "hold", split=SPLIT)
    point, _, params = probe_at(search, tau)
    clock = measured_crossing(point, params, "CLK")
    assert measured_crossing(point, params, "D") == pytest.approx(clock + tau, abs=1e-6 * PS)


@pytest.mark.parametrize("timing_type, sign", [(RECOVERY, -1), (REMOVAL, 1)])
def test_release_probe_puts_the_clear_tau_from_the_clock(timing_type, sign):
    search = search_for(constraint_of("RESET_B", timing_type), SDFRTP, HEADER, "rise", 0, 0.01, 1.5, LOAD, "release",
                        split=SPLIT)
    point, _, params = probe_at(search, 150 * PS)
    clock = measured_crossing(point, params, "CLK")
    assert measured_crossing(point, params, "RESET_B") == pytest.approx(clock + sign * 150 * PS, abs=1e-6 * PS)


def every_search():
    for constraint in constraints(KIT, CORNER, SDFRTP):
        for edge in constraint.edges:
            for state in range(len(constraint.states[edge])):
                for position in (0, -1):
                    related = float(constraint.index_1[position])
                    constrained = None if constraint.index_2 is None else float(constraint.index_2[-1 - position])
                    yield search_for(constraint, SDFRTP, HEADER, edge, state, related, constrained, LOAD, "order",
                                     split=SPLIT)


def test_moves_increase_and_set_up_ends_before_the_measured_phase():
    for search in every_search():
        for tau in bracket(search, *centred(search, {})):
            point, times, params = probe_at(search, tau)
            set_up = [times["zero"] + offset + ramp for _, base, offset, ramp, _, _ in point.schedule if base == "zero"]
            measured = [(times[base] + offset + shift * tau, ramp) for _, base, offset, ramp, _, shift
                        in point.schedule if base != "zero"]
            assert max(set_up, default=0.0) < min(start for start, _ in measured), search.name
            assert max(start + ramp for start, ramp in measured) < times["stop"], search.name
            for pin, _ in point.initial:
                node = pin.lower()
                for number in range(1, 6):
                    end = params[f"t{number}_{node}"] + params[f"r{number}_{node}"]
                    assert params[f"t{number + 1}_{node}"] > end, search.name


@pytest.mark.parametrize("pin, edge", [("CLK", "rise"), ("CLK", "fall"), ("RESET_B", "fall")])
def test_pulse_at_the_floor_is_built_and_just_below_it_is_not(pin, edge):
    search = search_for(constraint_of(pin, PULSE_WIDTH), SDFRTP, HEADER, edge, 0, 0.5, None, LOAD, "pulse", split=SPLIT)
    point, _, params = probe_at(search, search.floor)
    number = first_measured(point, pin)
    node = pin.lower()
    assert params[f"l{number}_{node}"] == 1 - params[f"l{number + 1}_{node}"]
    width = move_crossing(params, pin, number + 1) - move_crossing(params, pin, number)
    assert width == pytest.approx(search.floor, abs=1e-6 * FS)
    with pytest.raises(MeasureError):
        probe_at(search, search.floor - 2 * FS)


def synthetic_probe(moves, initial=(("A", 0),)):
    return work.Request(name="probe", table="t", params={}, ramp=10 * PS, input="A", output="Q",
                        input_threshold=0.5, precursor_limit=0.2, delay_guess=100 * PS, transition_guess=20 * PS,
                        kind=work.PROBE, initial=initial, schedule=tuple(moves), lead=50 * PS, input_rising=True)


@pytest.mark.parametrize("count", [6, 7])
def test_a_pin_moves_at_most_six_times(count):
    moves = [("A", "first", number * 30 * PS, 10 * PS, number % 2, 0) for number in range(1, count + 1)]
    point = synthetic_probe(moves)
    times = layout(point, 1e-9)
    if count == 6:
        assert schedule_params(point, times)["l6_a"] == 0.0
    else:
        with pytest.raises(work.WorkError, match="7 times"):
            schedule_params(point, times)


def test_a_move_of_a_pin_with_no_start_level_fails():
    point = synthetic_probe([("A", "first", 0.0, 10 * PS, 1, 0), ("B", "first", 0.0, 10 * PS, 1, 0)])
    with pytest.raises(work.WorkError, match="no start level"):
        schedule_params(point, layout(point, 1e-9))


# PRESET
SETTLING = Times(ramp=20 * PS, settle=700 * PS, delay=300 * PS, transition=30 * PS, setup=900 * PS)


def levels_after(initial, moves, moment):
    levels = dict(initial)
    for pin, _, start, _, level, _ in sorted(moves, key=lambda move: move[2]):
        if start <= moment:
            levels[pin] = level
    return levels


def test_preset_to_one_captures_a_one_then_moves_data_with_the_clock_low():
    data = {"D": 0, "SCD": 1, "SCE": 1}
    initial, moves, ready = preset(FLOP, 1, 0, data, SETTLING)
    assert initial["RESET_B"] == 0
    clock = [move for move in moves if move[0] == "CLK"]
    assert [move[4] for move in clock] == [1, 0]
    rise, fall = clock[0][2], clock[1][2]
    assert FLOP.captures(levels_after(initial, moves, rise)) == 1
    release = next(move for move in moves if move[0] == "RESET_B")
    assert release[4] == 1 and release[2] + release[3] < rise
    assert fall - rise == pytest.approx(SETTLING.ramp + SETTLING.settle)
    data_moves = [move for move in moves if move[0] in FLOP.data]
    assert {move[0] for move in data_moves} == {"D", "SCD", "SCE"}
    assert min(move[2] for move in data_moves) >= fall + SETTLING.ramp
    final = levels_after(initial, moves, ready)
    assert {pin: final[pin] for pin in FLOP.data} == data and final["CLK"] == 0 and final["RESET_B"] == 1
    assert ready >= max(move[2] + move[3] for move in moves) + SETTLING.setup


def test_preset_to_one_leaves_data_that_already_captures_one():
    data = first_one(FLOP)
    initial, moves, _ = preset(FLOP, 1, 1, data, SETTLING)
    assert [move[0] for move in moves] == ["RESET_B", "CLK"]
    assert levels_after(initial, moves, 1.0)["CLK"] == 1


def test_preset_to_zero_sets_levels_without_a_clock_move():
    data = {"D": 1, "SCD": 0, "SCE": 1}
    initial, moves, ready = preset(FLOP, 0, 1, data, SETTLING)
    assert initial == {"RESET_B": 0, "CLK": 1, **data}
    assert moves == [("RESET_B", "zero", SETTLING.ramp, SETTLING.ramp, 1, 0)]
    assert ready == pytest.approx(2 * SETTLING.ramp + SETTLING.delay)


def test_preset_of_a_flop_with_no_clear_fails():
    flop = flop_of(KIT.cell(TT, "dfxtp_1"))
    assert flop.clear is None
    with pytest.raises(ArcError):
        preset(flop, 0, 0, {"D": 0}, SETTLING)


def test_preset_without_release_keeps_the_clear_asserted():
    initial, moves, _ = preset(FLOP, 0, 0, {"D": 1, "SCD": 0, "SCE": 0}, SETTLING, release=False)
    assert initial["RESET_B"] == FLOP.clear_level and moves == []
    with pytest.raises(ArcError):
        preset(FLOP, 1, 0, {"D": 1, "SCD": 0, "SCE": 0}, SETTLING, release=False)


# PROBE REDUCTION
SUPPLY = 1.8
GRID = numpy.arange(0.0, 1001.0) * PS


def wave(corners, fractions):
    return SUPPLY * numpy.interp(GRID, numpy.array(corners) * PS, fractions)


def probe_run(output):
    clock = wave([0, 100, 120, 1000], [0, 0, 1, 1])
    return SimpleNamespace(vectors={"time": GRID, "clk": clock, "q": output})


def probe_request(input_rising=True):
    return work.Request(name="probe", table="t", params={}, ramp=20 * PS, input="CLK", output="Q",
                        input_threshold=0.5, precursor_limit=0.2, delay_guess=0.0, transition_guess=20 * PS,
                        kind=work.PROBE, input_rising=input_rising)


def test_probe_reports_the_last_crossing_of_a_glitch():
    output = wave([0, 200, 220, 260, 400, 500, 1000], [0, 0, 0.6, 0.3, 1.04, 0.95, 0.95])
    edge = reduce_probe(probe_run(output), probe_request(), SUPPLY, 50 * PS, 900 * PS, 0.5)["edges"][0]
    assert edge["input_time"] == pytest.approx(110 * PS)
    assert edge["output_time"] == pytest.approx((260 + 140 * 0.2 / 0.74) * PS)
    assert edge["output_rising"] is True
    assert edge["final"] == pytest.approx(0.95) and edge["peak"] == pytest.approx(1.04)


def test_probe_with_no_crossing_has_no_output_time():
    output = wave([0, 300, 350, 450, 1000], [1, 1, 0.8, 0.97, 0.97])
    edge = reduce_probe(probe_run(output), probe_request(), SUPPLY, 50 * PS, 900 * PS, 0.5)["edges"][0]
    assert edge["output_time"] is None and edge["output_rising"] is False
    assert edge["final"] == pytest.approx(0.97) and edge["peak"] == pytest.approx(0.2)


def test_probe_needs_the_related_edge_direction():
    output = wave([0, 200, 300, 1000], [0, 0, 1, 1])
    with pytest.raises(MeasureError, match="direction"):
        reduce_probe(probe_run(output), probe_request(None), SUPPLY, 50 * PS, 900 * PS, 0.5)


def test_probe_rejects_nan_samples():
    output = wave([0, 200, 300, 1000], [0, 0, 1, 1])
    output[500] = numpy.nan
    with pytest.raises(MeasureError, match="NaN"):
        reduce_probe(probe_run(output), probe_request(), SUPPLY, 50 * PS, 900 * PS, 0.5)


def test_last_crossing_in_either_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert last_crossing(time, numpy.array([0.0, 1.0, 0.2, 0.2, 0.9]), 0.5) == pytest.approx(3.0 + 0.3 / 0.7)
    assert last_crossing(time, numpy.array([1.0, 1.0, 0.0, 0.0, 0.0]), 0.5) == pytest.approx(1.5)
    assert last_crossing(time, numpy.full(5, 0.4), 0.5) is None


# CRITERION
REFERENCE = 300 * PS


def reading(output_time=None, final=1.0, peak=1.0):
    return work.Edge(True, True, 100 * PS, output_time=output_time, final=final, peak=peak)


@pytest.mark.parametrize("late, passes", [(-FS, True), (FS, False)])
def test_pushout_limit(late, passes):
    search = SimpleNamespace(moves=True, expect=1)
    value = margin(reading(100 * PS + 1.1 * REFERENCE + late), search, REFERENCE)
    assert (value <= 0.0) == passes and value != FAILED


def test_pushout_well_inside_has_its_margin():
    search = SimpleNamespace(moves=True, expect=1)
    assert margin(reading(100 * PS + 270 * PS), search, REFERENCE) == pytest.approx(-0.2)


@pytest.mark.parametrize("expect, final, failed", [(1, 0.5, True), (1, 0.905, False), (1, 0.895, True),
                                                   (0, 0.095, False), (0, 0.105, True)])
def test_wrong_final_level_fails(expect, final, failed):
    search = SimpleNamespace(moves=True, expect=expect)
    assert (margin(reading(300 * PS, final=final), search, REFERENCE) == FAILED) == failed


def test_moving_q_with_no_crossing_fails():
    assert margin(reading(None), SimpleNamespace(moves=True, expect=1), REFERENCE) == FAILED


@pytest.mark.parametrize("peak, passes", [(0.099, True), (0.101, False)])
def test_removal_holds_q_within_a_tenth(peak, passes):
    value = margin(reading(None, final=0.02, peak=peak), SimpleNamespace(moves=False, expect=0), None)
    assert (value <= 0.0) == passes
    assert value == pytest.approx(peak - 0.1)


@pytest.mark.parametrize("final, peak", [(None, 0.5), (0.5, None)])
def test_probe_with_no_reading_raises(final, peak):
    with pytest.raises(SearchError):
        margin(reading(300 * PS, final=final, peak=peak), SimpleNamespace(moves=True, expect=1), REFERENCE)


# CONSTRAINT TABLES
def setup_constraint(index_1=(0.01, 0.5), index_2=(0.01,)):
    states = [ConstraintState({"SCD": 0, "SCE": 0}, 0, 1), ConstraintState({"SCD": 1, "SCE": 0}, 0, 1)]
    return Constraint(CELL, "D", "CLK", SETUP, ("rise", "fall"), {"rise": states, "fall": states},
                      numpy.array(index_1), None if index_2 is None else numpy.array(index_2))


def pulse_constraint():
    states = [ConstraintState({"D": 1, "SCD": 0, "SCE": 0}, 0, 1), ConstraintState({"D": 0, "SCD": 1, "SCE": 1}, 0, 1)]
    return Constraint(CELL, "CLK", "CLK", PULSE_WIDTH, ("rise",), {"rise": states}, numpy.array([0.01, 0.5]), None)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_holds_the_most_restrictive_state(order):
    constraint = setup_constraint()
    values = {("rise", (0, 0)): [120 * PS, 80 * PS], ("rise", (1, 0)): [90 * PS, 140 * PS],
              ("fall", (0, 0)): [-30 * PS, -50 * PS], ("fall", (1, 0)): [-70 * PS, -20 * PS]}
    found = {key: [Searched(pair[index]) for index in order] for key, pair in values.items()}
    fill_constraint(constraint, found, 1e-9)
    expected = {"rise": [0.120, 0.140], "fall": [-0.030, -0.020]}
    winners = {"rise": [0, 1], "fall": [0, 1]}
    for edge in ("rise", "fall"):
        assert constraint.tables[f"{edge}_constraint"][:, 0] == pytest.approx(expected[edge])
        assert list(constraint.slowest[edge][:, 0]) == [order.index(index) for index in winners[edge]]
    assert constraint.errors == [] and constraint.searched is found


def test_failed_search_goes_to_the_errors():
    constraint = setup_constraint()
    found = {(edge, (row, 0)): [Searched(100 * PS), Searched(110 * PS)] for edge in ("rise", "fall") for row in (0, 1)}
    found[("fall", (1, 0))] = [Searched(100 * PS), Searched(error="unbracketed at 1.5 ns")]
    fill_constraint(constraint, found, 1e-9)
    assert constraint.errors == ["unbracketed at 1.5 ns"]
    assert constraint.tables["rise_constraint"][1, 0] == pytest.approx(0.110)


def test_missing_search_goes_to_the_errors():
    constraint = setup_constraint()
    found = {(edge, (row, 0)): [Searched(100 * PS), Searched(110 * PS)] for edge in ("rise", "fall") for row in (0, 1)}
    found[("rise", (0, 0))] = [Searched(100 * PS), None]
    fill_constraint(constraint, found, 1e-9)
    assert len(constraint.errors) == 1


def test_floor_of_the_chosen_state_is_kept():
    constraint = pulse_constraint()
    found = {("rise", (0,)): [Searched(140 * PS, on_floor=True), Searched(100 * PS)],
             ("rise", (1,)): [Searched(200 * PS, on_floor=True), Searched(260 * PS)]}
    fill_constraint(constraint, found, 1e-9)
    assert list(constraint.floor["rise"]) == [True, False]
    assert constraint.tables["rise_constraint"] == pytest.approx([0.140, 0.260])


# HELD-OUT VALUES
INDEX = (0.01, 0.5, 1.5)
RISE = numpy.array([[0.11, 0.23, 0.37], [0.05, 0.19, 0.41], [0.02, 0.29, 0.53]])
FALL = numpy.array([[0.31, 0.43, 0.57], [0.25, 0.39, 0.61], [0.22, 0.49, 0.73]])


def filled():
    constraint = setup_constraint(INDEX, INDEX)
    constraint.tables = {"rise_constraint": RISE, "fall_constraint": FALL}
    return constraint


def test_constraint_value_is_bilinear_in_the_first_and_last_interval():
    constraint = filled()
    # a quarter along the first slew interval and 0.6 along the first constrained one
    first = 0.75 * 0.4 * 0.11 + 0.75 * 0.6 * 0.23 + 0.25 * 0.4 * 0.05 + 0.25 * 0.6 * 0.19
    assert constraint_value(constraint, "rise_constraint", 0.1325, 0.304) == pytest.approx(first)
    assert first == pytest.approx(0.17)
    last = 0.7 * 0.1 * 0.19 + 0.7 * 0.9 * 0.41 + 0.3 * 0.1 * 0.29 + 0.3 * 0.9 * 0.53
    assert constraint_value(constraint, "rise_constraint", 0.8, 1.4) == pytest.approx(last)
    assert last == pytest.approx(0.4234)


def test_pulse_width_value_is_linear_in_the_last_interval():
    constraint = Constraint(CELL, "CLK", "CLK", PULSE_WIDTH, ("rise",), {}, numpy.array(INDEX), None,
                            tables={"rise_constraint": numpy.array([0.14, 0.83, 2.5])})
    assert constraint_value(constraint, "rise_constraint", 1.2, None) == pytest.approx(0.3 * 0.83 + 0.7 * 2.5)


# SECOND METHOD
@pytest.mark.parametrize("table_value, second, misses", [
    (0.1049, 0.100, False), (0.1051, 0.100, True),  # 5% of 0.1 ns
    (0.0219, 0.020, False), (0.0221, 0.020, True),  # 2 ps over 5% of 0.02 ns
    (0.200, 0.100, True)])
def test_second_method_bound(table_value, second, misses):
    miss = second_miss(table_value, second, 0.9, 5.0, 0.002)
    assert (miss is not None) == misses
    if misses:
        assert "by bisection" in miss


def test_second_method_notes_a_swap_that_would_pass():
    assert "swap would pass" in second_miss(0.101, 0.100, 0.104, 5.0, 0.002)
    assert second_miss(0.101, 0.100, 0.106, 5.0, 0.002) is None
    assert second_miss(0.101, 0.100, None, 5.0, 0.002) is None


def test_constraint_rows_take_the_largest_state():
    constraint = filled()
    plan = SimpleNamespace(header=SimpleNamespace(time_unit=1e-9),
                           flow=SimpleNamespace(accuracy={"table_pct": 5.0, "table_ps": 2.0}))
    owners = [("heldout", constraint, "rise", 0, 0, 0.1325, 0.304),
              ("heldout", constraint, "rise", 0, 1, 0.1325, 0.304),
              ("heldout", constraint, "rise", 1, 0, 0.8, 1.4),
              ("heldout", constraint, "rise", 1, 1, 0.8, 1.4),
              ("second", constraint, "rise", (0, 0), 1, 0.01, 0.01),
              ("second", constraint, "fall", (0, 0), 0, 0.01, 0.01)]
    results = [Searched(150 * PS), Searched(185 * PS), Searched(410 * PS), Searched(error="unbracketed"),
               Searched(108 * PS), Searched(200 * PS)]
    heldout, second = constraint_rows(plan, owners, results)
    assert len(heldout) == 2 and len(second) == 2
    assert heldout[0]["simulated"] == pytest.approx(0.185)
    assert heldout[0]["table_value"] == pytest.approx(0.17)
    assert heldout[0]["error"] == pytest.approx(0.015) and heldout[0]["bound"] == pytest.approx(0.00925)
    assert heldout[1]["error"] == "unbracketed" and "simulated" not in heldout[1]
    rise, fall = second
    assert rise["table_value"] == pytest.approx(0.11) and rise["second"] == pytest.approx(0.108)
    assert rise["other"] == pytest.approx(0.31) and rise["miss"] is None
    assert fall["other"] == pytest.approx(0.11) and "by bisection" in fall["miss"]


# ARCS
def level_key(levels):
    return tuple(sorted(levels.items()))


def test_clock_states_cover_every_level_once():
    rises = [level_key(state.levels(1)) for state in clock_states(FLOP)]
    falls = [level_key(state.levels(0)) for state in clock_states(FLOP)]
    assert len(set(rises)) == len(rises) == 4 and len(set(falls)) == len(falls) == 4
    assert len(set(rises) | set(falls)) == 8
    assert all(FLOP.captures(dict(key)) == 1 for key in rises)
    assert all(FLOP.captures(dict(key)) == 0 for key in falls)


def test_first_one_captures_a_one():
    levels = first_one(FLOP)
    assert FLOP.captures(levels) == 1 and sum(levels.values()) == 1
    assert first_one(flop_of(KIT.cell(TT, "dfrtp_1"))) == {"D": 1}


def test_constraints_match_the_kit():
    found = constraints(KIT, CORNER, SDFRTP)
    ours = {(item.pin, item.related, item.timing_type): tuple(sorted(item.table_names)) for item in found}
    assert ours == kit_constraints(SDFRTP)
    assert len(found) == 10


def double(clocked_on="CLK", preset_pin=None):
    pins = {"CLK": SimpleNamespace(direction="input", function=None),
            "D": SimpleNamespace(direction="input", function=None),
            "RESET_B": SimpleNamespace(direction="input", function=None),
            "SET_B": SimpleNamespace(direction="input", function=None),
            "Q": SimpleNamespace(direction="output", function="IQ")}
    ff = FlipFlop(("IQ", "IQ_N"), "D", "!RESET_B", preset_pin, clocked_on)
    return SimpleNamespace(name="sky130_fd_sc_hd__noflop_1", pins=MappingProxyType(pins), ff=ff, timing={})


def test_next_state_that_reads_the_flop_itself_is_refused():
    with pytest.raises(ArcError):
        flop_of(KIT.cell(TT, "edfxtp_1"))


def test_cell_double_is_a_flop():
    assert flop_of(double()).clear == "RESET_B"


@pytest.mark.parametrize("clocked_on, preset_pin", [("!CLK", None), ("CLK", "!SET_B")])
def test_negative_clock_or_preset_is_refused(clocked_on, preset_pin):
    with pytest.raises(ArcError):
        flop_of(double(clocked_on, preset_pin))


# PLACEMENT READ-BACK
@pytest.mark.parametrize("late, caught", [(0.0, False), (0.09, False), (0.11, True)])
def test_a_shifted_move_that_crossed_away_from_its_place_is_caught(late, caught):
    from oxdroop.bench.reduce import placement_error
    from oxdroop.search import PLACED
    search = next(search for search in every_search() if "CLK-D/setup" in search.name)
    point, times, params = probe_at(search, 150 * PS)
    grid = numpy.linspace(0.0, times["stop"], 200001)

    def driven(node, shift=0.0):
        moments, levels = [0.0], [params[f"l0_{node}"]]
        for k in range(1, 7):
            moments += [params[f"t{k}_{node}"] + shift, params[f"t{k}_{node}"] + params[f"r{k}_{node}"] + shift]
            levels += [params[f"l{k - 1}_{node}"], params[f"l{k}_{node}"]]
        return SUPPLY * numpy.interp(grid, moments, levels)

    run = SimpleNamespace(vectors={"time": grid, "clk": driven("clk"), "d": driven("d", late * PS)})
    error = placement_error(run, point, SUPPLY, times)
    assert error == pytest.approx(late * PS, abs=0.002 * PS)
    assert (error > PLACED) == caught


# GARBLED AND MISSING RUNS
def test_a_probe_run_without_q_or_with_a_short_time_axis_fails():
    output = wave([0, 400, 450, 1000], [0, 0, 1, 1])
    run = probe_run(output)
    del run.vectors["q"]
    with pytest.raises(MeasureError, match="no vector q"):
        reduce_probe(run, probe_request(), SUPPLY, 50 * PS, 900 * PS, 0.5)
    short = SimpleNamespace(vectors={"time": GRID[:1], "clk": probe_run(output).vectors["clk"][:1], "q": output[:1]})
    with pytest.raises(MeasureError):
        reduce_probe(short, probe_request(), SUPPLY, 50 * PS, 900 * PS, 0.5)


def test_a_failed_probe_fails_its_search(monkeypatch):
    from oxdroop import search as worker
    search = next(search for search in every_search() if "CLK-D/setup" in search.name)
    monkeypatch.setattr(worker, "_measure", lambda *arguments: work.failure("ngspice printed an error"))
    monkeypatch.setattr(worker, "_session", lambda: None)
    with pytest.raises(SearchError, match="ngspice printed an error"):
        worker.probe(None, None, search, 100 * PS)
    results = worker.search_block(SimpleNamespace(name="block", points=(search,)))
    assert results[0].failed and "ngspice printed an error" in results[0].error


# SENSES AND CONDITIONS
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v28"])
@pytest.mark.parametrize("cell", ["sdfrtp_1", "dfrtp_1"])
def test_flop_arcs_take_the_kit_senses_and_types(cell, corner):
    from oxdroop.arcs import cell_arcs
    kit_cell, arcs = cell_arcs(KIT, Flow().corner(corner), cell, {})
    ours = sorted((arc.related, arc.sense, arc.timing_type) for arc in arcs)
    kit = sorted((timing.related_pin, timing.timing_sense, timing.timing_type) for timing in kit_cell.timing["Q"])
    assert ours == kit


def test_a_constant_next_state_or_a_kit_arc_with_when_stops_the_derivation():
    from oxdroop.arcs.sequential import clock_sense, unconditional
    constant = SimpleNamespace(data=("D",), captures=lambda levels: 1)
    with pytest.raises(ArcError, match="always 1"):
        clock_sense(constant)
    timing = SimpleNamespace(when="!SCE", timing_type="rising_edge", related_pin="CLK")
    with pytest.raises(ArcError, match="when"):
        unconditional(SimpleNamespace(name="sky130_fd_sc_hd__nokit_1", timing={"Q": (timing,)}))


# AMPLE OFFSET
def reference_probes(monkeypatch, delays):
    """Each probe's Q edge at the next delay in turn, as the reference runs read them."""
    from oxdroop import search as worker
    readings = iter(delays)

    def probed(session, block, search, tau):
        delay = next(readings)
        return SimpleNamespace(final=float(search.expect), peak=1.0, output_time=delay, input_time=0.0, placed=0.0)
    monkeypatch.setattr(worker, "probe", probed)
    return worker


def setup_search():
    return next(search for search in every_search() if "CLK-D/setup" in search.name)


@pytest.mark.parametrize("first, later, agrees", [(284.51, 276.32, False), (276.32 * 1.00201, 276.32, False),
                                                  (276.32 * 1.00199, 276.32, True), (276.32 * 0.99801, 276.32, True),
                                                  (276.32 * 0.99799, 276.32, False)])
def test_the_reference_must_read_the_same_1_ns_later(monkeypatch, first, later, agrees):
    worker = reference_probes(monkeypatch, [first * PS, later * PS])
    search = setup_search()
    if agrees:
        assert worker.reference_delay(None, None, search, 600 * PS) == pytest.approx(first * PS)
    else:
        with pytest.raises(SearchError, match="1 ns later"):
            worker.reference_delay(None, None, search, 600 * PS)


def test_the_ample_offset_clears_the_longest_ramp_of_the_probe():
    search = setup_search()
    low, high, ample = bracket(search, *centred(search, {}))
    assert ample == pytest.approx(max(high, search.kit + search.spread, 0.0) + search.delay + search.probe.ramp)
    assert ample - search.probe.ramp > high


# REFERENCE AGAINST THE CLOCK-TO-Q TABLE
def reference_case(reference, expect, related="CLK"):
    from oxdroop.search import Searched
    index_1, index_2 = numpy.array([0.01, 0.5]), numpy.array([0.0005, 0.01])
    clock = SimpleNamespace(related="CLK", output="Q", name="dfrtp_1/CLK-Q/non_unate/rising_edge", index_1=index_1,
                            index_2=index_2, tables={"cell_rise": numpy.array([[0.300, 0.400], [0.500, 0.600]]),
                                                     "cell_fall": numpy.array([[0.320, 0.420], [0.520, 0.620]])})
    clear = SimpleNamespace(related="RESET_B", output="Q", name="dfrtp_1/RESET_B-Q/positive_unate/clear",
                            index_1=index_1, index_2=index_2,
                            tables={"cell_fall": numpy.array([[0.150, 0.250], [0.350, 0.450]])})
    constraint = SimpleNamespace(name="dfrtp_1/CLK-D/hold_rising", related=related, pin="D",
                                 index_1=numpy.array([0.01, 0.5]),
                                 searched={("rise", (0, 0)): [Searched(1e-11, 5, reference=reference, expect=expect)]})
    return [clock, clear], [constraint]


@pytest.mark.parametrize("reference, expect, missed", [
    (0.320e-9 / 0.95 * 0.9999, 0, False), (0.320e-9 / 0.95 * 1.0001, 0, True), (0.320e-9 / 1.05 * 1.0001, 0, False),
    (0.320e-9 / 1.05 * 0.9999, 0, True), (0.300e-9, 0, True), (0.300e-9, 1, False)],
    ids=["inside above", "past above", "inside below", "past below", "rise read as fall", "rise"])
def test_a_reference_off_the_table_of_its_edge_fails(reference, expect, missed):
    from oxdroop.validation import reference_misses
    arcs, constraints_ = reference_case(reference, expect)
    misses = reference_misses(arcs, constraints_, "Q", 0.0005, HEADER, Flow())
    assert bool(misses) == missed
    if missed:
        assert "against dfrtp_1/CLK-Q/non_unate/rising_edge" in misses[0]


def test_a_clear_pulse_is_checked_against_the_clear_table():
    from oxdroop.validation import reference_misses
    arcs, constraints_ = reference_case(0.151e-9, 0, related="RESET_B")
    assert reference_misses(arcs, constraints_, "Q", 0.0005, HEADER, Flow()) == []
    arcs, constraints_ = reference_case(0.320e-9, 0, related="RESET_B")
    assert "against dfrtp_1/RESET_B-Q/positive_unate/clear cell_fall 150.00 ps" in \
        reference_misses(arcs, constraints_, "Q", 0.0005, HEADER, Flow())[0]


def test_a_removal_has_no_reference_and_a_reference_without_its_level_fails():
    from oxdroop.validation import reference_misses
    arcs, constraints_ = reference_case(None, None)
    assert reference_misses(arcs, constraints_, "Q", 0.0005, HEADER, Flow()) == []
    arcs, constraints_ = reference_case(0.3e-9, None)
    assert "no level Q ends at" in reference_misses(arcs, constraints_, "Q", 0.0005, HEADER, Flow())[0]


# CAPPED TOLERANCE
@pytest.mark.parametrize("value, delay, tolerance", [
    (320 * PS, 320 * PS, 2.0 * PS),  # 1% of the value, 3.2 ps, capped at 2.5% of it over four
    (10 * PS, 320 * PS, 0.25 * PS),  # 0.5% of the clock-to-Q, 1.6 ps, capped at 1 ps over four
    (-40 * PS, 320 * PS, 0.25 * PS),  # a negative hold is capped by its size
    (50 * PS, 100 * PS, 0.3125 * PS),  # just past the time: 2.5% of 50 ps is 1.25 ps
    (30 * PS, 100 * PS, 0.25 * PS)])  # just inside it: 0.75 ps
def test_the_tolerance_is_capped_at_a_quarter_of_the_split_threshold(value, delay, tolerance):
    from oxdroop.sequences import search_tolerance
    assert search_tolerance(value, delay, SPLIT) == pytest.approx(tolerance)
    assert search_tolerance(value, delay, SPLIT) <= search_tolerance(value, delay)


def test_the_early_stop_scales_with_the_cap():
    from oxdroop.sequences import CLOSE, SEARCH_LIMIT, search_tolerance
    search = setup_search()
    assert search.limit == SEARCH_LIMIT == 13
    assert search.close == pytest.approx(CLOSE * search.tolerance / search_tolerance(search.kit, search.delay))
    assert search.tolerance == pytest.approx(search_tolerance(search.kit, search.delay, SPLIT))
