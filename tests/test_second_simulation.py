import os
import subprocess
import sys

import numpy
import pytest

from oxdroop import characterise, planning
from oxdroop.config import Flow
from oxdroop.kit import Kit
from support import TT_SETUP, measures

CELL = "sky130_fd_sc_hd__clkbuf_8"
CORNER = "tt_025C_1v80"
SMALL_GRID = {"index_1": [0.01, 0.2], "index_2": [0.0005, 0.02]}

MEAS_DECK = """second simulation of {cell} by plain ngspice measures
""" + TT_SETUP + """V_A a 0 PWL(0 0 {start} 0 {end} 1.8)
X_DUT a vgnd vnb vpb vpwr x {cell}
C_LOAD x 0 {load}
.tran 0.1p {stop} 0 0.5p
.meas tran input_mid when v(a)=0.9 rise=1
.meas tran output_mid when v(x)=0.9 rise=1
.meas tran output_low when v(x)=0.36 rise=1
.meas tran output_high when v(x)=1.44 rise=1
.end
"""


def measure(tmp_path, slew_ns, load_pf):
    ramp = slew_ns * 1e-9 / 0.6
    start = 50e-12
    deck = MEAS_DECK.format(cell=CELL, models=planning.MODELS, netlist=planning.netlist_path(CELL),
                            start=start, end=start + ramp, load=load_pf * 1e-12, stop=start + ramp + 3e-9)
    return measures(tmp_path, deck, ("input_mid", "output_mid", "output_low", "output_high"))


@pytest.fixture(scope="module")
def small_model(tmp_path_factory):
    flow = Flow()
    flow.refined = {"clkbuf_8": {CORNER: {"X.A": SMALL_GRID}}}
    kit = Kit()
    folder = tmp_path_factory.mktemp("small")
    os.environ["OXDROOP_CACHE"] = str(folder / "cache")
    try:
        model = characterise.characterise_cell(flow, kit, kit.header(CORNER), flow.corner(CORNER), "clkbuf_8",
                                               2, folder / "run", sys.stderr)
    finally:
        del os.environ["OXDROOP_CACHE"]
    assert not model.errors
    return model


def test_heldout_error_agrees_with_a_plain_measure_run(small_model, tmp_path):
    row = next(row for row in small_model.heldout if row["table"] == "cell_rise")
    values = measure(tmp_path, row["slew"], row["load"])
    delay = (values["output_mid"] - values["input_mid"]) / 1e-9
    second_error = abs(row["table_value"] - delay)
    assert row["simulated"] == pytest.approx(delay, abs=0.3e-3)
    assert row["error"] == pytest.approx(second_error, abs=0.3e-3)


def test_ecsm_crossing_agrees_with_a_plain_measure_run(small_model, tmp_path):
    arc = small_model.arcs[0]
    slew, load = arc.index_1[1], arc.index_2[0]
    values = measure(tmp_path, slew, load)
    waveform = numpy.array(arc.ecsm["rise"][1][0])
    fractions = Flow().fractions
    low = waveform[fractions.index(0.2)]
    high = waveform[fractions.index(0.8)]
    assert low == pytest.approx((values["output_low"] - values["input_mid"]) / 1e-9, abs=0.3e-3)
    assert high == pytest.approx((values["output_high"] - values["input_mid"]) / 1e-9, abs=0.3e-3)
    assert arc.tables["rise_transition"][1, 0] == pytest.approx(
        (values["output_high"] - values["output_low"]) / 1e-9, abs=0.3e-3)


# Z CAPACITANCE OF A THREE-STATE OUTPUT
CHARGE_DECK = """second simulation of {cell} Z capacitance by a constant current
""" + TT_SETUP + """V_A a 0 {level}
V_TE_B te_b 0 1.8
V_CLAMP clamp 0 0
S_CLAMP z clamp control 0 clamp_switch
V_CONTROL control 0 PWL(0 1 1n 1 1.001n 0)
.model clamp_switch sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12
I_CHARGE 0 z DC 1u
X_DUT a te_b vgnd vnb vpb vpwr z {cell}
.tran 10p 60n 0 50p
.meas tran low when v(z)=0.18 rise=1
.meas tran high when v(z)=1.62 rise=1
.end
"""


def charged_capacitance(tmp_path, level):
    """Z clamped at 0 V, then charged by 1 uA with the driver off: C = I dt / dV from 10% to 90%."""
    cell = "sky130_fd_sc_hd__ebufn_4"
    path = tmp_path / f"charge_{level}.sp"
    path.write_text(CHARGE_DECK.format(cell=cell, models=planning.MODELS, netlist=planning.netlist_path(cell),
                                       level=level))
    finished = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    values = {fields[0]: float(fields[2]) for fields in map(str.split, finished.stdout.splitlines())
              if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("low", "high")}
    assert len(values) == 2, finished.stdout[-2000:]
    return 1e-6 * (values["high"] - values["low"]) / (0.8 * 1.8)


def test_three_state_capacitance_agrees_with_a_constant_current_charge(tmp_path):
    from oxdroop.bench.runner import run_blocks
    from oxdroop.tables import pin_capacitance
    flow = Flow()
    kit = Kit(flow.kit)
    os.environ["OXDROOP_CACHE"] = str(tmp_path / "cache")
    try:
        plan = characterise.plan_cell(flow, kit, kit.header(CORNER), flow.corner(CORNER), "ebufn_4")
        block = plan.blocks[-1]
        results = run_blocks([block], 1, tmp_path / "run")[0]
    finally:
        del os.environ["OXDROOP_CACHE"]
    ours = pin_capacitance([], {}, [("Z", result) for result in results])["Z"]["rise"]
    second = numpy.mean([charged_capacitance(tmp_path, level) for level in (0, 1.8)])
    # The charge over the whole swing against the slope from 10% to 90%: the junctions make the
    # two differ by a few percent, and a factor of 2 is far outside 10%.
    assert ours == pytest.approx(second, rel=0.10, abs=0.0)
    assert 2 * ours != pytest.approx(second, rel=0.10, abs=0.0)
