"""a221oi_2's fall-transition tables in the committed tt_025C_1v77 sample against plain ngspice runs in every side state.

A table takes the slowest state for that table, its largest value over the side states, so each table value
must lie within the table bound (5% or 2 ps, whichever is larger) of the largest fall transition of the
direct runs. The points lie at fast slews into the lightest loads, where the states of A2=1 (or A1=1) with
B1=0, B2=0 and B1=1, B2=0 give delays within 0.2 ps of each other and fall transitions 9 ps apart.
"""
import os
import subprocess
from pathlib import Path

import pytest

from oxdroop import interp, planning
from oxdroop.liberty.reader import read_written

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "doc" / "samples" / "oxdroop_hd__tt_025C_1v77.lib"
CELL = "sky130_fd_sc_hd__a221oi_2"
SUPPLY = 1.77
BOUND_PCT, BOUND_PS = 5.0, 2.0
# related pin, slew (ns, 20% to 80%), load (pF)
POINTS = [("A2", 0.02142, 0.0005), ("A1", 0.02869, 0.0005877), ("A1", 0.04561, 0.0005)]
# the other pin of the related pin's AND term is 1, C1 is 0, and B1 and B2 do not both hold 1
SIDE_STATES = [{"B1": 0, "B2": 0}, {"B1": 0, "B2": 1}, {"B1": 1, "B2": 0}]

DECK = """a221oi_2 {pin} rising into Y falling, one side state, by plain ngspice measures
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15
V_VPWR vpwr 0 {vdd}
V_VPB vpb 0 {vdd}
V_VGND vgnd 0 0
V_VNB vnb 0 0
{sources}
X_DUT a1 a2 b1 b2 c1 vgnd vnb vpb vpwr y {cell}
C_LOAD y 0 {load}
.tran 0.05p {stop} 0 0.25p
.meas tran input_mid when v({node})={mid} rise=1
.meas tran output_mid when v(y)={mid} fall=1
.meas tran output_high when v(y)={high} fall=1
.meas tran output_low when v(y)={low} fall=1
.end
"""


def direct_run(folder, pin, slew_ns, load_pf, side):
    """Delay and fall transition in ns of one side state: an ideal ramp of the slew's full swing on the pin."""
    other = {"A1": "A2", "A2": "A1"}[pin]
    levels = dict(side, **{other: 1, "C1": 0})
    start, ramp = 50e-12, slew_ns * 1e-9 / 0.6
    sources = [f"V_{pin} {pin.lower()} 0 PWL(0 0 {start} 0 {start + ramp} {SUPPLY})"]
    sources += [f"V_{name} {name.lower()} 0 {SUPPLY * level}" for name, level in sorted(levels.items())]
    deck = DECK.format(pin=pin, models=planning.MODELS, netlist=planning.netlist_path(CELL), vdd=SUPPLY,
                       sources="\n".join(sources), cell=CELL, load=load_pf * 1e-12, stop=start + ramp + 1.5e-9,
                       node=pin.lower(), mid=0.5 * SUPPLY, high=0.8 * SUPPLY, low=0.2 * SUPPLY)
    path = folder / "direct.sp"
    path.write_text(deck)
    finished = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = {}
    for line in finished.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("input_mid", "output_mid", "output_high",
                                                                    "output_low"):
            values[fields[0]] = float(fields[2])
    assert len(values) == 4, finished.stdout[-2000:] + finished.stderr[-2000:]
    return ((values["output_mid"] - values["input_mid"]) / 1e-9,
            (values["output_low"] - values["output_high"]) / 1e-9)


def table_value(pin, slew, load):
    cell = read_written(SAMPLE).cells[CELL]
    timing = next(timing for timing in cell.timing["Y"] if timing.related_pin == pin)
    table = timing.tables["fall_transition"]
    return interp.bilinear(table.index_1, table.index_2, table.values, slew, load)


@pytest.mark.parametrize("pin, slew, load", POINTS)
def test_fall_transition_is_the_largest_of_every_side_state(tmp_path, pin, slew, load):
    transitions = [direct_run(tmp_path, pin, slew, load, side)[1] for side in SIDE_STATES]
    largest = max(transitions)
    bound = max(BOUND_PCT / 100.0 * largest, BOUND_PS * 1e-3)
    table = table_value(pin, slew, load)
    assert abs(table - largest) <= bound, (
        f"{pin} to Y fall_transition at slew {slew} ns, load {load} pF: table {table * 1e3:.2f} ps, largest "
        f"direct {largest * 1e3:.2f} ps of {[round(value * 1e3, 2) for value in transitions]}, bound {bound * 1e3:.2f} ps")
