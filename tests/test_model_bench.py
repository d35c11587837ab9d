# ==============================================================================
# test_model_bench.py   Deck assembly and failures of the model bench
# ==============================================================================
import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SPEC = importlib.util.spec_from_file_location("model_bench_script",
                                              os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_wake_deck_is_shortened_and_writes_the_control(tmp_path):
    text = bench.wake_deck(str(tmp_path), "/h/header.spice", "/h/cells.spice")
    assert f".param tstop = {bench.WAKE_STOP}" in text
    assert ".param tstop = 280n" not in text
    assert "ready step_at vc_p vc_n" in text
    assert "$ROOT" not in (tmp_path / "lockdet_cosim.spice").read_text()
    assert text.splitlines()[1] == ".include /h/header.spice"


def test_substitution_without_a_match_fails():
    with pytest.raises(bench.BenchError):
        bench.substitute(".param fref = 1.2e9\n", r"^\.param\s+tstop", "x", "deck")


def test_substitution_with_two_matches_fails():
    with pytest.raises(bench.BenchError):
        bench.substitute(".param tstop = 1\n.param tstop = 2\n", r"^\.param\s+tstop.*$", "x", "deck")


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


def test_unfinished_deck_fails():
    with pytest.raises(bench.BenchError):
        bench.finished({"blocks": "filter_cm_v = 1.38\n"}, "blocks", "blocks_done")
