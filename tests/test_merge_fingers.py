# ==============================================================================
# test_merge_fingers.py   Known answers of the finger-merging script
# ==============================================================================
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(HERE, "cases", "fingers_three.spice")
SCHEMATIC = os.path.join(HERE, "cases", "fingers_three_schematic.spice")


def merged_lines():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.read()).splitlines()


def device(lines, gate, length):
    found = [line for line in lines if line.startswith("XF") and f" {gate} " in line
             and f" l={length} " in line]
    assert len(found) == 1
    words = found[0].split()
    return words[1:5], dict(word.split("=") for word in words[6:])


# fingers ----------------------------------------------------------------------
def test_three_fingers_become_one_device():
    nets, values = device(merged_lines(), "g", 0.15)
    assert nets == ["a", "g", "tail", "vss"]
    assert values["m"] == "3" and values["mult"] == "3"


def test_reversed_finger_keeps_its_drain_area():
    # X1 has its drain on tail, so its as (1.2) is the area on net a
    _, values = device(merged_lines(), "g", 0.15)
    assert float(values["ad"]) == pytest.approx((0.3 + 1.2 + 0.3) / 3)
    assert float(values["as"]) == pytest.approx((0.6 + 0.9 + 0.6) / 3)
    assert float(values["ps"]) == pytest.approx((4.4 + 6.6 + 4.4) / 3)


def test_other_length_is_not_merged():
    nets, values = device(merged_lines(), "g", 0.3)
    assert nets == ["b", "g", "tail", "vss"]
    assert values["m"] == "1"


def test_shorted_dummy_dropped_and_tied_dummy_kept():
    lines = merged_lines()
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in lines if line.startswith("XF"))
    assert sum(1 for line in lines if line.startswith("XF")) == 3


def test_other_devices_kept():
    lines = merged_lines()
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in lines
    assert "X7 vdd a vss sky130_fd_pr__res_high_po_0p69 l=3.13" in lines


# capacitors -------------------------------------------------------------------
def capacitors(lines):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("CM")}


def test_parallel_capacitors_summed_in_both_orders():
    caps = capacitors(merged_lines())
    assert caps[("a", "vss")] == pytest.approx(3e-15)
    assert caps[("a", "b")] == pytest.approx(0.5e-15)


def test_capacitor_on_one_net_dropped():
    assert ("b", "b") not in capacitors(merged_lines())


# bad input --------------------------------------------------------------------
def test_garbled_line_fails():
    text = open(CASE).read().replace("C3 a b 0.5f", "R9 a b 1k")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_garbled_value_fails():
    text = open(CASE).read().replace("w=2 l=0.3", "w=two l=0.3")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_ends_fails():
    text = open(CASE).read().replace(".ends", "")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), SCHEMATIC,
                               str(tmp_path / "out.spice")]) == 1


def test_missing_schematic_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", CASE, str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1


# schematic names --------------------------------------------------------------
def named_lines(schematic_text):
    with open(CASE) as handle:
        return merge_fingers.merge(handle.read(), schematic_text).splitlines()


def names(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X") and "fet" in line}


def test_sets_take_schematic_names():
    found = names(named_lines(open(SCHEMATIC).read()))
    assert found["XMpair"].split()[1:5] == ["a", "g", "tail", "vss"]
    assert "m=3" in found["XMpair"].split()
    assert found["XMside"].split()[1:5] == ["b", "g", "tail", "vss"]


def test_other_width_keeps_a_plain_name():
    # the tied dummy is drawn 2 wide against 3 in the schematic
    found = names(named_lines(open(SCHEMATIC).read()))
    assert "XMtie" not in found
    assert any(line.split()[1:4] == ["tail"] * 3 for line in found.values())


def test_wrong_total_width_keeps_a_plain_name():
    found = names(named_lines(open(SCHEMATIC).read().replace("w=6 l=0.15", "w=3 l=0.15")))
    assert "XMpair" not in found


def test_two_matching_devices_keep_a_plain_name():
    text = open(SCHEMATIC).read().replace(
        ".ends", "XMtwin a g tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n.ends")
    found = names(named_lines(text))
    assert "XMpair" not in found and "XMtwin" not in found


def test_schematic_without_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        named_lines("* nothing here\n")
