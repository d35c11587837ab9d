# ==============================================================================
# test_model_sweeps.py   Known answers for the model sweeps' figures
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import sweeps  # noqa: E402


def vectors(ready_at):
    time = np.arange(0, 200e-9, 10e-12)
    enable = np.where(time > 20.05e-9, 1.8, 0.0)
    ready = np.where(time > ready_at, 1.8, 0.0) if ready_at else np.zeros_like(time)
    return {"time": time, "en": enable, "ready": ready}


@pytest.mark.parametrize("ready_at, expected", [(93.06e-9, 73.01), (123.06e-9, 103.01)])
def test_ready_time_known(ready_at, expected):
    assert sweeps.ready_time(vectors(ready_at)) == pytest.approx(expected, abs=0.02)


def test_ready_never_rises():
    assert sweeps.ready_time(vectors(None)) is None


def test_missing_corner_run_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.corner_folder(str(tmp_path), "tt")


def test_centre_is_read_from_the_parameters(tmp_path):
    (tmp_path / "model_params.txt").write_text("+r1_ohm=64842\n+centre_hz=1.2173e+09\n")
    assert sweeps.centre_hz(str(tmp_path)) == pytest.approx(1.2173e9)


def test_missing_centre_fails(tmp_path):
    (tmp_path / "model_params.txt").write_text("+r1_ohm=64842\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.centre_hz(str(tmp_path))
