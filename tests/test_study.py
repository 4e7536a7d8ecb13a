from collections import Counter
from decimal import Decimal
from pathlib import Path

import pytest

from oxdroop.study import StudyError, subcircuit, write_schematic

CELLS = Path(__file__).resolve().parent / "cases" / "cells"
SCHEMATIC = """\
* hand-written schematic
.subckt sky130_fd_sc_hd__probe_1 A Y VGND VNB
+ VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={width} l=150000u
* a comment inside
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u mult=2
.ends

.subckt sky130_fd_sc_hd__other_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=9 l=9
.ends
"""


def converted(width, scale=Decimal("1e-6")):
    return subcircuit(SCHEMATIC.format(width=width), "probe_1", scale)


# SUFFIXES
@pytest.mark.parametrize("width, expected", [
    ("0.42", "0.42"),
    ("4.2e-13t", "0.42"),
    ("4.2e-10G", "0.42"),
    ("4.2e-7meg", "0.42"),
    ("4.2E-7MEG", "0.42"),
    ("0.00042k", "0.42"),
    ("420m", "0.42"),
    ("10000mil", "0.254"),
    ("420000u", "0.42"),
    ("420000U", "0.42"),
    ("4.2e+08n", "0.42"),
    ("4.2e+11p", "0.42"),
    ("4.2e+14f", "0.42"),
    ("4.2e+17a", "0.42"),
    (".42", "0.42"),
])
def test_width_suffix(width, expected):
    _, body = converted(width)
    assert body[1] == f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={expected} l=0.15"


def test_subcircuit_keeps_ports_counts_and_nothing_else():
    ports, body = converted("650000u")
    assert ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    assert body == [
        ".subckt sky130_fd_sc_hd__probe_1 A Y VGND VNB VPB VPWR",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=2",
        ".ends",
    ]


def test_areas_take_the_square_of_the_scale():
    text = """\
.subckt sky130_fd_sc_hd__probe_1 A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420 l=150 ad=140000 as=1.4e5 pd=1280 ps=1.28k
XD0 VNB A sky130_fd_pr__diode_pw2nd_05v5 perim=2640 area=434700
.ends
"""
    _, body = subcircuit(text, "probe_1", Decimal("1e-9"))
    assert body[1] == "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.14 as=0.14 pd=1.28 ps=1.28"
    assert body[2] == "XD0 VNB A sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.4347"


# FAILURES
@pytest.mark.parametrize("width", ["42o000u", "420000uu", "1e+0.6u", "u", "{w}", ""])
def test_garbled_size_fails(width):
    with pytest.raises(StudyError, match="not a SPICE number"):
        converted(width)


def test_unknown_parameter_fails():
    text = SCHEMATIC.format(width="420000u").replace("mult=2", "sa=0.2")
    with pytest.raises(StudyError, match="no rule to rescale sa"):
        subcircuit(text, "probe_1")


def test_missing_cell_fails():
    with pytest.raises(StudyError, match="no complete .subckt"):
        subcircuit(SCHEMATIC.format(width="1"), "absent_1")


# KIT NETLIST
def devices(text):
    found = Counter()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            sizes = dict(field.split("=") for field in fields if "=" in field)
            found[(fields[5], sizes["w"], sizes["l"])] += 1
    return found


@pytest.mark.parametrize("cell", ["clkbuf_8", "a221oi_2"])
def test_kit_schematic_matches_extracted_sizes(cell, tmp_path):
    path, = write_schematic([cell], tmp_path)
    name = f"sky130_fd_sc_hd__{cell}.spice"
    extracted = (CELLS / name).read_text()
    assert path.name == name
    assert path.read_text().splitlines()[1] == next(line for line in extracted.splitlines()
                                                   if line.startswith(".subckt"))
    assert devices(path.read_text()) == devices(extracted)


# WHOLE STUDY
def test_the_study_runs_end_to_end_on_one_cell_and_corner(tmp_path):
    from oxdroop.config import ROOT, Flow
    from oxdroop.study import study

    text = (ROOT / "flow.toml").read_text()
    path = tmp_path / "flow.toml"
    path.write_text(text + '\n[scope.smallest]\ncells = ["clkbuf_8"]\ncorners = ["tt_025C_1v80"]\n')
    assert study("schematic", "smallest", Flow(path)) == 0
    rows = (ROOT / "build" / "study" / "schematic" / "kit_medians.csv").read_text().splitlines()
    assert rows[0] == "cell,corner,entries,median_pct"
    from oxdroop.arcs import cell_arcs
    from oxdroop.kit import Kit
    flow = Flow(path)
    (arc,) = cell_arcs(Kit(flow.kit), flow.corner("tt_025C_1v80"), "clkbuf_8", flow.refined)[1]
    entries = str(4 * len(arc.index_1) * len(arc.index_2))  # the committed grid's points, at which signoff compares
    assert [row.split(",")[:3] for row in rows[1:]] == [["sky130_fd_sc_hd__clkbuf_8", "tt_025C_1v80", entries]]
