import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import gazelle5_merge as merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "magic_fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in merge.lines_of(text) if line.startswith("X")}


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_groups_become_one_device_each():
    merged = devices(merge.merge(CASE.read_text()))
    assert sorted(merged) == ["X0", "X2", "X5", "X6", "X7"]
    m1 = merged["X0"]
    assert m1[1:6] == ["d", "g", "vss", "vss", "sg13_lv_nmos"]
    sizes = parameters(m1)
    assert sizes["m"] == "3" and sizes["w"] == "5u" and sizes["l"] == "0.13u" and "ng" not in sizes
    assert sizes["pre_layout"] == "0"


def test_junctions_follow_their_nets():
    # X0 has d and vss swapped, so its ad belongs to vss and its as to d
    sizes = parameters(devices(merge.merge(CASE.read_text()))["X0"])
    assert merge.number(sizes["ad"]) == pytest.approx(0.95e-12)
    assert merge.number(sizes["as"]) == pytest.approx((0.95 + 1.7 + 0.95) / 3 * 1e-12)
    assert merge.number(sizes["ps"]) == pytest.approx((5.38 + 10.68 + 5.38) / 3 * 1e-6)
    m2 = parameters(devices(merge.merge(CASE.read_text()))["X2"])
    assert merge.number(m2["ad"]) == pytest.approx(0.6e-12)
    assert merge.number(m2["as"]) == pytest.approx(0.75e-12)


def test_other_width_stays_apart():
    x5 = devices(merge.merge(CASE.read_text()))["X5"]
    assert parameters(x5)["m"] == "1" and parameters(x5)["w"] == "2u"


def test_merged_netlist_agrees_with_magic():
    original = CASE.read_text()
    assert merge.compare(original, merge.merge(original)) == []


@pytest.mark.parametrize("old, new, found", [
    ("m=3", "m=2", "w 1.5e-05 before, 1e-05 after"),
    ("Cw1 d vss 6.72734e-14\n", "", "other lines differ"),
    ("X5 d g vss vss", "X5 d g nx vss", "nets differ"),
])
def test_compare_finds_a_difference(old, new, found):
    original = CASE.read_text()
    merged = merge.merge(original)
    assert old in merged
    problems = merge.compare(original, merged.replace(old, new, 1))
    assert any(found in problem for problem in problems), problems


def test_unreadable_size_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(CASE.read_text().replace("w=2u", "w=2q"))


def test_finger_with_ng_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(CASE.read_text().replace("w=2u l=0.13u", "w=2u l=0.13u ng=2"))


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "gazelle5_merge.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "none.spice" in done.stderr
    assert not (tmp_path / "out.spice").exists()
