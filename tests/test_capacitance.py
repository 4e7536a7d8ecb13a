import os
import subprocess
import sys

import pytest

from oxdroop.config import ROOT
from oxdroop.extract import flow_cells, full_name
from oxdroop.extract.capacitance import capacitor_lines, misses, net_totals, rebuild
from oxdroop.extract.reduce import NetlistError

CELLS = ROOT / "tests" / "cases" / "cells"

TWO_NETS = """\
* hand-written RC netlist
.subckt cell A Y VGND VNB
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y Y.t0 4.2
R1 A A.t0 7.0
R2 mid.t0 mid.n0 3.0
C0 Y VNB 0.1f
C1 Y.t0 VNB 0.02345f
C2 A Y.t0 0.5f
C3 mid.n0 VNB 0.25f
C4 mid.t0 Y 0.125f
.ends
"""


# NET TOTALS
def test_coupling_capacitor_counts_once_on_each_of_its_nets():
    totals = net_totals(TWO_NETS)
    assert totals["Y"][0] == pytest.approx(0.1 + 0.02345 + 0.5 + 0.125)
    assert totals["A"][0] == pytest.approx(0.5)
    assert totals["mid"][0] == pytest.approx(0.375)
    assert totals["VNB"][0] == pytest.approx(0.1 + 0.02345 + 0.25)


def test_bound_is_half_a_unit_of_each_printed_last_digit():
    totals = net_totals(TWO_NETS)
    assert totals["Y"][1] == pytest.approx(0.05 + 0.000005 + 0.05 + 0.0005)
    assert totals["A"][1] == pytest.approx(0.05)


def test_capacitance_only_names_lose_their_hash():
    text = TWO_NETS.replace("mid.t0", "mid#").replace("mid.n0", "mid#").replace("R2 mid# mid# 3.0\n", "")
    assert net_totals(text)["mid"][0] == pytest.approx(0.375)


@pytest.mark.parametrize("old, new, message", [
    ("C2 A Y.t0 0.5f", "C2 A Y.t0 0.5p", "not a plain femtofarad figure"),
    ("C2 A Y.t0 0.5f", "C2 A Y.t0 -0.5f", "not a plain femtofarad figure"),
    ("C2 A Y.t0 0.5f", "C2 A Y.t0 0.0", "not a plain femtofarad figure"),
    ("C2 A Y.t0 0.5f", "C2 A 0.5f", "C2 needs two terminals and a value"),
    ("C2 A Y.t0 0.5f", "C2 A Y.t0 0.5f m=2", "C2 needs two nodes and a value"),
    ("R2 mid.t0 mid.n0 3.0", "R2 mid.t0 mid.n0 3.0\nR3 mid.n0 side.n0 1.0", "resistors join the nodes of mid, side"),
    ("R1 A A.t0 7.0", "R1 A Y 7.0", "resistors join the ports A, Y"),
    (".ends\n", "", "never closed"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(NetlistError, match=message):
        net_totals(TWO_NETS.replace(old, new))


def test_bare_zero_is_below_one_attofarad():
    assert capacitor_lines(".subckt c A\nC0 A B 0\n.ends\n") == [("A", "B", 0.0, 0.001)]


def test_capacitor_lines_read_a_continued_line():
    assert capacitor_lines(".subckt c A\nC0 A\n+ B 0.5f\n.ends\n") == [("A", "B", 0.5, 0.05)]


# COMPARISON
def test_difference_just_past_the_rounding_of_both_is_a_miss():
    assert misses({"Y": (1.00011, 0.00005)}, {"Y": (1.0, 0.00005)}) == ["Y 1.00011 fF against 1.00000 fF"]
    assert misses({"Y": (0.99989, 0.00005)}, {"Y": (1.0, 0.00005)}) == ["Y 0.99989 fF against 1.00000 fF"]
    assert misses({"Y": (1.00009, 0.00005)}, {"Y": (1.0, 0.00005)}) == []


def test_misses_come_worst_first_in_either_order():
    small, large = (1.1, 0.0), (1.5, 0.0)
    for first, second in ((small, large), (large, small)):
        found = misses({"A": first, "B": second}, {"A": (1.0, 0.0), "B": (1.0, 0.0)})
        assert found[0].startswith("A" if first is large else "B")


def test_a_net_on_one_side_only_is_a_miss():
    assert misses({"Y": (1.0, 0.0), "mid": (0.1, 0.0)}, {"Y": (1.0, 0.0), "VNB": (0.1, 0.0)}) == [
        "VNB only in the capacitance-only netlist", "mid only in the RC netlist"]


# COMMITTED NETLISTS AGAINST THE CAPACITANCE-ONLY EXTRACTION
@pytest.fixture(scope="module")
def capacitance_only(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c_only")
    result = subprocess.run(
        [sys.executable, "-m", "oxdroop.extract", "extract", "--out", str(folder), "--parasitics", "c"],
        cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("cell", flow_cells())
def test_every_net_holds_the_capacitance_of_the_capacitance_only_extraction(cell, capacitance_only):
    name = f"{full_name(cell)}.spice"
    rc = net_totals((CELLS / name).read_text(), name)
    c_only = net_totals((capacitance_only / name).read_text(), name)
    assert not misses(rc, c_only), f"{cell}: " + "; ".join(misses(rc, c_only))


# REBUILD FROM MAGIC'S FILES
# Y keeps its name on a node of its network. mid is replaced outright, so its nodes only carry
# extresist's shares, 30 aF on mid.n0 against 10 aF on mid.t0.
RAW = """\
* NGSPICE file created from cell.ext - technology: sky130A
.subckt cell A Y VGND VNB
X0 Y.t0 A mid.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid.t1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y Y.t0 4.2
R1 mid.t0 mid.n0 12.5
R2 mid.n0 mid.t1 30.1
C0 Y VNB 0.35f
C1 Y.t0 VNB 0.1f $ **FLOATING
C2 mid.n0 VNB 0.03f $ **FLOATING
C3 mid.t0 VNB 0.01f $ **FLOATING
C4 Y A 0.2f
.ends
"""

EXT = """\
node "Y" 40 250 0 0 li
node "mid#" 60 80 0 0 ndif
node "A" 10 5 0 0 poly
substrate "VNB" 0 0 0 0 pw
cap "Y" "A" 200
cap "mid#" "Y" 40
"""

RES = """\
rnode "Y" 0 50 0 0 0
rnode "Y.t0" 0 150 0 0 0
rnode "mid.t0" 0 10 0 0 0
rnode "mid.n0" 0 30 0 0 0
rnode "mid.t1" 0 0 0 0 0
killnode "mid#"
"""


def capacitors(text):
    return sorted((*sorted([first, second]), value) for first, second, value, _ in capacitor_lines(text))


def test_rebuild_counts_each_capacitor_of_the_ext_once():
    assert capacitors(rebuild(RAW, EXT, RES)) == sorted([
        ("VNB", "Y", 0.0625), ("VNB", "Y.t0", 0.1875),
        ("VNB", "mid.t0", 0.02), ("VNB", "mid.n0", 0.06),
        ("A", "VNB", 0.005),
        ("A", "Y", 0.2), ("Y", "mid.n0", 0.04),
    ])


def test_rebuild_keeps_devices_and_resistors():
    kept = [line for line in RAW.splitlines() if line[:1] in "XR."]
    assert [line for line in rebuild(RAW, EXT, RES).splitlines() if line[:1] in "XR."] == kept


@pytest.mark.parametrize("shares, anchor", [((10, 30), "mid.n0"), ((30, 10), "mid.t0")])
def test_renamed_net_holds_its_couplings_at_its_largest_share(shares, anchor):
    res = RES.replace('"mid.t0" 0 10', f'"mid.t0" 0 {shares[0]}').replace('"mid.n0" 0 30', f'"mid.n0" 0 {shares[1]}')
    assert ("Y", anchor, 0.04) in capacitors(rebuild(RAW, EXT, res))


def test_rebuilt_nets_hold_the_capacitance_of_the_ext():
    totals = net_totals(rebuild(RAW, EXT, RES))
    assert {net: total for net, (total, _) in totals.items()} == pytest.approx({
        "Y": 0.25 + 0.2 + 0.04, "mid": 0.08 + 0.04, "A": 0.005 + 0.2, "VNB": 0.25 + 0.08 + 0.005}, abs=1e-9)


@pytest.mark.parametrize("ext, res, message", [
    (EXT.replace('substrate "VNB" 0 0 0 0 pw\n', ""), RES, "no substrate line"),
    (EXT + 'substrate "VSUB" 0 0 0 0 pw\n', RES, "a second substrate line"),
    (EXT.replace('cap "Y" "A" 200', 'cap "Y" "A" two'), RES, "unreadable cap line"),
    (EXT.replace('node "A" 10 5', 'node "A"'), RES, "unreadable node line"),
    (EXT, RES.replace('"mid.n0" 0 30', '"mid.n0" 0 x'), "unreadable rnode line"),
    (EXT, "killnode \"mid#\"\n", "no rnode line"),
    (EXT, RES + 'rnode "mid.n7" 0 3 0 0 0\n', "mid.n7, which the netlist lacks"),
])
def test_rebuild_refuses_garbled_magic_files(ext, res, message):
    with pytest.raises(NetlistError, match=message):
        rebuild(RAW, ext, res, "cell")
