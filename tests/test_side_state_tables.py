"""a221oi_2's fall-transition tables in the committed tt_025C_1v77 sample against plain ngspice runs in every side state.

A table takes the slowest state for that table, its largest value over the side states, so each table value
must lie within the table bound (5% or 2 ps, whichever is larger) of the largest fall transition of the
direct runs. The points lie at fast slews into the lightest loads, where the states of A2=1 (or A1=1) with
B1=0, B2=0 and B1=1, B2=0 give delays within 0.2 ps of each other and fall transitions 9 ps apart. The last test
holds the sample's ECSM waveform at one grid point against the latest crossings of the same runs.
"""
import os
import subprocess
from pathlib import Path

import pytest

from oxdroop import interp, planning
from oxdroop.liberty.reader import read_waveforms, read_written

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
{measures}
.end
"""
# a falling output's level as a share of the supply, by measure name
TABLE_LEVELS = {"output_mid": 0.5, "output_high": 0.8, "output_low": 0.2}


def crossings(folder, pin, slew_ns, load_pf, side, shares):
    """The output's first fall through each level (a share of the supply) in ns after the input's threshold
    crossing, in one side state with an ideal ramp of the slew's full swing on the pin."""
    other = {"A1": "A2", "A2": "A1"}[pin]
    levels = dict(side, **{other: 1, "C1": 0})
    start, ramp = 50e-12, slew_ns * 1e-9 / 0.6
    sources = [f"V_{pin} {pin.lower()} 0 PWL(0 0 {start} 0 {start + ramp} {SUPPLY})"]
    sources += [f"V_{name} {name.lower()} 0 {SUPPLY * level}" for name, level in sorted(levels.items())]
    deck = DECK.format(pin=pin, models=planning.MODELS, netlist=planning.netlist_path(CELL), vdd=SUPPLY,
                       sources="\n".join(sources), cell=CELL, load=load_pf * 1e-12, stop=start + ramp + 1.5e-9,
                       node=pin.lower(), mid=0.5 * SUPPLY,
                       measures="\n".join(f".meas tran {name} when v(y)={share * SUPPLY} fall=1"
                                           for name, share in shares.items()))
    path = folder / "direct.sp"
    path.write_text(deck)
    finished = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = {}
    for line in finished.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and (fields[0] == "input_mid" or fields[0] in shares):
            values[fields[0]] = float(fields[2])
    assert len(values) == len(shares) + 1, finished.stdout[-2000:] + finished.stderr[-2000:]
    return {name: (values[name] - values["input_mid"]) / 1e-9 for name in shares}


def direct_run(folder, pin, slew_ns, load_pf, side):
    """Delay and fall transition in ns of one side state."""
    found = crossings(folder, pin, slew_ns, load_pf, side, TABLE_LEVELS)
    return found["output_mid"], found["output_low"] - found["output_high"]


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


# The ECSM waveform of A1 to Y fall at the sample's slowest slew into its lightest load against the same runs.
# From the delay threshold's crossing on, each fraction is crossed at the latest time of any side state; the
# waveform crosses 50% at the largest delay and spans the largest transition from 80% to 20%. At this point the
# waveform of the state of the largest transition, moved to cross at the largest delay, lies 15 ps later after 50%.
# The limit, 0.5 ps or 1%, is far inside that, a factor of 2 or a swapped edge.
AGREEMENT_PS, AGREEMENT_PCT = 0.5, 1.0


def agrees(value, wanted):
    return abs(value - wanted) <= max(AGREEMENT_PS * 1e-3, AGREEMENT_PCT / 100.0 * abs(wanted))


def test_ecsm_waveform_follows_the_latest_crossing_of_every_side_state(tmp_path):
    cell = read_waveforms(SAMPLE)
    key = next(key for key in cell if key[0] == CELL and key[2] == "A1" and key[5] == "fall")
    table = cell[key]
    slew, load = float(table.index_1[-1]), float(table.index_2[0])
    fractions = list(table.fractions)
    shares = {f"output_{round(share * 100)}": share for share in fractions}
    runs = [crossings(tmp_path, "A1", slew, load, side, shares) for side in SIDE_STATES]
    written = table.times[-1, 0, :] / 1e-9
    problems = []
    for position, share in enumerate(fractions):
        latest = max(run[f"output_{round(share * 100)}"] for run in runs)
        if share <= 0.5 and not agrees(written[position], latest):
            problems.append(f"{share}: written {written[position] * 1e3:.2f} ps, latest {latest * 1e3:.2f} ps")
    span = written[fractions.index(0.2)] - written[fractions.index(0.8)]
    largest = max(run["output_20"] - run["output_80"] for run in runs)
    if not agrees(span, largest):
        problems.append(f"80% to 20%: written {span * 1e3:.2f} ps, largest {largest * 1e3:.2f} ps")
    assert not problems, f"A1 to Y fall at slew {slew} ns, load {load} pF: " + "; ".join(problems)
