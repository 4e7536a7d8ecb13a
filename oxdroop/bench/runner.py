import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import cache as result_cache
from .reduce import MeasureError, reduce_run
from .session import SETUP_COMMANDS, Session, SessionError

# The key holds what shapes a stored run: the session, the reduction and the decks. The
# derivation of delay and slew from a stored run is not keyed, so a change there is
# rebuilt from the cache.
CODE_FILES = [Path(__file__).resolve().parent / name for name in ("session.py", "reduce.py", "circuit.py")] + \
             sorted((Path(__file__).resolve().parent.parent / "decks").glob("*.sp"))

_worker = {}


def _start_worker(run_root, counter):
    os.environ["OMP_NUM_THREADS"] = "1"
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    folder = Path(run_root) / f"w{index}"
    folder.mkdir(parents=True, exist_ok=True)
    if (folder / ".spiceinit").exists():
        raise RuntimeError(f"{folder} holds a .spiceinit, whose settings the cache key does not hold")

    # libngspice prints model checks straight to the process streams, so they go to the run folder.
    log = os.open(folder / "worker.log", os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    os.dup2(log, 1)
    os.dup2(log, 2)
    _worker.update(folder=folder, session=None, deck=None)


def _session():
    if _worker.get("session") is None:
        _worker["session"] = Session(_worker["folder"])
    return _worker["session"]


def _load(session, deck):
    # Loading takes seconds, so a block served from the cache never loads its deck.
    if _worker["deck"] != deck:
        _worker["deck"] = None
        session.load(deck)
        _worker["deck"] = deck


# WINDOW
def window_for(ramp, delay, transition):
    return ramp + max(delay, 0.0) + 4.0 * transition


def max_step_for(ramp, transition):
    # Bounded by the longer of the two, because a fast ramp into a heavy load would otherwise
    # force picosecond steps over a window of nanoseconds. The PWL corners are breakpoints,
    # and the truncation error control resolves the ramp itself.
    return max(1e-13, max(ramp, transition) / 25.0)


def cache_inputs(block, params, options, version):
    # The deck is keyed with the project's folder masked, so that a copy of the project
    # (a planted fault) is served from the copied cache.
    return result_cache.key_inputs(
        deck=block["deck"].replace(block["root"], "$ROOT"), params=params,
        netlist=Path(block["netlist"]), corner=block["family"], ngspice_version=version,
        lib_path=Path(block["models"]), section=block["process"], init=list(SETUP_COMMANDS),
        options=options or {}, code_files=CODE_FILES)


def _simulate(session, block, point, window, step_scale, options):
    ramp = point["ramp"]
    t_first = 1e-11
    t_second = t_first + ramp + window
    stop = t_second + ramp + window
    params = dict(point["params"])
    params.update(ramp=ramp, t_first=t_first, t_second=t_second)
    max_step = max_step_for(ramp, point["transition_guess"]) * step_scale
    inputs = cache_inputs(block, {**params, "stop": stop, "max_step": max_step}, options, session.version)
    store = result_cache.Cache(Path(block["cache"]))
    hit = store.get(inputs)
    if hit is not None:
        return hit
    _load(session, block["deck"])
    session.alter(params)
    vectors = [point["input"].lower(), point["output"].lower(), f"v_{point['input'].lower()}#branch"]
    supply = params.get("vdd", block["vdd"])
    run = session.tran(max_step, stop, max_step, vectors, ("vpwr", supply), options=options)
    value = reduce_run(run, point, run.supply, t_first, t_second, stop)
    store.put(inputs, value)
    return value


def _measure(session, block, point, step_scale=1.0, options=None):
    window = window_for(point["ramp"], point["window_delay"], point["window_transition"])
    last_error = None
    for attempt in range(1 + block["doublings"]):
        try:
            value = _simulate(session, block, point, window, step_scale, options)
            value["window"] = window
            return value
        except MeasureError as error:
            last_error = error
            if "99%" not in str(error) and "never left" not in str(error):
                break
            window *= 2.0
    return {"error": f"{point['name']}: {last_error}"}


def edge_figures(edge, lower, upper, threshold):
    crossings = edge["crossings"]
    index = round(threshold * 100) - 1
    delay = crossings[index] - edge["input_time"]
    low, high = crossings[round(lower * 100) - 1], crossings[round(upper * 100) - 1]
    return delay, abs(high - low)


def measure_block(block):
    os.environ["OMP_NUM_THREADS"] = "1"
    results = []
    neighbours = {}
    try:
        session = _session()
    except SessionError as error:
        return [{"error": f"{block['name']}: {error}"} for _ in block["points"]]
    for point in block["points"]:
        point = dict(point, window_delay=point["delay_guess"], window_transition=point["transition_guess"])
        near = neighbours.get(point["table"])
        if near is not None:
            # The neighbour's measured figures, scaled by the kit's trend between the two points
            delay_scale = point["delay_guess"] / near[2] if min(point["delay_guess"], near[2]) > 0 else 1.0
            point.update(window_delay=max(near[0], 0.0) * delay_scale,
                         window_transition=near[1] * point["transition_guess"] / near[3])
        try:
            value = _measure(session, block, point, point.get("step_scale", 1.0), point.get("options"))
        except SessionError as error:
            value = {"error": f"{point['name']}: {error}"}
        if "error" not in value:
            figures = [edge_figures(edge, block["slew_lower"], block["slew_upper"], block["output_threshold"])
                       for edge in value["edges"]]
            neighbours[point["table"]] = (max(f[0] for f in figures), max(f[1] for f in figures),
                                          point["delay_guess"], point["transition_guess"])
        results.append(value)
    return results


def run_blocks(blocks, jobs, run_root, label="points"):
    total = sum(len(block["points"]) for block in blocks)
    counter = multiprocessing.get_context("spawn").Value("i", 0)
    done = 0
    started = time.monotonic()
    results = [None] * len(blocks)
    order = sorted(range(len(blocks)), key=lambda index: -len(blocks[index]["points"]))
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn"),
                             initializer=_start_worker, initargs=(str(run_root), counter)) as pool:
        futures = {pool.submit(measure_block, blocks[index]): index for index in order}
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            done += len(blocks[index]["points"])
            print(f"  {label}: {done}/{total} after {time.monotonic() - started:.0f} s ({blocks[index]['name']})",
                  file=sys.stderr, flush=True)
    return results


