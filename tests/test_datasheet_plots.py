# ==============================================================================
# test_datasheet_plots.py   Readers and failures of the datasheet plots
# ==============================================================================
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plot_datasheet as plots  # noqa: E402

CASE = os.path.join(HERE, "cases", "datasheet_model_run")
PERIOD = 1 / 1.2e9
EDGE = 100e-12
STOP = 30e-9
ENABLE = 5e-9
LAG = PERIOD / 4 + 20e-12
CODES = {"tt": 1, "ss_cold": 3, "ff_hot": 0}
LOG = """ngspice chatter
f_ghz_code0 = {0}
f_ghz_code1 = {1}
f_ghz_code2 = 1.30025
swing_mv = 358.252
f_ghz_code3 = 1.40129
f_ghz = {1}
f_hi_ghz = 1.92757
f_lo_ghz = 0.736595
"""


def square(time, offset, low, high):
    """Clock of 100 ps linear edges, rising at offset plus whole periods."""
    phase = (time - offset) % PERIOD
    edges_at = [0, EDGE / 2, PERIOD / 2 - EDGE / 2, PERIOD / 2 + EDGE / 2, PERIOD - EDGE / 2, PERIOD]
    level = np.interp(phase, edges_at, [0.5, 1, 1, 0, 0, 0.5])
    level = np.where(time < offset - EDGE / 2, 0.0, level)
    return low + (high - low) * level


def breakpoints(offset):
    starts = offset + PERIOD * np.arange(int((STOP - offset) / PERIOD))
    return np.concatenate([starts + shift for shift in
                           (-EDGE / 2, EDGE / 2, PERIOD / 2 - EDGE / 2, PERIOD / 2 + EDGE / 2)])


@pytest.fixture
def run(tmp_path):
    """The model run case with a wake.dat whose VCO lags a quarter period and 20 ps."""
    folder = tmp_path / "model_run"
    shutil.copytree(CASE, folder)
    time = np.unique(np.concatenate([[0.0, STOP, ENABLE - 50e-12, ENABLE + 50e-12],
                                     breakpoints(1e-9), breakpoints(1e-9 + LAG)]))
    reference = square(time, 1e-9, 1.2, 1.5)
    output = square(time, 1e-9 + LAG, 1.2, 1.5)
    columns = {"time": time, "src": square(time, 1e-9, 0.6, 1.2),
               "ref_p": reference, "ref_n": 2.7 - reference, "vco_p": output, "vco_n": 2.7 - output,
               "en": np.interp(time, [0, ENABLE - 50e-12, ENABLE + 50e-12, STOP], [0, 0, 1.8, 1.8]),
               "ready": np.interp(time, [0, 20e-9, 20.1e-9, STOP], [0, 0, 1.8, 1.8]),
               "step_at": np.full_like(time, 25e-9),
               "vc_p": np.full_like(time, 1.35), "vc_n": np.full_like(time, 1.25)}
    with open(folder / "wake.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(folder)


def vco_folder(tmp_path, logs):
    for point, text in logs.items():
        folder = tmp_path / "spec" / "vco_free" / point
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return str(tmp_path)


# ==============================================================================
# Wake
# ==============================================================================
def test_wake_phase_error_and_control(run):
    wake = plots.read_wake(os.path.join(run, "wake.dat"))
    assert np.allclose(wake["error"], 20e-12, atol=0.1e-12)
    assert wake["error_time"][0] > 5e-9
    assert np.allclose(wake["control"], 0.1)
    assert wake["period"] == pytest.approx(1 / 1.2e9, rel=1e-6)


def test_wake_lag_sign(tmp_path, run):
    # With the shaped input and VCO columns exchanged, the output leads by a
    # quarter period and 20 ps, which reads half a period less 20 ps.
    lines = open(os.path.join(run, "wake.dat")).read().splitlines()
    names = lines[0].split()
    exchange = {"ref_p": "vco_p", "ref_n": "vco_n", "vco_p": "ref_p", "vco_n": "ref_n"}
    header = " ".join(exchange.get(name, name) for name in names)
    path = tmp_path / "wake.dat"
    path.write_text("\n".join([header] + lines[1:]) + "\n")
    wake = plots.read_wake(str(path))
    assert np.allclose(wake["error"], wake["period"] / 2 - 20e-12, atol=0.1e-12)


def test_wake_without_control_fails_unless_left_out(tmp_path, run):
    lines = open(os.path.join(run, "wake.dat")).read().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name not in ("vc_p", "vc_n")]
    text = [" ".join(line.split()[index] for index in keep) for line in lines]
    path = tmp_path / "wake.dat"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="vc_p"):
        plots.read_wake(str(path))
    assert "control" not in plots.read_wake(str(path), control=False)


def test_missing_wake_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_wake(str(tmp_path / "wake.dat"))


def test_model_wake_known():
    model = plots.read_model_wake(os.path.join(CASE, "model_wake.csv"))
    assert model["time_ns"][-1] == 30
    assert model["phase_error_ps"][-1] == 20
    assert model["ready"][model["time_ns"] < 20].max() == 0


@pytest.mark.parametrize("text, words", [
    ("time_ns,control_v,phase_error_ps,ready,lock_ind\n0,0,0,0,0\n1,0,0,0,0\n", "header"),
    ("time_ns,control_v,phase_error_ps,lock_ind,ready\n0,0,0,0,0\n1,0,x,0,0\n", "not a number"),
    ("time_ns,control_v,phase_error_ps,lock_ind,ready\n0,0,0,0,0\n1,0,0,0\n", "fields"),
    ("time_ns,control_v,phase_error_ps,lock_ind,ready\n0,0,0,0,0\n", "fewer"),
    ("time_ns,control_v,phase_error_ps,lock_ind,ready\n1,0,0,0,0\n0,0,0,0,0\n", "increase"),
    ("time_ns,control_v,phase_error_ps,lock_ind,ready\n0,0,nan,0,0\n1,0,0,0,0\n", "non-finite"),
])
def test_garbled_model_wake_fails(tmp_path, text, words):
    path = tmp_path / "model_wake.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=words):
        plots.read_model_wake(str(path))


# ==============================================================================
# Detector curve
# ==============================================================================
def test_detector_curve_known():
    curve = plots.read_curve(os.path.join(CASE, "pd_curve.csv"))
    assert curve["output_v"][curve["phase_deg"] == 90][0] == 0
    assert curve["output_v"][0] == 1 and curve["output_v"][-1] == -1


def test_detector_curve_out_of_order_fails(tmp_path):
    rows = open(os.path.join(CASE, "pd_curve.csv")).read().splitlines()
    path = tmp_path / "pd_curve.csv"
    path.write_text("\n".join([rows[0]] + rows[:0:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="increase"):
        plots.read_curve(str(path))


# ==============================================================================
# VCO codes
# ==============================================================================
def test_vco_runs_known(tmp_path):
    folder = vco_folder(tmp_path, {"tt": LOG.format(0.979953, 1.20169),
                                   "ss_cold": LOG.format(0.82229, 1.0183)})
    figures = plots.read_vco_runs(folder, CODES)
    assert set(figures) == {"tt", "ss_cold"}
    assert figures["tt"]["f_ghz_code1"] == 1.20169
    assert figures["ss_cold"]["f_ghz_code0"] == 0.82229
    assert figures["tt"]["f_lo_ghz"] == 0.736595 and figures["tt"]["f_hi_ghz"] == 1.92757


@pytest.mark.parametrize("logs, words", [
    ({"tt": LOG.format(0.98, 1.2).replace("f_hi_ghz = 1.92757\n", "")}, "no f_hi_ghz"),
    ({"tt": LOG.format(0.98, 1.2) + "f_ghz_code0 = 0.99\n"}, "twice"),
    ({"tt": LOG.format(0.98, "nan")}, "not a number|outside"),
    ({"tt": LOG.format(0, 1.2)}, "outside"),
    ({"tt": LOG.format(980, 1.2)}, "outside"),
    ({"slow_hot": LOG.format(0.98, 1.2)}, "not a corner"),
    ({"tt_fref_1200000000.0": LOG.format(0.98, 1.2)}, "conditions"),
    ({}, "no corner"),
])
def test_bad_vco_runs_fail(tmp_path, logs, words):
    folder = vco_folder(tmp_path, logs)
    (tmp_path / "spec" / "vco_free").mkdir(parents=True, exist_ok=True)
    with pytest.raises(plots.PlotError, match=words):
        plots.read_vco_runs(folder, CODES)


def test_vco_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "vco_free" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no run log"):
        plots.read_vco_runs(str(tmp_path), CODES)


def test_corner_codes_of_the_limits():
    assert plots.corner_names() == CODES


# ==============================================================================
# Command line
# ==============================================================================
def test_plots_are_written_small(tmp_path, run):
    for plot, extra in (("wake", ["--model"]), ("detector", [])):
        out = tmp_path / f"{plot}.png"
        assert plots.main(["plot_datasheet.py", plot, run, str(out)] + extra) == 0
        assert 5_000 < out.stat().st_size < 100_000


def test_missing_input_writes_no_plot(tmp_path, run):
    folder = tmp_path / "model_run"
    os.remove(folder / "model_wake.csv")
    out = tmp_path / "wake.png"
    assert plots.main(["plot_datasheet.py", "wake", str(folder), str(out), "--model"]) == 1
    assert plots.main(["plot_datasheet.py", "detector", str(tmp_path / "none"), str(out)]) == 1
    assert plots.main(["plot_datasheet.py", "vco", str(folder), str(out)]) == 1
    assert not out.exists()
