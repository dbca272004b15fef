"""Crossed corner script tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import crossed  # noqa: E402


@pytest.fixture
def kit(tmp_path):
    """A kit tree with every file the header names, empty."""
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners/ss", "corners/ff", "corners/tt", "rescap"):
        (combined / folder).mkdir(parents=True)
    names = ["continuous/models_" + m + ".spice" for m in
             ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"continuous/parameters_fet_{p}.spice" for p in ("ss", "ff", "tt")]
    names += [f"continuous/parameters_{kind}_{level}.spice" for kind in ("res", "cap")
              for level in ("low", "high", "nom")]
    names += [f"corners/{p}.spice" for p in ("ss", "ff", "tt")]
    names += [f"corners/{p}/specialized_cells.spice" for p in ("ss", "ff", "tt")]
    names += [f"rescap/res_{r}__cap_{r}{lin}.spice" for r in ("low", "high", "typical")
              for lin in ("", "__lin")]
    for name in names:
        (combined / name).write_text("")
    return tmp_path


def test_header_crosses_passives_against_transistors(kit):
    lines = crossed.header(crossed.CORNERS["ss_rc_low"], kit)
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and "res_low__cap_low__lin.spice" in text
    assert "corners/ss.spice" in text and "corners/ss/specialized_cells.spice" in text
    assert lines[-2:] == [".temp 105", ".param vdd=1.71"]


def test_header_of_the_cold_fast_crossing(kit):
    text = "\n".join(crossed.header(crossed.CORNERS["ff_rc_high"], kit))
    assert "parameters_fet_ff.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -40" in text and ".param vdd=1.89" in text


def test_header_of_the_typical_corner_uses_nominal_parameters(kit):
    text = "\n".join(crossed.header(crossed.CORNERS["tt"], kit))
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text


def test_header_without_a_kit_fails(tmp_path):
    with pytest.raises(crossed.BenchError):
        crossed.header(crossed.CORNERS["ss_cold"], tmp_path / "nokit")


def test_crossings_are_the_four_asked_for():
    expected = {
        "ss_cold": ("ss", "high", 1.71, -40),
        "ff_hot": ("ff", "low", 1.71, 105),
        "ss_rc_low": ("ss", "low", 1.71, 105),
        "ff_rc_high": ("ff", "high", 1.89, -40),
    }
    for name, (process, passives, vdd, temp) in expected.items():
        corner = crossed.CORNERS[name]
        assert (corner["process"], corner["res"], corner["cap"], corner["vdd"],
                corner["temp"]) == (process, passives, passives, vdd, temp)
    assert set(crossed.CROSSINGS) == set(expected)


def test_parse_takes_the_last_value_of_each_name():
    text = "fmax_mhz = 700.5\nnoise\n fmin_mhz = 4.2e2 \nfmax_mhz = 710\n"
    assert crossed.parse_figures(text, ["fmin_mhz", "fmax_mhz"]) == {
        "fmin_mhz": 420.0, "fmax_mhz": 710.0}


@pytest.mark.parametrize("text", ["", "fmax_mhz = \n", "fmax_mhz = nan\n",
                                  "fmax_mhz = 1.2.3\n", "fmax_mhz = failed\n"])
def test_parse_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(crossed.BenchError):
        crossed.parse_figures(text, ["fmax_mhz"])


def test_judge_bounds_both_ways():
    assert crossed.judge(660, (660, None))
    assert not crossed.judge(659.9, (660, None))
    assert crossed.judge(25, (None, 25)) and not crossed.judge(25.1, (None, 25))
    assert not crossed.judge(-1, (0, 0)) and not crossed.judge(1, (0, 0))
    assert crossed.judge(0, (0, 0))


def test_deck_needs_a_title_line():
    with pytest.raises(crossed.BenchError):
        crossed.assemble("* comment first\nV1 a 0 1\n", [], "cells.spice")
    deck = crossed.assemble("Title\nV1 a 0 1\n", [".temp 27"], "cells.spice")
    assert deck.splitlines()[:3] == ["Title", ".temp 27", ".include cells.spice"]


def test_table_marks_misses_in_either_order():
    results = {("deskew", "ss_cold"): ({"step_min_ps": 9.0, "step_max_ps": 26.0,
                                        "range_ps": 1200.0}, 1.0),
               ("deskew", "ff_hot"): ({"step_min_ps": 7.0, "step_max_ps": 20.0,
                                       "range_ps": 900.0}, 1.0)}
    for corners in (["ss_cold", "ff_hot"], ["ff_hot", "ss_cold"]):
        _, misses = crossed.table(results, corners, ["deskew"])
        assert sorted(misses) == sorted([
            "deskew.step_max_ps = 26 at ss_cold, against at most 25 (specification)",
            "deskew.step_min_ps = 7 at ff_hot, against at least 8 (specification)",
            "deskew.range_ps = 900 at ff_hot, against at least 1050 (architecture)"])


def test_table_shows_a_failed_run():
    results = {("rx_pad", "ss_cold"): crossed.BenchError("ngspice exit 1")}
    lines, misses = crossed.table(results, ["ss_cold"], ["rx_pad"])
    assert "| rx_pad | term_400mv_ohm | failed |" in "\n".join(lines)
    assert not misses


def test_cells_file_takes_the_ring_extraction(tmp_path):
    """The crossed-corner cells hold the ring's extraction and no schematic ring."""
    text = crossed.cells_file(tmp_path).read_text()
    assert text.count(".subckt ilo_ring ") == 1
    assert "extracted by Magic" in text
    assert "$ wire estimate" in text  # other blocks keep their schematic estimates
    ring = text.split(".subckt ilo_ring ", 1)[1].split(".ends", 1)[0]
    assert "diode for the DAC current" not in ring


def test_failed_extraction_stops(tmp_path, monkeypatch):
    """A drawn cell that does not extract fails the run instead of falling back."""
    monkeypatch.setitem(crossed.DRAWN, "ilo_ring", "signoff/nokit.toml")
    with pytest.raises(crossed.BenchError):
        crossed.cells_file(tmp_path)
