# ============================================================================
# tests/test_layout_fingers.py   merging extracted fingers
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(lines):
    return [fingers.parse_device(line) for line in lines if line.split()[5:6] and line.split()[5] in fingers.MOS]


def test_swapped_fingers_merge_with_areas_aligned():
    lines = [".subckt cell d g s vss",
             "X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
             "X1 s g d vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
             "X2 s g d vss sg13_lv_nmos ad=0.10p pd=1u as=0.20p ps=3u w=2u l=0.13u pre_layout=0",
             "Cw0 d s 4.687e-16", ".ends cell"]
    merged = fingers.merge(lines)
    (name, nets, model, parameters), = devices(merged)
    assert nets == ["d", "g", "s", "vss"] and model == "sg13_lv_nmos"
    assert fingers.value(parameters["w"]) == pytest.approx(6e-6)
    assert parameters["ng"] == "3"
    assert fingers.value(parameters["ad"]) == pytest.approx((0.38 + 0.38 + 0.20) * 1e-12)
    assert fingers.value(parameters["as"]) == pytest.approx((0.68 + 0.68 + 0.10) * 1e-12)
    assert fingers.value(parameters["pd"]) == pytest.approx((2.38 + 2.38 + 3) * 1e-6)
    assert parameters["pre_layout"] == "1" and parameters["l"] == "0.13u"
    assert "Cw0 d s 4.687e-16" in merged and merged[-1] == ".ends cell"


@pytest.mark.parametrize("other", [
    "X1 d h s vss sg13_lv_nmos w=2u l=0.13u",      # another gate
    "X1 d g s vss sg13_lv_nmos w=2u l=0.25u",      # another length
    "X1 d g s vss sg13_lv_nmos w=4u l=0.13u",      # another finger width
    "X1 d g t vss sg13_lv_nmos w=2u l=0.13u",      # another source
    "X1 d g s vdd sg13_lv_pmos w=2u l=0.13u",      # another model and body
])
def test_unlike_devices_stay_apart(other):
    merged = fingers.merge(["X0 d g s vss sg13_lv_nmos w=2u l=0.13u", other])
    assert len(devices(merged)) == 2


def test_multi_finger_device_counts_its_fingers():
    merged = fingers.merge(["X0 d g s vss sg13_lv_pmos w=8u l=0.13u ng=4",
                            "X1 s g d vss sg13_lv_pmos w=2u l=0.13u"])
    (_, _, _, parameters), = devices(merged)
    assert parameters["ng"] == "5" and fingers.value(parameters["w"]) == pytest.approx(10e-6)


@pytest.mark.parametrize("line", [
    "X0 d g s vss sg13_lv_nmos w=2u",               # no length
    "X0 d g s vss sg13_lv_nmos w=2x l=0.13u",       # not a number
    "X0 d g s vss sg13_lv_nmos w=2u l=0.13u junk",  # not a parameter
    "X0 d g s sg13_lv_nmos w=2u l=0.13u x=1",       # three nets
])
def test_garbled_device_fails(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge([line])


def test_file_round_trip(tmp_path):
    extracted = tmp_path / "cell.spice"
    extracted.write_text("* cell, extracted by Magic\n.subckt cell d g s vss\n"
                         "X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u\n+ l=0.13u\n"
                         "X1 s g d vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u\n"
                         "Cw0 d vss 1f\n.ends cell\n")
    assert fingers.merge_file(extracted, tmp_path / "merged.spice") == (2, 1)
    text = (tmp_path / "merged.spice").read_text()
    assert "ng=2" in text and "Cw0 d vss 1f" in text


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fingers.merge_file(tmp_path / "none.spice", tmp_path / "out.spice")
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(fingers.NetlistError):
        fingers.merge_file(tmp_path / "empty.spice", tmp_path / "out.spice")
