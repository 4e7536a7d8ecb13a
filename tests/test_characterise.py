import importlib
from types import SimpleNamespace

import numpy
import pytest

from oxdroop import tables
from oxdroop.arcs import DISABLE, Arc, State
from oxdroop.bench import reduce
from oxdroop.bench.work import Edge, Result
from oxdroop.planning import heldout_points
from oxdroop.tables import TableError, ecsm_times, readback_miss, slowest, slowest_waveform, wrong_direction
from oxdroop.validation import convergence_rows, table_error
from support import planted

SUPPLY = 1.8
PS = 1e-12


def edge(input_time, start, rising_output, input_rising=True, length=100 * PS):
    crossings = start + numpy.arange(1, 100) / 100.0 * length
    if not rising_output:
        crossings = crossings[::-1].copy()
    return Edge(input_rising, rising_output, input_time, tuple(crossings))


def run(delay_rise, delay_fall):
    return Result(SUPPLY, (edge(0.0, delay_rise - 50 * PS, True),
                           edge(0.0, delay_fall - 50 * PS, False, input_rising=False)))


def figures(item):
    return item.crossings[49] - item.input_time, 0.0


# SLOWEST SIDE STATE
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_is_picked_in_either_order(order):
    runs = [run(100 * PS, 300 * PS), run(200 * PS, 150 * PS)]
    runs = [runs[index] for index in order]
    found = slowest(runs, True, figures)
    assert found.delay == pytest.approx(200 * PS, abs=1e-3 * PS)
    assert runs[found.delay_state].edges[0].crossings[49] == pytest.approx(200 * PS, abs=1e-3 * PS)
    found = slowest(runs, False, figures)
    assert found.delay == pytest.approx(300 * PS, abs=1e-3 * PS)


def shaped(delay, length):
    """A rising output whose 50% crossing lies at the delay and whose 1% to 99% swing takes the length."""
    return Result(SUPPLY, (edge(0.0, delay - 0.5 * length, True, length=length),))


def falling(delay, length):
    """A falling output whose 50% crossing lies at the delay and whose 99% to 1% swing takes the length."""
    return Result(SUPPLY, (edge(0.0, delay - 0.5 * length, False, length=length),))


def slopes(item):
    return item.crossings[49] - item.input_time, abs(item.crossings[79] - item.crossings[19])


LEVELS = (0.2, 0.8, 0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_table_takes_its_own_slowest_state_in_either_order(order):
    # The first state is 0.1 ps slower and 10 ps faster to swing, so the delay and the transition take different states.
    runs = [shaped(200.1 * PS, 50 * PS), shaped(200 * PS, 60 * PS)]
    runs = [runs[index] for index in order]
    found = slowest(runs, True, slopes)
    assert found.delay == pytest.approx(200.1 * PS, abs=1e-3 * PS)
    assert found.transition == pytest.approx(0.6 * 60 * PS, abs=1e-3 * PS)
    assert found.delay_state == order.index(0)
    assert found.transition_state == order.index(1)


# A hand calculation on two states. The first crosses 50% at 210 ps and swings in 50 ps (20% to 80%: 30 ps), the second
# crosses at 200 ps and swings in 60 ps (36 ps). The delay table takes 210 ps and the transition table 36 ps.
# After 50% the first is the later: 80% at 225 ps, 90% at 230 ps. Before it the latest times are 195 ps at 20% and
# 190 ps at 10%, drawn away from 210 ps by (210 - (225 - 36)) / (210 - 195) = 1.4, to 189 ps and 182 ps.
# The second state's waveform moved 10 ps to cross at 210 ps would lie later after 50%: 228 ps at 80% and 234 ps at 90%.
HAND_FRACTIONS = [0.1, 0.2, 0.5, 0.8, 0.9]
HAND_RISING = [182.0, 189.0, 210.0, 225.0, 230.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_ecsm_waveform_follows_the_latest_crossings_in_either_order(order):
    runs = [shaped(210 * PS, 50 * PS), shaped(200 * PS, 60 * PS)]
    runs = [runs[index] for index in order]
    waveform = slowest_waveform(slowest(runs, True, slopes), HAND_FRACTIONS, 1e-12, LEVELS)
    assert waveform == pytest.approx(HAND_RISING, abs=0.02)
    assert waveform[2] == pytest.approx(210.0, abs=1e-9) and waveform[3] - waveform[1] == pytest.approx(36.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_falling_ecsm_waveform_follows_the_latest_crossings_in_either_order(order):
    # The same two states falling: 80% before the 50% crossing, 20% after it.
    runs = [falling(210 * PS, 50 * PS), falling(200 * PS, 60 * PS)]
    runs = [runs[index] for index in order]
    waveform = slowest_waveform(slowest(runs, False, slopes), HAND_FRACTIONS, 1e-12, LEVELS)
    assert waveform == pytest.approx(HAND_RISING[::-1], abs=0.02)


def test_one_state_gives_its_own_waveform():
    waveform = slowest_waveform(slowest([shaped(200.1 * PS, 60 * PS)], True, slopes), [0.2, 0.5, 0.8], 1e-12, LEVELS)
    assert waveform == pytest.approx([182.1, 200.1, 218.1], abs=0.02)


# EDGE DIRECTION AGAINST THE SENSE
def test_output_against_sense_fails():
    arc = Arc("cell", "Y", "A", "negative_unate", [State({"B": 0}, "negative_unate")],
              numpy.array([1.0, 2.0]), numpy.array([1.0, 2.0]))
    assert wrong_direction(arc, [run(100 * PS, 100 * PS)])
    arc.sense = "positive_unate"
    assert not wrong_direction(arc, [run(100 * PS, 100 * PS)])


# HELD-OUT POINTS
def test_heldout_points_cover_first_and_last_interval_off_grid():
    index_1 = numpy.array([0.01, 0.05, 0.2, 1.5])
    index_2 = numpy.array([0.0005, 0.002, 0.01, 0.1])
    points = heldout_points(index_1, index_2, 6, 1808, "clkbuf_8/A-X")
    assert len(points) == 6
    assert index_1[-2] < points[0][0] < index_1[-1] and index_2[-2] < points[0][1] < index_2[-1]
    assert index_1[0] < points[1][0] < index_1[1] and index_2[0] < points[1][1] < index_2[1]
    for slew, load in points:
        assert slew not in index_1 and load not in index_2
    assert points == heldout_points(index_1, index_2, 6, 1808, "clkbuf_8/A-X")
    assert points != heldout_points(index_1, index_2, 6, 1809, "clkbuf_8/A-X")


def test_table_error_bound_is_the_larger_of_percent_and_time():
    error, bound = table_error(0.103, 0.100, 5.0, 0.002)
    assert error == pytest.approx(0.003) and bound == pytest.approx(0.005)
    error, bound = table_error(0.0115, 0.010, 5.0, 0.002)
    assert bound == pytest.approx(0.002) and error < bound
    error, bound = table_error(0.0121, 0.010, 5.0, 0.002)
    assert error > bound


# ECSM READ-BACK
def test_ecsm_times_are_measured_from_the_input_threshold():
    item = edge(10 * PS, 20 * PS, True)
    times = ecsm_times(item, [0.05, 0.5, 0.95], SUPPLY, 1e-9)
    assert times == pytest.approx([(25 - 10) * 1e-3, (70 - 10) * 1e-3, (115 - 10) * 1e-3])


def test_ecsm_read_back_catches_fractions_of_another_supply(monkeypatch):
    item = edge(0.0, 0.0, True)
    nominal = 1.80
    dropped = 1.74
    original = reduce.fraction_time

    def normalised_to_nominal(crossings, fraction):
        return original(crossings, fraction * nominal / dropped)

    monkeypatch.setattr(tables, "fraction_time", normalised_to_nominal)
    with pytest.raises(TableError, match="reads back"):
        ecsm_times(item, [0.5], dropped, 1e-9)


@pytest.mark.parametrize("share, misses", [(1.0011, True), (1.0009, False), (0.9989, True), (0.9991, False)],
                         ids=["just past above", "just inside above", "just past below", "just inside below"])
def test_ecsm_read_back_limit_is_a_thousandth_of_the_level(share, misses):
    fraction, supply = 0.3, 1.77
    miss = readback_miss(fraction, fraction * supply * share, supply)
    assert bool(miss) == misses
    if misses:
        assert "1.770000 V supply" in miss


def test_ecsm_read_back_passes_on_the_run_supply():
    item = edge(0.0, 0.0, False)
    assert len(ecsm_times(item, [0.05, 0.95], 1.28, 1e-9)) == 2


def patched_tables(tmp_path, patch):
    """The product's tables module from a copy of the package with a planted fault applied."""
    with planted(tmp_path, patch):
        return importlib.import_module("planted.tables")


def test_the_planted_nominal_vdd_fault_is_caught_by_the_read_back_at_a_step(tmp_path):
    planted = patched_tables(tmp_path, "ecsm_nominal_vdd.patch")
    item = edge(0.0, 0.0, True)
    with pytest.raises(planted.TableError, match="reads back"):
        planted.ecsm_times(item, [0.05, 0.5, 0.95], 1.77, 1e-9, 1.80)
    assert len(planted.ecsm_times(item, [0.05, 0.5, 0.95], 1.80, 1e-9, 1.80)) == 3


# STEP CONVERGENCE
PS_HEADER = SimpleNamespace(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                            slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
                            input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
                            output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
                            slew_derate_from_library=1.0, time_unit=PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_convergence_compares_each_table_with_the_tight_run_of_its_own_state(order):
    states = [State({"B": 0}, "positive_unate"), State({"B": 1}, "positive_unate")]
    arc = Arc("cell", "Y", "A", "positive_unate", states, numpy.array([0.01]), numpy.array([0.001]))
    arc.tables = {"cell_rise": numpy.array([[200.1]]), "rise_transition": numpy.array([[36.0]])}
    # The first run is the slower in delay and the second in transition, in the state order given.
    arc.slowest = {"rise": numpy.array([[order[0]]])}
    arc.slowest_transition = {"rise": numpy.array([[order[1]]])}
    plan = SimpleNamespace(header=PS_HEADER, flow=SimpleNamespace(
        bench={"convergence_tolerance_pct": 1.0, "convergence_tolerance_ps": 0.5}))
    owners = [(arc, 0, 0, order[0]), (arc, 0, 0, order[1])]
    rows = convergence_rows(plan, owners, [shaped(200.1 * PS, 50 * PS), shaped(200 * PS, 60 * PS)])
    assert sorted((row["table"], round(row["tight"], 3), round(row["difference"], 3)) for row in rows) == \
        [("cell_rise", 200.1, 0.0), ("rise_transition", 36.0, 0.0)]


# A DISABLE ARC'S STATES
def disable_run(delay, rising=True):
    edge = Edge(False, rising, 0.0, off_time=delay, driven_current=-1e-3 if rising else 1e-3)
    return Result(SUPPLY, (edge,))


def test_a_disable_arc_keeps_the_state_of_the_largest_delay_for_its_transition():
    # Two states give the rise and the second is slower; a disable run has no transition, so all tie at zero.
    states = [State({"A": 0}, "positive_unate", "rise"), State({"A": 0, "B": 1}, "positive_unate", "rise"),
              State({"A": 1}, "positive_unate", "fall")]
    arc = Arc("cell", "Z", "TE_B", "positive_unate", states, numpy.array([0.01]), numpy.array([0.001]),
              timing_type=DISABLE)
    tables.fill_arc(arc, {(0, 0): [disable_run(100 * PS), disable_run(120 * PS), disable_run(90 * PS, False)]},
                    PS_HEADER, [0.5])
    assert not arc.errors
    assert arc.tables["cell_rise"][0, 0] == pytest.approx(120.0)
    assert int(arc.slowest["rise"][0, 0]) == 1
    assert int(arc.slowest_transition["rise"][0, 0]) == 1
    assert tables.slowest_states(arc, [(0, 0)]) == [1, 2]
