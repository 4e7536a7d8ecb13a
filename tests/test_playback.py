import importlib

import numpy
import pytest

from oxdroop import playback
from oxdroop.config import ROOT, Flow
from oxdroop.kit import Kit, KitError
from oxdroop.liberty.reader import Waveforms, read_waveforms
from oxdroop.playback import PlaybackError, crossing, pwl_points, ramp_times, waveform_at

FRACTIONS = (0.1, 0.5, 0.9)


# INTERPOLATION
def corners_differ():
    """Waveforms on a 3 by 3 grid whose every point and fraction has its own time."""
    index_1 = numpy.array([0.01, 0.1, 0.5])
    index_2 = numpy.array([0.001, 0.004, 0.02])
    times = numpy.zeros((3, 3, 3))
    for i in range(3):
        for j in range(3):
            for f in range(3):
                times[i, j, f] = (10 + 7 * i + 3 * j + 2 * i * j + 20 * f + i * f) * 1e-12
    return Waveforms(index_1, index_2, FRACTIONS, times)


def by_hand(waveforms, i, j, x, y, fraction):
    """Bilinear between the four points around (x, y), written out."""
    x0, x1 = waveforms.index_1[i], waveforms.index_1[i + 1]
    y0, y1 = waveforms.index_2[j], waveforms.index_2[j + 1]
    t = waveforms.times[:, :, fraction]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - u) * (1 - v) * t[i, j] + (1 - u) * v * t[i, j + 1] + u * (1 - v) * t[i + 1, j] + u * v * t[i + 1, j + 1]


@pytest.mark.parametrize("x, y, i, j", [(0.3, 0.01, 1, 1), (0.05, 0.002, 0, 0), (0.2, 0.0015, 1, 0),
                                        (0.02, 0.015, 0, 1)])
def test_crossing_times_are_interpolated_per_fraction_off_the_grid(x, y, i, j):
    waveforms = corners_differ()
    found = waveform_at(waveforms, x, y)
    for fraction in range(3):
        assert found[fraction] == pytest.approx(by_hand(waveforms, i, j, x, y, fraction), rel=1e-12)


def test_interpolation_in_the_last_interval_of_both_axes_uses_the_far_corner():
    waveforms = corners_differ()
    found = waveform_at(waveforms, 0.49, 0.019)
    assert found[2] == pytest.approx(by_hand(waveforms, 1, 1, 0.49, 0.019, 2), rel=1e-12)
    assert found[2] != pytest.approx(by_hand(waveforms, 0, 0, 0.49, 0.019, 2), rel=1e-6)


# WAVEFORMS
def test_a_rising_waveform_reaches_its_rails_along_its_end_segments():
    points = pwl_points(FRACTIONS, [10e-12, 20e-12, 40e-12], True)
    assert points[0] == pytest.approx((7.5e-12, 0.0))
    assert points[-1] == pytest.approx((45e-12, 1.0))
    assert [level for _, level in points] == [0.0, 0.1, 0.5, 0.9, 1.0]


def test_a_falling_waveform_runs_in_time_order_from_the_upper_rail():
    points = pwl_points(FRACTIONS, [40e-12, 20e-12, 10e-12], False)
    assert [level for _, level in points] == [1.0, 0.9, 0.5, 0.1, 0.0]
    assert points[0] == pytest.approx((7.5e-12, 1.0))
    assert points[-1] == pytest.approx((45e-12, 0.0))


@pytest.mark.parametrize("times, rising", [([10e-12, 30e-12, 20e-12], True), ([10e-12, 20e-12, 30e-12], False),
                                           ([10e-12, 10e-12, 30e-12], True)])
def test_a_waveform_that_is_not_monotone_fails(times, rising):
    with pytest.raises(PlaybackError, match="do not"):
        pwl_points(FRACTIONS, times, rising)


def test_an_interpolated_waveform_that_is_not_monotone_fails():
    waveforms = corners_differ()
    times = waveforms.times.copy()
    times[2, 2, 1] = times[2, 2, 2] + 50e-12
    bent = Waveforms(waveforms.index_1, waveforms.index_2, FRACTIONS, times)
    with pytest.raises(PlaybackError, match="do not rise"):
        pwl_points(FRACTIONS, waveform_at(bent, 0.45, 0.018), True)


def test_a_ramp_crosses_each_fraction_in_its_share_of_the_swing():
    for rising in (True, False):
        points = pwl_points(FRACTIONS, ramp_times(FRACTIONS, 60e-12, rising), rising)
        assert points[0][0] == pytest.approx(0.0, abs=1e-24)
        assert points[-1][0] == pytest.approx(60e-12)
        assert crossing(points, 0.5) == pytest.approx(30e-12)
        assert crossing(points, 0.2) == pytest.approx(12e-12 if rising else 48e-12)


# LOADS
def test_drawn_points_lie_above_the_least_load_and_include_the_last_intervals():
    arc = type("Arc", (), {"index_1": numpy.array([0.01, 0.1, 0.5, 1.5]),
                           "index_2": numpy.array([0.0005, 0.002, 0.004, 0.02, 0.08]), "name": "x/A-Y/negative_unate"})
    settings = type("Setup", (), {"count": 6, "seed": 7})
    points = playback.drawn_points(settings, arc, "rise", type("Corner", (), {"name": "tt_025C_1v80"}), 0.005)
    assert len(set(points)) == 6
    assert all(load >= 0.005 for _, load in points)
    assert any(0.5 < slew < 1.5 and 0.02 < load < 0.08 for slew, load in points)
    assert playback.not_played(arc, 0.005) == (0.0005, 0.005)


def test_no_load_above_the_least_fails():
    arc = type("Arc", (), {"index_1": numpy.array([0.01, 0.1]), "index_2": numpy.array([0.0005, 0.002]),
                           "name": "x/A-Y/negative_unate"})
    settings = type("Setup", (), {"count": 6, "seed": 7})
    with pytest.raises(PlaybackError, match="no load of the grid"):
        playback.drawn_points(settings, arc, "rise", type("Corner", (), {"name": "tt_025C_1v80"}), 0.002)


# ECSM GROUPS OF A WRITTEN LIBRARY
LIBRARY = """library ("test") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                rise_transition ("t") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.05", "0.03, 0.06");
%s
                }
            }
        }
    }
}
"""


def group(position, values="0.01, 0.02, 0.03", fractions="0.1, 0.5, 0.9"):
    return (f'                    ecsm_waveform ({position}) {{\n                        index_1 ("{fractions}");\n'
            f'                        values ("{values}");\n                    }}')


def library(tmp_path, groups):
    path = tmp_path / "test.lib"
    path.write_text(LIBRARY % "\n".join(groups))
    return path


def test_waveforms_are_read_in_the_library_time_unit_by_point(tmp_path):
    groups = [group(position, f"{0.01 + position}, {0.02 + position}, {0.03 + position}") for position in range(4)]
    found = read_waveforms(library(tmp_path, groups))
    waveforms = found[("sky130_fd_sc_hd__inv_1", "Y", "A", "negative_unate", "combinational", "rise")]
    assert waveforms.fractions == FRACTIONS
    assert waveforms.times[1, 0, 2] == pytest.approx(2.03e-9)
    assert waveforms.times[0, 1, 0] == pytest.approx(1.01e-9)


@pytest.mark.parametrize("groups, message", [
    ([group(0), group(1), group(2)], "inv_1 A to Y negative_unate combinational has no ecsm_waveform for the "
                                     "points \\[3\\]"),
    ([group(0), group(1), group(2), group(2)], "written twice"),
    ([group(0), group(1), group(2), group(4)], "is not a point"),
    ([group(0), group(1), group(2), group(3, "0.01, abc, 0.03")], "not a number"),
    ([group(0), group(1), group(2), group(3, "0.01, 0.02")], "2 times for 3 fractions"),
    ([group(0), group(1), group(2), group(3, fractions="0.1, 0.5, 0.8")], "fractions"),
])
def test_a_missing_or_garbled_ecsm_group_fails_and_names_its_cell_and_arc(tmp_path, groups, message):
    with pytest.raises(KitError, match=message) as raised:
        read_waveforms(library(tmp_path, groups))
    assert "sky130_fd_sc_hd__inv_1 A to Y" in str(raised.value)


# VERDICTS
def row(predicted, chain, error=""):
    return {"corner": "tt_025C_1v80", "cell": "inv_1", "arc": "inv_1/A-Y/negative_unate", "edge": "rise",
            "check": "chain", "slew": "0.1", "load": "0.01", "receiver_capacitance": "0.004", "state": "none",
            "predicted": predicted, "chain": chain, "error": error}


@pytest.mark.parametrize("predicted, chain, missed", [("0.10606", "0.101", True), ("0.10604", "0.101", False),
                                                      ("0.02201", "0.02", True), ("0.02199", "0.02", False),
                                                      ("0.01799", "0.02", True), ("0.01801", "0.02", False)])
def test_a_playback_row_just_past_its_bound_misses(predicted, chain, missed):
    error, bound = playback.judged(row(predicted, chain), 1e-9, Flow())
    assert (error > bound) == missed


def test_a_failed_playback_row_is_a_miss():
    headers = {"tt_025C_1v80": type("Header", (), {"time_unit": 1e-9})}
    line = [row("", "", "the chain ran out of its window")[column] for column in playback.PLAYBACK_COLUMNS]
    assert playback.misses([line], headers, Flow()) == [
        "inv_1 tt_025C_1v80 inv_1/A-Y/negative_unate rise at slew 0.1 load 0.01: the chain ran out of its window"]


# TABLE CHECK AT THE GRID POINTS
def grid_table(times):
    """One rising table of 2 by 2 points whose delays and transitions are those of the given waveforms."""
    fractions = (0.2, 0.5, 0.8)
    arc = type("Arc", (), {"index_1": numpy.array([0.01, 0.1]), "index_2": numpy.array([0.001, 0.01])})
    delays = numpy.array([[row[1] for row in line] for line in times])
    transitions = numpy.array([[(row[2] - row[0]) / 1e-9 for row in line] for line in times])
    waveforms = Waveforms(arc.index_1, arc.index_2, fractions, numpy.array(times))
    return playback.Table("sky130_fd_sc_hd__inv_1", None, arc, "rise", waveforms, delays, transitions, 0.0)


HEADER = type("Header", (), {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                             "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
                             "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
                             "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
                             "slew_derate_from_library": 1.0, "time_unit": 1e-9})
TIMES = [[[10e-12, 20e-12, 40e-12], [12e-12, 25e-12, 50e-12]],
         [[30e-12, 45e-12, 70e-12], [33e-12, 52e-12, 90e-12]]]


def test_waveforms_that_cross_at_their_tables_pass_the_grid_check():
    assert playback.grid_problems(grid_table(TIMES), HEADER) == []


def test_a_transposed_scaled_or_one_point_off_waveform_fails_the_grid_check():
    table = grid_table(TIMES)
    transposed = Waveforms(table.waveforms.index_1, table.waveforms.index_2, table.waveforms.fractions,
                           table.waveforms.times.transpose(1, 0, 2))
    scaled = Waveforms(table.waveforms.index_1, table.waveforms.index_2, table.waveforms.fractions,
                       table.waveforms.times * 1e-3)
    shifted = table.waveforms.times.copy()
    shifted[1, 0, 1] += 2e-15
    off = Waveforms(table.waveforms.index_1, table.waveforms.index_2, table.waveforms.fractions, shifted)
    for waveforms, count in ((transposed, 2), (scaled, 4), (off, 1)):
        problems = playback.grid_problems(playback.Table(table.cell, None, table.arc, "rise", waveforms, table.delays,
                                                         table.transitions, 0.0), HEADER)
        assert len(problems) == count
    assert "point 1 0" in problems[0]["error"]


# SLOWEST STATES
def states_file(tmp_path, rows, header="corner,cell,arc,edge,point,state,transition_state"):
    path = tmp_path / "states.csv"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def state_table():
    arc = type("Arc", (), {"index_1": numpy.array([0.01, 0.1, 0.5]), "index_2": numpy.array([0.001, 0.004, 0.02]),
                           "name": "x/A-Y/negative_unate", "timing_type": "combinational",
                           "states": ["s0", "s1", "s2", "s3"], "related": "A", "output": "Y"})
    corner = type("Corner", (), {"name": "tt_025C_1v80"})
    return playback.Table("sky130_fd_sc_hd__x", corner, arc, "rise", None, None, None, 0.0)


def grid_rows(states, transitions=None):
    """Each point's state of the largest delay, and of the largest transition (the same where not given)."""
    transitions = transitions or {}
    return [f"tt_025C_1v80,sky130_fd_sc_hd__x,x/A-Y/negative_unate,rise,{i} {j},{states.get((i, j), 0)},"
            f"{transitions.get((i, j), states.get((i, j), 0))}" for i in range(3) for j in range(3)]


def test_the_chain_runs_the_states_slowest_at_the_four_points_around(tmp_path):
    slowest = playback.read_states(states_file(tmp_path, grid_rows({(1, 1): 2, (2, 2): 3, (0, 0): 1})))
    table = state_table()
    assert [number for number, _ in playback.chain_states(table, 0.3, 0.01, slowest)] == [0, 2, 3]
    assert [number for number, _ in playback.chain_states(table, 0.05, 0.002, slowest)] == [0, 1, 2]
    assert [number for number, _ in playback.chain_states(table, 0.05, 0.01, slowest)] == [0, 2]


def test_the_chain_runs_the_states_of_the_largest_transition_too(tmp_path):
    slowest = playback.read_states(states_file(tmp_path, grid_rows({}, {(2, 2): 3, (0, 0): 1})))
    table = state_table()
    assert [number for number, _ in playback.chain_states(table, 0.05, 0.002, slowest)] == [0, 1]
    assert [number for number, _ in playback.chain_states(table, 0.3, 0.01, slowest)] == [0, 3]
    assert [number for number, _ in playback.chain_states(table, 0.3, 0.002, slowest)] == [0]


@pytest.mark.parametrize("rows, header, message", [
    (None, "corner,cell,arc,edge,point", "has the columns"),
    (None, "corner,cell,arc,edge,point,state", "has the columns"),
    (["tt_025C_1v80,sky130_fd_sc_hd__x,x/A-Y/negative_unate,rise,1,0,0"], None, ":2 does not give a point"),
    (["tt_025C_1v80,sky130_fd_sc_hd__x,x/A-Y/negative_unate,rise,1 1,a,0"], None, ":2 does not give a point"),
    (["tt_025C_1v80,sky130_fd_sc_hd__x,x/A-Y/negative_unate,rise,1 1,0,"], None, ":2 does not give a point"),
])
def test_a_garbled_states_file_fails_and_names_its_line(tmp_path, rows, header, message):
    path = states_file(tmp_path, rows or [], header or "corner,cell,arc,edge,point,state,transition_state")
    with pytest.raises(PlaybackError, match=message):
        playback.read_states(path)


def test_missing_slowest_states_fail(tmp_path):
    with pytest.raises(PlaybackError, match="is missing"):
        playback.read_states(tmp_path / "none.csv")
    table = state_table()
    with pytest.raises(PlaybackError, match="holds no slowest states"):
        playback.chain_states(table, 0.3, 0.01, {})
    slowest = playback.read_states(states_file(tmp_path, grid_rows({})[:-1]))
    with pytest.raises(PlaybackError, match="lacks a point around slew 0.3 load 0.01"):
        playback.chain_states(table, 0.3, 0.01, slowest)
    slowest = playback.read_states(states_file(tmp_path, grid_rows({(2, 2): 4})))
    with pytest.raises(PlaybackError, match="names a state"):
        playback.chain_states(table, 0.3, 0.01, slowest)
    slowest = playback.read_states(states_file(tmp_path, grid_rows({}, {(2, 2): 4})))
    with pytest.raises(PlaybackError, match="names a state"):
        playback.chain_states(table, 0.3, 0.01, slowest)


# PLANTED FAULT
def test_the_ns_as_ps_patch_reads_every_waveform_a_thousand_times_too_fast(tmp_path):
    from support import planted
    sample = ROOT / "doc" / "samples" / "oxdroop_hd__tt_025C_1v80.lib"
    key = ("sky130_fd_sc_hd__clkbuf_8", "X", "A", "positive_unate", "combinational", "rise")
    right = read_waveforms(sample)[key]
    with planted(tmp_path, "playback_ns_as_ps.patch"):
        wrong = importlib.import_module("planted.liberty.reader").read_waveforms(sample)[key]
    assert wrong.times == pytest.approx(right.times * 1e-3, rel=1e-12)

    flow, kit = Flow(), Kit()
    corner = flow.corner("tt_025C_1v80")
    table = next(item for item in playback.written_tables(playback.setup_of(flow, kit, corner), corner, sample)
                 if item.cell == key[0] and item.edge == "rise")
    assert playback.grid_problems(table, kit.header(corner.name)) == []
    table.waveforms = wrong
    assert len(playback.grid_problems(table, kit.header(corner.name))) == right.times.shape[0] * right.times.shape[1]
