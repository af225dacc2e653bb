import pathlib

import pytest
from script_loader import load

ROOT = pathlib.Path(__file__).resolve().parent.parent
merge_fingers = load("layout/merge_fingers.py")


def lines_of(name):
    return (ROOT / "tests" / "cases" / name).read_text().splitlines()


def device(out, length):
    found = [line for line in out if line.startswith("X") and f"l={length}" in line and "fet" in line]
    assert len(found) == 1
    return dict(token.split("=") for token in found[0].split()[6:])


def test_parallel_fingers_merge_with_flipped_junctions():
    out, fingers, devices = merge_fingers.merge(lines_of("fingers.spice"))
    assert (fingers, devices) == (3, 2)
    merged = device(out, "0.15")
    assert float(merged["w"]) == 10 and merged["nf"] == "2"

    # the flipped finger's source area lands on the merged drain side
    first = [line for line in out if "l=0.15" in line][0].split()
    drain_area, source_area = float(merged["ad"]), float(merged["as"])
    if first[1] == "D":
        assert (drain_area, source_area) == (1 + 4, 2 + 3)
    else:
        assert (drain_area, source_area) == (2 + 3, 1 + 4)
    assert device(out, "0.5")["nf"] == "1"


def test_other_elements_kept():
    out, _, _ = merge_fingers.merge(lines_of("fingers.spice"))
    assert any(line.startswith("X3 D S sky130_fd_pr__cap_mim_m3_1") for line in out)
    assert "Cw0 D S 1.5e-15" in out
    assert out[-1].startswith(".ends")


def test_unequal_finger_widths_fail():
    lines = lines_of("fingers.spice")
    lines[3] = lines[3].replace("w=5", "w=4")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_garbled_and_missing_input_fail():
    lines = lines_of("fingers.spice")
    lines[2] = lines[2].replace("ad=1", "ad1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line for line in lines_of("fingers.spice") if not line.startswith(".ends")])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines_of("fingers.spice")[:1])


def test_continuation_line_fails():
    lines = lines_of("fingers.spice")
    lines.insert(3, "+ nf=1")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)
