import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge_fingers"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def reduced():
    return merge_fingers.merge((CASES / "pair.spice").read_text())


def test_swapped_fingers_merge_with_each_terminal_kept():
    nets, pairs = devices(reduced())["X0"]
    assert nets == ["a", "g", "vss", "vss"]
    # X0, X1 turned round and X8 (two fingers): four fingers in all
    assert pairs["m"] == "4"
    assert float(pairs["ad"]) == pytest.approx((2 + 7 + 2 * 1) / 4 * 1e-12)
    assert float(pairs["as"]) == pytest.approx((3 + 5 + 2 * 1) / 4 * 1e-12)
    assert float(pairs["pd"]) == pytest.approx((10 + 30 + 2 * 4) / 4 * 1e-6)
    assert float(pairs["ps"]) == pytest.approx((12 + 20 + 2 * 4) / 4 * 1e-6)
    assert pairs["w"] == "4u" and pairs["l"] == "0.5u"


def test_other_length_gate_or_bulk_stays_apart():
    found = devices(reduced())
    assert found["X2"][0] == ["b", "g", "vss", "vss"] and found["X2"][1]["l"] == "1u"
    assert found["X7"][0] == ["b", "g", "vss", "vdd"]
    assert found["X4"][0] == ["b", "vss", "vss", "vss"]
    assert found["X4"][1]["m"] == "1"


def test_shorted_dummies_dropped_and_wiring_kept():
    text = reduced()
    assert "X3 " not in text and "X6 " not in text
    assert "X5 a vdd cap_cmim" in text
    assert "Cw0 a b 1.5e-16" in text and "Cw1 a vss 2e-15" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


def test_total_width_and_junction_of_each_net_unchanged():
    def totals(text):
        width = {}
        for nets, pairs in devices(text).values():
            if "w" not in pairs or "ad" not in pairs or len(set(nets)) == 1:
                continue
            count = float(pairs.get("m", 1))
            key = (frozenset((nets[0], nets[2])), nets[1], nets[3])
            area = merge_fingers.value(pairs["ad"]) + merge_fingers.value(pairs["as"])
            total = width.get(key, (0, 0))
            width[key] = (total[0] + merge_fingers.value(pairs["w"]) * count, total[1] + area * count)
        return width
    before = totals((CASES / "pair.spice").read_text())
    after = totals(reduced())
    assert after.keys() == before.keys()
    for key in before:
        assert after[key] == pytest.approx(before[key])


def test_continuation_lines_are_joined():
    text = ".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u\n+ w=4u l=1u\n.ends c\n"
    assert "m=1" in merge_fingers.merge(text)


def test_missing_width_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no w"):
        merge_fingers.merge((CASES / "garbled.spice").read_text())


def test_garbled_number_and_parameter_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos ad=1q pd=4u as=1p ps=4u w=1u l=1u\n.ends c\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt c a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u stray\n.ends c\n")


def test_command_fails_on_missing_or_empty_input(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice"], capture_output=True, text=True)
    assert missing.returncode != 0 and missing.stdout == ""
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    run = subprocess.run([sys.executable, script, empty], capture_output=True, text=True)
    assert run.returncode != 0
