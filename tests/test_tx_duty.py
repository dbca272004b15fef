"""TX clock duty cycle tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import lanedeck  # noqa: E402

PERIOD = lanedeck.PERIOD
EDGE = lanedeck.EDGE


def pulse(line):
    """delay, rise, fall, width and period of a PULSE source line."""
    numbers = re.search(r"PULSE\(([^)]*)\)", line).group(1).split()
    return [float(x) for x in numbers[2:7]]


def test_default_pulse_is_the_half_period_source():
    lines = lanedeck.tx_clock_sources(1.8)
    assert lines[0] == ("Vtxclk txclk_s 0 PULSE(0 1.8 2.0000e-10 5.000e-11 5.000e-11 "
                        "7.833333e-10 1.666667e-09)")
    assert lines == lanedeck.tx_clock_sources(1.8, 0.5)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_high_time_at_mid_rail_follows_the_duty(duty):
    clock, _, complement, _ = lanedeck.tx_clock_sources(1.8, duty)
    delay, rise, fall, width, period = pulse(clock)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert width + (rise + fall) / 2 == pytest.approx(duty * PERIOD, rel=1e-5)
    assert pulse(complement) == pytest.approx([delay, rise, fall, width, period])
    assert complement.split("PULSE(")[1].startswith("1.8 0 ")


def test_data_launch_follows_the_clock_fall():
    bits = [0, 1, 1, 0, 1, 0]
    half = lanedeck.data_sources("v", bits, 1.8)
    early = lanedeck.data_sources("v", bits, 1.8, 0.45)
    first = [float(x) for x in half[0].split("PWL(")[1].split()[2:3]]
    moved = [float(x) for x in early[0].split("PWL(")[1].split()[2:3]]
    assert first[0] - moved[0] == pytest.approx(0.05 * PERIOD, rel=1e-4)


@pytest.mark.parametrize("value", ["0.9", "0.3", "half"])
def test_lane_refuses_a_duty_out_of_range_or_garbled(value):
    lane = Path(__file__).resolve().parents[1] / "benches" / "lane.py"
    result = subprocess.run([sys.executable, str(lane), "long", "--tx-duty", value],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "tx-duty" in result.stderr
