from types import MappingProxyType, SimpleNamespace

import numpy
import pytest

from oxdroop.arcs import DISABLE, ENABLE, ArcError, State, cell_arcs
from oxdroop.arcs.combinational import combinational_arcs
from oxdroop.arcs.three_state import hold_level, three_state_arcs, wrong_direction
from oxdroop.bench.work import Edge, Result
from oxdroop.config import Flow
from oxdroop.kit import Kit
from oxdroop.liberty import writer
from oxdroop.tables import TableError
from oxdroop.validation import disable_miss, extrapolated

KIT = Kit("sky130_fd_sc_hd")
TT = "tt_025C_1v80"


def ebufn_arcs(corner=TT):
    return cell_arcs(KIT, Flow().corner(corner), "ebufn_4", {})[1]


def by_type(arcs, timing_type):
    return next(arc for arc in arcs if arc.timing_type == timing_type)


# ARCS FROM THE KIT'S STRINGS
@pytest.mark.parametrize("corner", [TT, "ss_n40C_1v28"])
def test_ebufn_arcs_take_the_kit_senses(corner):
    arcs = ebufn_arcs(corner)
    kit_cell = KIT.cell(corner, "ebufn_4")
    ours = sorted((arc.related, arc.sense, arc.timing_type) for arc in arcs)
    kit = sorted((timing.related_pin, timing.timing_sense, timing.timing_type) for timing in kit_cell.timing["Z"])
    assert ours == kit


def test_enable_and_disable_states_give_one_edge_each():
    arcs = ebufn_arcs()
    enable, disable = by_type(arcs, ENABLE), by_type(arcs, DISABLE)
    assert [(state.assignment, state.edge) for state in enable.states] == [({"A": 0}, "fall"), ({"A": 1}, "rise")]
    # Liberty's 0 to Z is the rise table of a disable arc, so A low gives rise.
    assert [(state.assignment, state.edge) for state in disable.states] == [({"A": 0}, "rise"), ({"A": 1}, "fall")]
    assert [hold_level(enable, state) for state in enable.states] == [1, 0]
    assert [hold_level(disable, state) for state in disable.states] == [1, 0]


def test_data_arc_keeps_only_the_enabled_states():
    data = [arc for arc in ebufn_arcs() if arc.related == "A"]
    assert len(data) == 1 and data[0].states == [State({"TE_B": 0}, "positive_unate")]


def pin(direction, function=None, three_state=None):
    return SimpleNamespace(direction=direction, function=function, three_state=three_state)


def synthetic(three_state, function="A"):
    pins = {"A": pin("input"), "EN": pin("input"), "Z": pin("output", function, three_state)}
    return SimpleNamespace(name="sky130_fd_sc_hd__nokit_1", pins=MappingProxyType(pins), ff=None)


class GridKit:
    def load_grid(self, corner, cell, output, related):
        return numpy.array([0.01, 0.1]), numpy.array([0.001, 0.01])


def test_an_active_high_enable_reverses_both_senses():
    arcs = three_state_arcs(GridKit(), SimpleNamespace(name=TT, family=TT), synthetic("!EN"), {})
    assert [(arc.timing_type, arc.sense) for arc in arcs] == [(ENABLE, "positive_unate"), (DISABLE, "negative_unate")]
    data = combinational_arcs(GridKit(), SimpleNamespace(name=TT, family=TT), synthetic("!EN"), {})
    assert [state.assignment for state in data[0].states] == [{"EN": 1}]


def test_a_non_unate_three_state_string_fails():
    with pytest.raises(ArcError, match="non_unate"):
        three_state_arcs(GridKit(), SimpleNamespace(name=TT, family=TT), synthetic("EN ^ A"), {})


def test_a_garbled_three_state_string_fails():
    with pytest.raises(ArcError, match="three_state"):
        three_state_arcs(GridKit(), SimpleNamespace(name=TT, family=TT), synthetic("EN &"), {})


# EDGE DIRECTION
def disable_result(output_rising, current):
    return Result(1.8, (Edge(True, output_rising, 0.0, off_time=1e-11, driven_current=current),))


def test_disable_current_of_the_wrong_sign_fails():
    disable = by_type(ebufn_arcs(), DISABLE)
    good = [disable_result(True, -5e-4), disable_result(False, 2e-4)]
    assert not wrong_direction(disable, good)
    assert wrong_direction(disable, [disable_result(True, 5e-4), disable_result(False, 2e-4)])
    assert wrong_direction(disable, [disable_result(True, -5e-4), disable_result(False, -2e-4)])


def test_enable_edge_against_its_state_fails():
    enable = by_type(ebufn_arcs(), ENABLE)
    rising = Result(1.8, (Edge(False, True, 0.0, tuple(numpy.linspace(1e-11, 2e-11, 99))),))
    falling = Result(1.8, (Edge(False, False, 0.0, tuple(numpy.linspace(2e-11, 1e-11, 99))),))
    assert not wrong_direction(enable, [falling, rising])
    assert len(wrong_direction(enable, [rising, falling])) == 2


# SECOND METHOD
def test_extrapolation_to_zero_resistance():
    resistances = [25.0, 50.0, 100.0, 200.0]
    delays = [48.87 + 0.008 * r + 1e-6 * r * r for r in resistances]
    assert extrapolated(resistances, delays) == pytest.approx(48.87)


@pytest.mark.parametrize("resistances, delays", [([25.0, 50.0], [1.0, 2.0]), ([25.0, 50.0, 100.0], [1.0, 2.0]),
                                                 ([25.0, 50.0, 100.0], [1.0, numpy.nan, 2.0])])
def test_extrapolation_of_too_few_or_garbled_runs_fails(resistances, delays):
    with pytest.raises(TableError):
        extrapolated(resistances, delays)


BOUND = (5.0, 0.002)  # percent and ns


@pytest.mark.parametrize("table", [0.05249, 0.04751])
def test_second_method_just_inside_the_bound_passes_above_and_below(table):
    assert disable_miss(table, 0.05, -0.0929, *BOUND) is None


@pytest.mark.parametrize("table", [0.05251, 0.04749])
def test_second_method_just_past_the_bound_fails_above_and_below(table):
    assert "over" in disable_miss(table, 0.05, -0.0929, *BOUND)


def test_second_method_catches_a_factor_of_two_and_a_swap():
    rise, fall = 0.1219, -0.0929  # run of the three-state study at tt, slew 1.5 ns
    assert disable_miss(2 * rise, rise, fall, *BOUND)
    assert disable_miss(fall, rise, rise, *BOUND)
    assert disable_miss(rise, rise, fall, *BOUND) is None


def test_point_that_cannot_tell_a_swap_fails():
    assert "a swap would pass" in disable_miss(0.0489, 0.0489, 0.0490, *BOUND)


# LIBERTY
def ebufn_model():
    arcs = ebufn_arcs()
    for arc in arcs:
        shape = (len(arc.index_1), len(arc.index_2))
        for number, name in enumerate(arc.table_names):
            arc.tables[name] = numpy.full(shape, 0.1 * (number + 1))
        if arc.has_ecsm:
            for edge in ("rise", "fall"):
                times = [0.01 * k for k in range(1, 4)]
                arc.ecsm[edge] = [[times if edge == "rise" else times[::-1]] * shape[1] for _ in range(shape[0])]
    capacitance = {"A": {"rise": 2e-15, "fall": 2e-15}, "TE_B": {"rise": 6e-15, "fall": 6e-15},
                   "Z": {"rise": 9e-15, "fall": 8e-15}}
    return SimpleNamespace(kit_cell=KIT.cell(TT, "ebufn_4"), arcs=arcs, capacitance=capacitance)


def timing_group(text, timing_type):
    start = text.rindex("timing () {", 0, text.index(f'timing_type : "{timing_type}"'))
    return text[start:text.index("\n            }\n", start)]


def test_enable_tables_land_under_their_own_names():
    text = "\n".join(writer.cell_lines(ebufn_model(), [0.1, 0.5, 0.9]))
    group = timing_group(text, ENABLE)
    rise = group[group.index("cell_rise"):group.index("cell_fall")]
    fall = group[group.index("cell_fall"):group.index("rise_transition")]
    assert '"0.1, 0.1' in rise and '"0.2, 0.2' in fall
    assert "ecsm_waveform" in group


def test_disable_arc_has_scalar_zero_transitions_and_no_ecsm():
    text = "\n".join(writer.cell_lines(ebufn_model(), [0.1, 0.5, 0.9]))
    group = timing_group(text, DISABLE)
    assert 'rise_transition ("scalar")' in group and 'fall_transition ("scalar")' in group
    assert "ecsm_waveform" not in group and 'timing_sense : "positive_unate"' in group


def test_three_state_output_carries_its_capacitance():
    text = "\n".join(writer.cell_lines(ebufn_model(), [0.1, 0.5, 0.9]))
    z = text[text.index('pin ("Z")'):]
    assert "capacitance : 0.0085;" in z and 'three_state : "(TE_B)";' in z


def test_three_state_output_without_a_capacitance_fails():
    model = ebufn_model()
    del model.capacitance["Z"]
    with pytest.raises(writer.LibertyError, match="pin Z has no measured capacitance"):
        writer.cell_lines(model, [0.1, 0.5, 0.9])


def pull_results(arc, delays_by_state, currents_by_state):
    from oxdroop.validation import PULL_RESISTANCES
    owners, results = [], []
    for state_index, (delay, current) in enumerate(zip(delays_by_state, currents_by_state)):
        for resistance in PULL_RESISTANCES:
            owners.append((arc, state_index, resistance))
            results.append(Result(1.8, (Edge(True, True, 1e-10, off_time=1e-10 + (delay + 1e-6 * resistance) * 1e-9,
                                             driven_current=current),)))
    return owners, results


def second_method_rows(delays, currents):
    from oxdroop.validation import disable_rows
    disable = by_type(ebufn_arcs(), DISABLE)
    shape = (len(disable.index_1), len(disable.index_2))
    disable.tables = {"cell_rise": numpy.full(shape, 0.1219), "cell_fall": numpy.full(shape, -0.0929)}
    flow = Flow()
    plan = SimpleNamespace(header=KIT.header(TT), flow=flow)
    owners, results = pull_results(disable, delays, currents)
    return {row["table"]: row for row in disable_rows(plan, owners, results)}


def test_second_method_reads_each_edge_from_the_sign_of_its_current():
    rows = second_method_rows([0.1219, -0.0929], [-5e-4, 2e-4])
    assert rows["cell_rise"]["second"] == pytest.approx(0.1219) and rows["cell_rise"]["miss"] is None
    assert rows["cell_fall"]["second"] == pytest.approx(-0.0929) and rows["cell_fall"]["miss"] is None


def test_second_method_catches_states_mapped_to_the_wrong_edge():
    # The pull-down's current but the pull-up's delay in state 0: the tables no longer agree.
    rows = second_method_rows([-0.0929, 0.1219], [-5e-4, 2e-4])
    assert rows["cell_rise"]["miss"] and rows["cell_fall"]["miss"]


def test_second_method_with_a_failed_run_fails_both_rows():
    from oxdroop.validation import disable_rows
    disable = by_type(ebufn_arcs(), DISABLE)
    owners, results = pull_results(disable, [0.1219, -0.0929], [-5e-4, 2e-4])
    results[0] = Result(error="p: no crossing")
    rows = disable_rows(SimpleNamespace(header=KIT.header(TT), flow=Flow()), owners, results)
    assert [row["error"] for row in rows] == ["p: no crossing", "p: no crossing"]


def test_three_state_with_two_data_inputs():
    cell = synthetic("EN", function="A & B")
    cell.pins = MappingProxyType({**cell.pins, "B": pin("input")})
    enable, disable = three_state_arcs(GridKit(), SimpleNamespace(name=TT, family=TT), cell, {})
    assert [(state.assignment, state.edge) for state in enable.states] == [
        ({"A": 0, "B": 0}, "fall"), ({"A": 0, "B": 1}, "fall"), ({"A": 1, "B": 0}, "fall"), ({"A": 1, "B": 1}, "rise")]
    data = combinational_arcs(GridKit(), SimpleNamespace(name=TT, family=TT), cell, {})
    assert [(arc.related, [state.assignment for state in arc.states]) for arc in data] == [
        ("A", [{"B": 1, "EN": 0}]), ("B", [{"A": 1, "EN": 0}])]


# LOAD INDEX AS OPENSTA READS IT
KIT_EXTERNAL = [0.0004999, 0.00137856, 0.00380133, 0.0104817, 0.0289017, 0.0796917, 0.219736]  # 0.0057039... less 0.005204


def table_indices(text, timing_type):
    """index_2 of each indexed table of the timing group, by table name."""
    group = timing_group(text, timing_type)
    found = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if f'{name} ("oxdroop_' in group:
            start = group.index(f'{name} ("oxdroop_')
            line = group[group.index("index_2", start):].split("\n")[0]
            found[name] = [float(value) for value in line.split('"')[1].split(",")]
    return found


def test_three_state_grid_is_the_kits_external_loads():
    for arc in ebufn_arcs():
        assert arc.index_2 == pytest.approx(KIT_EXTERNAL, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(9.7e-15, 9.4e-15), (3.1e-15, 2.9e-15)], ids=["above the kit", "below the kit"])
def test_three_state_index_is_the_external_load_plus_the_written_capacitance(rise, fall):
    model = ebufn_model()
    model.capacitance["Z"] = {"rise": rise, "fall": fall}
    text = "\n".join(writer.cell_lines(model, [0.1, 0.5, 0.9]))
    for timing_type in ("combinational", ENABLE, DISABLE):
        indices = table_indices(text, timing_type)
        assert set(indices) >= {"cell_rise", "cell_fall"}
        for name, index in indices.items():
            own = (rise if "rise" in name else fall) / 1e-12
            assert index == pytest.approx([load + own for load in KIT_EXTERNAL], abs=1e-12), (timing_type, name)
    first = table_indices(text, ENABLE)["cell_rise"][0]
    assert (first > 0.0057039) == (rise > 5.204e-15)
    assert f"max_capacitance : {writer.number(KIT_EXTERNAL[-1] + max(rise, fall) / 1e-12)};" in text


def hand_pin(capacitance=0.005204, rise=None, fall=None, three_state="(TE_B)"):
    return SimpleNamespace(name="sky130_fd_sc_hd__nokit_1", pins={"Z": SimpleNamespace(
        three_state=three_state, capacitance=capacitance, rise_capacitance=rise, fall_capacitance=fall)})


def test_external_loads_of_a_hand_index():
    from oxdroop.kit import external_loads, kit_load
    index = numpy.array([0.0057039, 0.0100000, 0.2249400])
    assert external_loads(hand_pin(), "Z", index) == pytest.approx([0.0004999, 0.004796, 0.219736], abs=1e-12)
    assert external_loads(hand_pin(three_state=None), "Z", index) is index
    assert kit_load(hand_pin(), "Z", 0.0004999) == pytest.approx(0.0057039, abs=1e-12)
    assert external_loads(hand_pin(), "Z", numpy.array([0.005204, 0.01]))[0] == 0.0


def test_a_kit_index_below_the_pin_capacitance_fails():
    from oxdroop.kit import KitError, external_loads
    with pytest.raises(KitError, match="load index value 0.0052039 lies below the pin's capacitance 0.005204"):
        external_loads(hand_pin(), "Z", numpy.array([0.0052039, 0.01]))


@pytest.mark.parametrize("rise, fall", [(0.0047, 0.0043), (0.0043, 0.0047)])
def test_a_kit_pin_with_unequal_edge_capacitances_fails(rise, fall):
    from oxdroop.kit import KitError, external_loads
    with pytest.raises(KitError, match="rise and fall tables would hold different external loads"):
        external_loads(hand_pin(None, rise, fall), "Z", numpy.array([0.0057039, 0.01]))


def test_a_three_state_run_puts_the_external_load_on_z():
    from oxdroop.planning import point_request
    kit_cell = KIT.cell(TT, "ebufn_4")
    for arc in ebufn_arcs():
        request = point_request(arc, kit_cell, arc.states[0], 0.01, 0.0004999, KIT.header(TT), "t")
        assert request.params["cload_z"] == pytest.approx(0.4999e-15, abs=1e-24)


def test_a_negative_load_is_never_simulated():
    from oxdroop.planning import PlanError, point_request
    arc = ebufn_arcs()[0]
    point_request(arc, KIT.cell(TT, "ebufn_4"), arc.states[0], 0.01, 0.0, KIT.header(TT), "t")
    with pytest.raises(PlanError, match="a load of -1e-06 would put a negative capacitor on Z"):
        point_request(arc, KIT.cell(TT, "ebufn_4"), arc.states[0], 0.01, -1e-6, KIT.header(TT), "t")
