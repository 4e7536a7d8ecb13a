import numpy

LEVELS = numpy.arange(1, 100) / 100.0
BAND = LEVELS[0]
FAR = LEVELS[-1]
OFF_FRACTION = 0.1  # of the driven current, where a disable run ends


class MeasureError(Exception):
    def __init__(self, reason: str):
        super().__init__(reason)
        self.reason = reason


class ShortWindow(MeasureError):
    """The edge did not fit in the window, so a longer window may measure it."""


# INPUT CHECKS

def _window(time, voltage, start: float, stop: float):
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.ndim != 1:
        raise MeasureError("time and voltage must be one-dimensional")
    if time.size != voltage.size:
        raise MeasureError(f"time has {time.size} samples but voltage has {voltage.size}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(voltage))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not (numpy.isfinite(start) and numpy.isfinite(stop) and start < stop):
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s is not an interval")

    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} s and {stop:.4g} s")
    return time[inside], voltage[inside]


def _check_supply(supply: float):
    if not (numpy.isfinite(supply) and supply > 0):
        raise MeasureError(f"supply {supply} V is not a positive number")


def _check_table(crossings):
    crossings = numpy.asarray(crossings, dtype=float)
    if crossings.shape != LEVELS.shape:
        raise MeasureError(f"crossing table has shape {crossings.shape}, expected {LEVELS.shape}")
    if not numpy.all(numpy.isfinite(crossings)):
        raise MeasureError("crossing table holds NaN or infinite times")
    steps = numpy.diff(crossings)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise MeasureError("crossing table is not monotone")
    return crossings


# OUTPUT EDGE

def _edge_begin(time, voltage, supply: float, rising: bool, start: float, stop: float):
    _check_supply(supply)
    time, voltage = _window(time, voltage, start, stop)

    # progress toward the far rail, 0 at the start rail and 1 at the far one
    progress = voltage / supply if rising else 1.0 - voltage / supply

    if abs(progress[0]) > BAND:
        raise MeasureError(f"output starts at {100 * progress[0]:.2f}% of the swing, outside the 1% band of its start rail")
    if not numpy.any(progress > BAND):
        raise ShortWindow("output never left the 1% band of its start rail")
    far = numpy.flatnonzero(progress > FAR)
    if far.size == 0:
        raise ShortWindow(f"output did not reach 99% of the swing by {stop:.4g} s, "
                          f"it peaks at {100 * progress.max():.2f}%")

    # The edge begins at the output's last departure from its start band before it passes
    # 99%. A feed-through bump that comes back to the band before that (xor2_1's X as B
    # rises with A low) is a precursor, and an overshoot beyond the start rail is allowed.
    begin = int(numpy.flatnonzero(progress[:far[0]] <= BAND)[-1])
    return time, progress, begin


def edge_precursor(time, voltage, supply: float, rising: bool, start: float, stop: float) -> float:
    """Peak of the bump toward the far rail before the edge, in volts, or 0 where it stayed in the band."""
    _, progress, begin = _edge_begin(time, voltage, supply, rising, start, stop)
    peak = float(progress[:begin + 1].max())
    return peak * supply if peak > BAND else 0.0


def edge_crossings(time, voltage, supply: float, rising: bool, start: float, stop: float, precursor_limit: float):
    time, progress, begin = _edge_begin(time, voltage, supply, rising, start, stop)
    if not 0.0 < precursor_limit < 1.0:
        raise MeasureError(f"precursor limit {precursor_limit} is not a fraction of the swing")

    # A precursor that reaches the lower slew threshold would be seen as the edge by a
    # receiver, or by a tool that times the first crossing of a threshold.
    peak = int(numpy.argmax(progress[:begin + 1]))
    if progress[peak] >= precursor_limit:
        raise MeasureError(f"glitch of {progress[peak] * supply:.4g} V at {time[peak]:.4g} s, a precursor that reaches "
                           f"{100 * precursor_limit:g}% of the swing before the edge")

    edge = progress[begin:]
    edge_time = time[begin:]
    above = edge[None, :] > LEVELS[:, None]
    changes = above[:, 1:] != above[:, :-1]
    counts = changes.sum(axis=1)

    if numpy.any(counts > 1):
        # The reversal is found among the levels, and its amplitude is measured on the
        # waveform itself, so that a droop after the far rail is not cut at 99%.
        clipped = numpy.clip(edge, BAND, FAR)
        peak = numpy.maximum.accumulate(clipped)
        bottom = int(numpy.argmax(peak - clipped))
        top = int(numpy.argmax(edge[:bottom + 1]))
        recovered = numpy.flatnonzero(edge[bottom:] >= edge[top])
        end = bottom + (int(recovered[0]) if recovered.size else edge.size - bottom)
        amplitude = (edge[top] - edge[top:end].min()) * supply
        raise MeasureError(f"glitch of {amplitude:.4g} V at {edge_time[top]:.4g} s, level crossed more than once")

    if edge[-1] <= FAR:
        raise ShortWindow(f"output did not reach 99% of the swing by {stop:.4g} s, it ends at {100 * edge[-1]:.2f}%")

    # CROSSING TIMES
    after = numpy.argmax(changes, axis=1) + 1
    before = after - 1
    weight = (LEVELS - edge[before]) / (edge[after] - edge[before])
    times = edge_time[before] + weight * (edge_time[after] - edge_time[before])
    return times if rising else times[::-1].copy()


# INPUT THRESHOLD

def threshold_time(time, voltage, level: float, rising: bool, start: float, stop: float) -> float:
    time, voltage = _window(time, voltage, start, stop)
    if not numpy.isfinite(level):
        raise MeasureError(f"threshold {level} V is not a number")

    sign = 1.0 if rising else -1.0
    signal = sign * voltage
    target = sign * level
    hits = numpy.flatnonzero((signal[:-1] <= target) & (signal[1:] > target))
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")

    index = hits[0]
    weight = (target - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + weight * (time[index + 1] - time[index]))


# READ-BACK

def level_voltage(crossings, supply: float, t: float) -> float:
    _check_supply(supply)
    crossings = _check_table(crossings)
    levels = LEVELS * supply
    if crossings[0] > crossings[-1]:
        crossings = crossings[::-1]
        levels = levels[::-1]

    if not (crossings[0] <= t <= crossings[-1]):
        raise MeasureError(f"time {t:.4g} s is outside the 1% to 99% span {crossings[0]:.4g} s to {crossings[-1]:.4g} s")
    return float(numpy.interp(t, crossings, levels))


def fraction_time(crossings, fraction: float) -> float:
    crossings = _check_table(crossings)
    if not (BAND <= fraction <= FAR):
        raise MeasureError(f"fraction {fraction} is outside 0.01 to 0.99")

    # Snap to the table at whole percents, because 0.29 * 100 is not 29 in floating point.
    position = 100.0 * fraction - 1.0
    nearest = round(position)
    if abs(position - nearest) < 1e-9:
        return float(crossings[nearest])

    lower = int(numpy.floor(position))
    weight = position - lower
    return float(crossings[lower] + weight * (crossings[lower + 1] - crossings[lower]))


# DRIVER TURN-OFF
def off_time(time, current, start: float, stop: float, fraction: float) -> tuple[float, float]:
    """When the current, taken at start as its driven value, falls for the last time below that fraction of it."""
    time, current = _window(time, current, start, stop)
    if not 0.0 < fraction < 1.0:
        raise MeasureError(f"fraction {fraction} of the driven current is not between 0 and 1")
    driven = float(current[0])
    if driven == 0.0:
        raise MeasureError(f"the holding source carries no current at {start:.4g} s")

    # Taken as a share of the driven value, so that either sign reads alike. A bump back above
    # the fraction after a first fall moves the time to the last fall.
    share = current / driven
    if share[-1] >= fraction:
        raise ShortWindow(f"the driver's current is still {100 * share[-1]:.1f}% of its driven "
                          f"{driven * 1e3:.4g} mA at {stop:.4g} s")
    last = int(numpy.flatnonzero(share >= fraction)[-1])
    weight = (share[last] - fraction) / (share[last] - share[last + 1])
    moment = float(time[last] + weight * (time[last + 1] - time[last]))

    # A window that ends in a dip would take a first fall for the last one, so the current must
    # stay below the fraction for as long again as it took to get there.
    if stop - moment < moment - start:
        raise ShortWindow(f"the driver's current fell to {100 * fraction:g}% at {moment:.4g} s and was "
                          f"followed only to {stop:.4g} s")
    return moment, driven


# ONE RUN
def _vector(run, name):
    if name not in run.vectors:
        raise MeasureError(f"the run has no vector {name}")
    return run.vectors[name]


def _edge(run, request, supply, start, stop, input_rising):
    time_axis = _vector(run, "time")
    input_wave = _vector(run, request.input.lower())
    output_wave = _vector(run, request.output.lower())
    level_in = supply * request.input_threshold
    output_rising = bool(numpy.interp(start, time_axis, output_wave) < 0.5 * supply)
    input_time = threshold_time(time_axis, input_wave, level_in, input_rising, start, stop)
    crossings = edge_crossings(time_axis, output_wave, supply, output_rising, start, stop, request.precursor_limit)
    precursor = edge_precursor(time_axis, output_wave, supply, output_rising, start, stop)
    return {"input_rising": input_rising, "output_rising": output_rising, "input_time": input_time,
            "crossings": [float(x) for x in crossings], "precursor": precursor}


def _charge(run, source, start, stop):
    time_axis = _vector(run, "time")
    current = _vector(run, f"v_{source.lower()}#branch")
    inside = (time_axis >= start) & (time_axis <= stop)
    return float(abs(numpy.trapezoid(current[inside], time_axis[inside])))


def reduce_run(run, request, supply, t_first, t_second, stop):
    edges = []
    for start, stop_edge, input_rising in ((t_first, t_second, True), (t_second, stop, False)):
        edge = _edge(run, request, supply, start, stop_edge, input_rising)
        edge["charge"] = _charge(run, request.input, start, stop_edge)
        edges.append(edge)
    return {"supply": float(supply), "edges": edges}


def _input_rising(run, request, t_first, stop):
    time_axis = _vector(run, "time")
    wave = _vector(run, request.input.lower())
    return bool(numpy.interp(stop, time_axis, wave) > numpy.interp(t_first, time_axis, wave))


def reduce_enable(run, request, supply, t_first, stop):
    edge = _edge(run, request, supply, t_first, stop, _input_rising(run, request, t_first, stop))
    edge["charge"] = _charge(run, request.input, t_first, stop)
    return {"supply": float(supply), "edges": [edge]}


def reduce_playback(run, request, supply, t_first, stop):
    """The receiver's edge, and the charge into its input until the input's threshold crossing."""
    edge = _edge(run, request, supply, t_first, stop, _input_rising(run, request, t_first, stop))
    edge["charge"] = _charge(run, request.input, t_first, stop)
    edge["threshold_charge"] = _charge(run, request.input, t_first, edge["input_time"])
    return {"supply": float(supply), "edges": [edge]}


def reduce_disable(run, request, supply, t_first, stop, fraction=OFF_FRACTION):
    time_axis = _vector(run, "time")
    input_rising = _input_rising(run, request, t_first, stop)
    input_time = threshold_time(time_axis, _vector(run, request.input.lower()), supply * request.input_threshold,
                                input_rising, t_first, stop)
    moment, driven = off_time(time_axis, _vector(run, "v_hold#branch"), t_first, stop, fraction)

    # The holding source sits at the far rail, so a pull-down drives current into Z from it: 0 to Z.
    held = float(numpy.interp(t_first, time_axis, _vector(run, request.output.lower())))
    edge = {"input_rising": input_rising, "output_rising": held > 0.5 * supply, "input_time": input_time,
            "off_time": moment, "driven_current": driven, "charge": _charge(run, request.input, t_first, stop)}
    return {"supply": float(supply), "edges": [edge]}


def reduce_capacitance(run, request, supply, t_first, t_second, stop):
    edges = []
    for start, stop_edge, rising in ((t_first, t_second, True), (t_second, stop, False)):
        edges.append({"input_rising": rising, "output_rising": rising, "input_time": start,
                      "charge": _charge(run, request.input, start, stop_edge)})
    return {"supply": float(supply), "edges": edges}


# FLOPS
def reduce_clocked(run, request, supply, first, middle, second, stop):
    """Both captures of a clocked run, each timed from its own rising clock edge."""
    edges = []
    for start, stop_edge in ((first, middle), (second, stop)):
        edge = _edge(run, request, supply, start, stop_edge, True)
        edge["charge"] = _charge(run, request.input, start, stop_edge)
        edges.append(edge)
    return {"supply": float(supply), "edges": edges}


def last_crossing(time, voltage, level):
    """The time of the last crossing of a level in either direction, or None where there is none."""
    above = voltage > level
    changes = numpy.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        return None
    index = int(changes[-1])
    weight = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return float(time[index] + weight * (time[index + 1] - time[index]))


def placement_error(run, request, supply, times):
    """How far each move that the offset shifts crossed its threshold from where the schedule put it, the largest."""
    worst = 0.0
    for pin, base, offset, ramp, level, shift in request.schedule:
        if shift == 0:
            continue
        rising = level == 1
        planned = times[base] + offset + shift * request.tau + ramp * (request.input_threshold if rising else
                                                                       1.0 - request.input_threshold)
        crossed = threshold_time(_vector(run, "time"), _vector(run, pin.lower()), supply * request.input_threshold,
                                 rising, planned - ramp - 1e-12, times["stop"])
        worst = max(worst, abs(crossed - planned))
    return worst


def reduce_probe(run, request, supply, start, stop, output_threshold, times=None):
    """Q's response in one trial of a constraint search, judged later against the reference run."""
    _check_supply(supply)
    if request.input_rising is None:
        raise MeasureError(f"{request.name}: a probe needs the direction of its related edge")
    time_axis = _vector(run, "time")
    input_time = threshold_time(time_axis, _vector(run, request.input.lower()), supply * request.input_threshold,
                                request.input_rising, start, stop)
    time_axis, output = _window(time_axis, _vector(run, request.output.lower()), start, stop)
    fraction = output / supply
    edge = {"input_rising": request.input_rising, "output_rising": bool(fraction[0] < 0.5),
            "input_time": input_time, "output_time": last_crossing(time_axis, fraction, output_threshold),
            "final": float(fraction[-1]), "peak": float(numpy.max(numpy.abs(fraction - fraction[0])))}
    if times is not None:
        edge["placed"] = placement_error(run, request, supply, times)
    return {"supply": float(supply), "edges": [edge]}
