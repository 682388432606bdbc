import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line[:1] == "X"]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_in_either_orientation_become_one(tmp_path):
    merged = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(merged)]) == 0
    pair = [words for words in devices(merged) if words[1:4] == ["out", "inp", "tail"] and "l=0.5u" in words]
    assert len(pair) == 1
    values = parameters(pair[0])
    assert values["w"] == "4u" and values["ng"] == "2"
    # X1 runs the other way, so its source area joins the drain side
    assert values["ad"] == "2p" and values["as"] == "5p"
    assert values["pd"] == "8u" and values["ps"] == "14u"


def test_other_length_stays_apart(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main([str(CASES / "fingers.spice"), str(merged)])
    assert any("l=1u" in words and words[1:4] == ["out", "inp", "tail"] for words in devices(merged))


def test_shorted_dummy_left_out_and_gate_capacitor_kept(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main([str(CASES / "fingers.spice"), str(merged)])
    nets = [words[1:5] for words in devices(merged)]
    assert ["vdd", "vdd", "vdd", "vdd"] not in nets
    assert ["vss", "inp", "vss", "vss"] in nets


def test_capacitors_kept(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main([str(CASES / "fingers.spice"), str(merged)])
    text = merged.read_text()
    assert "Cw0 out inp 1e-15" in text and "cap_cmim" in text


@pytest.mark.parametrize("text", ["no subcircuit here\n", ".subckt a b\nX0 b g s b sg13_lv_nmos w=1u\n.ends\n",
                                  ".subckt a b\nX0 b g s b sg13_lv_nmos w=1u l=0.5u\n"])
def test_garbled_netlist_fails(tmp_path, text):
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
