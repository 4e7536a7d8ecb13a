import importlib
import subprocess
from types import SimpleNamespace

import numpy
import pytest

from oxdroop import sta
from oxdroop.arcs import DISABLE, ENABLE, cell_arcs
from oxdroop.config import Flow
from oxdroop.kit import Kit
from support import planted

KIT = Kit()
FLOW = Flow()
TT = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__ebufn_4"
OWN = {"rise": 9.7e-15, "fall": 9.4e-15}


def kit_library(corner=TT):
    return KIT.liberty_path(corner)


# OPENSTA'S NET LOAD
def test_opensta_adds_the_kits_z_capacitance_to_the_external_load(tmp_path):
    text = sta.run_sta(kit_library(), KIT.cell(TT, CELL), "Z", ["A", "TE_B"], 0.01, 0.01, tmp_path)
    lookups = sta.parse_dcalc(text)
    assert {(lookup.related, lookup.timing_type, lookup.edge) for lookup in lookups} == {
        ("A", "combinational", "rise"), ("A", "combinational", "fall"), ("TE_B", ENABLE, "rise"),
        ("TE_B", ENABLE, "fall"), ("TE_B", DISABLE, "rise"), ("TE_B", DISABLE, "fall")}
    # 0.01 pF set_load and the kit's 0.005204 pF on Z
    assert {round(lookup.net_load, 5) for lookup in lookups} == {0.0152}


# PARSING
def report(kit_text=None):
    return kit_text or (
        "Library: l\nCell: c\nArc sense: positive_unate\nArc type: combinational\nA ^ -> Z ^\n"
        "|       total_output_net_capacitance = 0.01970\nTable value = 0.18\nDelay = 0.18412\n"
        "|       total_output_net_capacitance = 0.01970\nSlew = 0.16680\n"
        "A v -> Z v\n|       total_output_net_capacitance = 0.01945\nDelay = 0.17243\n"
        "|       total_output_net_capacitance = 0.01945\nSlew = 0.06958\n")


def test_a_report_reads_back_by_edge():
    rise, fall = sta.parse_dcalc(report())
    assert (rise.edge, rise.delay, rise.slew, rise.net_load) == ("rise", 0.18412, 0.16680, 0.01970)
    assert (fall.edge, fall.delay, fall.slew, fall.net_load) == ("fall", 0.17243, 0.06958, 0.01945)


@pytest.mark.parametrize("old, new, message", [
    ("Delay = 0.17243\n", "", "A to Z v has no Delay"),
    ("Slew = 0.16680\n", "", r"A to Z \^ has no Slew"),
    ("Delay = 0.18412", "Delay = 0.18.412", "'0.18.412' is no number"),
    ("Arc type: combinational", "Arc type: latch setup", "arc type 'latch setup'"),
    ("Delay = 0.17243\n", "Delay = 0.17243\nDelay = 0.2\n", "a second Delay"),
])
def test_a_garbled_report_fails(old, new, message):
    with pytest.raises(sta.DcalcError, match=message):
        sta.parse_dcalc(report().replace(old, new))


def test_an_empty_report_fails():
    with pytest.raises(sta.DcalcError, match="no arc was reported"):
        sta.parse_dcalc("OpenSTA 3.1.0\n")


# COMPARISON
def one_arc():
    return SimpleNamespace(name="ebufn_4/A-Z/positive_unate", related="A", output="Z", timing_type="combinational",
                           table_names=("cell_rise",))


def lookup(delay):
    return sta.Lookup("A", "Z", "combinational", "rise", delay, 0.1, 0.0152)


@pytest.mark.parametrize("simulated, table, passes", [
    (0.020, 0.02199, True), (0.020, 0.02201, False),   # 2 ps side
    (0.020, 0.01801, True), (0.020, 0.01799, False),
    (0.200, 0.20999, True), (0.200, 0.21001, False),   # 5% side
    (0.200, 0.19001, True), (0.200, 0.18999, False)])
def test_compare_at_the_table_bound(simulated, table, passes):
    rows = sta.compare(TT, CELL, [one_arc()], [lookup(table)], {(one_arc().name, "cell_rise"): simulated}, 0.01,
                       0.001, 5.0, 0.002)
    assert (sta.misses(rows) == []) == passes


def test_compare_without_the_edge_fails():
    with pytest.raises(sta.DcalcError, match="reported 0 rise edges"):
        sta.compare(TT, CELL, [one_arc()], [], {}, 0.01, 0.001, 5.0, 0.002)


# A WRITTEN LIBRARY
def linear(slew, load, offset):
    """Delay and slew in ns, linear in the input slew and the external load in pF."""
    return 0.05 + offset + 0.3 * slew + 5.0 * load, 0.02 + offset + 0.2 * slew + 8.0 * load


def synthetic_model():
    corner = FLOW.corner(TT)
    kit_cell, arcs = cell_arcs(KIT, corner, CELL, {})
    for arc in arcs:
        slew, load = numpy.meshgrid(arc.index_1, arc.index_2, indexing="ij")
        for edge, offset in (("rise", 0.0), ("fall", 0.01)):
            delay, transition = linear(slew, load, offset)
            arc.tables[f"cell_{edge}"] = delay
            if arc.has_ecsm:
                arc.tables[f"{edge}_transition"] = transition
                sign = 1.0 if edge == "rise" else -1.0
                arc.ecsm[edge] = [[[delay[i, j] + sign * (fraction - 0.5) * transition[i, j] / 0.6
                                    for fraction in FLOW.fractions] for j in range(slew.shape[1])]
                                  for i in range(slew.shape[0])]
    capacitance = {"A": {"rise": 2e-15, "fall": 2e-15}, "TE_B": {"rise": 6e-15, "fall": 6e-15}, "Z": dict(OWN)}
    return SimpleNamespace(cell=CELL, corner=TT, kit_cell=kit_cell, arcs=arcs, capacitance=capacitance, errors=[])


def dcalc_misses(writer, checker, folder):
    """The check on a library written by the given writer, against the linear model's own values."""
    model = synthetic_model()
    path = writer.write_library(folder / "lib" / f"oxdroop_hd__{TT}.lib", f"oxdroop_hd__{TT}", FLOW.corner(TT),
                                KIT.header(TT), [model], FLOW.fractions)
    arcs = checker.checked_arcs(model)
    slew, load = checker.check_point(KIT.load_grid(TT, CELL, "Z", "A"))
    simulated = {}
    for arc in arcs:
        for table in arc.table_names:
            delay, transition = linear(slew, load, 0.0 if "rise" in table else 0.01)
            simulated[(arc.name, table)] = delay if table.startswith("cell_") else transition
    text = checker.run_sta(path, model.kit_cell, "Z", ["A", "TE_B"], slew, load, folder / "sta")
    rows = checker.compare(TT, CELL, arcs, checker.parse_dcalc(text), simulated, slew, load, 5.0, 0.002)
    return rows, checker.misses(rows)


def test_the_written_index_gives_opensta_the_simulated_external_load(tmp_path):
    from oxdroop.liberty import writer
    rows, missed = dcalc_misses(writer, sta, tmp_path)
    assert missed == [] and len(rows) == 8
    for row in rows:
        own = OWN["rise" if "rise" in row["table"] else "fall"] / 1e-12
        assert row["net_load"] == pytest.approx(row["load"] + own, abs=1e-5)


def test_the_whole_index_on_z_misses_the_check(tmp_path):
    with planted(tmp_path, "three_state_whole_index.patch"):
        writer = importlib.import_module("planted.liberty.writer")
        checker = importlib.import_module("planted.sta")
        rows, missed = dcalc_misses(writer, checker, tmp_path)
    # Every table is looked up about 9.5 fF above the run: 48 ps in delay and 76 ps in slew
    assert len(missed) == len(rows) == 8
    assert min(row["error"] for row in missed) > 0.04


# MAX_CAPACITANCE AS OPENSTA CHECKS IT
def slack_word(library, load, folder):
    script = folder / "max.tcl"
    (folder / "top.v").write_text(sta.netlist_text(KIT.cell(TT, CELL)))
    script.write_text(f"read_liberty {library}\nread_verilog {folder / 'top.v'}\nlink_design {sta.TOP}\n"
                      f"set_load {load!r} [get_ports Z]\nreport_check_types -max_capacitance -verbose\nexit\n")
    text = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=120).stdout
    found = [line for line in text.splitlines() if line.startswith("Slack")]
    assert len(found) == 1, text
    return found[0].split("(")[1].rstrip(")")


@pytest.mark.parametrize("offset, word", [(-1e-5, "MET"), (1e-5, "VIOLATED")])
def test_max_capacitance_lets_opensta_load_the_output_to_the_tables_end(tmp_path, offset, word):
    from oxdroop.liberty import writer
    model = synthetic_model()
    path = writer.write_library(tmp_path / "max.lib", f"oxdroop_hd__{TT}", FLOW.corner(TT), KIT.header(TT), [model],
                                FLOW.fractions)
    last = min(arc.index_2[-1] for arc in model.arcs)
    assert slack_word(path, float(last) + offset, tmp_path) == word
