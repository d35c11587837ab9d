#!/usr/bin/env python3
# ==============================================================================
# extract.py   Loop model parameters from block simulation vectors
# ==============================================================================
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from edges import crossings  # noqa: E402

ZERO_REFERENCE_HZ = 100e6
GAIN_REFERENCE_HZ = 1e6
START_FRACTION = 0.5
FINAL_WINDOW_S = 10e-9
BIAS_FRACTION = 0.9
PROFILE_SPACING_S = 0.5e-9
RING_PERIODS = 3


class ExtractError(Exception):
    """A parameter cannot be extracted from the vectors given."""


# ==============================================================================
# Reading
# ==============================================================================
def load_table(path, required):
    """Read a wrdata file (vector names on the first line) into arrays.

    The first column is the scale and must increase. Every name in required
    must be present, every field must be a finite number.
    """
    if not os.path.isfile(path):
        raise ExtractError(f"no vector file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ExtractError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ExtractError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ExtractError(f"{path}: scale does not increase")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in required:
        if name not in table:
            raise ExtractError(f"{path}: no vector {name}")
    return table


def parse_figures(text):
    """Lines 'name = number' of an ngspice log, as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.isidentifier():
            continue
        try:
            number = float(value)
        except ValueError:
            raise ExtractError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ExtractError(f"figure {name} is not finite")
        figures[name] = number
    return figures


# ==============================================================================
# Small-signal responses
# ==============================================================================
def value_at(scale, values, at):
    """Value at one point of the scale, interpolated on a log scale."""
    if not scale[0] <= at <= scale[-1]:
        raise ExtractError(f"{at:g} lies outside the swept range")
    return float(np.interp(math.log(at), np.log(scale), values))


def pole_hz(freq, gain, reference_hz=GAIN_REFERENCE_HZ):
    """First frequency above reference_hz where the gain is 3 dB down."""
    low = value_at(freq, gain, reference_hz)
    if low <= 0:
        raise ExtractError("no gain at the reference frequency")
    target = low / math.sqrt(2)
    above = np.nonzero((freq > reference_hz) & (gain < target))[0]
    if not len(above):
        raise ExtractError("the gain never falls 3 dB")
    index = above[0]
    f0, f1 = freq[index - 1], freq[index]
    g0, g1 = gain[index - 1], gain[index]
    share = (g0 - target) / (g0 - g1)
    return float(f0 * (f1 / f0) ** share)


def filter_elements(freq, impedance):
    """R1, R2 and C1 of the lead-lag filter from its impedance per side.

    The impedance is R1 at the lowest frequency and R1 parallel R2 at
    ZERO_REFERENCE_HZ. The zero is where the impedance falls through
    sqrt(2) times its high-frequency value, and sits at 1/(2 pi 2 R2 C1)
    because C1 floats between the two sides.
    """
    r1 = float(impedance[0])
    r_inf = value_at(freq, impedance, ZERO_REFERENCE_HZ)
    if not 0 < r_inf < r1:
        raise ExtractError("the filter impedance does not fall with frequency")
    target = r_inf * math.sqrt(2)
    falls = np.nonzero((impedance[:-1] >= target) & (impedance[1:] < target))[0]
    if not len(falls):
        raise ExtractError("the filter impedance has no zero")
    index = falls[-1]
    f0, f1 = freq[index], freq[index + 1]
    z0, z1 = impedance[index], impedance[index + 1]
    zero = float(f0 * (f1 / f0) ** ((z0 - target) / (z0 - z1)))
    r2 = r1 * r_inf / (r1 - r_inf)
    c1 = 1 / (2 * math.pi * zero * 2 * r2)
    return {"r1_ohm": r1, "r2_ohm": r2, "c1_f": c1, "fz_hz": zero}


def amplifier_limit(vin, vout):
    """Output level of a tanh fit, from where the slope halves.

    For y = L tanh(A x / L) the slope is A (1 - (y/L)^2), which is half
    its peak at y = L/sqrt(2). The smaller side is taken.
    """
    slope = np.gradient(vout, vin)
    centre = int(np.argmax(slope))
    peak = slope[centre]
    if peak <= 0:
        raise ExtractError("the amplifier does not amplify")
    levels = []
    for side in (slice(centre, None), slice(None, centre + 1)):
        out, grad = vout[side], slope[side]
        half = np.nonzero(grad < peak / 2)[0]
        if not len(half):
            raise ExtractError("the sweep does not reach the amplifier's limit")
        index = half[0] if side.start is not None else half[-1]
        levels.append(abs(out[index] - vout[centre]) * math.sqrt(2))
    return float(min(levels))


# ==============================================================================
# Transients
# ==============================================================================
def frequency_and_mean(time, wave, control):
    """Frequency over whole periods of wave, and control's mean over them."""
    edges = crossings(time, wave)
    if len(edges) < 4:
        raise ExtractError("fewer than four edges for a frequency")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    keep = (time >= edges[0]) & (time <= edges[-1])
    mean = float(np.trapezoid(control[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    return float(frequency), mean


def tuning(up, down):
    """Centre frequency at zero control and tuning gain, from two runs.

    Each run is a (time, wave, control) triple with the control held at a
    different level. Returns (centre_hz, kvco_hz_per_v).
    """
    f_up, v_up = frequency_and_mean(*up)
    f_down, v_down = frequency_and_mean(*down)
    if abs(v_up - v_down) < 1e-3:
        raise ExtractError("the two tuning runs have the same control")
    kvco = (f_up - f_down) / (v_up - v_down)
    return f_up - kvco * v_up, kvco


def detector_curve(time, reference, vco, current, resistance):
    """Detector output against the VCO's lag behind the reference.

    The VCO runs slightly slow, so its lag sweeps the whole turn. Each
    reference period gives one point: the mean current over the period,
    times the filter resistance, at the mean lag over the period in
    degrees. Returns (phase_deg, output_v) sorted by phase.
    """
    ref_edges = crossings(time, reference)
    vco_edges = crossings(time, vco)
    if len(ref_edges) < 10 or len(vco_edges) < 10:
        raise ExtractError("too few clock edges for a detector curve")
    period = float(np.median(np.diff(ref_edges)))
    lags = []
    for edge in ref_edges:
        later = vco_edges[vco_edges >= edge]
        if not len(later):
            break
        lags.append((later[0] - edge) / period * 360.0)
    lags = np.unwrap(np.array(lags), period=360.0)
    phases, outputs = [], []
    for index in range(len(lags) - 1):
        start, stop = ref_edges[index], ref_edges[index + 1]
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 4:
            raise ExtractError("too few points in a reference period")
        mean = np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
        phases.append(((lags[index] + lags[index + 1]) / 2) % 360.0)
        outputs.append(mean * resistance)
    phases, outputs = np.array(phases), np.array(outputs)
    if np.ptp(np.unwrap(lags, period=360.0)) < 360.0:
        raise ExtractError("the lag does not sweep a whole turn")
    order = np.argsort(phases)
    phases, outputs = phases[order], outputs[order]
    if np.any(np.diff(phases) <= 0):
        raise ExtractError("two curve points at one phase")
    if np.max(outputs) <= 0 or np.min(outputs) >= 0:
        raise ExtractError("the detector output never changes sign")
    return phases, outputs


def curve_slope(phases, outputs, near=90.0, span=20.0):
    """Zero crossing nearest near degrees and the slope there, in V/rad.

    Crossings of either direction count, so a detector of the wrong sign
    reads a negative slope rather than a zero half a turn away.
    """
    zeros = []
    for index in range(len(phases)):
        nxt = (index + 1) % len(phases)
        pa, pb = phases[index], phases[nxt] + (360.0 if nxt == 0 else 0.0)
        va, vb = outputs[index], outputs[nxt]
        if (va <= 0 < vb) or (va >= 0 > vb):
            zeros.append((pa + (pb - pa) * va / (va - vb)) % 360.0)
    if not zeros:
        raise ExtractError("the detector curve has no zero")
    zero = min(zeros, key=lambda value: abs((value - near + 180.0) % 360.0 - 180.0))
    distance = (phases - zero + 180.0) % 360.0 - 180.0
    keep = np.abs(distance) < span
    if np.count_nonzero(keep) < 3:
        raise ExtractError("too few curve points about the zero")
    slope = np.polyfit(np.radians(distance[keep]), outputs[keep], 1)[0]
    return float(zero), float(slope)


def settle_time(time, value, start, fraction=BIAS_FRACTION):
    """Time after start at which value first reaches fraction of its final."""
    final = float(np.mean(value[time >= time[-1] - FINAL_WINDOW_S]))
    initial = float(np.interp(start, time, value))
    target = initial + fraction * (final - initial)
    after = time >= start
    if final > initial:
        reached = np.nonzero(after & (value >= target))[0]
    else:
        reached = np.nonzero(after & (value <= target))[0]
    if not len(reached) or abs(final - initial) < 1e-3:
        raise ExtractError("the value never settles towards its final level")
    return float(time[reached[0]] - start)


def oscillation_start(time, value, start):
    """First rising zero crossing after start that opens a full-size cycle.

    A cycle is full size when its peak-to-peak reaches START_FRACTION of
    the final peak-to-peak. Returns the crossing's time after start.
    """
    tail = time >= time[-1] - FINAL_WINDOW_S
    final = float(np.ptp(value[tail]))
    edges = crossings(time, value)
    edges = edges[edges > start]
    if len(edges) < 3 or final <= 0:
        raise ExtractError("no oscillation after enable")
    for first, second in zip(edges[:-1], edges[1:]):
        keep = (time >= first) & (time <= second)
        if np.ptp(value[keep]) >= START_FRACTION * final:
            return float(first - start)
    raise ExtractError("the oscillation never reaches full size")


def edge_delay(time, source, output, start):
    """Mean delay of output's rising zero crossings after source's mid crossings."""
    mid = 0.5 * (np.min(source) + np.max(source))
    inputs = crossings(time, source, mid)
    outputs = crossings(time, output)
    outputs = outputs[outputs >= start]
    if len(outputs) < 3:
        raise ExtractError("too few output edges for a delay")
    period = float(np.median(np.diff(inputs)))
    earlier = np.searchsorted(inputs, outputs) - 1
    if np.any(earlier < 0):
        raise ExtractError("an output edge before the first input edge")
    delay = outputs - inputs[earlier]
    return float(np.mean(delay)), period


def edge_delays(time, source, output, rising):
    """Each output crossing of one sense, less the source's latest one."""
    mid = 0.5 * (np.min(source) + np.max(source))
    inputs = crossings(time, source, mid, rising)
    outputs = crossings(time, output, 0.0, rising)
    outputs = outputs[outputs > inputs[0]] if len(inputs) else outputs
    if len(inputs) < 3 or len(outputs) < 3:
        raise ExtractError("too few edges for a delay")
    earlier = np.searchsorted(inputs, outputs) - 1
    return outputs, outputs - inputs[earlier]


def start_profile(time, source, reference, vco, start, ref_start, ring_start,
                  spacing=PROFILE_SPACING_S):
    """Shaper edge delays and VCO frequency from enable, on a uniform grid.

    The grid runs from the reference start to the end of the run, in
    seconds after start. The delays are unwrapped about their final values
    (a delay just past a period reads as a small one). The VCO frequency
    is taken over each ring cycle (three output periods) and given as its
    departure from the final frequency.
    """
    period = float(np.median(np.diff(crossings(time, source, 0.5 * (np.min(source) + np.max(source))))))
    tail = time[-1] - FINAL_WINDOW_S
    grid = np.arange(ref_start, time[-1] - start, spacing)
    if len(grid) < 10:
        raise ExtractError("the run leaves too little time after the reference starts")
    profile = [grid]
    for rising in (True, False):
        edges, delays = edge_delays(time, source, reference, rising)
        final = float(np.mean(delays[edges >= tail]))
        delays = final + (delays - final + period / 2) % period - period / 2
        keep = edges >= start + ref_start
        if np.count_nonzero(keep) < 3:
            raise ExtractError("too few reference edges after its start")
        profile.append(np.interp(grid + start, edges[keep], delays[keep]))
    edges = crossings(time, vco)
    edges = edges[edges >= start + ring_start]
    if len(edges) < 8:
        raise ExtractError("too few VCO edges after the ring starts")
    cycle_times = (edges[RING_PERIODS:] + edges[:-RING_PERIODS]) / 2
    frequency = RING_PERIODS / (edges[RING_PERIODS:] - edges[:-RING_PERIODS])
    final = float(np.mean(frequency[cycle_times >= tail]))
    profile.append(np.interp(grid + start, cycle_times, frequency - final))
    return tuple(profile)


def holdoff(time, lock_ind, enable, bad_sample):
    """Time from the bad sample until lock_ind is high again."""
    supply = float(np.max(enable))
    level = supply / 2
    if np.interp(bad_sample - 1e-9, time, lock_ind) < level:
        raise ExtractError("lock_ind is not high before the bad sample")
    falls = crossings(time, lock_ind, level, rising=False)
    falls = falls[falls >= bad_sample - 1e-9]
    if not len(falls):
        raise ExtractError("lock_ind never falls after the bad sample")
    rises = crossings(time, lock_ind, level)
    rises = rises[rises > falls[0]]
    if not len(rises):
        raise ExtractError("lock_ind never returns high")
    return float(rises[0] - bad_sample)
