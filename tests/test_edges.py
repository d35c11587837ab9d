# ==============================================================================
# test_edges.py   Known answers for the edge-based bench figures
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import edges  # noqa: E402

PERIOD = 1 / 1.2e9
END = 300e-9
STEP_TIME = END - 60e-9
VDD = 1.8


# ==============================================================================
# Synthetic waveforms
# ==============================================================================
def trapezoid(time, rises, falls, edge=100e-12, low=0.0, high=1.0):
    points = [(t - edge / 2, low) for t in rises] + [(t + edge / 2, high) for t in rises]
    points += [(t - edge / 2, high) for t in falls] + [(t + edge / 2, low) for t in falls]
    points.sort()
    first = low if not points or points[0][1] == low else high
    pt = [time[0]] + [p[0] for p in points] + [time[-1]]
    pv = [first] + [p[1] for p in points] + [points[-1][1] if points else low]
    return np.interp(time, pt, pv)


def clock_edges(offset, count, shift=lambda t: 0.0, period=PERIOD):
    rises = np.array([offset + k * period for k in range(count)])
    falls = rises + period / 2
    return (np.array([t + shift(t) for t in rises]),
            np.array([t + shift(t) for t in falls]))


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def wake_vectors(rise_error=0.0, fall_error=0.0, pattern=(0.0, 0.0, 0.0),
                 vco_edge=100e-12, overshoot=0.0, ready_at=100e-9, early=(0.0, 0.0),
                 period=PERIOD, slip=0.0, step_time=STEP_TIME, fall_early=None,
                 fall_overshoot=None, ref_fall_shift=0.0):
    """A locked loop's detector inputs, with the disturbances named.

    early holds the output edges off by a value until a time, and
    fall_early does so for the falling edges alone where it is given;
    overshoot and fall_overshoot likewise give the output's first 10 ns after
    the step that much more than the step. ref_fall_shift moves the
    reference's falling edges alone, which changes its duty.
    """
    time = np.arange(0, END, 2e-12)
    count = int(END / period) + 2
    if fall_overshoot is None:
        fall_overshoot = overshoot
    if fall_early is None:
        fall_early = early

    def step(t):
        return 50e-12 if t >= step_time else 0.0

    def follow(t, extra, hold):
        if t < hold[1]:
            return hold[0]
        if t < step_time:
            return 0.0
        if t < step_time + 10e-9:
            return 50e-12 * (1 + extra)
        return 50e-12

    src_r, src_f = clock_edges(0.0, count, step, period)
    ref_r, ref_f = clock_edges(80e-12, count, step, period)
    ref_f = ref_f + ref_fall_shift
    vco_r, _ = clock_edges(80e-12 + period / 4, count,
                           lambda t: follow(t - period / 4, overshoot, early), period * (1 + slip))
    _, vco_f = clock_edges(80e-12 + period / 4, count,
                           lambda t: follow(t - period / 4, fall_overshoot, fall_early),
                           period * (1 + slip))
    vco_r = vco_r + rise_error + np.resize(pattern, len(vco_r))
    vco_f = vco_f + fall_error + np.resize(pattern, len(vco_f))

    ref = trapezoid(time, ref_r, ref_f, low=1.2, high=1.5)
    vco = trapezoid(time, vco_r, vco_f, edge=vco_edge, low=1.2, high=1.5)
    return {
        "time": time,
        "src": trapezoid(time, src_r, src_f, 150e-12, 0.6, 1.2),
        "ref_p": ref, "ref_n": 2.7 - ref,
        "vco_p": vco, "vco_n": 2.7 - vco,
        "en": trapezoid(time, [20e-9], [], 100e-12, 0, VDD),
        "ready": trapezoid(time, [ready_at], [], 100e-12, 0, VDD),
        "step_at": np.full(len(time), step_time),
    }


# ==============================================================================
# Phase error and lock
# ==============================================================================
def test_static_error_known_answer():
    figures = edges.wake_figures(wake_vectors(rise_error=7e-12, fall_error=7e-12))
    assert figures["static_ps"] == pytest.approx(7.0, abs=0.2)
    assert figures["locked"] == 1
    assert figures["ready_ns"] == pytest.approx(80.0, abs=0.1)


def test_static_error_sign():
    figures = edges.wake_figures(wake_vectors(rise_error=-7e-12, fall_error=-7e-12))
    assert figures["static_ps"] == pytest.approx(-7.0, abs=0.2)


@pytest.mark.parametrize("rise, fall, expected", [(5e-12, -9e-12, -9.0), (9e-12, -5e-12, 9.0)])
def test_static_error_takes_worse_edge(rise, fall, expected):
    figures = edges.wake_figures(wake_vectors(rise_error=rise, fall_error=fall))
    assert figures["static_ps"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("rise, fall", [(3e-12, -8e-12), (-8e-12, 3e-12)])
def test_edges_printed_apart(rise, fall):
    figures = edges.wake_figures(wake_vectors(rise_error=rise, fall_error=fall))
    assert figures["static_rise_ps"] == pytest.approx(rise * 1e12, abs=0.2)
    assert figures["static_fall_ps"] == pytest.approx(fall * 1e12, abs=0.2)
    assert figures["static_ps"] == pytest.approx(-8.0, abs=0.2)


def test_duty_known_answer():
    figures = edges.wake_figures(wake_vectors(rise_error=-5e-12, fall_error=15e-12,
                                              ref_fall_shift=-25e-12))
    assert figures["out_duty_pct"] == pytest.approx(50 + 20e-12 / PERIOD * 100, abs=0.05)
    assert figures["ref_duty_pct"] == pytest.approx(50 - 25e-12 / PERIOD * 100, abs=0.05)
    assert figures["static_rise_ps"] == pytest.approx(-5.0, abs=0.2)
    assert figures["static_fall_ps"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("ref_shift, out_shift", [(30e-12, 0.0), (0.0, 30e-12)])
def test_duty_keeps_reference_and_output_apart(ref_shift, out_shift):
    figures = edges.wake_figures(wake_vectors(fall_error=out_shift, ref_fall_shift=ref_shift))
    assert figures["ref_duty_pct"] == pytest.approx(50 + ref_shift / PERIOD * 100, abs=0.05)
    assert figures["out_duty_pct"] == pytest.approx(50 + out_shift / PERIOD * 100, abs=0.05)


def test_duty_of_stopped_clock_fails():
    time = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(edges.MeasureError):
        edges.duty(time, np.full(len(time), 0.3), 0.0, 10e-9)


def test_duty_with_extra_edge_fails():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    value = np.sign(np.sin(2 * np.pi * time / PERIOD) + 1e-9)
    assert edges.duty(time, value, 0.0, 10 * PERIOD) == pytest.approx(50.0, abs=0.05)
    value[(time > 3.2 * PERIOD) & (time < 3.25 * PERIOD)] = -1.0
    with pytest.raises(edges.MeasureError):
        edges.duty(time, value, 0.0, 10 * PERIOD)


def test_ring_cycle_average_removes_pattern():
    figures = edges.wake_figures(wake_vectors(pattern=(6e-12, -3e-12, -3e-12)))
    assert figures["static_ps"] == pytest.approx(0.0, abs=0.2)
    assert figures["spread_ps"] < 0.5


def test_ring_average_known_answer():
    times = np.arange(6.0)
    _, mean = edges.ring_average(times, np.array([3.0, 0.0, 0.0, 3.0, 0.0, 0.0]))
    assert np.allclose(mean, 1.0)


def test_lock_time_known_answer():
    figures = edges.wake_figures(wake_vectors(early=(100e-12, 60e-9)))
    assert figures["lock_ns"] == pytest.approx(40.0, abs=2.0)
    assert figures["settle_ps"] < 0.5


@pytest.mark.parametrize("rise_until, fall_until", [(60e-9, 90e-9), (90e-9, 60e-9)])
def test_lock_time_takes_later_edge(rise_until, fall_until):
    figures = edges.wake_figures(wake_vectors(early=(100e-12, rise_until),
                                              fall_early=(100e-12, fall_until)))
    assert figures["lock_ns"] == pytest.approx(70.0, abs=2.0)


def test_settling_known_answer():
    figures = edges.wake_figures(wake_vectors(early=(12e-12, 130e-9)))
    assert figures["settle_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["static_ps"] == pytest.approx(0.0, abs=0.2)


def test_settling_counts_either_sign():
    figures = edges.wake_figures(wake_vectors(early=(-12e-12, 130e-9)))
    assert figures["settle_ps"] == pytest.approx(12.0, abs=0.3)


@pytest.mark.parametrize("rise_off, fall_off", [(12e-12, 0.0), (0.0, 12e-12)])
def test_settling_takes_worse_edge(rise_off, fall_off):
    figures = edges.wake_figures(wake_vectors(early=(rise_off, 130e-9),
                                              fall_early=(fall_off, 130e-9)))
    assert figures["settle_ps"] == pytest.approx(12.0, abs=0.3)


def test_settling_starts_at_ready():
    figures = edges.wake_figures(wake_vectors(early=(12e-12, 130e-9), ready_at=150e-9))
    assert figures["settle_ps"] == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("frequency", [1.14e9, 1.26e9])
def test_locked_at_range_ends(frequency):
    figures = edges.wake_figures(wake_vectors(period=1 / frequency))
    assert figures["locked"] == 1
    assert figures["static_ps"] == pytest.approx(0.0, abs=0.2)


def test_slipping_loop_is_not_locked():
    figures = edges.wake_figures(wake_vectors(slip=0.01))
    assert figures["locked"] == 0


def test_not_ready_is_not_locked():
    figures = edges.wake_figures(wake_vectors(ready_at=END + 1e-9))
    assert figures["locked"] == 0
    assert "ready_ns" not in figures


def test_step_overshoot_known_answer():
    figures = edges.wake_figures(wake_vectors(overshoot=0.2))
    assert figures["step_overshoot_pct"] == pytest.approx(20.0, abs=1.0)


def test_step_without_overshoot_reads_zero():
    figures = edges.wake_figures(wake_vectors(overshoot=0.0))
    assert figures["step_overshoot_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.1), (0.1, 0.3)])
def test_step_overshoot_takes_worse_edge(rise, fall):
    figures = edges.wake_figures(wake_vectors(overshoot=rise, fall_overshoot=fall))
    assert figures["step_overshoot_pct"] == pytest.approx(30.0, abs=1.0)


def test_step_time_comes_from_the_deck():
    figures = edges.wake_figures(wake_vectors(overshoot=0.2, rise_error=5e-12,
                                              fall_error=5e-12, step_time=STEP_TIME - 20e-9))
    assert figures["step_overshoot_pct"] == pytest.approx(20.0, abs=1.0)
    assert figures["static_ps"] == pytest.approx(5.0, abs=0.2)


def test_missing_step_time_fails():
    vectors = wake_vectors()
    del vectors["step_at"]
    with pytest.raises(edges.MeasureError):
        edges.wake_figures(vectors)


def test_step_time_outside_run_fails():
    vectors = wake_vectors()
    vectors["step_at"] = np.full(len(vectors["time"]), END + 1e-9)
    with pytest.raises(edges.MeasureError):
        edges.wake_figures(vectors)


@pytest.mark.parametrize("vco_edge, expected", [(200e-12, 2.0), (50e-12, 0.5)])
def test_edge_ratio_known_answer(vco_edge, expected):
    figures = edges.wake_figures(wake_vectors(vco_edge=vco_edge))
    assert figures["edge_ratio"] == pytest.approx(expected, rel=0.05)


def test_phase_error_wraps_about_quadrature():
    reference = np.array([0.0, PERIOD, 2 * PERIOD])
    output = reference + PERIOD / 4 - 10e-12
    _, error = edges.phase_error(reference, output, PERIOD)
    assert np.allclose(error, -10e-12)


# ==============================================================================
# TIE
# ==============================================================================
def ripple_vectors(modulation):
    time = np.arange(0, 200e-9, 2e-12)
    count = int(200e-9 / PERIOD) + 2
    src_r, src_f = clock_edges(0.0, count)
    out_r, out_f = clock_edges(300e-12, count, modulation)
    out = trapezoid(time, out_r, out_f, low=1.3, high=1.6)
    return {
        "time": time,
        "src": trapezoid(time, src_r, src_f, 150e-12, 0.6, 1.2),
        "out_p": out, "out_n": 2.9 - out,
        "en": trapezoid(time, [20e-9], [], 100e-12, 0, VDD),
        "ready": trapezoid(time, [60e-9], [], 100e-12, 0, VDD),
    }


def test_tie_known_answer():
    def wobble(t):
        return 5e-12 * np.sin(2 * np.pi * 25e6 * t)
    figures = edges.ripple_figures(ripple_vectors(wobble))
    assert figures["tie_pp_ps"] == pytest.approx(10.0, abs=0.5)


@pytest.mark.parametrize("rise_pp, fall_pp", [(10e-12, 6e-12), (6e-12, 10e-12)])
def test_tie_takes_worse_edge(rise_pp, fall_pp):
    time = np.arange(0, 200e-9, 2e-12)
    count = int(200e-9 / PERIOD) + 2
    src_r, src_f = clock_edges(0.0, count)
    out_r, _ = clock_edges(300e-12, count, lambda t: rise_pp / 2 * np.sin(2 * np.pi * 25e6 * t))
    _, out_f = clock_edges(300e-12, count, lambda t: fall_pp / 2 * np.sin(2 * np.pi * 25e6 * t))
    out = trapezoid(time, out_r, out_f, low=1.3, high=1.6)
    vectors = {
        "time": time,
        "src": trapezoid(time, src_r, src_f, 150e-12, 0.6, 1.2),
        "out_p": out, "out_n": 2.9 - out,
        "en": trapezoid(time, [20e-9], [], 100e-12, 0, VDD),
        "ready": trapezoid(time, [60e-9], [], 100e-12, 0, VDD),
    }
    figures = edges.ripple_figures(vectors)
    assert figures["tie_pp_ps"] == pytest.approx(10.0, abs=0.5)


@pytest.mark.parametrize("jump_at, expected", [(100e-9, 40.0), (150e-9, 0.0), (40e-9, 0.0)])
def test_tie_window_after_ready(jump_at, expected):
    def jump(t):
        return 40e-12 if t > jump_at else 0.0
    figures = edges.ripple_figures(ripple_vectors(jump))
    assert figures["tie_pp_ps"] == pytest.approx(expected, abs=0.5)


def test_tie_needs_whole_window():
    vectors = ripple_vectors(lambda t: 0.0)
    vectors["ready"] = trapezoid(vectors["time"], [150e-9], [], 100e-12, 0, VDD)
    with pytest.raises(edges.MeasureError):
        edges.ripple_figures(vectors)


# ==============================================================================
# Bad input
# ==============================================================================
def test_missing_file_fails(tmp_path):
    assert edges.main(["edges.py", "wake", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "wake.dat"
    write(path, {"time": [0.0, 1e-9, 2e-9], "src": [0.0, 1.0, 0.0]})
    with open(path, "a") as handle:
        handle.write("3e-9 nan?\n")
    with pytest.raises(edges.MeasureError):
        edges.load(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "wake.dat"
    path.write_text("time src\n0 0\n1e-9 1\n2e-9\n")
    with pytest.raises(edges.MeasureError):
        edges.load(str(path))


def test_missing_vector_fails(tmp_path):
    vectors = wake_vectors()
    del vectors["vco_n"]
    write(tmp_path / "wake.dat", vectors)
    assert edges.main(["edges.py", "wake", str(tmp_path)]) == 1


def test_whole_file_round_trip(tmp_path, capsys):
    write(tmp_path / "wake.dat", wake_vectors(rise_error=4e-12, fall_error=4e-12))
    assert edges.main(["edges.py", "wake", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    assert values["locked"] == "1"
    assert float(values["static_ps"]) == pytest.approx(4.0, abs=0.2)
    assert float(values["static_rise_ps"]) == pytest.approx(4.0, abs=0.2)
    assert float(values["static_fall_ps"]) == pytest.approx(4.0, abs=0.2)
    assert float(values["ref_duty_pct"]) == pytest.approx(50.0, abs=0.05)
    assert float(values["out_duty_pct"]) == pytest.approx(50.0, abs=0.05)
