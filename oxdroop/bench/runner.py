import ctypes
import math
import multiprocessing
import os
import signal
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import cache as result_cache
from . import work
from .circuit import MOVES
from .reduce import (MeasureError, ShortWindow, fraction_time, reduce_capacitance, reduce_clocked, reduce_disable,
                     reduce_enable, reduce_playback, reduce_probe, reduce_run)
from .session import SETUP_COMMANDS, Session, SessionError

# The key holds what shapes a stored run: the session, the reduction and the decks. The
# derivation of delay and slew from a stored run is not keyed, so a change there is
# rebuilt from the cache.
CODE_FILES = [Path(__file__).resolve().parent / name for name in ("session.py", "reduce.py", "circuit.py")] + \
             sorted((Path(__file__).resolve().parent.parent / "decks").glob("*.sp"))

PR_SET_PDEATHSIG = 1
CLOCKS = ("tran", "trans", "load", "loads", "hits")

_worker = {}
POOLS = []  # a record of each pool this process ran, for the stage table


class LoadError(SessionError):
    pass


def _follow_parent(parent):
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl PR_SET_PDEATHSIG failed")

    # A parent that died before the request sends no signal, so the worker checks for it once.
    if os.getppid() != parent:
        os._exit(1)


def _start_worker(run_root, counter, parent):
    _follow_parent(parent)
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
    _worker.update(folder=folder, session=None, deck=None, index=index, hits=0)


def _session():
    if _worker.get("session") is None:
        _worker["session"] = Session(_worker["folder"])
    return _worker["session"]


def _load(session, deck):
    # Loading takes seconds, so a block served from the cache never loads its deck.
    if _worker["deck"] != deck:
        _worker["deck"] = None
        try:
            session.load(deck)
        except SessionError as error:
            raise LoadError(str(error)) from error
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
        deck=block.deck.replace(block.root, "$ROOT"), params=params,
        netlist=Path(block.netlist), corner=block.family, ngspice_version=version,
        lib_path=Path(block.models), section=block.process, init=list(SETUP_COMMANDS),
        options=options or {}, code_files=CODE_FILES, receiver=Path(block.receiver) if block.receiver else None)


T_FIRST = 1e-11
T_RELEASE = 5e-12  # the hold on Z opens before the enable edge starts


def timing(point, window):
    """Edge start times, stop time and the release of the hold on Z, by the kind of run."""
    ramp = point.ramp
    if point.kind in (work.PULSE, work.CAPACITANCE):
        t_second = T_FIRST + ramp + window
        stop = t_second + ramp + window
    else:
        stop = T_FIRST + ramp + window
        t_second = 2.0 * stop
    t_release = T_RELEASE if point.kind == work.ENABLE else 2.0 * stop
    return t_second, stop, t_release


def layout(point, window):
    """Base times of a flop run and its stop: a clocked run captures twice, with time to settle between."""
    span = point.ramp + window
    first = point.lead
    if point.kind == work.CLOCKED:
        middle = first + span
        second = middle + point.ramp + point.settle
        stop = second + span
    elif point.kind == work.CAPACITANCE:
        middle = second = first + span
        stop = second + span
    else:
        middle = second = stop = first + span
    return {"zero": 0.0, "first": first, "middle": middle, "second": second, "stop": stop}


def schedule_params(point, times):
    """Every input's start level and its moves, in the order of time, padded past the stop with moves that keep
    the level."""
    moves = {}
    levels = dict(point.initial)
    for pin, base, offset, ramp, level, shift in point.schedule:
        if pin not in levels:
            raise work.WorkError(f"{point.name}: {pin} moves but has no start level")
        moves.setdefault(pin, []).append((times[base] + offset + shift * point.tau, ramp, level))
    params = {}
    for pin, level in levels.items():
        node = pin.lower()
        listed = sorted(moves.get(pin, []))
        if len(listed) > MOVES:
            raise work.WorkError(f"{point.name}: {pin} moves {len(listed)} times, and the deck holds {MOVES}")
        params[f"l0_{node}"] = float(level)
        end = 0.0
        for number in range(1, MOVES + 1):
            if number <= len(listed):
                moment, ramp, level = listed[number - 1]
            else:
                moment, ramp = max(end, times["stop"]) + 1e-12, 1e-12
            if not moment > end or not ramp > 0:
                raise MeasureError(f"{pin} moves at {moment:.4g} s, before its move before ends at {end:.4g} s")
            params.update({f"t{number}_{node}": moment, f"r{number}_{node}": ramp, f"l{number}_{node}": float(level)})
            end = moment + ramp
    return params


def vectors_for(point):
    if point.kind == work.PROBE:
        moved = sorted({move[0].lower() for move in point.schedule if move[5] != 0} - {point.input.lower()})
        return [point.input.lower(), point.output.lower(), f"v_{point.input.lower()}#branch", *moved]
    if point.kind in (work.PULSE, work.ENABLE, work.PLAYBACK, *work.SEQUENCES):
        return [point.input.lower(), point.output.lower(), f"v_{point.input.lower()}#branch"]
    if point.kind == work.DISABLE:
        return [point.input.lower(), point.output.lower(), "v_hold#branch", f"v_{point.input.lower()}#branch"]
    return [point.output.lower(), f"v_{point.input.lower()}#branch"]


def reduce_sequence(run, point, times, output_threshold):
    if point.kind == work.CLOCKED:
        return reduce_clocked(run, point, run.supply, times["first"], times["middle"], times["second"], times["stop"])
    if point.kind == work.CLEARED:
        return reduce_enable(run, point, run.supply, times["first"], times["stop"])
    if point.kind == work.PROBE:
        return reduce_probe(run, point, run.supply, times["first"], times["stop"], output_threshold, times)
    return reduce_capacitance(run, point, run.supply, times["first"], times["second"], times["stop"])


def reduce_for(run, point, t_second, stop):
    if point.kind == work.PULSE:
        return reduce_run(run, point, run.supply, T_FIRST, t_second, stop)
    if point.kind == work.ENABLE:
        return reduce_enable(run, point, run.supply, T_FIRST, stop)
    if point.kind == work.DISABLE:
        return reduce_disable(run, point, run.supply, T_FIRST, stop)
    if point.kind == work.PLAYBACK:
        return reduce_playback(run, point, run.supply, T_FIRST, stop)
    return reduce_capacitance(run, point, run.supply, T_FIRST, t_second, stop)


def _simulate(session, block, point, window, step_scale, options):
    # A parameter keeps its last value in the session, so the supply is set on every run.
    params = {"vdd": block.vdd, **point.params}
    if point.initial:
        times = layout(point, window)
        stop = times["stop"]
        params.update(schedule_params(point, times))
    elif point.kind == work.PLAYBACK:
        # The request's ramp is the waveform's span from rail to rail.
        t_second, stop, _ = timing(point, window)
        params["t_first"] = T_FIRST
    else:
        t_second, stop, t_release = timing(point, window)
        params.update(ramp=point.ramp, t_first=T_FIRST, t_second=t_second)
        if point.kind != work.PULSE:
            params["t_release"] = t_release
    max_step = max_step_for(point.ramp, point.transition_guess) * step_scale
    # The precursor limit and the supply tolerance judge a run before it is stored, the kind of run chooses its
    # reduction, and a probe's reduction reads Q at the output threshold, so they are keyed.
    inputs = cache_inputs(block, {**params, "kind": point.kind, "stop": stop, "max_step": max_step,
                                  "precursor_limit": point.precursor_limit,
                                  "supply_tolerance": block.supply_tolerance,
                                  "output_threshold": block.output_threshold}, options, session.version)
    store = result_cache.Cache(Path(block.cache))
    hit = store.get(inputs)
    if hit is not None:
        _worker["hits"] = _worker.get("hits", 0) + 1
        return hit
    _load(session, block.deck)
    session.alter(params)
    supply = params["vdd"]
    run = session.tran(max_step, stop, max_step, vectors_for(point), ("vpwr", supply),
                       supply_tolerance=block.supply_tolerance, options=options)
    if point.initial:
        value = reduce_sequence(run, point, times, block.output_threshold)
    else:
        value = reduce_for(run, point, t_second, stop)
    store.put(inputs, value)
    return value


def _measure(session, block, point, step_scale=1.0, options=None):
    doublings = block.doublings
    if isinstance(doublings, bool) or not isinstance(doublings, int) or doublings < 0:
        raise ValueError(f"window doublings {doublings!r} is not a count")

    window = window_for(point.ramp, point.window_delay, point.window_transition)
    for attempt in range(1 + doublings):
        try:
            value = _simulate(session, block, point.request, window, step_scale, options)
            return work.from_stored(value, window)
        except ShortWindow as error:
            short = error
            window *= 2.0
        except (MeasureError, work.WorkError) as error:
            return work.failure(f"{point.request.name}: {error}")
    return work.failure(f"{point.request.name}: {short} after {doublings} doublings of the window")


@dataclass(frozen=True)
class Sized:
    request: work.Request
    window_delay: float
    window_transition: float

    @property
    def ramp(self):
        return self.request.ramp


def window_guess(point, near):
    # A disable run is sized from its own guess, because its transition is zero by definition.
    if near is None or point.kind in (work.DISABLE, work.CAPACITANCE):
        return point.delay_guess, point.transition_guess

    # The neighbour's measured figures, scaled by the kit's trend between the two points
    kit_transition = near["kit_transition"]
    if not (math.isfinite(kit_transition) and kit_transition > 0):
        raise MeasureError(f"the window cannot be scaled from {near['name']}, "
                           f"whose kit transition is {kit_transition:g}")
    kit_delay = near["kit_delay"]
    delay_scale = point.delay_guess / kit_delay if min(point.delay_guess, kit_delay) > 0 else 1.0
    return max(near["delay"], 0.0) * delay_scale, near["transition"] * point.transition_guess / kit_transition


def edge_figures(edge, lower, upper, threshold):
    """Delay and slew of a measured edge; a disable run has a delay only."""
    if edge.off_time is not None:
        return edge.off_time - edge.input_time, 0.0
    crossings = edge.crossings
    delay = fraction_time(crossings, threshold) - edge.input_time
    return delay, abs(fraction_time(crossings, upper) - fraction_time(crossings, lower))


def measure_block(block):
    os.environ["OMP_NUM_THREADS"] = "1"
    results = []
    neighbours = {}
    try:
        session = _session()
    except SessionError as error:
        return [work.failure(f"{block.name}: {error}") for _ in block.points]

    for number, point in enumerate(block.points):
        try:
            window_delay, window_transition = window_guess(point, neighbours.get(point.table))
            value = _measure(session, block, Sized(point, window_delay, window_transition), point.step_scale,
                             point.options)
            if not value.failed and point.kind != work.CAPACITANCE:
                figures = [edge_figures(edge, block.slew_lower, block.slew_upper, block.output_threshold)
                           for edge in value.edges]
                neighbours[point.table] = {"name": point.name, "delay": max(f[0] for f in figures),
                                           "transition": max(f[1] for f in figures),
                                           "kit_delay": point.delay_guess,
                                           "kit_transition": point.transition_guess}
        except LoadError as error:
            # A deck that did not load will not load for the next point either, and a load takes seconds.
            results.append(work.failure(f"{point.name}: {error}"))
            results += [work.failure(f"{later.name}: not run after the failed deck {error}")
                        for later in block.points[number + 1:]]
            break
        except (MeasureError, SessionError, result_cache.CacheError, work.WorkError) as error:
            value = work.failure(f"{point.name}: {error}")
        results.append(value)
    return results


# OVERHEAD
def _timed(block_function, block):
    """A block's results, with the worker's running totals of ngspice time and cache hits when it ended."""
    results = block_function(block)
    session = _worker.get("session")
    clock = dict(session.clock) if session is not None else {"tran": 0.0, "trans": 0, "load": 0.0, "loads": 0}
    return results, {"worker": _worker.get("index", 0), "end": time.time(), "hits": _worker.get("hits", 0), **clock}


def pool_record(label, workers, started, ended, records):
    """A pool's workers, each counted from the pool's start to its shutdown, and their ngspice time.

    A worker's totals only grow, so its record of the latest end holds them all."""
    last = {}
    for record in records:
        if record["worker"] not in last or record["end"] > last[record["worker"]]["end"]:
            last[record["worker"]] = record
    if len(last) > workers:
        raise ValueError(f"{label}: {len(last)} workers reported, from a pool of {workers}")
    span = ended - started
    return {"label": label, "workers": workers, "seconds": span, "worker": workers * span,
            "busy": sum(record["end"] - started for record in last.values()),
            **{key: sum(record[key] for record in last.values()) for key in CLOCKS}}


def overhead(pools):
    """A stage's worker time split into ngspice's transients, its circuit loads, the workers' idle tails and the
    rest, with the worker time over the time in transients."""
    figures = {key: sum(pool[key] for pool in pools) for key in ("worker", "busy", *CLOCKS)}
    figures["idle"] = figures["worker"] - figures.pop("busy")
    figures["rest"] = figures["worker"] - figures["tran"] - figures["load"] - figures["idle"]
    figures["ratio"] = figures["worker"] / figures["tran"] if figures["tran"] > 0 else None
    return figures


# POOL
def _raise_on_sigterm(number, frame):
    # SystemExit passes the handlers for Exception on its way out, and 143 is the status a
    # shell reports for a SIGTERM.
    raise SystemExit(128 + number)


def _end_workers(pool):
    # The executor has no public handle on its processes before Python 3.14, and its own
    # shutdown waits for the running blocks, which can take minutes.
    # A worker holds nothing that must be written out, so it is killed outright.
    processes = list((pool._processes or {}).values())
    for process in processes:
        process.kill()
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.join()


def run_blocks(blocks, jobs, run_root, label="points", block_function=measure_block):
    total = sum(len(block.points) for block in blocks)
    context = multiprocessing.get_context("spawn")
    counter = context.Value("i", 0)
    done = 0
    started = time.monotonic()
    results = [None] * len(blocks)
    order = sorted(range(len(blocks)), key=lambda index: -len(blocks[index].points) * blocks[index].runs_per_point)

    handled = threading.current_thread() is threading.main_thread()
    if handled:
        previous = signal.signal(signal.SIGTERM, _raise_on_sigterm)
    pool = None
    records = []
    opened = time.time()
    try:
        pool = ProcessPoolExecutor(max_workers=jobs, mp_context=context, initializer=_start_worker,
                                   initargs=(str(run_root), counter, os.getpid()))
        futures = {pool.submit(_timed, block_function, blocks[index]): index for index in order}
        for future in as_completed(futures):
            index = futures[future]
            results[index], record = future.result()
            records.append(record)
            done += len(blocks[index].points)
            print(f"  {label}: {done}/{total} after {time.monotonic() - started:.0f} s ({blocks[index].name})",
                  file=sys.stderr, flush=True)
        pool.shutdown()
        # The executor starts a worker for each block handed out, up to its count.
        POOLS.append(pool_record(label, min(jobs, len(blocks)), opened, time.time(), records))
    except BaseException:
        if pool is not None:
            _end_workers(pool)
        raise
    finally:
        if handled:
            signal.signal(signal.SIGTERM, signal.SIG_DFL if previous is None else previous)
    return results
