import os

import pytest

from oxdroop import planning, playback
from oxdroop.bench.runner import edge_figures, run_blocks
from oxdroop.config import ROOT, Flow
from oxdroop.kit import Kit
from oxdroop.liberty.reader import read_waveforms, read_written
from support import TT_SETUP, measures

CORNER = "tt_025C_1v80"
RECEIVER = "sky130_fd_sc_hd__clkbuf_8"
SAMPLE = ROOT / "doc" / "samples" / f"oxdroop_hd__{CORNER}.lib"
POINT = (2, 3)

DECK = """playback of one waveform by plain ngspice measures
""" + TT_SETUP + """V_A a 0 PWL(0 {start} {points})
X_RECEIVER a vgnd vnb vpb vpwr x {cell}
C_RECEIVER x 0 20f
.tran 0.1p {stop} 0 0.5p
.meas tran input_mid when v(a)=0.9 {edge}=1
.meas tran output_mid when v(x)=0.9 {edge}=1
.end
"""


@pytest.fixture(scope="module")
def rig(tmp_path_factory):
    flow, kit = Flow(), Kit()
    corner = flow.corner(CORNER)
    folder = tmp_path_factory.mktemp("playback")
    os.environ["OXDROOP_CACHE"] = str(folder / "cache")
    yield flow, kit, corner, kit.header(CORNER), playback.setup_of(flow, kit, corner), folder
    del os.environ["OXDROOP_CACHE"]


def run(rig, requests, deck=None):
    flow, kit, corner, header, settings, folder = rig
    block = planning.block_for("test", settings.receiver.cell, corner, header,
                               deck or playback.playback_deck(settings, corner), requests, flow)
    return run_blocks([block], 1, folder / "run")[0]


def by_plain_ngspice(tmp_path, points, rising):
    """The receiver's delay from its input's threshold crossing to its output's, measured by ngspice itself."""
    start = 50e-12 - points[0][0]
    listed = " ".join(f"{moment + start!r} {level * 1.8!r}" for moment, level in points)
    deck = DECK.format(models=planning.MODELS, netlist=planning.netlist_path(RECEIVER), cell=RECEIVER,
                       start=points[0][1] * 1.8, points=listed, stop=points[-1][0] + start + 0.5e-9,
                       edge="rise" if rising else "fall")
    values = measures(tmp_path, deck, ("input_mid", "output_mid"))
    return values["output_mid"] - values["input_mid"]


def test_a_pwl_copy_of_a_ramp_gives_the_receiver_delay_of_a_direct_ramp_run(rig):
    flow, kit, corner, header, settings, _ = rig
    slew = 0.05
    rising = True
    points = playback.pwl_points(flow.fractions, playback.ramp_times(flow.fractions,
                                                                    planning.full_ramp(slew, header), rising), rising)
    played, = run(rig, [playback.playback_request(settings, corner, header, points, "ramp copy", "copy")])
    stage, _ = playback.stage_delay(played, header)

    kit_cell, arc = playback.receiver_arc(settings, corner)
    request = planning.point_request(arc, kit_cell, arc.states[0], slew, settings.load / header.capacitive_load_unit,
                                     header, "direct")
    direct, = run(rig, [request], planning.cell_circuit(kit_cell, corner, flow).deck)
    lower, upper, _, threshold = planning.thresholds(header)
    delay, _ = edge_figures(next(edge for edge in direct.edges if edge.output_rising), lower, upper, threshold)
    assert stage == pytest.approx(delay, abs=0.1e-12)


def test_a_ramp_error_agrees_with_both_receiver_delays_from_their_own_decks(rig, tmp_path):
    flow, kit, corner, header, settings, _ = rig
    i, j = POINT
    waveforms, requests = [], []
    for edge in ("rise", "fall"):
        written = read_waveforms(SAMPLE)[(RECEIVER, "X", "A", "positive_unate", "combinational", edge)]
        rising = edge == "rise"
        ecsm = playback.pwl_points(flow.fractions, list(written.times[i, j]), rising)
        straight = playback.pwl_points(flow.fractions, playback.ramp_times(
            flow.fractions, planning.full_ramp(read_transition(edge, i, j), header), rising), rising)
        for what, points in (("ecsm", ecsm), ("ramp", straight)):
            waveforms.append((points, rising))
            requests.append(playback.playback_request(settings, corner, header, points, f"{edge} {what}", edge))
    played = run(rig, requests)
    stages = [playback.stage_delay(value, header)[0] for value in played]
    for (points, rising), stage in zip(waveforms, stages):
        assert stage == pytest.approx(by_plain_ngspice(tmp_path, points, rising), abs=0.1e-12)

    # A ramp is the edge at its slew thresholds and not at its tails, so the two arrivals differ.
    for ecsm_stage, ramp_stage in (stages[:2], stages[2:]):
        assert abs(ramp_stage - ecsm_stage) > 0.1e-12


def read_transition(edge, i, j):
    cell = read_written(SAMPLE).cells[RECEIVER]
    timing = cell.timing["X"][0]
    return float(timing.tables[f"{edge}_transition"].values[i, j])
