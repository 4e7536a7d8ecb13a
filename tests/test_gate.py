import json
import math
from types import SimpleNamespace

import numpy
import pytest

from oxdroop import gate as release_gate
from oxdroop.liberty import writer
from oxdroop.arcs import DISABLE, cell_arcs
from oxdroop.config import Flow, full_name
from oxdroop.kit import Kit, kit_load
from oxdroop.playback import PLAYBACK_COLUMNS, RECEIVER_COLUMNS
from oxdroop.proof import MAPPING_COLUMNS, PATH_COLUMNS
from oxdroop.refine import COLUMNS as MIDPOINT_COLUMNS, midpoint_sites
from oxdroop.gate import ReleaseError, cell_medians, gate, pending_keys, worst
from oxdroop.sweep import delay_columns, every_supply, sweep_points
from support import write_reference

CELL = "sky130_fd_sc_hd__a221oi_2"
ROWS = release_gate.pending_rows


# WORST ROW
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_largest_share_of_its_bound_in_either_order(order):
    rows = [{"error": 3.0, "bound": 10.0}, {"error": 1.5, "bound": 2.0}]
    rows = [rows[index] for index in order]
    assert worst(rows)["error"] == 1.5


def test_worst_prefers_a_failed_run():
    rows = [{"error": 9.0, "bound": 10.0}, {"error": "no crossing", "bound": ""}]
    assert worst(rows)["error"] == "no crossing"


# KIT MEDIANS FROM SIGNOFF'S REFERENCE FILE
def test_cell_medians_per_cell(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [
        ("a", 110, 100), ("a", 95, 100), ("a", 130, 100), ("b", 100, 100), ("b", 101, 100), ("b", 150, 100)])
    medians = cell_medians(path, "tt")
    assert medians[("a", "tt")] == (3, pytest.approx(10.0))
    assert medians[("b", "tt")] == (3, pytest.approx(1.0))


def test_cell_medians_fail_on_missing_columns(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,own\nx,A-Y,3\n")
    with pytest.raises(ReleaseError, match="columns"):
        cell_medians(path, "tt")


def test_cell_medians_scale_by_the_kit_magnitude(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [("a", -9, -10), ("a", -12, -10), ("a", -10, -10)])
    assert cell_medians(path, "tt")[("a", "tt")] == (3, pytest.approx(10.0))


def test_cell_medians_fail_on_a_garbled_number(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [("a", "ten", 100)])
    with pytest.raises(ValueError):
        cell_medians(path, "tt")


# KIT MEDIAN LIMIT
class Measured:
    errors = []


def test_median_just_past_the_limit_less_the_agreement_is_left_out():
    assert release_gate.median_failures(Measured(), (196, 10.0), 10.0)
    assert release_gate.median_failures(Measured(), (196, 9.991), 10.0)
    assert not release_gate.median_failures(Measured(), (196, 9.99), 10.0)


def test_missing_median_is_left_out():
    assert release_gate.median_failures(Measured(), None, 10.0) == ["signoff gave no kit median"]


class Model:
    def __init__(self, heldout_error, convergence_difference):
        self.errors = []
        self.heldout = [{"arc": "clkbuf_8/A-X", "table": "cell_rise", "slew": 0.1, "load": 0.01,
                         "error": heldout_error, "bound": 0.002}]
        self.convergence = [{"arc": "clkbuf_8/A-X", "table": "cell_rise", "point": [0, 0],
                             "difference": convergence_difference, "bound": 0.0001}]
        self.disable = []
        self.constraint_heldout = []
        self.constraint_second = []
        self.midpoints = []
        self.playback = []
        self.paths = []


def test_heldout_error_just_past_its_bound_is_left_out():
    assert release_gate.gate_failures(Model(0.00201, 0.0))
    assert not release_gate.gate_failures(Model(0.00199, 0.0))


def test_convergence_difference_just_past_its_bound_is_left_out():
    assert release_gate.gate_failures(Model(0.0, 0.000101))
    assert not release_gate.gate_failures(Model(0.0, 0.000099))


def test_missing_validation_is_left_out():
    model = Model(0.0, 0.0)
    model.heldout = []
    assert release_gate.gate_failures(model) == ["held-out or convergence sample missing"]


# RELEASE GATE ON STORED FIGURES
CLKBUF = "sky130_fd_sc_hd__clkbuf_8"
TT, SS = "tt_025C_1v80", "ss_n40C_1v28"
EBUFN = "sky130_fd_sc_hd__ebufn_4"
MEDIANS = {(CLKBUF, TT): 103, (CELL, TT): 118, (CLKBUF, SS): 111, (CELL, SS): 112, (EBUFN, TT): 104, (EBUFN, SS): 113}
STEPS = {"tt_025C_1v77": TT, "ss_n40C_1v25": SS}  # the ci scope's steps and their families
PENDING = (f"oxdroop_hd-ci:liberty:{CELL}/{TT}/present   kit median 18.00%\n"
           f"oxdroop_hd-ci:liberty:{SS}/present   no cell passed; clkbuf_8 kit median 11.00%; "
           f"a221oi_2 kit median 12.00%\n"
           f"oxdroop_hd-ci:liberty:{CELL}/tt_025C_1v77/present   kit median 18.00% at {TT}\n"
           f"oxdroop_hd-ci:liberty:ss_n40C_1v25/present   no cell passed; clkbuf_8 kit median 11.00% at {SS}; "
           f"a221oi_2 kit median 12.00% at {SS}\n")
KIT = Kit("sky130_fd_sc_hd")
UNITS = {TT: 1e-9, SS: 1e-9}  # the hd headers' time unit in s
PATH_ROW = f"{TT},1,u1,u2,rise,fall,u1:clkbuf_8 u2:clkbuf_8,,1.0,1.02,-1.96,10.0,"


def write_library(path, cells):
    corner = Flow().corner(path.parent.name)
    header = writer.header_lines(f"oxdroop_hd__{corner.name}", corner, KIT.header(corner.family), {})
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header) + "\n" + "".join(f'    cell ("{cell}") {{\n    }}\n' for cell in cells) + "}\n")


def measured_at(cell, corner):
    """A cell is measured at a step only where its family base met the kit median (MEDIANS below 110)."""
    return corner not in STEPS or MEDIANS[(cell, STEPS[corner])] <= 110


def write_rows(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([",".join(header)] + [",".join(map(str, row)) for row in rows]) + "\n")


def sweep_delays(flow, corner, bump=0.0):
    delays = []
    for drop, _ in every_supply(flow, corner):
        x = drop / 10.0
        delays.append(repr(100e-12 * math.exp(0.01 * x + 0.0005 * x * x + (bump if drop == 30 else 0.0))))
    return delays


def build(tmp_path, monkeypatch, cells, released, pending_text):
    scope = Flow.scope

    def some_cells(flow, name):
        found, corners = scope(flow, name)
        return [cell for cell in found if full_name(cell) in cells], corners

    monkeypatch.setattr(Flow, "scope", some_cells)

    # The figures below are written on the kit's grids, whatever grids flow.toml commits.
    start = Flow.__init__

    def kit_grids(flow, *arguments):
        start(flow, *arguments)
        flow.refined = {}
        flow.data["scope"]["ci"]["limited"] = {}
    monkeypatch.setattr(Flow, "__init__", kit_grids)
    flow = Flow()
    out = tmp_path / "ci"
    heldout, convergence, reference, derates, disable = [], [], {TT: [], SS: []}, [], []
    three_state, dcalc, playback = {TT: [], SS: []}, [], []
    for corner in (TT, SS, *STEPS):
        for cell in cells:
            if not measured_at(cell, corner):
                continue
            kit_cell, arcs = cell_arcs(KIT, flow.corner(corner), cell, {})
            for arc in arcs:
                for edge in arc.edges if arc.has_ecsm else ():
                    playback += [[corner, cell[17:], arc.name, edge, "chain", 0.1 + position / 100, 0.01, 0.004,
                                  "A1=0", 0.1000, 0.1010, ""] for position in range(6)]
                for position in range(6):
                    heldout += [[corner, cell, arc.name, table, 0.1 + position / 100, 0.01, 0.010, 0.0105, 0.0005,
                                 0.002] for table in arc.table_names]
                last_1, last_2 = len(arc.index_1) - 1, len(arc.index_2) - 1
                for i, j in ((0, 0), (0, last_2), (last_1, 0), (last_1, last_2)):
                    convergence += [[corner, cell, arc.name, table, f"{i} {j}", 0.010, 0.01001, 0.00001, 0.0001]
                                    for table in arc.table_names]
                if arc.timing_type == DISABLE:
                    disable += [[corner, cell, arc.name, "cell_rise", 1.5, 0.0057, 0.1219, 0.1220, -0.0929],
                                [corner, cell, arc.name, "cell_fall", 1.5, 0.0057, -0.0929, -0.0930, 0.1219]]
                    continue
                if kit_cell.pins[arc.output].three_state:
                    dcalc += [[corner, cell[17:], arc.name, table, 0.0230506, 0.00094, 0.0104, 0.1, 0.101, "", ""]
                              for table in arc.table_names]
                if corner in STEPS:
                    continue
                reference[corner] += [(cell, MEDIANS[(cell, corner)], 100)] * (4 * len(arc.index_1) * len(arc.index_2))
                if kit_cell.pins[arc.output].three_state:
                    # signoff's rows above pair by index; these pair at equal external load, and the gate takes them
                    three_state[corner] += [
                        [cell, f"{arc.related}-{arc.output}", arc.timing_type, table, f"{i} {j}", slew, load,
                         repr(kit_load(kit_cell, arc.output, float(load))), MEDIANS[(cell, corner)] - 1, 100]
                        for table in arc.table_names for i, slew in enumerate(arc.index_1)
                        for j, load in enumerate(arc.index_2)]
                for i, j in sweep_points(arc, flow.sweep_pattern("ci")):
                    derates += [[cell[17:], "X", f"{arc.related}-{arc.output}", edge, corner, f"{i} {j}", "used",
                                 repr(1e-12), *sweep_delays(flow, flow.corner(corner))] for edge in ("rise", "fall")]
    write_rows(out / "validate" / "heldout.csv", release_gate.HELDOUT_COLUMNS, heldout)
    write_rows(out / "validate" / "convergence.csv", release_gate.CONVERGENCE_COLUMNS, convergence)
    write_rows(out / "validate" / "errors.csv", release_gate.ERROR_COLUMNS, [])
    write_rows(out / "validate" / "disable.csv", release_gate.DISABLE_COLUMNS, disable)
    write_rows(out / "validate" / "constraint_heldout.csv", release_gate.CONSTRAINT_HELDOUT_COLUMNS, [])
    write_rows(out / "validate" / "constraint_second.csv", release_gate.CONSTRAINT_SECOND_COLUMNS, [])
    write_rows(out / "validate" / "playback.csv", PLAYBACK_COLUMNS, playback)
    write_rows(out / "playback" / "receiver.csv", RECEIVER_COLUMNS,
               [[corner, "clkbuf_8", 0.02, 0.01, edge, 0.004, 0.0043, 0.005] for corner in (TT, SS, *STEPS)
                for edge in ("rise", "fall")])
    write_rows(out / "proof" / "mapping.csv", MAPPING_COLUMNS,
               [[TT, "unreleased", "yes", "clkbuf_8=2", ""]] +
               [[corner, "unreleased", "no", "clkbuf_8", "INV NAND/NOR dfrtp_1"] for corner in (SS, *STEPS)])
    write_rows(out / "proof" / "paths.csv", PATH_COLUMNS, [PATH_ROW.split(",")[:1] + [rank] + PATH_ROW.split(",")[2:]
                                                           for rank in (1, 2, 3)])
    (out / "reference").mkdir()
    for corner in (TT, SS):
        write_reference(out / "reference" / f"reference.{corner}.csv", reference[corner])
        if three_state[corner]:
            write_rows(out / "reference" / f"three_state.{corner}.csv", release_gate.THREE_STATE_COLUMNS,
                       three_state[corner])
    if dcalc:
        write_rows(out / "sta" / "dcalc.csv", release_gate.DCALC_COLUMNS, dcalc)
    write_rows(out / "sweep" / "derates.csv", ["cell", "class", "arc", "edge", "family", "point", "status",
                                               "ramp_tail_s", *delay_columns(flow, flow.corner(TT))], derates)
    write_library(out / "lib" / TT / f"oxdroop_hd__{TT}.lib", released)
    for corner in (TT, SS):
        write_library(out / "unreleased" / corner / f"oxdroop_hd__{corner}.lib", cells)
    for corner in STEPS:
        stepped = [cell for cell in cells if measured_at(cell, corner)]
        if stepped:
            write_library(out / "unreleased" / corner / f"oxdroop_hd__{corner}.lib", stepped)
        if set(released) & set(stepped):
            write_library(out / "lib" / corner / f"oxdroop_hd__{corner}.lib", set(released) & set(stepped))
    claim(out)
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    monkeypatch.setattr(release_gate, "pending_rows", lambda: ROWS(pending))
    return out


@pytest.fixture
def built(tmp_path, monkeypatch):
    """A ci build whose figures release clkbuf_8 at tt and leave the rest out for their kit medians."""
    return build(tmp_path, monkeypatch, (CLKBUF, CELL), [CLKBUF], PENDING)


TOOL_ROWS = (f"oxdroop_hd-ci:liberty:{EBUFN}/{TT}/present   tool: three-state output, whose tables signoff's arcs "
             "check reads with the whole index on Z\n"
             f"oxdroop_hd-ci:liberty:{EBUFN}/tt_025C_1v77/present   tool: three-state output, as at {TT}\n")


@pytest.fixture
def built_three_state(tmp_path, monkeypatch):
    """As above with ebufn_4, whose figures pass at tt, left out for signoff's reading of three-state tables, and
    its second-method and report_dcalc rows."""
    pending = PENDING.replace("a221oi_2 kit median 12.00%\n",
                              "a221oi_2 kit median 12.00%; ebufn_4 kit median 12.00%, tool: three-state output\n")
    pending = pending.replace(f"a221oi_2 kit median 12.00% at {SS}\n",
                              f"a221oi_2 kit median 12.00% at {SS}; ebufn_4 kit median 12.00% at {SS}, "
                              "tool: three-state output\n")
    return build(tmp_path, monkeypatch, (CLKBUF, CELL, EBUFN), [CLKBUF], pending + TOOL_ROWS)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def claim(out, change=None):
    claims = list(release_gate.verdicts(Flow(), "ci", out, KIT).values())
    if change:
        claims = change(claims)
    (out / "release.json").write_text(json.dumps(claims))


def test_gate_passes_a_release_that_its_figures_bear_out(built):
    assert gate(Flow(), "ci", built) == 0


def test_gate_fails_a_verdict_outside_the_scope(built):
    claim(built, lambda claims: claims + [{"cell": "sky130_fd_sc_hd__inv_1", "corner": "ff_100C_1v95",
                                           "released": True}])
    assert gate(Flow(), "ci", built) == 1


def test_gate_fails_a_missing_and_a_second_verdict(built):
    claim(built, lambda claims: claims[1:])
    assert gate(Flow(), "ci", built) == 1
    claim(built, lambda claims: claims + claims[:1])
    assert gate(Flow(), "ci", built) == 1


@pytest.mark.parametrize("text", ["[]", "{}", "[{}]", "[{\"cell\": 3}]", "[", ""])
def test_gate_fails_an_empty_or_garbled_release(built, text):
    (built / "release.json").write_text(text)
    try:
        assert gate(Flow(), "ci", built) == 1
    except ReleaseError:
        pass


def test_gate_fails_a_missing_release(built):
    (built / "release.json").unlink()
    with pytest.raises(ReleaseError, match="missing"):
        gate(Flow(), "ci", built)


@pytest.mark.parametrize("cell, corner", [(CELL, TT), (CLKBUF, TT)])
def test_gate_recomputes_each_verdict_instead_of_reading_it(built, cell, corner):
    def flip(claims):
        for item in claims:
            if (item["cell"], item["corner"]) == (cell, corner):
                item["released"] = not item["released"]
        return claims
    claim(built, flip)
    assert gate(Flow(), "ci", built) == 1


@pytest.mark.parametrize("simulated, status", [("0.01199", 0), ("0.01201", 1)])
def test_heldout_error_just_past_2_ps_fails_a_claimed_release(built, simulated, status):
    edit(built / "validate" / "heldout.csv", f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0.1,0.01,0.01,0.0105",
         f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0.1,0.01,0.01,{simulated}")
    assert gate(Flow(), "ci", built) == status


def test_heldout_error_and_bound_are_computed_again_and_not_read(built):
    edit(built / "validate" / "heldout.csv",
         f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0.1,0.01,0.01,0.0105,0.0005,0.002",
         f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0.1,0.01,0.01,0.01404,0.00101,0.005")
    assert gate(Flow(), "ci", built) == 1


def test_missing_heldout_row_fails_a_claimed_release(built):
    edit(built / "validate" / "heldout.csv",
         f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0.1,0.01,0.01,0.0105,0.0005,0.002\n", "")
    assert gate(Flow(), "ci", built) == 1


PLAYBACK_ROW = f"{TT},clkbuf_8,clkbuf_8/A-X/positive_unate,rise,chain,0.1,0.01,0.004,A1=0,0.1,0.101,"


# Chain 0.101 ns: 5% is 5.05 ps. Chain 0.02 ns: 2 ps holds, 5% would be 1 ps.
@pytest.mark.parametrize("predicted, chain, status", [("0.10606", "0.101", 1), ("0.10604", "0.101", 0),
                                                      ("0.09594", "0.101", 1), ("0.09596", "0.101", 0),
                                                      ("0.02201", "0.02", 1), ("0.02199", "0.02", 0),
                                                      ("0.01799", "0.02", 1), ("0.01801", "0.02", 0)])
def test_playback_error_just_past_its_bound_fails_a_claimed_release(built, predicted, chain, status):
    edit(built / "validate" / "playback.csv", PLAYBACK_ROW, PLAYBACK_ROW.replace("0.1,0.101,", f"{predicted},{chain},"))
    assert gate(Flow(), "ci", built) == status


def test_playback_error_and_bound_are_computed_again_and_not_read(built, capsys):
    edit(built / "validate" / "playback.csv", PLAYBACK_ROW, PLAYBACK_ROW.replace("0.1,0.101,", "0.2,0.101,"))
    claim(built)
    assert gate(Flow(), "ci", built) == 1
    assert "no row of signoff/pending names it with its own figures (playback 99.00 ps against 5.05 ps)" in \
        capsys.readouterr().out


@pytest.mark.parametrize("first, second", [("0.12", "0.13"), ("0.13", "0.12")])
def test_playback_quotes_its_worst_point_in_either_order(built, capsys, first, second):
    path = built / "validate" / "playback.csv"
    edit(path, PLAYBACK_ROW, PLAYBACK_ROW.replace("0.1,0.101,", f"{first},0.101,"))
    later = PLAYBACK_ROW.replace(",0.1,0.01,", ",0.11,0.01,")
    edit(path, later, later.replace("0.1,0.101,", f"{second},0.101,"))
    claim(built)
    gate(Flow(), "ci", built)
    assert "(playback 29.00 ps against 5.05 ps)" in capsys.readouterr().out


def test_failed_playback_point_fails_a_claimed_release(built):
    edit(built / "validate" / "playback.csv", PLAYBACK_ROW,
         PLAYBACK_ROW.replace("0.004,A1=0,0.1,0.101,", ",,,,the waveform's times do not rise"))
    assert gate(Flow(), "ci", built) == 1


def test_grid_waveform_that_disagrees_with_its_tables_fails_a_claimed_release(built):
    path = built / "validate" / "playback.csv"
    path.write_text(path.read_text() + f"{TT},clkbuf_8,clkbuf_8/A-X/positive_unate,rise,table,0.01,0.0005,,,,,"
                                       "the waveform at point 0 0 crosses the delay threshold at 1.2 ps\n")
    assert gate(Flow(), "ci", built) == 1


def test_missing_playback_point_fails_a_claimed_release(built):
    edit(built / "validate" / "playback.csv", PLAYBACK_ROW + "\n", "")
    assert gate(Flow(), "ci", built) == 1


def test_playback_point_below_the_least_load_fails_a_claimed_release(built):
    edit(built / "validate" / "playback.csv", PLAYBACK_ROW, PLAYBACK_ROW.replace(",0.1,0.01,", ",0.1,0.00499,"))
    assert gate(Flow(), "ci", built) == 1


def test_least_load_is_taken_again_from_the_receiver_capacitance(built):
    path = built / "playback" / "receiver.csv"
    edit(path, f"{TT},clkbuf_8,0.02,0.01,rise,0.004,", f"{TT},clkbuf_8,0.02,0.01,rise,0.0081,")
    assert gate(Flow(), "ci", built) == 1


@pytest.mark.parametrize("name", ["validate/playback.csv", "playback/receiver.csv"])
def test_missing_playback_file_fails(built, name):
    (built / name).unlink()
    with pytest.raises(ReleaseError, match="missing"):
        gate(Flow(), "ci", built)


def test_garbled_playback_line_fails(built):
    edit(built / "validate" / "playback.csv", PLAYBACK_ROW, PLAYBACK_ROW.replace("0.1,0.101,", "0.1,abc,"))
    with pytest.raises(ReleaseError, match="where a number belongs"):
        gate(Flow(), "ci", built)


def test_missing_convergence_point_fails_a_claimed_release(built):
    path = built / "validate" / "convergence.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0 0,")) + "\n")
    assert gate(Flow(), "ci", built) == 1


def test_missing_reference_entry_fails_a_claimed_release(built):
    path = built / "reference" / f"reference.{TT}.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.endswith(",0 3,103,100")) + "\n")
    assert gate(Flow(), "ci", built) == 1


@pytest.mark.parametrize("tight, status", [("0.010099", 0), ("0.010101", 1)])
def test_convergence_just_past_0_1_ps_fails_a_claimed_release(built, tight, status):
    edit(built / "validate" / "convergence.csv", f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0 0,0.01,0.01001",
         f"{TT},{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0 0,0.01,{tight}")
    assert gate(Flow(), "ci", built) == status


@pytest.mark.parametrize("bump, status", [(0.0014, 0), (0.0018, 1)])
def test_derate_residual_is_fitted_again_and_not_read_from_the_status(built, bump, status):
    flow = Flow()
    row = f"clkbuf_8,X,A-X,rise,{TT},0 0,used,{1e-12!r},"
    edit(built / "sweep" / "derates.csv", row + ",".join(sweep_delays(flow, flow.corner(TT))),
         row + ",".join(sweep_delays(flow, flow.corner(TT), bump)))
    assert gate(Flow(), "ci", built) == status


def test_failed_sweep_run_fails_a_claimed_release(built):
    flow = Flow()
    row = f"clkbuf_8,X,A-X,rise,{TT},0 0,used,{1e-12!r},"
    delays = sweep_delays(flow, flow.corner(TT))
    edit(built / "sweep" / "derates.csv", row + ",".join(delays), row + ",".join(delays[:-1] + [""]))
    assert gate(Flow(), "ci", built) == 1


def test_ramp_dominated_point_is_not_a_miss(built):
    flow = Flow()
    row = f"clkbuf_8,X,A-X,rise,{TT},0 0,used,"
    delays = ",".join(sweep_delays(flow, flow.corner(TT), 0.01))
    edit(built / "sweep" / "derates.csv", row + f"{1e-12!r}," + ",".join(sweep_delays(flow, flow.corner(TT))),
         row + f"{1e-9!r}," + delays)
    assert gate(Flow(), "ci", built) == 0


def test_missing_sweep_row_fails_a_claimed_release(built):
    flow = Flow()
    edit(built / "sweep" / "derates.csv",
         f"clkbuf_8,X,A-X,rise,{TT},0 0,used,{1e-12!r}," + ",".join(sweep_delays(flow, flow.corner(TT))) + "\n", "")
    assert gate(Flow(), "ci", built) == 1


def test_failed_runs_make_a_cell_not_measured(built):
    write_rows(built / "validate" / "errors.csv", release_gate.ERROR_COLUMNS,
               [[TT, CELL, "a221oi_2/A1-Y/negative_unate", "no crossing"]])
    write_library(built / "unreleased" / TT / f"oxdroop_hd__{TT}.lib", [CLKBUF])
    claim(built)
    assert gate(Flow(), "ci", built) == 1
    pending = built.parent / "pending"
    pending.write_text(PENDING.replace("kit median 18.00% at", "not measured at")
                       .replace("kit median 18.00%", "not measured: its runs fail"))
    assert gate(Flow(), "ci", built) == 0


def test_left_out_cell_in_the_library_fails(built):
    write_library(built / "lib" / TT / f"oxdroop_hd__{TT}.lib", [CLKBUF, CELL])
    assert gate(Flow(), "ci", built) == 1


def test_released_cell_missing_from_the_library_fails(built):
    write_library(built / "lib" / TT / f"oxdroop_hd__{TT}.lib", [])
    assert gate(Flow(), "ci", built) == 1
    (built / "lib" / TT / f"oxdroop_hd__{TT}.lib").unlink()
    assert gate(Flow(), "ci", built) == 1


def test_library_of_a_corner_with_no_released_cell_fails(built):
    write_library(built / "lib" / SS / f"oxdroop_hd__{SS}.lib", [])
    assert gate(Flow(), "ci", built) == 1


def test_corner_folder_outside_the_scope_fails(built):
    (built / "lib" / "ff_100C_1v95").mkdir()
    assert gate(Flow(), "ci", built) == 1


def test_measured_cell_missing_from_the_unreleased_library_fails(built):
    write_library(built / "unreleased" / SS / f"oxdroop_hd__{SS}.lib", [CELL])
    assert gate(Flow(), "ci", built) == 1


@pytest.mark.parametrize("name", ["heldout.csv", "convergence.csv", "errors.csv"])
def test_missing_figure_file_fails(built, name):
    (built / "validate" / name).unlink()
    with pytest.raises(ReleaseError, match="missing"):
        gate(Flow(), "ci", built)


def test_missing_derates_fail(built):
    (built / "sweep" / "derates.csv").unlink()
    with pytest.raises(ReleaseError, match="missing"):
        gate(Flow(), "ci", built)


@pytest.mark.parametrize("line", [f"{TT},{CLKBUF},x,cell_rise,0.1,0.01,1,1,0.001",
                                  f"{TT},{CLKBUF},x,cell_rise,0.1,0.01,1,1,0.001,0.002,9",
                                  f"{TT},{CLKBUF},x,cell_rise,0.1,0.01,1,two,0.001,0.002",
                                  f"{TT},{CLKBUF},x,cell_rise,0.1,0.01,1,nan,0.001,0.002",
                                  f"{TT},sky130_fd_sc_hd__inv_1,x,cell_rise,0.1,0.01,1,1,0.001,0.002"])
def test_garbled_figure_line_fails(built, line):
    path = built / "validate" / "heldout.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ReleaseError):
        gate(Flow(), "ci", built)


# PENDING ROWS
def gate_with(built, text):
    (built.parent / "pending").write_text(text)
    return gate(Flow(), "ci", built)


def test_left_out_cell_without_a_row_fails(built):
    assert gate_with(built, PENDING.splitlines()[1] + "\n") == 1


def test_corner_row_naming_another_cell_as_not_measured_does_not_list_clkbuf_8(built):
    row = (f"oxdroop_hd-ci:liberty:{SS}/present   no cell passed; a221oi_2 kit median 12.00%; "
           f"xor2_1 not measured\n")
    assert gate_with(built, PENDING.splitlines()[0] + "\n" + row) == 1


def test_corner_row_holding_another_cells_figure_fails(built):
    row = (f"oxdroop_hd-ci:liberty:{SS}/present   no cell passed; clkbuf_8 kit median 12.00%; "
           f"a221oi_2 kit median 11.00%\n")
    assert gate_with(built, PENDING.splitlines()[0] + "\n" + row) == 1


def test_cell_row_with_another_figure_fails(built):
    assert gate_with(built, PENDING.replace("kit median 18.00%", "kit median 31.00%")) == 1
    assert gate_with(built, PENDING.replace("kit median 18.00%", "kit median 8.00%")) == 1


def test_corner_row_does_not_list_a_cell_of_a_corner_that_has_a_library(built):
    row = f"oxdroop_hd-ci:liberty:{TT}/present   a221oi_2 kit median 18.00%\n"
    assert gate_with(built, row + PENDING.splitlines()[1] + "\n") == 1


def test_row_of_another_scope_is_not_taken(built):
    assert gate_with(built, PENDING.replace("oxdroop_hd-ci:", "oxdroop_hd-full:")) == 1
    assert gate_with(built, PENDING.replace("oxdroop_hd-ci:", "oxdroop_hd:")) == 0


def test_full_cell_name_in_a_corner_row_is_taken(built):
    assert gate_with(built, PENDING.replace("; clkbuf_8 kit", f"; {CLKBUF} kit")) == 0
    assert gate_with(built, PENDING.replace("; clkbuf_8 kit", "; xclkbuf_8 kit")) == 1


def test_clause_naming_two_cells_lists_neither(built):
    row = (f"oxdroop_hd-ci:liberty:{SS}/present   no cell passed, kit median 11.00% for a221oi_2 and "
           f"kit median 12.00% for clkbuf_8\n")
    assert gate_with(built, PENDING.splitlines()[0] + "\n" + row) == 1
    row = f"oxdroop_hd-ci:liberty:{SS}/present   no cell passed, clkbuf_8 kit median 11.00% and a221oi_2 kit median 12.00%\n"
    assert gate_with(built, PENDING.splitlines()[0] + "\n" + row) == 1


def test_cell_row_may_quote_its_figures_in_any_clause_that_names_no_other_cell(built):
    assert gate_with(built, PENDING.replace("kit median 18.00%", "slower than the kit; kit median 18.00%")) == 0
    assert gate_with(built, PENDING.replace("kit median 18.00%", "clkbuf_8 kit median 18.00%")) == 1


# THREE-STATE FIGURES
def test_gate_passes_a_three_state_cell_left_out_on_its_tool_row(built_three_state):
    judged = release_gate.verdicts(Flow(), "ci", built_three_state, KIT)
    assert not judged[(EBUFN, TT)]["released"] and judged[(EBUFN, TT)]["tool"]
    assert judged[(EBUFN, TT)]["figures"] == ["tool: three-state output"]
    assert judged[(CLKBUF, TT)]["released"] and not judged[(CLKBUF, TT)]["tool"]
    assert gate(Flow(), "ci", built_three_state) == 0


def test_a_three_state_row_without_the_tool_word_fails(built_three_state, monkeypatch):
    rows = ROWS(built_three_state.parent / "pending")
    rows[f"oxdroop_hd-ci:liberty:{EBUFN}/{TT}/present"] = "three-state output, tool: as seen in signoff's decks"
    monkeypatch.setattr(release_gate, "pending_rows", lambda: rows)
    assert gate(Flow(), "ci", built_three_state) == 1


def test_a_three_state_median_is_taken_at_equal_external_load(built_three_state):
    reference = built_three_state / "reference" / f"reference.{TT}.csv"
    reference.write_text(reference.read_text().replace(f"{EBUFN},A-Y,combinational,cell_rise,0 0,104,100",
                                                       f"{EBUFN},A-Y,combinational,cell_rise,0 0,150,100"))
    judged = release_gate.verdicts(Flow(), "ci", built_three_state, KIT)
    assert judged[(EBUFN, TT)]["median_pct"] == 3.0


@pytest.mark.parametrize("offset", [0.0097, -0.0097, 0.0052])
def test_a_three_state_entry_read_at_another_kit_load_fails(built_three_state, offset):
    path = built_three_state / "reference" / f"three_state.{TT}.csv"
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[7] = repr(float(fields[6]) + offset)  # kit_load, as signoff's pairing by index would give
    path.write_text("\n".join([lines[0], ",".join(fields)] + lines[2:]) + "\n")
    judged = release_gate.verdicts(Flow(), "ci", built_three_state, KIT)
    assert any("reads the kit at" in reason for reason in judged[(EBUFN, TT)]["reasons"])


@pytest.mark.parametrize("sta, simulated, passes", [
    (0.02, 0.018 + 1e-7, True), (0.02, 0.018 - 1e-7, False), (0.02, 0.022 - 1e-7, True), (0.02, 0.022 + 1e-7, False),
    (0.2, 0.2 / 1.05 + 1e-7, True), (0.2, 0.2 / 1.05 - 1e-7, False),
    (0.2, 0.2 / 0.95 - 1e-7, True), (0.2, 0.2 / 0.95 + 1e-7, False)])
def test_a_report_dcalc_row_just_past_its_bound_fails_the_gate(built_three_state, sta, simulated, passes):
    path = built_three_state / "sta" / "dcalc.csv"
    edit(path, f"{TT},ebufn_4,ebufn_4/A-Z/positive_unate,cell_rise,0.0230506,0.00094,0.0104,0.1,0.101",
         f"{TT},ebufn_4,ebufn_4/A-Z/positive_unate,cell_rise,0.0230506,0.00094,0.0104,{sta!r},{simulated!r}")
    assert gate(Flow(), "ci", built_three_state) == (0 if passes else 1)


def test_a_missing_report_dcalc_row_fails_the_gate(built_three_state, capsys):
    path = built_three_state / "sta" / "dcalc.csv"
    lines = [line for line in path.read_text().splitlines() if "A-Z/positive_unate,fall_transition" not in line
             or not line.startswith(TT)]
    path.write_text("\n".join(lines) + "\n")
    assert gate(Flow(), "ci", built_three_state) == 1
    assert "report_dcalc has 0 rows for ebufn_4/A-Z/positive_unate fall_transition" in capsys.readouterr().out


def test_a_missing_report_dcalc_file_fails_the_gate(built_three_state):
    (built_three_state / "sta" / "dcalc.csv").unlink()
    with pytest.raises(ReleaseError, match="dcalc.csv is missing"):
        gate(Flow(), "ci", built_three_state)


# The bound is 5% of the second method's value, so the table lies just inside at 1.0499 or 0.9501 times it.
@pytest.mark.parametrize("second, passes", [(0.1219 / 0.9501, True), (0.1219 / 0.9499, False),
                                            (0.1219 / 1.0499, True), (0.1219 / 1.0501, False)])
def test_second_method_row_just_past_its_bound_leaves_the_cell_out(built_three_state, second, passes):
    path = built_three_state / "validate" / "disable.csv"
    edit(path, f"{TT},{EBUFN},ebufn_4/TE_B-Z/positive_unate/three_state_disable,cell_rise,1.5,0.0057,0.1219,0.122,",
         f"{TT},{EBUFN},ebufn_4/TE_B-Z/positive_unate/three_state_disable,cell_rise,1.5,0.0057,0.1219,{second!r},")
    judged = release_gate.verdicts(Flow(), "ci", built_three_state, KIT)
    assert any("second method" in reason for reason in judged[(EBUFN, TT)]["reasons"]) is not passes
    assert gate(Flow(), "ci", built_three_state) == (0 if passes else 1)


def test_swapped_disable_tables_leave_the_cell_out(built_three_state):
    path = built_three_state / "validate" / "disable.csv"
    text = path.read_text().replace(f"{TT},{EBUFN},ebufn_4/TE_B-Z/positive_unate/three_state_disable,cell_rise,1.5,0.0057,0.1219,0.122,-0.0929",
                                    f"{TT},{EBUFN},ebufn_4/TE_B-Z/positive_unate/three_state_disable,cell_rise,1.5,0.0057,-0.0929,0.122,0.1219")
    path.write_text(text)
    judged = release_gate.verdicts(Flow(), "ci", built_three_state, KIT)
    assert any("second method" in reason for reason in judged[(EBUFN, TT)]["reasons"])


def test_missing_second_method_row_fails_the_release(built_three_state):
    path = built_three_state / "validate" / "disable.csv"
    lines = [line for line in path.read_text().splitlines() if not (line.startswith(TT) and "cell_fall" in line)]
    path.write_text("\n".join(lines) + "\n")
    assert gate(Flow(), "ci", built_three_state) == 1


def test_garbled_second_method_row_fails_the_gate(built_three_state):
    path = built_three_state / "validate" / "disable.csv"
    path.write_text(path.read_text().replace("0.122,-0.0929", "0.122,nan", 1))
    with pytest.raises(ReleaseError, match="holds the figure nan"):
        gate(Flow(), "ci", built_three_state)


def test_missing_second_method_file_fails_the_gate(built_three_state):
    (built_three_state / "validate" / "disable.csv").unlink()
    with pytest.raises(ReleaseError, match="disable.csv is missing"):
        gate(Flow(), "ci", built_three_state)


# FLOP FIGURES
def flop_rows(skip_heldout=None, skip_second=None):
    from oxdroop.arcs.sequential import constraints
    from oxdroop.gate import Figures
    found = constraints(KIT, Flow().corner(TT), KIT.cell(TT, "sdfrtp_1"))
    item = Figures()
    kinds = set()
    for constraint in found:
        for table in constraint.table_names:
            for position in range(2):
                if (constraint.name, table, position) != skip_heldout:
                    item.constraint_heldout.append({"arc": constraint.name, "table": table, "related": 0.1,
                                                    "constrained": None, "table_value": 0.2, "simulated": 0.2,
                                                    "error": 0.0, "bound": 0.01})
        if constraint.timing_type not in kinds:
            kinds.add(constraint.timing_type)
            for table in constraint.table_names:
                if (constraint.name, table) != skip_second:
                    item.constraint_second.append({"arc": constraint.name, "table": table, "related": 0.01,
                                                   "constrained": None, "table_value": 0.2, "second": 0.2,
                                                   "other": 0.5, "miss": None})
    return found, item


def test_a_flop_with_every_constraint_row_has_no_missing_figure():
    found, item = flop_rows()
    assert release_gate.constraint_problems(found, item) == []


def test_a_missing_constraint_heldout_or_second_method_row_is_a_missing_figure():
    found, item = flop_rows(skip_heldout=("sdfrtp_1/CLK-SCD/hold_rising", "fall_constraint", 1))
    assert any("CLK-SCD/hold_rising fall_constraint has 1 held-out points" in problem
               for problem in release_gate.constraint_problems(found, item))
    found, item = flop_rows(skip_second=("sdfrtp_1/CLK-CLK/min_pulse_width", "rise_constraint"))
    assert any("min_pulse_width has second-method rows" in problem
               for problem in release_gate.constraint_problems(found, item))
    found, item = flop_rows()
    item.constraint_second.append(dict(item.constraint_second[0], arc="sdfrtp_1/CLK-Q/setup_rising"))
    assert any("not a constraint of the cell" in problem for problem in release_gate.constraint_problems(found, item))


@pytest.mark.parametrize("error, left_out", [(0.0101, True), (0.0099, False)])
def test_a_constraint_heldout_error_just_past_its_bound_is_left_out(error, left_out):
    _, item = flop_rows()
    item.heldout, item.convergence = [{"arc": "a", "table": "t", "slew": 0.1, "load": 0.1, "error": 0.0, "bound": 1}], \
        [{"arc": "a", "table": "t", "point": "0 0", "difference": 0.0, "bound": 1}]
    item.constraint_heldout[3]["error"] = error
    assert bool(release_gate.gate_failures(item)) == left_out


def test_a_constraint_second_method_miss_or_failed_search_is_left_out():
    _, item = flop_rows()
    item.heldout, item.convergence = [{"arc": "a", "table": "t", "slew": 0.1, "load": 0.1, "error": 0.0, "bound": 1}], \
        [{"arc": "a", "table": "t", "point": "0 0", "difference": 0.0, "bound": 1}]
    assert release_gate.gate_failures(item) == []
    item.constraint_second[0]["miss"] = "table 0.2 against 0.4 by bisection"
    assert "against 0.4 by bisection" in release_gate.gate_failures(item)[0]
    _, item = flop_rows()
    item.constraint_heldout[0] = {"arc": item.constraint_heldout[0]["arc"], "table": "rise_constraint",
                                  "related": 0.1, "constrained": None, "error": "unbracketed after 10 evaluations"}
    assert any("unbracketed" in failure for failure in release_gate.gate_failures(item))


def test_constraint_figures_are_judged_again_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "constraint_second.csv"
    write_rows(path, release_gate.CONSTRAINT_SECOND_COLUMNS,
               [[TT, "sky130_fd_sc_hd__sdfrtp_1", "sdfrtp_1/CLK-D/setup_rising", "rise_constraint", "0.01", "0.01",
                 "0.2", "0.2108", "0.29"]])
    row = release_gate.read_csv(path, release_gate.CONSTRAINT_SECOND_COLUMNS)[0]
    from oxdroop.validation import second_miss
    assert second_miss(float(row["table_value"]), float(row["second"]), float(row["other"]), 5.0, 0.002) is not None
    assert second_miss(0.2, 0.2096, 0.29, 5.0, 0.002) is None
    garbled = tmp_path / "garbled.csv"
    write_rows(garbled, release_gate.CONSTRAINT_HELDOUT_COLUMNS,
               [[TT, "sky130_fd_sc_hd__sdfrtp_1", "sdfrtp_1/CLK-D/setup_rising", "rise_constraint", "nan", "", "0.2",
                 "0.2", "0", "0.01"]])
    with pytest.raises(release_gate.ReleaseError):
        release_gate.constraint_located(release_gate.read_csv(garbled, release_gate.CONSTRAINT_HELDOUT_COLUMNS)[0],
                                        garbled)


def test_every_swept_cell_has_its_sweep_rows_counted(built):
    path = built / "sweep" / "derates.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "a221oi_2" not in line or TT not in line))
    judged = release_gate.verdicts(Flow(), "ci", built, KIT)
    assert any(reason.startswith("derates.csv has 0 rows") for reason in judged[(CELL, TT)]["reasons"])
    assert not any(reason.startswith("derates.csv") for reason in judged[(CLKBUF, TT)]["reasons"])


# STEP LIBRARIES
def test_a_step_library_with_the_familys_voltage_fails(built):
    path = built / "lib" / "tt_025C_1v77" / "oxdroop_hd__tt_025C_1v77.lib"
    edit(path, "nom_voltage : 1.77;", "nom_voltage : 1.8;")
    assert gate(Flow(), "ci", built) == 1


def test_a_missing_step_library_fails(built):
    (built / "lib" / "tt_025C_1v77" / "oxdroop_hd__tt_025C_1v77.lib").unlink()
    assert gate(Flow(), "ci", built) == 1


def test_a_cell_measured_at_a_step_that_its_base_left_out_fails(built):
    with open(built / "validate" / "heldout.csv", "a") as handle:
        handle.write(f"tt_025C_1v77,{CELL},a221oi_2/A1-Y/negative_unate,cell_rise,0.1,0.01,0.010,0.0105,0.0005,"
                     "0.002\n")
    claim(built)
    assert gate(Flow(), "ci", built) == 1


def test_a_step_row_must_quote_the_base_figure(built):
    pending = built.parent / "pending"
    pending.write_text(PENDING.replace(f"{CELL}/tt_025C_1v77/present   kit median 18.00% at {TT}",
                                       f"{CELL}/tt_025C_1v77/present   kit median 18.00%"))
    assert gate(Flow(), "ci", built) == 1


def test_a_step_miss_leaves_the_cell_out_at_that_step_only(built):
    where = f"tt_025C_1v77,{CLKBUF},clkbuf_8/A-X/positive_unate,cell_rise,0.1,0.01,0.01,"
    edit(built / "validate" / "heldout.csv", where + "0.0105", where + "0.01201")
    judged = release_gate.verdicts(Flow(), "ci", built, KIT)
    assert judged[(CLKBUF, TT)]["released"]
    assert not judged[(CLKBUF, "tt_025C_1v77")]["released"]
    assert judged[(CLKBUF, "tt_025C_1v77")]["figures"] == ["held-out 2.01 ps against 2.00 ps"]


@pytest.mark.parametrize("median, measured", [(10.0, False), (9.98, True)], ids=["just past", "just inside"])
def test_a_base_just_past_its_kit_median_is_not_measured_at_its_steps(median, measured):
    flow = Flow()
    flow.refined = {}
    models = [SimpleNamespace(cell=cell, corner=corner, errors=[], arcs=[]) for corner in (TT, SS)
              for cell in (CLKBUF, CELL)]
    medians = {(CLKBUF, TT): (196, median), (CELL, TT): (980, 9.0), (CLKBUF, SS): (196, 9.0), (CELL, SS): (980, median)}
    pairs = [(cell, step.name) for cell, step in release_gate.step_pairs(flow, "full", models, medians, UNITS)]
    assert (("clkbuf_8", "tt_025C_1v77") in pairs) == measured
    assert (("a221oi_2", "ss_n40C_1v25") in pairs) == measured
    assert ("a221oi_2", "tt_025C_1v77") in pairs and ("clkbuf_8", "ss_n40C_1v25") in pairs


def test_a_base_with_failed_runs_is_not_measured_at_its_steps():
    models = [SimpleNamespace(cell=CLKBUF, corner=TT, errors=["no crossing"], arcs=[])]
    assert release_gate.step_pairs(Flow(), "full", models, {(CLKBUF, TT): (196, 3.0)}, UNITS) == []


def missed_grid(arc, simulated):
    """A grid whose last refinement check missed at one midpoint of the arc, by 0.1 ns against the simulated value."""
    missed = {"arc": arc.name, "table": "cell_rise", "slew": 0.5, "load": 0.01, "table_value": 0.100,
              "simulated": simulated, "error": 0.0, "bound": 1.0}
    return {"passes": 3, "index_1": list(arc.index_1), "index_2": list(arc.index_2), "missed": missed}


@pytest.mark.parametrize("simulated, measured", [(0.10527, False), (0.10526, True)], ids=["just past", "just inside"])
def test_a_base_whose_grid_misses_between_points_is_not_measured_at_its_steps(simulated, measured):
    flow = Flow()
    _, arcs = cell_arcs(KIT, flow.corner(TT), CLKBUF, {})
    flow.refined = {"clkbuf_8": {TT: {"X.A": missed_grid(arcs[0], simulated)}}}
    models = [SimpleNamespace(cell=CLKBUF, corner=corner, errors=[], arcs=arcs) for corner in (TT, SS)]
    medians = {(CLKBUF, TT): (196, 3.0), (CLKBUF, SS): (196, 3.0)}
    pairs = [(cell, step.name) for cell, step in release_gate.step_pairs(flow, "full", models, medians, UNITS)]
    assert (("clkbuf_8", "tt_025C_1v77") in pairs) == measured
    assert ("clkbuf_8", "ss_n40C_1v25") in pairs


# MIDPOINTS OF THE LAST REFINEMENT CHECK
def write_midpoints(out, cells, change=None):
    rows = []
    for corner in (TT, SS):
        for cell in cells:
            _, arcs = cell_arcs(KIT, Flow().corner(corner), cell, {})
            for arc in arcs:
                zeros = {"rise": numpy.zeros((len(arc.index_1), len(arc.index_2)), int)}
                for site in midpoint_sites(SimpleNamespace(index_1=arc.index_1, index_2=arc.index_2, edges=("rise",),
                                                           slowest=zeros, slowest_transition=zeros)):
                    rows += [[corner, cell[17:], arc.name, "Y.A", 0, site.axis, site.interval, site.at, table,
                              site.slew, site.load, 0.100, 0.1024, 0.0024, 0.0025] for table in arc.table_names]
    if change:
        rows = change(rows)
    write_rows(out / "refine" / "midpoints.csv", MIDPOINT_COLUMNS, rows)


@pytest.fixture
def refined(built, monkeypatch):
    monkeypatch.setattr(Flow, "refines", lambda flow, name: True)
    return built


def test_midpoints_within_half_the_bound_pass(refined):
    write_midpoints(refined, (CLKBUF, CELL))
    assert gate(Flow(), "ci", refined) == 0


@pytest.mark.parametrize("simulated, released", [(0.10527, False), (0.10526, True)], ids=["just past", "just inside"])
def test_a_midpoint_just_past_the_table_bound_after_the_last_pass_leaves_the_cell_out(refined, simulated, released):
    def change(rows):
        rows[0][12] = simulated  # clkbuf_8's first row at tt, with its error and bound computed again
        rows[0][13] = 0.0
        return rows
    write_midpoints(refined, (CLKBUF, CELL), change)
    judged = release_gate.verdicts(Flow(), "ci", refined, KIT)
    assert judged[(CLKBUF, TT)]["released"] == released


def test_a_missing_midpoint_row_leaves_the_cell_out(refined):
    write_midpoints(refined, (CLKBUF, CELL), lambda rows: rows[1:])
    judged = release_gate.verdicts(Flow(), "ci", refined, KIT)
    assert not judged[(CLKBUF, TT)]["released"]
    assert any("midpoint rows" in reason for reason in judged[(CLKBUF, TT)]["reasons"])


def test_a_missing_midpoint_file_fails(refined):
    with pytest.raises(ReleaseError, match="midpoints.csv is missing"):
        release_gate.verdicts(Flow(), "ci", refined, KIT)


@pytest.mark.parametrize("simulated, released", [(0.10527, False), (0.10526, True)], ids=["just past", "just inside"])
def test_a_committed_midpoint_miss_leaves_the_cell_out_of_a_scope_without_refinement(built, monkeypatch, simulated,
                                                                                      released):
    flow = Flow()
    _, arcs = cell_arcs(KIT, flow.corner(TT), CLKBUF, {})
    missed = {"arc": arcs[0].name, "table": "cell_rise", "slew": 0.5, "load": 0.01, "table_value": 0.100,
              "simulated": simulated, "error": 0.0, "bound": 1.0}
    grid = {"passes": 3, "index_1": list(arcs[0].index_1), "index_2": list(arcs[0].index_2), "missed": missed}
    start = Flow.__init__

    def with_grid(flow, *arguments):
        start(flow, *arguments)
        flow.refined = {"clkbuf_8": {TT: {"X.A": grid}}}
    monkeypatch.setattr(Flow, "__init__", with_grid)
    judged = release_gate.verdicts(Flow(), "ci", built, KIT)
    assert judged[(CLKBUF, TT)]["released"] == released
    # A step has no midpoint check, so the base's miss leaves the cell out at its steps too.
    step = judged[(CLKBUF, "tt_025C_1v77")]
    assert step["released"] == released
    if not released:
        assert step["figures"] == [f"midpoint 5.27 ps against 5.26 ps at {TT}"]
        assert step["stray"]


def test_a_row_with_a_star_stands_for_every_step_it_matches(built):
    pending = built.parent / "pending"
    text = PENDING.replace(f"{CELL}/tt_025C_1v77/present", f"{CELL}/tt_025C_1v7*/present")
    pending.write_text(text)
    assert gate(Flow(), "ci", built) == 0
    pending.write_text(text.replace(f"{CELL}/tt_025C_1v7*/present", f"{CELL}/tt_025C_1v8*/present"))
    assert gate(Flow(), "ci", built) == 1
    pending.write_text(text.replace(f"kit median 18.00% at {TT}", "kit median 18.00%"))
    assert gate(Flow(), "ci", built) == 1


# TIMED PATHS
def path_row(rank, sta, chain, failure=""):
    return f"{TT},{rank},u1,u2,rise,fall,u1:clkbuf_8 u2:clkbuf_8,,{sta},{chain},0.0,10.0,{failure}"


@pytest.mark.parametrize("sta, chain, passed", [(1.1001, 1.0, False), (1.0999, 1.0, True), (0.8999, 1.0, False),
                                                (0.9001, 1.0, True)])
def test_a_released_cell_on_a_path_just_past_the_bound_fails(built, sta, chain, passed):
    # The error is taken again from the two arrivals, whatever the file's error column says.
    edit(built / "proof" / "paths.csv", path_row(2, 1.0, 1.02).replace("0.0,10.0", "-1.96,10.0"),
         path_row(2, sta, chain))
    assert gate(Flow(), "ci", built) == (0 if passed else 1)


def test_a_released_cell_on_a_path_whose_chain_failed_fails(built):
    edit(built / "proof" / "paths.csv", path_row(3, 1.0, 1.02).replace("0.0,10.0", "-1.96,10.0"),
         path_row(3, 1.0, "", "tt path 3: no fall edge at D"))
    assert gate(Flow(), "ci", built) == 1


def test_a_missing_path_fails(built):
    edit(built / "proof" / "paths.csv", path_row(3, 1.0, 1.02).replace("0.0,10.0", "-1.96,10.0") + "\n", "")
    with pytest.raises(ReleaseError, match="holds 2 paths at tt_025C_1v80, not 3"):
        gate(Flow(), "ci", built)


def test_a_path_where_nothing_was_mapped_fails(built):
    edit(built / "proof" / "mapping.csv", f"{TT},unreleased,yes", f"{TT},unreleased,no")
    with pytest.raises(ReleaseError, match="where acc4 was not mapped"):
        gate(Flow(), "ci", built)


@pytest.mark.parametrize("name", ["proof/mapping.csv", "proof/paths.csv"])
def test_missing_proof_file_fails(built, name):
    (built / name).unlink()
    with pytest.raises(ReleaseError, match="missing"):
        gate(Flow(), "ci", built)


def test_garbled_path_line_fails(built):
    edit(built / "proof" / "paths.csv", path_row(1, 1.0, 1.02).replace("0.0,10.0", "-1.96,10.0"),
         path_row(1, "abc", 1.02))
    with pytest.raises(ReleaseError, match="where a number belongs"):
        gate(Flow(), "ci", built)
