"""Ring top bench tests."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ring_top.sp"

# The DAC stand-in puts the code on ibias as volts, and the ring stand-in runs p0 at LAW MHz,
# a function of that code. The phase mux stand-in only closes its outputs.
STAND_INS = """
.param vdd=1.8
.subckt ring_dac c0 c1 c2 c3 c4 c5 c6 c7 ibias vdd vss
Bcode ibias vss V = (V(c0) + 2*V(c1) + 4*V(c2) + 8*V(c3) + 16*V(c4) + 32*V(c5)
+ + 64*V(c6) + 128*V(c7)) / V(vdd)
.ends ring_dac
.subckt ilo_ring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Bfreq freq vss V = LAW
Bp0 p0_src vss V = V(vdd)/2*(1 - cos(2*pi*V(freq)*1e6*time))
Rp0 p0_src p0 1
Bp4 p4_src vss V = V(vdd) - V(p0_src)
Rp4 p4_src p4 1
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Rp5 p5 vss 1k
Rp6 p6 vss 1k
Rp7 p7 vss 1k
.ends ilo_ring
.subckt phase_mux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 clk clkb vdd vss
Rclk clk vss 1k
Rclkb clkb vss 1k
.ends phase_mux
.subckt spd_dummy tap vdd vss
Cload tap vss 3f
.ends spd_dummy
"""

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def run_bench(tmp_path, law):
    title, body = BENCH.read_text().split("\n", 1)
    # the stand-ins take the place of the fixture's schematics
    body = "\n".join(line for line in body.splitlines()
                     if not line.startswith(".include circuits/"))
    deck = tmp_path / "ring_top_check.sp"
    deck.write_text(title + "\n" + STAND_INS.replace("LAW", law) + body)
    print(f"running the ring top bench with f = {law}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "fmax_mhz":
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def test_frequency_at_code_255(tmp_path):
    # 300 MHz plus 2 MHz a code gives 810 MHz at code 255, and 300 MHz at code 0
    figures, _ = run_bench(tmp_path, "300 + 2*V(ibias)")
    assert figures["fmax_mhz"] == pytest.approx(810.0, rel=2e-3)


def test_every_bit_reaches_the_dac(tmp_path):
    # the frequency falls by 400 MHz if the top bit is lost, and rises with every lower bit
    figures, _ = run_bench(tmp_path, "700 - 400*(V(ibias) < 127.5 ? 1 : 0) + 0.1*V(ibias)")
    assert figures["fmax_mhz"] == pytest.approx(725.5, rel=2e-3)


def test_ring_that_does_not_run_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, "0")
    assert "does not run" in output
    assert not figures
