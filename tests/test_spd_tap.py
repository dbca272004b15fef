"""SPD instants on a replayed tap: edge finding, replay placement and the bisection"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from characterisation import spd  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402

VDD = 1.8
PERIOD = 1 / 600e6


def ramp_tap(edge, rise_at=3e-9, fall_at=3e-9 + 0.45 * PERIOD, stop=8e-9):
    """A tap with linear edges of the given rail-to-rail time, crossing mid-rail at rise_at and
    at fall_at."""
    time = np.arange(0, stop, 1e-12)
    up = np.clip(0.5 + (time - rise_at) / edge, 0, 1)
    down = np.clip(0.5 - (time - fall_at) / edge, 0, 1)
    return time, VDD * np.minimum(up, down)


def parse_source(lines):
    points = [line[1:].split() for line in lines[1:-1]]
    return np.array([float(t) for t, _ in points]), np.array([float(v) for _, v in points])


def threshold_sampler(time, volts, edges, delays, threshold):
    """read() for the bisection: each search's sampler takes its replayed tap at the clock
    crossing plus its own delay and reads high above the threshold."""
    clock = 2e-9

    def read(offsets):
        outputs = []
        for (sampler, polarity), offset in zip(spd.TAP_SEARCHES, offsets):
            t, v = parse_source(spd.tap_source("tap", time, volts, edges[polarity],
                                               clock + offset))
            level = np.interp(clock + delays[sampler], t, v)
            outputs.append(level - threshold)
        return outputs
    return read


def test_tap_edges_finds_the_latest_of_each_and_fails_on_garbage():
    time, volts = ramp_tap(150e-12)
    edges = spd.tap_edges(time, volts, VDD)
    print(f"tap_edges: rising {edges[1] * 1e9:.4f} ns, falling {edges[-1] * 1e9:.4f} ns")
    assert edges[1] == pytest.approx(3e-9, abs=1e-13)
    assert edges[-1] == pytest.approx(3e-9 + 0.45 * PERIOD, abs=1e-13)
    # a rising edge too near the record's end to replay is passed over for an earlier one
    time2, volts2 = ramp_tap(150e-12, stop=3.5e-9)
    with pytest.raises(CharacterisationError, match="no rising crossing"):
        spd.tap_edges(time2, volts2, VDD)
    bad = volts.copy()
    bad[100] = np.nan
    with pytest.raises(CharacterisationError, match="not a finite waveform"):
        spd.tap_edges(time, bad, VDD)
    with pytest.raises(CharacterisationError, match="not a finite waveform"):
        spd.tap_edges(time[::-1], volts, VDD)
    with pytest.raises(CharacterisationError, match="not a finite waveform"):
        spd.tap_edges(time, volts[:-1], VDD)


def test_tap_source_puts_the_crossing_where_asked():
    time, volts = ramp_tap(200e-12)
    for polarity, crossing in spd.tap_edges(time, volts, VDD).items():
        for at in (0.5e-9, 2.3e-9):
            t, v = parse_source(spd.tap_source("tap", time, volts, crossing, at))
            assert np.all(np.diff(t) > 0) and t[0] >= 0
            inside = (t > at - 0.2e-9) & (t < at + 0.2e-9)
            order = np.argsort(v[inside]) if polarity > 0 else np.argsort(-v[inside])
            found = np.interp(VDD / 2, v[inside][order] if polarity > 0 else -v[inside][order],
                              t[inside][order]) if polarity > 0 else np.interp(
                -VDD / 2, -v[inside][order], t[inside][order])
            print(f"tap_source: polarity {polarity:+d} at {at * 1e9:.2f} ns, found "
                  f"{found * 1e9:.5f} ns")
            assert found == pytest.approx(at, abs=2e-13)
    with pytest.raises(CharacterisationError, match="cannot be replayed"):
        spd.tap_source("tap", time, volts, 7.9e-9, 1e-9)


@pytest.mark.parametrize("threshold_share", [0.35, 0.65])
def test_slower_edge_moves_the_instants_by_the_known_amount(threshold_share):
    """A sampler that trips at threshold_share of the rail takes a rising tap edge whose
    rail-to-rail time is E at (share - 0.5) E before its own delay, and a falling one as much
    after it; doubling E from 100 to 200 ps moves the two apart by that much more."""
    delays = {"early": 50e-12, "late": 90e-12}
    found = {}
    for edge in (100e-12, 200e-12):
        time, volts = ramp_tap(edge)
        edges = spd.tap_edges(time, volts, VDD)
        read = threshold_sampler(time, volts, edges, delays, threshold_share * VDD)
        found[edge] = spd.tap_instants(read)
        for (sampler, polarity), instant in found[edge].items():
            expected = delays[sampler] - polarity * (threshold_share - 0.5) * edge
            print(f"tap_instants: edge {edge * 1e12:.0f} ps, {sampler} {polarity:+d}: "
                  f"{instant * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
            assert instant == pytest.approx(expected, abs=1e-12)
    shift = (threshold_share - 0.5) * 100e-12
    for sampler in delays:
        assert found[200e-12][(sampler, 1)] - found[100e-12][(sampler, 1)] == pytest.approx(
            -shift, abs=1.5e-12)
        assert found[200e-12][(sampler, -1)] - found[100e-12][(sampler, -1)] == pytest.approx(
            shift, abs=1.5e-12)


def test_tap_instants_fails_on_a_sampler_that_never_flips():
    def read(offsets):
        # every search but the last flips at 100 ps
        flips = [0.4 if offset < 100e-12 else -0.4 for offset in offsets]
        return flips[:3] + [0.4]
    with pytest.raises(CharacterisationError, match="late sampler reads the same for a falling"):
        spd.tap_instants(read)


def test_spd_clock_gives_one_rising_edge_a_period():
    corner = type("ClockCorner", (), {"vdd": 1.8})()
    one = spd.spd_clock(corner)
    assert one[0] == "Vsin sin_s 0 PWL(0.00000e+00 0 3.00000e-10 0 3.50000e-10 1.8)"
    two = spd.spd_clock(corner, 2)
    values = [float(word) for word in two[0].split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    rises = [t for t, a, b in zip(times[1:], levels, levels[1:]) if b > a]
    assert rises == pytest.approx([0.35e-9, PERIOD + 0.35e-9], abs=1e-14)
    complement = [float(word) for word in two[2].split("PWL(")[1].rstrip(")").split()][1::2]
    assert [a + b for a, b in zip(levels, complement)] == pytest.approx([1.8] * len(levels))


def test_sweep_refuses_an_unknown_corner(monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
    import spd_tap
    monkeypatch.setattr(sys, "argv", ["spd_tap.py", "long", "--corner", "nocorner"])
    with pytest.raises(SystemExit, match="unknown corner nocorner"):
        spd_tap.main()


def test_fewest_points_stays_within_its_tolerance():
    time = np.linspace(0, 1.4e-9, 1401)
    levels = VDD / (1 + np.exp(-(time - 0.7e-9) / 30e-12))
    kept = spd.fewest_points(time, levels, 1e-3)
    copy = np.interp(time, time[kept], levels[kept])
    print(f"fewest_points: {len(kept)} of {len(time)} points, worst "
          f"{np.max(np.abs(copy - levels)) * 1e3:.3f} mV")
    assert kept[0] == 0 and kept[-1] == len(time) - 1 and np.all(np.diff(kept) > 0)
    assert np.max(np.abs(copy - levels)) <= 1e-3
    assert len(kept) < 100
    # a straight line needs only its ends, and a single bend its corner too
    assert list(spd.fewest_points(time, 2 * time)) == [0, len(time) - 1]
    bend = np.minimum(time, 0.5e-9) * 1e9
    assert list(spd.fewest_points(time, bend)) == [0, 500, len(time) - 1]
