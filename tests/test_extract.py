import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from oxdroop import planning
from oxdroop.extract import ExtractError, canonical_netlist, cdl_ports, flow_cells, full_name, job_count, kit_paths
from oxdroop.extract.lvs import lvs_cell, verdict
from oxdroop.extract.reduce import NetlistError, parse, reduce_text, terminal_squares

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "cells"
PATCH = ROOT / "tests" / "faults" / "mux2i_1_pulldown_length.patch"

SPLIT = """\
* hand-written RC netlist
.subckt cell A Y VGND VNB
X0 Y.t0 A.t0 mid.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid.t1 A.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 mid.t0 mid.n0 12.5
R1 mid.n0 mid.t1 30.1
R2 Y Y.t0 4.2
R3 A A.t0 7.0
R4 A.t1 A 7.0
C0 mid.t0 VNB 0.1f
C1 Y A 0.02f $ **FLOATING
.ends
"""

REDUCED = """\
.subckt cell A Y VGND VNB
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def run_module(*arguments, cwd=ROOT, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "oxdroop.extract", *arguments],
        cwd=cwd, env=environment or dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True, text=True, timeout=300,
    )


# REDUCER
def test_reducer_merges_split_net_and_drops_capacitors():
    assert reduce_text(SPLIT) == REDUCED


def test_reducer_result_does_not_depend_on_resistor_order():
    lines = SPLIT.splitlines()
    resistors = [line for line in lines if line.startswith("R")]
    swapped = []
    for line in lines:
        if line.startswith("R"):
            name, first, second, value = resistors.pop().split()
            line = f"{name} {second} {first} {value}"
        swapped.append(line)
    assert reduce_text("\n".join(swapped)) == REDUCED


def test_reducer_writes_transistors_as_elements_for_netgen():
    reduced = reduce_text(SPLIT, mosfet_elements=True)
    assert "M0 Y A mid VNB sky130_fd_pr__nfet_01v8" in reduced
    assert "\nX" not in reduced


def test_reducer_counts_the_extracted_elements():
    circuit = parse(SPLIT)
    assert (len(circuit.devices), len(circuit.resistors), len(circuit.capacitors)) == (2, 5, 2)


@pytest.mark.parametrize(
    "broken, message",
    [
        (SPLIT.replace("R1 mid.n0 mid.t1 30.1", "R1 mid.n0 30.1"), "R1 needs two terminals"),
        (SPLIT.replace("C0 mid.t0 VNB 0.1f", "C0 mid.t0"), "C0 needs two terminals"),
        (SPLIT.replace(".ends\n", ""), "never closed"),
        (SPLIT.replace(".subckt cell A Y VGND VNB\n", ""), "outside the subcircuit"),
        (SPLIT.replace("R4 A.t1 A 7.0", "L4 A.t1 A 1n"), "unexpected element L4"),
        ("* nothing here\n", "no .subckt"),
    ],
)
def test_reducer_rejects_garbled_netlists(broken, message):
    with pytest.raises(NetlistError, match=message):
        reduce_text(broken, "broken.spice")


def test_reducer_rejects_resistors_that_join_two_ports():
    shorted = SPLIT.replace("R4 A.t1 A 7.0", "R4 A.t1 A 7.0\nR5 A Y 1.0")
    with pytest.raises(NetlistError, match="join the ports A, Y"):
        reduce_text(shorted)


# TERMINAL RESISTANCE
# X0's drain reaches its licons through R0, and Y.n0 to Y is li1 one node further on. X0 and X1
# share an uncontacted diffusion (R2).
STACK = """\
* hand-written RC netlist
.subckt sky130_fd_sc_hd__stack A B Y VGND VNB
X0 Y.t0 A.t0 mid.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 mid.t1 B.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
R0 Y.t0 Y.n0 131.75
R1 Y.n0 Y 3.24
R2 mid.t0 mid.t1 49.85
R3 A A.t0 158.7
R4 B B.t0 157.1
R5 VGND VGND.t0 158.0
C0 Y VGND 0.1f
.ends
"""

STACK_TREATED = """\
* header
.subckt sky130_fd_sc_hd__stack A B Y VGND VNB
X0 Y.t0 A.t0 mid.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0
X1 mid.t1 B.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 nrd=0 nrs=0
R0 Y.t0 Y.n0 131.75
R1 Y.n0 Y 3.24
R2 mid.t0 mid.t1 49.85
R3 A A.t0 158.7
R4 B B.t0 157.1
R5 VGND VGND.t0 158.0
C0 VGND Y 0.1f
.ends
"""

NFET_TERMINAL_OHMS = 0.14 / 0.65 * (89.1 / 0.65 + 443.5)  # nrd times rsh of a 0.65 um nfet_01v8
PFET_TERMINAL_OHMS = 0.14 / 1 * (361 / 1 + 1489)  # the same for a 1 um pfet_01v8_hvt


def treated(text):
    circuit = parse(text)
    return canonical_netlist(text, "stack", circuit.ports, "* header", terminal_squares(circuit))


def test_terminal_step_turns_off_the_model_resistance_inside_the_network():
    assert treated(STACK) == STACK_TREATED


@pytest.mark.parametrize("old, new, message", [
    ("R2 mid.t0 mid.t1 49.85", "R2 mid.t0 mid.n1 49.85", "X1 drain mid.t1 lies outside"),
    ("R5 VGND VGND.t0 158.0", "R5 VGND VGND.n0 158.0", "X1 source VGND.t0 lies outside"),
    ("VGND.t0 VNB sky130", "VGND VNB sky130", "X1 source VGND lies outside"),
])
def test_terminal_step_stops_at_a_terminal_just_outside_the_network(old, new, message):
    # A .t node that no resistor touches, and a plain node that one does.
    with pytest.raises(NetlistError, match=message):
        terminal_squares(parse(STACK.replace(old, new)))


def test_terminal_step_continues_a_split_device_line():
    text = STACK.replace(" ad=0.169 pd=1.82 as=0.08775", "\n+ ad=0.169 pd=1.82 as=0.08775", 1)
    assert treated(text) == STACK_TREATED


def test_terminal_step_leaves_a_capacitance_only_netlist_alone():
    text = "\n".join(line for line in STACK.splitlines() if not line.startswith("R")) + "\n"
    assert terminal_squares(parse(text)) == set()


@pytest.mark.parametrize("parameter", ["nrd=0.2", "NRS=0"])
def test_terminal_step_refuses_a_device_that_already_sets_its_squares(parameter):
    text = STACK.replace("w=0.65 l=0.15\nX1", f"w=0.65 l=0.15 {parameter}\nX1")
    with pytest.raises(NetlistError, match=f"X0 already sets {parameter.split('=')[0].lower()}"):
        terminal_squares(parse(text), "stack.spice")


def test_terminal_step_refuses_a_garbled_netlist():
    with pytest.raises(NetlistError, match="never closed"):
        terminal_squares(parse(STACK.replace(".ends\n", "")))


def test_shared_diffusion_of_nand2_1_matches_the_hand_calculation():
    # 0.27 um of n-diffusion between the gates, 0.65 um wide, at 120 ohm per square. Counted twice,
    # the models would add 125 ohm at each of the two terminals.
    text = (CELLS / "sky130_fd_sc_hd__nand2_1.spice").read_text()
    hand = 0.27 / 0.65 * 120
    shared = [float(fields[3]) for fields in map(str.split, text.splitlines())
              if fields[:1] and fields[0].startswith("R") and set(fields[1:3]) == {"a_113_47.t0", "a_113_47.t1"}]
    assert shared == [pytest.approx(hand, rel=0.005)]
    devices = {device.name: device for device in parse(text).devices}
    assert "nrs=0" in devices["X1"].parameters and "nrd=0" in devices["X2"].parameters
    assert shared[0] + 2 * NFET_TERMINAL_OHMS > 5 * hand


@pytest.mark.parametrize("cell", flow_cells())
def test_committed_netlist_sets_the_squares_of_every_network_terminal(cell):
    text = (CELLS / f"{full_name(cell)}.spice").read_text()
    bare = text.replace(" nrd=0", "").replace(" nrs=0", "")
    circuit = parse(bare)
    expected = terminal_squares(circuit)
    found = {device.name: [parameter for parameter in device.parameters if parameter.startswith("nr")]
             for device in parse(text).devices}
    assert {name for name, value in found.items() if value} == expected
    assert all(found[device.name] == ["nrd=0", "nrs=0"] for device in circuit.devices if "fet_" in device.model)


TERMINAL_DECK = """model terminal resistance of {model}
.lib "{models}" tt
.temp 25
Vd d 0 {vds}
Vg g 0 {vgs}
X0 {drain} g {source} 0 {model} w={w} l=0.15 {squares}
{resistors}
.control
op
print i(Vd)
.endc
.end
"""


def terminal_current(tmp_path, squares="", resistors="", drain="d", source="0", **values):
    deck = tmp_path / "terminal.sp"
    deck.write_text(TERMINAL_DECK.format(models=planning.MODELS, squares=squares, resistors=resistors,
                                         drain=drain, source=source, **values))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    currents = [line.split("=")[1] for line in result.stdout.splitlines() if line.strip().lower().startswith("i(vd)")]
    assert len(currents) == 1, result.stdout[-2000:]
    return float(currents[0])


@pytest.mark.parametrize("model, w, vgs, vds, per_terminal", [
    ("sky130_fd_pr__nfet_01v8", 0.65, 1.8, 0.01, NFET_TERMINAL_OHMS),
    ("sky130_fd_pr__pfet_01v8_hvt", 1, -1.8, -0.01, PFET_TERMINAL_OHMS),
])
def test_model_terminal_resistance_equals_two_plain_resistors(tmp_path, model, w, vgs, vds, per_terminal):
    # The device with its default squares must match the same device with nrd=0 nrs=0 between two
    # outside resistors of nrd times rsh, and must not match it without them.
    device = dict(model=model, w=w, vgs=vgs, vds=vds)
    default = terminal_current(tmp_path, **device)
    outside = terminal_current(tmp_path, "nrd=0 nrs=0", f"Rd d d1 {per_terminal}\nRs s1 0 {per_terminal}",
                               drain="d1", source="s1", **device)
    bare = terminal_current(tmp_path, "nrd=0 nrs=0", **device)
    assert outside == pytest.approx(default, rel=1e-5)
    assert abs(bare - default) > 0.1 * abs(default)

# COMMITTED NETLISTS
@pytest.mark.parametrize("cell", flow_cells())
def test_committed_netlist_ports_follow_the_cdl(cell):
    netlist = CELLS / f"{full_name(cell)}.spice"
    text = netlist.read_text()
    assert text.startswith("* generated by: python -m oxdroop.extract extract --out DIR --cells ")
    circuit = parse(text, netlist.name)
    assert circuit.name == full_name(cell)
    assert circuit.ports == cdl_ports(kit_paths()["cdl"].read_text(), cell)
    assert {"VPB", "VNB"} <= set(circuit.ports)
    assert circuit.resistors and circuit.capacitors


def test_extraction_rebuilds_the_committed_netlists(tmp_path):
    result = run_module("extract", "--out", "tests/cases/cells", "--cells", "inv_1,mux2i_1", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in ("inv_1", "mux2i_1"):
        name = f"{full_name(cell)}.spice"
        assert (tmp_path / "tests" / "cases" / "cells" / name).read_bytes() == (CELLS / name).read_bytes()


def test_capacitance_only_extraction_has_no_resistor(tmp_path):
    result = run_module("extract", "--out", str(tmp_path), "--cells", "inv_1", "--parasitics", "c")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "sky130_fd_sc_hd__inv_1.spice").read_text()
    assert text.splitlines()[0].endswith("--cells inv_1 --parasitics c")
    circuit = parse(text)
    assert not circuit.resistors and circuit.capacitors
    assert circuit.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_extracted_cell_loads_in_ngspice_without_warnings(tmp_path):
    deck = tmp_path / "inv.sp"
    deck.write_text(
        "extracted inverter\n"
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".include {CELLS / 'sky130_fd_sc_hd__inv_1.spice'}\n"
        "Vdd vdd 0 1.8\n"
        "Va a 0 pulse(0 1.8 0.1n 50p 50p 1n 2n)\n"
        "X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n"
        "Cload y 0 5f\n"
        ".control\n"
        "tran 1p 2n\n"
        "meas tran fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True, text=True, timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
    delay = float(output.split("fall")[-1].split("=")[1].split()[0])
    assert 5e-12 < delay < 200e-12


# LVS
def test_lvs_of_inv_1_passes():
    assert lvs_cell("inv_1", CELLS) == (True, "Circuits match uniquely.")


def test_planted_pulldown_length_fails_lvs(tmp_path):
    shutil.copytree(CELLS, tmp_path / "tests" / "cases" / "cells")
    clean = run_module("lvs", "--cells", "mux2i_1", "--dir", str(tmp_path / "tests" / "cases" / "cells"))
    assert clean.returncode == 0, clean.stdout + clean.stderr

    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run_module("lvs", "--cells", "mux2i_1", "--dir", str(tmp_path / "tests" / "cases" / "cells"))
    assert result.returncode != 0
    assert "mux2i_1: FAIL: Circuits match uniquely. Property errors were found." in result.stdout


def test_lvs_fails_on_a_missing_netlist(tmp_path):
    passed, reason = lvs_cell("inv_1", tmp_path)
    assert not passed and "netlist not found" in reason


@pytest.mark.parametrize(
    "report, expected",
    [
        ("Cell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n", "Circuits match uniquely."),
        ("Final result: Circuits match uniquely.\nProperty errors were found.\n",
         "Circuits match uniquely. Property errors were found."),
        ("Final result: \nTop level cell failed pin matching.\n", "Top level cell failed pin matching."),
        ("Netlists do not match.\n", None),
        ("Final result: a\nFinal result: b\n", None),
    ],
)
def test_lvs_verdict_is_read_from_the_final_result(report, expected):
    assert verdict(report) == expected


# FAILURES
def test_extract_fails_without_magic(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run_module("extract", "--out", str(tmp_path), "--cells", "inv_1", environment=environment)
    assert result.returncode != 0
    assert "magic not found" in result.stderr


def test_extract_fails_on_a_cell_without_layout(tmp_path):
    result = run_module("extract", "--out", str(tmp_path), "--cells", "inv_1,nocell_1")
    assert result.returncode != 0
    assert "nocell_1: layout not found" in result.stderr
    assert not list(tmp_path.iterdir())


def test_extract_fails_on_a_wrong_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_module("lvs", "--cells", "inv_1", environment=environment)
    assert result.returncode != 0
    assert "kit file missing" in result.stderr


def test_job_count_reads_the_environment(monkeypatch):
    monkeypatch.setenv("OXDROOP_JOBS", "3")
    assert job_count() == 3
    for value in ("0", "two", ""):
        monkeypatch.setenv("OXDROOP_JOBS", value)
        with pytest.raises(ExtractError, match="OXDROOP_JOBS"):
            job_count()
