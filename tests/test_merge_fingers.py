import pathlib
import subprocess
import sys

import pytest

LAYOUT = pathlib.Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(lines):
    return [merge_fingers.parse_device(line) for line in lines if merge_fingers.parse_device(line)]


def test_two_fingers_with_drain_and_source_swapped_become_one():
    lines = [
        ".subckt cell a b g vss",
        "X0 a g b vss %s ad=1 pd=4 as=2 ps=6 w=3 l=0.5" % NFET,
        "X1 b g a vss %s ad=5 pd=7 as=1 ps=4 w=2 l=0.5" % NFET,
        "C0 a vss 1f",
        ".ends",
    ]
    merged = merge_fingers.merge(lines)
    fets = devices(merged)
    assert len(fets) == 1
    fet = fets[0]
    assert (fet["d"], fet["s"]) == ("a", "b")
    assert fet["p"]["w"] == pytest.approx(5)
    assert fet["p"]["nf"] == 2
    # net a holds the drain of X0 (1, 4) and the source of X1 (1, 4); net b the rest
    assert fet["p"]["ad"] == pytest.approx(2) and fet["p"]["pd"] == pytest.approx(8)
    assert fet["p"]["as"] == pytest.approx(7) and fet["p"]["ps"] == pytest.approx(13)
    assert "C0 a vss 1f" in merged and merged[-1] == ".ends"


def test_other_length_gate_or_bulk_stay_apart():
    lines = [
        ".subckt cell a b g h vss vdd",
        "X0 a g b vss %s w=1 l=0.5" % NFET,
        "X1 a g b vss %s w=1 l=1" % NFET,
        "X2 a h b vss %s w=1 l=0.5" % NFET,
        "X3 a g b vdd %s w=1 l=0.5" % NFET,
        "X4 a g b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5",
        ".ends",
    ]
    assert len(devices(merge_fingers.merge(lines))) == 5


def test_fingers_in_two_subcircuits_are_not_merged_across_them():
    lines = [
        ".subckt one a g vss", "X0 a g vss vss %s w=1 l=1" % NFET, ".ends",
        ".subckt two a g vss", "X0 a g vss vss %s w=1 l=1" % NFET, ".ends",
    ]
    fets = devices(merge_fingers.merge(lines))
    assert len(fets) == 2 and all(f["p"]["nf"] == 1 for f in fets)


def test_scale_suffixes():
    assert merge_fingers.spice_number("3.03404k") == pytest.approx(3034.04)
    assert merge_fingers.spice_number("2u") == pytest.approx(2e-6)
    assert merge_fingers.spice_number("1meg") == pytest.approx(1e6)
    assert merge_fingers.spice_number("4m") == pytest.approx(4e-3)


def test_garbled_or_missing_sizes_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt c a g", "X0 a g a a %s w=1x l=1" % NFET, ".ends"])
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt c a g", "X0 a g a a %s l=1" % NFET, ".ends"])
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt c a g", "X0 a g a a %s w=1 l=1" % NFET])


def test_command_fails_on_a_file_without_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(LAYOUT / "merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
