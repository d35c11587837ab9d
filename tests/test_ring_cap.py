# ==============================================================================
# test_ring_cap.py   Known answers for the ring capacitance script
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_cap  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def netlist(**caps):
    lines = [f"C{index} {net} VSUBS {value}f" for index, (net, value) in enumerate(caps.items())]
    return "\n".join(lines) + "\n"


def even(value=10.0):
    return {net: value for net in ring_cap.RING_NETS}


def test_equal_case_file():
    with open(os.path.join(CASES, "ring_cap_equal.spice")) as handle:
        totals = ring_cap.ring_capacitance(handle.read())
    for net in ring_cap.RING_NETS:
        assert totals[net] == pytest.approx(10e-15, rel=1e-9)
    assert ring_cap.spread_pct(totals) == pytest.approx(0.0, abs=1e-9)


def test_spread_known_answer():
    caps = even()
    caps["ring3_n"] = 11.0
    totals = ring_cap.ring_capacitance(netlist(**caps))
    assert ring_cap.spread_pct(totals) == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("high, low", [("ring1_p", "ring3_n"), ("ring3_n", "ring1_p")])
def test_spread_either_order(high, low):
    caps = even()
    caps[high] = 12.0
    caps[low] = 8.0
    totals = ring_cap.ring_capacitance(netlist(**caps))
    assert ring_cap.spread_pct(totals) == pytest.approx(50.0, rel=1e-6)


def test_units():
    assert ring_cap.value_of("2.5f") == pytest.approx(2.5e-15)
    assert ring_cap.value_of("0.002p") == pytest.approx(2e-15)
    assert ring_cap.value_of("3e-15") == pytest.approx(3e-15)
    with pytest.raises(ring_cap.MeasureError):
        ring_cap.value_of("3meg")
    with pytest.raises(ring_cap.MeasureError):
        ring_cap.value_of("abc")


def test_missing_ring_net_fails():
    caps = even()
    del caps["ring2_p"]
    with pytest.raises(ring_cap.MeasureError):
        ring_cap.ring_capacitance(netlist(**caps))


def test_garbled_line_fails():
    with pytest.raises(ring_cap.MeasureError):
        ring_cap.ring_capacitance(netlist(**even()) + "C9 ring1_p VSUBS ten\n")


def test_missing_file_fails(tmp_path):
    assert ring_cap.main(["ring_cap.py", str(tmp_path / "none.spice")]) == 1


def test_prints_figures(tmp_path, capsys):
    path = tmp_path / "core.spice"
    caps = even()
    caps["ring2_n"] = 10.1
    path.write_text(netlist(**caps))
    assert ring_cap.main(["ring_cap.py", str(path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["ring_cap_spread_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(values["ring2_n_ff"]) == pytest.approx(10.1, rel=1e-6)
