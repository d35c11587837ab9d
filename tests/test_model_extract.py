# ==============================================================================
# test_model_extract.py   Known answers for the model's parameter extraction
# ==============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ==============================================================================
# Reading
# ==============================================================================
def write(tmp_path, text):
    path = tmp_path / "vectors.dat"
    path.write_text(text)
    return str(path)


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path, " time a\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = extract.load_table(path, ["time", "a"])
    assert list(table["a"]) == [1, 2, 3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractError):
        extract.load_table(str(tmp_path / "none.dat"), ["time"])


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, " time a\n 0 1\n 1e-9 x2\n 2e-9 3\n")
    with pytest.raises(ExtractError):
        extract.load_table(path, ["time", "a"])


def test_short_row_fails(tmp_path):
    path = write(tmp_path, " time a\n 0 1\n 1e-9\n 2e-9 3\n")
    with pytest.raises(ExtractError):
        extract.load_table(path, ["time", "a"])


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path, " time a\n 0 1\n 1e-9 2\n 2e-9 3\n")
    with pytest.raises(ExtractError):
        extract.load_table(path, ["time", "b"])


def test_nan_fails(tmp_path):
    path = write(tmp_path, " time a\n 0 1\n 1e-9 nan\n 2e-9 3\n")
    with pytest.raises(ExtractError):
        extract.load_table(path, ["time", "a"])


def test_figures_parse_and_garbled_fail():
    assert extract.parse_figures("gain = 10.5\nnoise\nx = 2") == {"gain": 10.5, "x": 2.0}
    with pytest.raises(ExtractError):
        extract.parse_figures("gain = ten")


# ==============================================================================
# Small-signal responses
# ==============================================================================
FREQ = np.logspace(4, math.log10(2e10), 400)


def test_pole_of_first_order_response():
    gain = 10 / np.abs(1 + 1j * FREQ / 700e6)
    assert extract.pole_hz(FREQ, gain) == pytest.approx(700e6, rel=0.01)


def test_pole_of_two_pole_response_is_the_3db_point():
    gain = 10 / np.abs((1 + 1j * FREQ / 700e6) * (1 + 1j * FREQ / 1.4e9))
    # two poles an octave apart put the 3 dB point near 0.6 of the first
    assert extract.pole_hz(FREQ, gain) == pytest.approx(577e6, rel=0.02)


def test_flat_response_has_no_pole():
    with pytest.raises(ExtractError):
        extract.pole_hz(FREQ, np.full_like(FREQ, 10.0))


def lead_lag(r1, r2, c1):
    s = 2j * math.pi * FREQ
    z = 2 * r1 * (2 * r2 + 1 / (s * c1)) / (2 * r1 + 2 * r2 + 1 / (s * c1))
    return np.abs(z) / 2


def test_filter_elements_known():
    elements = extract.filter_elements(FREQ, lead_lag(65e3, 1.2e3, 8.3e-12))
    assert elements["r1_ohm"] == pytest.approx(65e3, rel=0.01)
    assert elements["r2_ohm"] == pytest.approx(1.2e3, rel=0.03)
    assert elements["c1_f"] == pytest.approx(8.3e-12, rel=0.03)
    assert elements["fz_hz"] == pytest.approx(1 / (2 * math.pi * 2 * 1.2e3 * 8.3e-12), rel=0.03)


def test_filter_with_half_the_capacitor():
    elements = extract.filter_elements(FREQ, lead_lag(65e3, 1.2e3, 4.15e-12))
    assert elements["c1_f"] == pytest.approx(4.15e-12, rel=0.03)


def test_filter_without_zero_fails():
    with pytest.raises(ExtractError):
        extract.filter_elements(FREQ, np.full_like(FREQ, 65e3))


def tanh_pair(upper, lower, gain=10.0):
    vin = np.linspace(-0.4, 0.4, 301)
    vout = np.where(vin > 0, upper * np.tanh(gain * vin / upper),
                    lower * np.tanh(gain * vin / lower))
    return vin, vout


def test_amplifier_limit_known():
    assert extract.amplifier_limit(*tanh_pair(1.25, 1.25)) == pytest.approx(1.25, rel=0.03)


@pytest.mark.parametrize("upper, lower", [(1.0, 1.5), (1.5, 1.0)])
def test_amplifier_limit_takes_the_smaller_side(upper, lower):
    assert extract.amplifier_limit(*tanh_pair(upper, lower)) == pytest.approx(1.0, rel=0.03)


def test_amplifier_limit_with_falling_input():
    vin, vout = tanh_pair(1.25, 1.25)
    assert extract.amplifier_limit(vin[::-1], vout[::-1]) == pytest.approx(1.25, rel=0.03)


def test_linear_amplifier_has_no_limit():
    vin = np.linspace(-0.4, 0.4, 301)
    with pytest.raises(ExtractError):
        extract.amplifier_limit(vin, 10 * vin)


# ==============================================================================
# Transients
# ==============================================================================
def oscillator(frequency, control, stop=17e-9, step=10e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * math.pi * frequency * time + 0.3), np.full_like(time, control)


def test_tuning_known():
    centre, kvco = 1.2e9, 530e6
    up = oscillator(centre + kvco * 0.1, 0.1)
    down = oscillator(centre - kvco * 0.12, -0.12)
    found_centre, found_kvco = extract.tuning(up, down)
    assert found_centre == pytest.approx(centre, rel=1e-3)
    assert found_kvco == pytest.approx(kvco, rel=0.01)
    assert extract.tuning(down, up) == pytest.approx((found_centre, found_kvco), rel=1e-6)


def test_tuning_with_equal_controls_fails():
    with pytest.raises(ExtractError):
        extract.tuning(oscillator(1.2e9, 0.1), oscillator(1.25e9, 0.1))


def known_curve(lag_deg):
    """A rounded detector curve with its rising zero at 95 degrees."""
    return 0.9 * np.sin(np.radians(lag_deg - 95.0)) ** 3 + 0.1 * np.sin(np.radians(lag_deg - 95.0))


def known_slope():
    """Straight-line fit of known_curve within 20 degrees of its zero."""
    offset = np.linspace(-20.0, 20.0, 401)
    return np.polyfit(np.radians(offset), known_curve(95.0 + offset), 1)[0]


def detector_run(sign=1.0, beat=72, period=833.333e-12, step=5e-12):
    slow = period * (1 + 1 / beat)
    time = np.arange(0, (beat + 3) * period, step)
    reference = np.sin(2 * math.pi * time / period)
    vco = np.sin(2 * math.pi * time / slow)
    lag = 360.0 * time * (slow - period) / period**2
    current = sign * known_curve(lag) / 65e3
    return time, reference, vco, current


def test_detector_curve_known():
    phases, outputs = extract.detector_curve(*detector_run(), 65e3)
    assert len(phases) >= 72
    assert np.max(np.abs(outputs - known_curve(phases))) < 0.02
    zero, slope = extract.curve_slope(phases, outputs)
    assert zero == pytest.approx(95.0, abs=0.5)
    assert slope == pytest.approx(known_slope(), rel=0.1)


def test_detector_curve_sign_is_kept():
    phases, outputs = extract.detector_curve(*detector_run(sign=-1.0), 65e3)
    zero, slope = extract.curve_slope(phases, outputs)
    assert zero == pytest.approx(95.0, abs=0.5)
    assert slope == pytest.approx(-known_slope(), rel=0.1)


def test_detector_curve_scales_with_resistance():
    _, small = extract.detector_curve(*detector_run(), 65e3)
    _, large = extract.detector_curve(*detector_run(), 130e3)
    assert np.allclose(large, 2 * small)


def test_detector_curve_needs_a_whole_turn():
    time, reference, vco, current = detector_run()
    half = time < time[-1] / 2
    with pytest.raises(ExtractError):
        extract.detector_curve(time[half], reference[half], vco[half], current[half], 65e3)


def test_flat_detector_fails():
    time, reference, vco, current = detector_run()
    with pytest.raises(ExtractError):
        extract.detector_curve(time, reference, vco, np.abs(current) + 1e-6, 65e3)


def test_settle_time_known():
    time = np.arange(0, 80e-9, 10e-12)
    value = np.where(time < 20e-9, 0.0, 0.8 * (1 - np.exp(-(time - 20e-9) / 4e-9)))
    assert extract.settle_time(time, value, 20e-9) == pytest.approx(4e-9 * math.log(10), rel=0.01)


def test_oscillation_start_known():
    time = np.arange(0, 60e-9, 5e-12)
    start = 27.3e-9
    envelope = np.where(time < start, 0.02 * (time > 22e-9), 0.4)
    value = envelope * np.sin(2 * math.pi * 1.2e9 * (time - start)) - 1e-3
    found = extract.oscillation_start(time, value, 20e-9)
    assert found == pytest.approx(start - 20e-9, abs=0.02e-9)


def test_no_oscillation_fails():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(ExtractError):
        extract.oscillation_start(time, np.full_like(time, -0.1), 20e-9)


def test_edge_delay_known():
    time = np.arange(0, 40e-9, 5e-12)
    period = 1 / 1.2e9
    source = 0.9 + 0.3 * np.sin(2 * math.pi * time / period)
    output = 0.2 * np.sin(2 * math.pi * (time - 0.35e-9) / period)
    delay, found = extract.edge_delay(time, source, output, 20e-9)
    assert delay == pytest.approx(0.35e-9, abs=2e-12)
    assert found == pytest.approx(period, rel=1e-3)


def lock_waveform(holdoff):
    time = np.arange(0, 140e-9, 10e-12)
    bad = 110e-9
    lock = np.where(time < 70e-9, 0.0, 1.8)
    lock = np.where((time > bad + 0.3e-9) & (time < bad + holdoff), 0.0, lock)
    return time, lock, np.full_like(time, 1.8), bad


@pytest.mark.parametrize("holdoff", [9e-9, 16e-9])
def test_holdoff_known(holdoff):
    assert extract.holdoff(*lock_waveform(holdoff)) == pytest.approx(holdoff, abs=0.05e-9)


def test_holdoff_without_return_fails():
    time, lock, enable, bad = lock_waveform(16e-9)
    lock = np.where(time > bad + 0.3e-9, 0.0, lock)
    with pytest.raises(ExtractError):
        extract.holdoff(time, lock, enable, bad)


def test_holdoff_never_high_fails():
    time, lock, enable, bad = lock_waveform(16e-9)
    with pytest.raises(ExtractError):
        extract.holdoff(time, np.zeros_like(lock), enable, bad)


def start_run(drift=60e-12, slow=100e6):
    """A source, a shaped copy whose delay settles, and a VCO that starts slow."""
    time = np.arange(0, 90e-9, 5e-12)
    period = 1 / 1.2e9
    source = 0.9 + 0.3 * np.sin(2 * math.pi * time / period)
    delay = 0.4e-9 + drift * np.exp(-np.clip(time - 30e-9, 0, None) / 5e-9)
    reference = np.where(time > 26e-9, np.sin(2 * math.pi * (time - delay) / period), -0.1)
    frequency = 1.2e9 - slow * np.exp(-np.clip(time - 32e-9, 0, None) / 4e-9)
    phase = np.cumsum(frequency) * 5e-12
    vco = np.where(time > 32e-9, np.sin(2 * math.pi * (phase - phase[time > 32e-9][0])), -0.1)
    return time, source, reference, vco


def test_start_profile_known():
    grid, rise, fall, offset = extract.start_profile(*start_run(), 20e-9, 6e-9, 12e-9)
    assert grid[0] == pytest.approx(6e-9)
    assert np.all(np.diff(grid) == pytest.approx(extract.PROFILE_SPACING_S))
    at = np.searchsorted(grid, 12e-9)
    expected = 0.4e-9 + 60e-12 * math.exp(-2 / 5)
    assert rise[at] == pytest.approx(expected, abs=3e-12)
    assert fall[at] == pytest.approx(expected, abs=3e-12)
    assert rise[-1] == pytest.approx(0.4e-9, abs=1e-12)
    assert offset[np.searchsorted(grid, 13e-9)] == pytest.approx(-100e6 * math.exp(-1 / 4), rel=0.1)
    assert abs(offset[-1]) < 1e6


def test_start_profile_keeps_the_sign_of_the_drift():
    grid, rise, _, offset = extract.start_profile(*start_run(drift=-60e-12, slow=-100e6),
                                                  20e-9, 6e-9, 12e-9)
    assert rise[np.searchsorted(grid, 12e-9)] < 0.38e-9
    assert offset[np.searchsorted(grid, 13e-9)] > 50e6


def test_start_profile_without_vco_fails():
    time, source, reference, vco = start_run()
    with pytest.raises(ExtractError):
        extract.start_profile(time, source, reference, np.full_like(vco, -0.1), 20e-9, 6e-9, 12e-9)
