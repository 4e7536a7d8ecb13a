import os
import subprocess
import sys

import pytest

from oxdroop.config import ROOT
from oxdroop.extract import flow_cells, full_name
from oxdroop.extract.capacitance import capacitor_lines, net_totals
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


def test_bare_zero_is_below_the_fifth_decimal():
    assert capacitor_lines(".subckt c A\nC0 A B 0\n.ends\n") == [("A", "B", 0.0, 0.000005)]


def test_capacitor_lines_read_a_continued_line():
    assert capacitor_lines(".subckt c A\nC0 A\n+ B 0.5f\n.ends\n") == [("A", "B", 0.5, 0.05)]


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


# Listed miss, see oxdroop:miss:extresist_coupling_counted_twice in signoff/pending.
@pytest.mark.xfail(strict=True, reason="extresist moves every coupling capacitor to the substrate and ext2spice "
                                       "keeps the capacitor as well")
@pytest.mark.parametrize("cell", flow_cells())
def test_every_net_holds_the_capacitance_of_the_capacitance_only_extraction(cell, capacitance_only):
    name = f"{full_name(cell)}.spice"
    rc = net_totals((CELLS / name).read_text(), name)
    c_only = net_totals((capacitance_only / name).read_text(), name)
    assert sorted(rc) == sorted(c_only)
    misses = [f"{net} {rc[net][0]:.5f} fF against {c_only[net][0]:.5f} fF"
              for net in sorted(rc) if abs(rc[net][0] - c_only[net][0]) > rc[net][1] + c_only[net][1]]
    assert not misses, f"{cell}: " + "; ".join(misses)
