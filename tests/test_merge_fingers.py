import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge" / "extracted.spice"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("Xmerged"):
            name, drain, gate, source, body, model, *rest = line.split()
            found.setdefault((drain, gate, source, model), []).append(dict(item.split("=") for item in rest))
    return found


def test_flipped_fingers_add_their_areas_to_their_own_nodes():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    (device,) = merged[("d", "g", "s", "sky130_fd_pr__nfet_01v8")]
    # X0 and X2 have d as drain, X1 has it as source
    assert device == {"w": "12", "l": "0.15", "nf": "3", "ad": "20", "as": "21", "pd": "44", "ps": "46"}


def test_other_length_stays_another_device():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    (device,) = merged[("a", "g", "b", "sky130_fd_pr__nfet_01v8")]
    assert device["nf"] == "1" and device["l"] == "0.5"


def test_wide_device_splits_into_equal_parts_under_the_widest_bin():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    parts = merged[("d", "a", "s", "sky130_fd_pr__nfet_g5v0d10v5")]
    assert len(parts) == 2
    for part in parts:
        assert part["w"] == "800" and part["nf"] == "2"
        # drain area at d: 1 + 3 + 5 + 7 over two parts
        assert part["ad"] == "8" and part["as"] == "8"


def test_other_lines_are_kept_in_order():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    assert lines[0].startswith("*") and lines[1].startswith(".subckt")
    assert "X8 a b sky130_fd_pr__cap_mim_m3_1 l=5.6 w=5.6" in lines
    assert "Cw0 d g 1.5e-15" in lines
    assert lines[-1] == ".ends core"


def test_fingers_of_unequal_width_fail():
    lines = CASE.read_text().replace("as=7 ps=16 w=4", "as=7 ps=16 w=5").splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_garbled_parameters_fail():
    lines = CASE.read_text().replace("ad=2 pd=10 as=3", "ad=2 pd=10 ax=3").splitlines()
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(source, tmp_path / "out.spice")
