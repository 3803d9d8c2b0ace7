import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests/cases/merge_fingers"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(f.split("=", 1) for f in fields[6:] if "=" in f))
    return found


def test_parallel_fingers_become_one_device_with_oriented_areas():
    text, before, after = merge_fingers.merge((CASES / "fingers.spice").read_text())
    assert (before, after) == (5, 3)
    merged = devices(text)
    nets, values = merged["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(3e-6)
    # the middle finger runs from b to a, so its drain area belongs to the merged source
    assert float(values["ad"]) == pytest.approx(6e-12)
    assert float(values["as"]) == pytest.approx(7e-12)
    assert float(values["pd"]) == pytest.approx(18e-6)
    assert float(values["ps"]) == pytest.approx(20e-6)
    assert values["l"] == "0.13u" and values["pre_layout"] == "0"
    assert text.count(" l=") == 4


def test_other_lengths_gates_and_passives_stay_apart():
    text, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert merged["X3"][1]["l"] == "0.25u" and merged["X3"][1]["ng"] == "1"
    assert merged["X4"][0][1] == "vdd"
    assert "X5 a b vss rppd l=2u w=1u b=0" in text
    assert "Cw0 a b 1.5e-15" in text
    assert "X1 " not in text and "X2 " not in text


def test_order_of_fingers_does_not_change_the_sums():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    # X1 and its continuation line first, then X0
    swapped = lines[:2] + lines[3:5] + [lines[2]] + lines[5:]
    text, _, _ = merge_fingers.merge("\n".join(swapped))
    values = devices(text)["X1"][1]
    assert devices(text)["X1"][0][:3] == ["b", "g", "a"]
    assert float(values["ad"]) == pytest.approx(7e-12)
    assert float(values["as"]) == pytest.approx(6e-12)


def test_parameter_without_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "garbled.spice").read_text())


def test_a_device_with_fingers_already_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "multi.spice").read_text())


def test_missing_file_and_netlist_without_transistors_fail(tmp_path):
    assert merge_fingers.main(["merge", str(CASES / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main(["merge", str(CASES / "passive.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert merge_fingers.main(["merge", str(CASES / "fingers.spice"), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").exists()
