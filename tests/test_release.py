import pytest

from oxdroop import release
from oxdroop.config import Flow
from oxdroop.release import ReleaseError, cell_medians, gate, pending_keys, worst

CELL = "sky130_fd_sc_hd__a221oi_2"
ROWS = release.pending_rows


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
def write_reference(path, rows):
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"{cell},A-Y,combinational,cell_rise,0 {position},{own},{kit}"
              for position, (cell, own, kit) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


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


# GATE AGAINST THE PENDING LIST
def verdict(corner, released):
    return {"cell": CELL, "corner": corner, "released": released, "median_pct": 12.5,
            "reasons": [] if released else ["kit median 12.5% over 10%"]}


def test_gate_fails_for_a_left_out_cell_without_a_row(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("# nothing yet\n")
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    assert gate(Flow(), "ci", [verdict("tt_025C_1v80", False)]) == 1


def test_gate_passes_with_a_cell_row_or_a_corner_row(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text(f"oxdroop_hd:liberty:{CELL}/tt_025C_1v80/present  kit median 12.50%\n"
                       "oxdroop_hd:liberty:ss_n40C_1v28/present  no cell passed: a221oi_2 12.50%\n")
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    verdicts = [verdict("tt_025C_1v80", False), verdict("ss_n40C_1v28", False)]
    assert gate(Flow(), "ci", verdicts) == 0


def test_gate_passes_for_released_cells(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("")
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    assert gate(Flow(), "ci", [verdict("tt_025C_1v80", True)]) == 0


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ReleaseError, match="missing"):
        pending_keys(tmp_path / "pending")


# KIT MEDIAN LIMIT
class Measured:
    errors = []


def test_median_just_past_the_limit_less_the_agreement_is_left_out():
    assert release.median_failures(Measured(), (196, 10.0), 10.0)
    assert release.median_failures(Measured(), (196, 9.991), 10.0)
    assert not release.median_failures(Measured(), (196, 9.99), 10.0)


def test_missing_median_is_left_out():
    assert release.median_failures(Measured(), None, 10.0) == ["signoff gave no kit median"]


class Model:
    def __init__(self, heldout_error, convergence_difference):
        self.errors = []
        self.heldout = [{"arc": "clkbuf_8/A-X", "table": "cell_rise", "slew": 0.1, "load": 0.01,
                         "error": heldout_error, "bound": 0.002}]
        self.convergence = [{"arc": "clkbuf_8/A-X", "table": "cell_rise", "point": [0, 0],
                             "difference": convergence_difference, "bound": 0.0001}]


def test_heldout_error_just_past_its_bound_is_left_out():
    assert release.gate_failures(Model(0.00201, 0.0))
    assert not release.gate_failures(Model(0.00199, 0.0))


def test_convergence_difference_just_past_its_bound_is_left_out():
    assert release.gate_failures(Model(0.0, 0.000101))
    assert not release.gate_failures(Model(0.0, 0.000099))


def test_missing_validation_is_left_out():
    model = Model(0.0, 0.0)
    model.heldout = []
    assert release.gate_failures(model) == ["held-out or convergence sample missing"]


def test_gate_takes_a_row_narrowed_to_the_scope_and_not_another(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text(f"oxdroop_hd-full:liberty:{CELL}/tt_025C_1v80/present  kit median 12.50%\n")
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    assert gate(Flow(), "full", [verdict("tt_025C_1v80", False)]) == 0
    assert gate(Flow(), "ci", [verdict("tt_025C_1v80", False)]) == 1


# SIGNOFF'S OWN FIGURE
def test_overall_median_agrees_with_signoff_and_a_factor_of_two_does_not(tmp_path):
    path = write_reference(tmp_path / "reference.tt.csv", [("a", 110, 100), ("b", 96, 100), ("b", 103, 100)])
    assert release.agree_with_signoff(path, 4.0) == pytest.approx(4.0)
    with pytest.raises(ReleaseError, match="signoff gives"):
        release.agree_with_signoff(path, 8.0)
    with pytest.raises(ReleaseError, match="no extracted kit median"):
        release.agree_with_signoff(path, None)


def test_gate_wants_the_cell_and_its_figure_in_the_row(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    pending.write_text("oxdroop_hd:liberty:ss_n40C_1v28/present  no cell passed: clkbuf_8 10.62%\n")
    assert gate(Flow(), "ci", [verdict("ss_n40C_1v28", False)]) == 1
    pending.write_text(f"oxdroop_hd:liberty:{CELL}/tt_025C_1v80/present  kit median 31.00%\n")
    assert gate(Flow(), "ci", [verdict("tt_025C_1v80", False)]) == 1


def test_gate_wants_not_measured_for_a_cell_without_a_median(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    monkeypatch.setattr(release, "pending_rows", lambda: ROWS(pending))
    unmeasured = dict(verdict("tt_025C_1v80", False), median_pct=None)
    pending.write_text(f"oxdroop_hd:liberty:{CELL}/tt_025C_1v80/present  its runs glitch\n")
    assert gate(Flow(), "ci", [unmeasured]) == 1
    pending.write_text(f"oxdroop_hd:liberty:{CELL}/tt_025C_1v80/present  not measured: its runs glitch\n")
    assert gate(Flow(), "ci", [unmeasured]) == 0
