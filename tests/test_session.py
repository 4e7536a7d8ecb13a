import json
import os
import subprocess
import sys
import time

import numpy
import pytest

from oxdroop.bench.session import Session, SessionError

os.environ["OMP_NUM_THREADS"] = "1"

RC_DECK = """rc load on a pulse
.param supply=1.8 rval=1k scale=1
v_vpwr vpwr 0 {supply}
v_a a 0 pulse(0 {supply} 0.5n 100p 100p 1n 4n)
r1 a y {rval}
r2 vpwr y 10k
c1 y 0 {1p/scale}
.end
"""

VECTORS = ["a", "y", "v_vpwr#branch"]

# SUBPROCESS
SCRIPT = """
import json, sys
from oxdroop.bench.session import Session, SessionError

mode, run_dir, deck_path, out_path = sys.argv[1:]
result = {}
if mode == "blocked":
    sys.modules["InSpice"] = None
    try:
        Session(run_dir, backend="inspice")
    except SessionError as error:
        result["forced"] = str(error)
with Session(run_dir, backend="ctypes" if mode == "argument" else None) as session:
    session.load(open(deck_path).read())
    session.alter({"rval": 2000.0})
    run = session.tran(1e-11, 3e-9, None, ["a", "y", "v_vpwr#branch"], ("vpwr", 1.8), supply_tolerance=1e-4)
    try:
        session.alter({"rvall": 1.0})
    except SessionError as error:
        result["misspelled"] = str(error)
    result.update(backend=session.backend, version=session.version, plot=run.plot, supply=run.supply,
                  vectors={name: values.tolist() for name, values in run.vectors.items()})
with open(out_path, "w") as handle:
    json.dump(result, handle)
"""


def run_backend(tmp_path, mode):
    deck_path = tmp_path / "rc.sp"
    deck_path.write_text(RC_DECK)
    out_path = tmp_path / f"{mode}.json"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.pop("OXDROOP_BACKEND", None)
    if mode == "variable":
        environment["OXDROOP_BACKEND"] = "inspice"
    finished = subprocess.run(
        [sys.executable, "-c", SCRIPT, mode, str(tmp_path / mode), str(deck_path), str(out_path)],
        env=environment, capture_output=True, text=True, timeout=120)
    assert finished.returncode == 0, finished.stderr
    return json.loads(out_path.read_text())


# FIXTURES
@pytest.fixture
def session(tmp_path, monkeypatch):
    monkeypatch.delenv("OXDROOP_BACKEND", raising=False)
    with Session(tmp_path / "run") as opened:
        opened.load(RC_DECK)
        yield opened


def run(session, supply=1.8, options=None, tolerance=1e-4):
    return session.tran(1e-11, 3e-9, None, VECTORS, ("vpwr", supply), supply_tolerance=tolerance, options=options)


# NORMAL RUNS
def test_run_returns_vectors_and_supply(session, tmp_path):
    directory = os.getcwd()
    result = run(session)
    assert os.getcwd() == directory
    assert list((tmp_path / "run").iterdir()) == []
    assert session.version == "ngspice-45"
    assert result.plot.startswith("tran")
    assert set(result.vectors) == {"time", *VECTORS}
    assert result.vectors["time"][-1] == pytest.approx(3e-9, rel=1e-9)
    assert len({len(values) for values in result.vectors.values()}) == 1
    assert result.supply == pytest.approx(1.8, abs=1e-12)
    assert numpy.max(result.vectors["y"]) > 1.0


def test_options_hold_for_one_run(session):
    before = run(session)
    tight = run(session, options={"reltol": 1e-6})
    after = run(session)
    assert len(tight.vectors["time"]) != len(before.vectors["time"])
    numpy.testing.assert_array_equal(before.vectors["time"], after.vectors["time"])
    numpy.testing.assert_array_equal(before.vectors["y"], after.vectors["y"])


def test_reload_starts_clean(session):
    first = run(session)
    session.alter({"rval": 5000.0})
    session.load(RC_DECK)
    again = run(session)
    numpy.testing.assert_array_equal(first.vectors["y"], again.vectors["y"])


# CHECKS
def test_misspelled_parameter_fails(session):
    with pytest.raises(SessionError, match="parameter 'supplyy' not found"):
        session.alter({"supplyy": 1.7})


def test_parameter_that_is_no_number_fails(session):
    with pytest.raises(SessionError, match="not a number"):
        session.alter({"supply": "high"})


@pytest.mark.parametrize("deck, message", [
    (RC_DECK.replace("r1 a y {rval}", "r1 a y"), "not a valid resistor instance line"),
    (RC_DECK.replace("r1 a y {rval}", "x1 a y missing_cell"), "unknown subckt"),
    (RC_DECK.replace(".end\n", ""), "does not end with .end"),
    ("", "no title line"),
])
def test_broken_deck_fails(session, deck, message):
    with pytest.raises(SessionError, match=message):
        session.load(deck)


def test_invalid_expression_raises_instead_of_previous_plot(session):
    run(session)
    with pytest.raises(SessionError, match="inf"):
        session.alter({"scale": 0.0})
    with pytest.raises(SessionError, match="circuit not parsed"):
        run(session)


def test_same_plot_name_fails(session, monkeypatch):
    first = run(session)
    monkeypatch.setattr(session, "current_plot", lambda: first.plot)
    with pytest.raises(SessionError, match="no new plot"):
        run(session)


def test_supply_within_a_tenth_of_a_millivolt(session):
    session.alter({"supply": 1.75})
    with pytest.raises(SessionError, match="supply vpwr reads 1.750000 V"):
        run(session, supply=1.7502)
    result = run(session, supply=1.75005)
    assert result.supply == pytest.approx(1.75, abs=1e-12)


def test_supply_tolerance_comes_from_the_caller(session):
    session.alter({"supply": 1.75})
    assert run(session, supply=1.7502, tolerance=3e-4).supply == pytest.approx(1.75, abs=1e-12)
    with pytest.raises(SessionError, match="supply vpwr reads 1.750000 V"):
        run(session, supply=1.75005, tolerance=2e-5)


@pytest.mark.parametrize("tolerance", [None, "1e-4", True, 0.0, -1e-4, float("nan")])
def test_supply_tolerance_that_is_no_positive_number_fails(session, tolerance):
    with pytest.raises(SessionError, match="supply tolerance"):
        run(session, tolerance=tolerance)


def test_missing_supply_tolerance_fails(session):
    with pytest.raises(TypeError, match="supply_tolerance"):
        session.tran(1e-11, 3e-9, None, VECTORS, ("vpwr", 1.8))


def test_unknown_option_fails(session):
    with pytest.raises(SessionError, match="'reltoll' is not one that ngspice lists"):
        run(session, options={"reltoll": 1e-6})
    assert run(session).supply == pytest.approx(1.8, abs=1e-12)


def test_missing_vector_fails(session):
    with pytest.raises(SessionError, match="has no vector v_vdd#branch"):
        session.tran(1e-11, 3e-9, None, ["v_vdd#branch"], ("vpwr", 1.8), supply_tolerance=1e-4)


# BACKENDS
def test_unknown_backend_fails(tmp_path, monkeypatch):
    with pytest.raises(SessionError, match="unknown backend 'spice3'"):
        Session(tmp_path, backend="spice3")
    monkeypatch.setenv("OXDROOP_BACKEND", "xyce")
    with pytest.raises(SessionError, match="unknown backend 'xyce'"):
        Session(tmp_path)


def test_one_binding_per_process(session, tmp_path):
    with pytest.raises(SessionError, match="another session is open"):
        Session(tmp_path / "second")
    session.close()
    with pytest.raises(SessionError, match="already driven through inspice"):
        Session(tmp_path / "second", backend="ctypes")


def test_backends_agree(tmp_path):
    through_ctypes = run_backend(tmp_path, "argument")
    through_inspice = run_backend(tmp_path, "variable")
    assert through_ctypes["backend"] == "ctypes"
    assert through_inspice["backend"] == "inspice"
    for result in (through_ctypes, through_inspice):
        assert "parameter 'rvall' not found" in result["misspelled"]
    for key in ("version", "plot", "supply"):
        assert through_ctypes[key] == through_inspice[key]
    assert set(through_ctypes["vectors"]) == {"time", *VECTORS}
    for name, values in through_ctypes["vectors"].items():
        numpy.testing.assert_array_equal(values, through_inspice["vectors"][name])


def test_fallback_when_inspice_is_missing(tmp_path):
    result = run_backend(tmp_path, "blocked")
    assert result["backend"] == "ctypes"
    assert "InSpice cannot be imported" in result["forced"]
    assert max(result["vectors"]["y"]) > 1.0


def test_known_model_notices_pass_and_others_fail():
    from oxdroop.bench.session import known_notice
    assert known_notice("Checking parameters for BSIM 4.5 model x_dut.x4:nshort_model.48")
    assert known_notice("Warning: Eta0 = -0.0286127 is negative.")
    assert not known_notice("Warning: Eta0 = 0.0286127 is negative.")
    assert known_notice("Warning: Nfactor = -0.376688 is negative.")
    assert not known_notice("Warning: Nfactor = 0.376688 is negative.")
    assert not known_notice("Warning: Nfactor = -0.376688 is negative. and more")
    assert not known_notice("Warning: Toxe = -1e-09 is not positive.")
    assert not known_notice("Checking parameters for BSIM 4.5 model x_dut.x4:pshort_model.48 and more")


# OVERHEAD
def test_the_clock_holds_each_load_and_tran_as_timed_from_outside(tmp_path, monkeypatch):
    monkeypatch.delenv("OXDROOP_BACKEND", raising=False)
    with Session(tmp_path / "run") as session:
        started = time.monotonic()
        session.load(RC_DECK)
        load = time.monotonic() - started
        started = time.monotonic()
        # A fine step, so that the run outweighs the reading of its vectors.
        session.tran(1e-14, 3e-9, 1e-14, VECTORS, ("vpwr", 1.8), supply_tolerance=1e-4)
        tran = time.monotonic() - started
        clock = dict(session.clock)
    assert (clock["loads"], clock["trans"]) == (1, 1)
    assert 0.9 * load <= clock["load"] <= load
    assert 0.8 * tran <= clock["tran"] <= tran
