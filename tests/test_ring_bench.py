"""Ring bench measurement tests."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ring.sp"

# The DAC stand-in puts the code on ibias as volts, and the ring stand-in runs p0 at a
# frequency in MHz given by LAW, a function of that code, from phase zero at every run.
# The phase mux stand-in only closes its outputs.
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


def code_step(threshold, jump):
    """B-source term adding jump MHz to every code above threshold."""
    return f"(V(ibias) > {threshold + 0.5} ? {jump} : 0)"


def run_bench(tmp_path, law, with_ring=True):
    """Run the ring bench on the stand-ins and return its figures and its output."""
    title, body = BENCH.read_text().split("\n", 1)
    stand_ins = STAND_INS.replace("LAW", law)
    if not with_ring:
        ring = stand_ins[stand_ins.index(".subckt ilo_ring"):stand_ins.index(".ends ilo_ring")]
        stand_ins = stand_ins.replace(ring + ".ends ilo_ring", "")
    deck = tmp_path / "ring_check.sp"
    deck.write_text(title + "\n" + stand_ins + body)
    print(f"running the ring bench with f = {law}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and not line.startswith("ring_edge"):
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


def test_known_answer_large_step_early_in_band(tmp_path):
    # 2 MHz a code, a 3 MHz jump at 120 (550 -> 555 MHz) and a 10 MHz jump at 50, below the band
    law = f"300 + 2*V(ibias) + {code_step(120, 3)} + {code_step(50, 10)}"
    figures, _ = run_bench(tmp_path, law)
    assert figures["fmin_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert figures["fmax_mhz"] == pytest.approx(823.0, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(5 / 600 * 100, rel=0.01)


def test_known_answer_large_step_late_in_band(tmp_path):
    # a 1 MHz jump at 125 (3 MHz step) before a 2.5 MHz jump at 160 (4.5 MHz step)
    law = f"300 + 2*V(ibias) + {code_step(125, 1)} + {code_step(160, 2.5)}"
    figures, _ = run_bench(tmp_path, law)
    assert figures["fmin_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert figures["fmax_mhz"] == pytest.approx(813.5, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(4.5 / 600 * 100, rel=0.01)


def test_steps_across_the_band_edges_are_ignored(tmp_path):
    # 1 MHz a code from 500 MHz, with 10 MHz jumps across 540 (539 -> 550) and across 660
    # (659 -> 670), and a 20 MHz jump at 200, above the band
    law = (f"500 + V(ibias) + {code_step(39, 10)} + {code_step(149, 10)}"
           f" + {code_step(200, 20)}")
    figures, _ = run_bench(tmp_path, law)
    assert figures["fmin_mhz"] == pytest.approx(500.0, rel=1e-3)
    assert figures["fmax_mhz"] == pytest.approx(795.0, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(1 / 600 * 100, rel=0.01)


def test_falling_frequency_measures_every_code(tmp_path):
    # an 80 MHz drop at 200 shows in the first pass (684 MHz at 192, 668 at 224)
    law = f"300 + 2*V(ibias) - {code_step(200, 80)}"
    figures, output = run_bench(tmp_path, law)
    assert "every code is measured" in output
    assert "codes 0 to 255 were measured" in output
    assert figures["fmax_mhz"] == pytest.approx(730.0, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(2 / 600 * 100, rel=0.01)


def test_ring_that_does_not_run_gives_no_figures(tmp_path):
    figures, output = run_bench(tmp_path, "0")
    assert "does not run" in output
    assert not figures


def test_missing_ring_gives_no_figures(tmp_path):
    figures, _ = run_bench(tmp_path, "300 + 2*V(ibias)", with_ring=False)
    assert not figures
