#!/usr/bin/env python3
# ==============================================================================
# edges.py   Edge-based figures of the loop benches
# ==============================================================================
"""Phase error, lock, settling, step response and TIE from ngspice vectors.

Usage: edges.py wake|ripple [RUN_FOLDER]

The run folder defaults to $SIGNOFF_DIR. The deck writes BENCH.dat there with
wrdata (single time scale, vector names on the first line). The wake deck
also writes the time of its input step as the constant vector step_at.
"""

import math
import os
import sys

import numpy as np

LOCK_WINDOW_S = 40e-9
STEP_S = 50e-12
TIE_WINDOW_S = 80e-9
SETTLE_BAND_S = 30e-12
RING_CYCLE = 3


class MeasureError(Exception):
    """A figure cannot be measured from the vectors given."""


# ==============================================================================
# Reading
# ==============================================================================
def load(path):
    """Read a wrdata file into a dict of arrays, checking every line."""
    if not os.path.isfile(path):
        raise MeasureError(f"no vector file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    width = len(names)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    vectors = {name.lower(): data[:, index] for index, name in enumerate(names)}
    time = vectors.get("time")
    if time is None:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return vectors


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise MeasureError(f"no vector {name}") from None


def differential(vectors, positive, negative):
    return vector(vectors, positive) - vector(vectors, negative)


# ==============================================================================
# Edges
# ==============================================================================
def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_period(edges):
    if len(edges) < 3:
        raise MeasureError("fewer than three edges to give a period")
    return float(np.mean(np.diff(edges)))


def phase_error(reference, output, period):
    """Delay of each reference edge to the output, less a quarter period.

    The result is wrapped into one period about quadrature, so a loop that
    sits a quarter period late reads zero. Returns (times, errors).
    """
    if len(reference) == 0 or len(output) == 0:
        raise MeasureError("no edges to compare")
    later = np.searchsorted(output, reference)
    keep = later < len(output)
    times = reference[keep]
    delay = output[later[keep]] - times
    error = delay - period / 4
    error = (error + period / 2) % period - period / 2
    return times, error


def ring_average(times, errors, count=RING_CYCLE):
    """Mean over each run of count consecutive edges (one ring cycle)."""
    if len(errors) < count:
        raise MeasureError("fewer edges than one ring cycle")
    kernel = np.ones(count) / count
    return times[count - 1:], np.convolve(errors, kernel, mode="valid")


def window(times, values, start, stop):
    keep = (times >= start) & (times < stop)
    if not np.any(keep):
        raise MeasureError(f"no edge between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return times[keep], values[keep]


def transition_time(time, value, start, stop, rising=True):
    """Mean 20 to 80 % time of the transitions inside [start, stop)."""
    keep = (time >= start) & (time < stop)
    t, v = time[keep], value[keep]
    if len(t) < 3:
        raise MeasureError("too few points for a transition time")
    low, high = np.min(v), np.max(v)
    if high - low <= 0:
        raise MeasureError("no swing for a transition time")
    first = crossings(t, v, low + 0.2 * (high - low), rising)
    second = crossings(t, v, low + 0.8 * (high - low), rising)
    if not rising:
        first, second = second, first
    spans = []
    for edge in first:
        later = second[second > edge]
        if len(later):
            spans.append(later[0] - edge)
    if not spans:
        raise MeasureError("no complete transition")
    return float(np.mean(spans))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def duty(time, value, start, stop):
    """Percentage of whole cycles inside [start, stop) that value spends above zero.

    The cycles run from the first rising crossing in the window to the last,
    so a window that is not a whole number of periods adds no error.
    """
    rises = crossings(time, value, 0.0, True)
    rises = rises[(rises >= start) & (rises < stop)]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges for a duty")
    cycles = np.diff(rises)
    if np.any(np.abs(cycles - np.median(cycles)) > 0.25 * np.median(cycles)):
        raise MeasureError("cycles of unequal length for a duty")
    falls = crossings(time, value, 0.0, False)
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError("not one falling edge in each cycle for a duty")
        high += inside[0] - first
    return 100 * high / (rises[-1] - rises[0])


# ==============================================================================
# Wake bench
# ==============================================================================
def wake_figures(vectors):
    time = vector(vectors, "time")
    source = vector(vectors, "src")
    reference = differential(vectors, "ref_p", "ref_n")
    output = differential(vectors, "vco_p", "vco_n")
    enable = vector(vectors, "en")
    ready = vector(vectors, "ready")
    supply = float(np.max(enable))

    source_mid = 0.5 * (np.min(source) + np.max(source))
    period = mean_period(crossings(time, source, source_mid))
    end = time[-1]
    step_time = step_at(vectors)
    lock_start = step_time - LOCK_WINDOW_S

    enable_edges = crossings(time, enable, supply / 2)
    if len(enable_edges) != 1:
        raise MeasureError("en must rise exactly once")
    enable_time = enable_edges[0]

    ready_edges = crossings(time, ready, supply / 2)
    ready_edges = ready_edges[ready_edges > enable_time]
    ready_high = bool(np.interp(step_time, time, ready) > supply / 2)

    edges = {rising: (crossings(time, reference, 0.0, rising),
                      crossings(time, output, 0.0, rising))
             for rising in (True, False)}
    averaged = {rising: ring_average(*phase_error(ref_edges, out_edges, period))
                for rising, (ref_edges, out_edges) in edges.items()}

    static = {}
    spread = {}
    for rising, (times, errors) in averaged.items():
        _, held = window(times, errors, lock_start, step_time)
        static[rising] = float(np.mean(held))
        spread[rising] = float(np.max(held) - np.min(held))

    steady = max(spread.values()) < SETTLE_BAND_S
    locked = ready_high and cycles_agree(*edges[True], period, lock_start,
                                         step_time) and steady

    figures = {"locked": 1 if locked else 0}
    figures["static_ps"] = worst(list(static.values())) * 1e12
    figures["static_rise_ps"] = static[True] * 1e12
    figures["static_fall_ps"] = static[False] * 1e12
    figures["ref_duty_pct"] = duty(time, reference, lock_start, step_time)
    figures["out_duty_pct"] = duty(time, output, lock_start, step_time)
    figures["spread_ps"] = max(spread.values()) * 1e12
    figures["edge_ratio"] = (
        transition_time(time, output, lock_start, step_time)
        / transition_time(time, reference, lock_start, step_time))

    if len(ready_edges):
        ready_time = ready_edges[0]
        figures["ready_ns"] = (ready_time - enable_time) * 1e9
        settle = []
        for rising, (times, errors) in averaged.items():
            if ready_time < step_time:
                _, after = window(times, errors, ready_time, step_time)
                settle.append(float(np.max(np.abs(after - static[rising]))))
        if settle:
            figures["settle_ps"] = max(settle) * 1e12

    lock_times = []
    for rising, (times, errors) in averaged.items():
        awake, errors = window(times, errors, enable_time, step_time)
        outside = np.abs(errors - static[rising]) > SETTLE_BAND_S
        last = awake[outside]
        lock_times.append(last[-1] if len(last) else awake[0])
    figures["lock_ns"] = (max(lock_times) - enable_time) * 1e9

    overshoot = []
    for rising, (times, errors) in averaged.items():
        _, after = window(times, errors, step_time, end)
        final = float(np.mean(after[len(after) // 2:]))
        peak = float(np.max(after - final))
        overshoot.append(max(peak, 0.0) / STEP_S * 100)
    figures["step_overshoot_pct"] = max(overshoot)
    return figures


def step_at(vectors):
    """The deck's input step time, which must fall inside the run."""
    values = vector(vectors, "step_at")
    if np.ptp(values) > 0:
        raise MeasureError("step_at is not constant")
    step_time = float(values[0])
    time = vector(vectors, "time")
    if not time[0] + LOCK_WINDOW_S <= step_time < time[-1]:
        raise MeasureError(f"step at {step_time * 1e9:.1f} ns leaves no lock window or no step")
    return step_time


def cycles_agree(ref_edges, out_edges, period, start, stop):
    """True if the output has as many cycles as the reference in a window.

    The window runs from one reference edge to another. The output's window
    is moved three quarters of a period later, which puts its ends midway
    between the output edges of a loop locked in quadrature.
    """
    inside = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    if len(inside) < 2:
        raise MeasureError("fewer than two reference edges in the lock window")
    first, last = inside[0] + 0.75 * period, inside[-1] + 0.75 * period
    count = np.count_nonzero((out_edges >= first) & (out_edges < last))
    return count == len(inside) - 1


# ==============================================================================
# Ripple bench
# ==============================================================================
def ripple_figures(vectors):
    time = vector(vectors, "time")
    source = vector(vectors, "src")
    output = differential(vectors, "out_p", "out_n")
    enable = vector(vectors, "en")
    ready = vector(vectors, "ready")
    supply = float(np.max(enable))

    enable_time = crossings(time, enable, supply / 2)
    ready_edges = crossings(time, ready, supply / 2)
    if len(enable_time) != 1:
        raise MeasureError("en must rise exactly once")
    ready_edges = ready_edges[ready_edges > enable_time[0]]
    if not len(ready_edges):
        raise MeasureError("ready never rose, so there is no TIE window")
    start = ready_edges[0]
    stop = start + TIE_WINDOW_S
    if stop > time[-1]:
        raise MeasureError("the run ends before the TIE window does")

    source_mid = 0.5 * (np.min(source) + np.max(source))
    spans = []
    for rising in (True, False):
        inputs = crossings(time, source, source_mid, rising)
        outputs = crossings(time, output, 0.0, rising)
        period = mean_period(inputs)
        times, error = tie(inputs, outputs, period)
        _, held = window(times, error, start, stop)
        spans.append(float(np.max(held) - np.min(held)))
    return {"tie_pp_ps": max(spans) * 1e12}


def tie(inputs, outputs, period):
    """Each output edge less its input edge, unwrapped about the mean."""
    earlier = np.searchsorted(inputs, outputs) - 1
    keep = earlier >= 0
    times = outputs[keep]
    error = times - inputs[earlier[keep]]
    centre = float(np.median(error))
    error = (error - centre + period / 2) % period - period / 2 + centre
    return times, error


# ==============================================================================
# Command line
# ==============================================================================
BENCHES = {"wake": wake_figures, "ripple": ripple_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print("usage: edges.py wake|ripple [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("edges.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](load(os.path.join(folder, argv[1] + ".dat")))
    except MeasureError as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"edges.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
