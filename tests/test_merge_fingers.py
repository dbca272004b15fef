"""Finger merge tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEADER = "* cell, extracted by Magic\n.subckt cell a b g vss\n"
FOOTER = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def merged(body):
    return merge(HEADER + body + FOOTER, "cell, merged")


def test_known_answer():
    text = merge((CASES / "merge_fingers_extracted.spice").read_text(), "pair, merged")
    assert text == (CASES / "merge_fingers_merged.spice").read_text()


def test_parallel_fingers_give_one_device_of_summed_width():
    text = merged("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15\n"
                  "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.8 ps=8 w=1 l=0.15\n")
    rows = devices(text)
    assert len(rows) == 1
    row = sizes(rows[0])
    assert row["w"] * row["m"] == pytest.approx(2.0)
    assert row["m"] * row["ad"] == pytest.approx(0.8)
    assert row["m"] * row["as"] == pytest.approx(1.2)
    assert row["m"] * row["pd"] == pytest.approx(8.0)
    assert row["m"] * row["ps"] == pytest.approx(12.0)


def test_swapped_drain_and_source_merge_with_their_terms():
    text = merged("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15\n"
                  "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.3 ps=3 w=1 l=0.15\n")
    rows = devices(text)
    assert len(rows) == 1
    assert rows[0][1:4] == ["a", "g", "b"]
    row = sizes(rows[0])
    assert row["m"] == 2
    assert row["ad"] == pytest.approx(0.2)
    assert row["as"] == pytest.approx(0.35)
    assert row["pd"] == pytest.approx(2.0)
    assert row["ps"] == pytest.approx(3.5)


def test_existing_multiplier_counts():
    text = merged("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 w=1 l=0.15 m=3\n"
                  "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5 as=0.5 w=1 l=0.15\n")
    row = sizes(devices(text)[0])
    assert row["m"] == 4
    assert row["m"] * row["ad"] == pytest.approx(0.8)


def test_different_length_width_or_nets_stay_apart():
    text = merged("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                  "X1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.3\n"
                  "X2 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                  "X3 a b g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                  "X4 a g b vss sky130_fd_pr__pfet_01v8 w=1 l=0.15\n")
    rows = devices(text)
    assert len(rows) == 5
    assert sorted(sizes(row)["l"] for row in rows) == [0.15, 0.15, 0.15, 0.15, 0.3]


def test_capacitors_summed_over_either_order():
    text = merged("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                  "C0 a vss 1e-15\nC1 vss a 2f\nC2 a b 3e-16\n")
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert [row[1:3] for row in capacitors] == [["a", "b"], ["a", "vss"]]
    assert float(capacitors[1][3]) == pytest.approx(3e-15)
    assert sum(float(row[3]) for row in capacitors) == pytest.approx(3.3e-15)


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match="line 4"):
        merge((CASES / "merge_fingers_garbled.spice").read_text(), "pair, merged")


@pytest.mark.parametrize("body, message", [
    ("R0 a b 1k\n", "neither"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1\n", "no l"),
    ("X0 a g b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "four nets"),
    ("C0 a b\n", "two nodes and a value"),
    ("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 w=1 l=0.15\n"
     "X1 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "different junction terms"),
])
def test_bad_device_or_capacitor_fails(body, message):
    with pytest.raises(NetlistError, match=message):
        merged(body)


def test_missing_end_or_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        merge(HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "cell")
    with pytest.raises(NetlistError, match="no .subckt"):
        merge("* nothing\n", "cell")


def test_command_fails_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice"),
                             "--title", "cell"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()
