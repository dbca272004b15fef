"""The spd bench's figures from the samplers' instants on each tap edge"""

import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
SPEC = importlib.util.spec_from_file_location("spd_bench", BENCHES / "spd.py")
spd_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spd_bench)


def instants(early_rise, late_rise, early_fall, late_fall):
    return {("early", 1): early_rise * 1e-12, ("late", 1): late_rise * 1e-12,
            ("early", -1): early_fall * 1e-12, ("late", -1): late_fall * 1e-12}


def test_known_instants_give_each_band_and_the_skew():
    got = spd_bench.figures(instants(50, 90, 30, 75))
    assert got["dead_band_ps"] == pytest.approx(40)
    assert got["dead_band_fall_ps"] == pytest.approx(45)
    assert got["edge_skew_ps"] == pytest.approx(-20)
    assert got["early_ps"] == pytest.approx(50)
    assert got["late_fall_ps"] == pytest.approx(75)


def test_swapped_edges_turn_the_skew_and_swap_the_bands():
    got = spd_bench.figures(instants(30, 75, 50, 90))
    assert got["edge_skew_ps"] == pytest.approx(20)
    assert got["dead_band_ps"] == pytest.approx(45)
    assert got["dead_band_fall_ps"] == pytest.approx(40)


def test_a_late_sampler_ahead_of_the_early_one_gives_a_negative_band():
    assert spd_bench.figures(instants(90, 50, 75, 30))["dead_band_ps"] == pytest.approx(-40)


def test_a_missing_edge_fails():
    partial = instants(50, 90, 30, 75)
    del partial[("late", -1)]
    with pytest.raises(KeyError):
        spd_bench.figures(partial)


# The model bench's dead bands from the parameter file's instants

import model  # noqa: E402


def params_file(folder, early_rise, late_rise, early_fall, late_fall):
    path = folder / "params.txt"
    path.write_text("".join(f"{name} spd_sampling 1 {value * 1e-12:.6e}\n" for name, value in (
        ("spd_early_rise", early_rise), ("spd_late_rise", late_rise),
        ("spd_early_fall", early_fall), ("spd_late_fall", late_fall))))
    return path


def test_model_dead_bands_from_known_instants(tmp_path):
    rising, falling = model.spd_dead_bands(params_file(tmp_path, 50, 90, 30, 75))
    assert (rising, falling) == (pytest.approx(40), pytest.approx(45))


def test_model_dead_bands_follow_swapped_edges(tmp_path):
    rising, falling = model.spd_dead_bands(params_file(tmp_path, 30, 75, 50, 90))
    assert (rising, falling) == (pytest.approx(45), pytest.approx(40))


def test_model_dead_bands_refuse_a_missing_instant(tmp_path):
    path = params_file(tmp_path, 50, 90, 30, 75)
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(SystemExit):
        model.spd_dead_bands(path)


def test_model_dead_bands_refuse_a_garbled_line(tmp_path):
    path = params_file(tmp_path, 50, 90, 30, 75)
    path.write_text(path.read_text().replace("spd_late_fall spd_sampling 1", "spd_late_fall 1"))
    with pytest.raises(SystemExit):
        model.spd_dead_bands(path)
