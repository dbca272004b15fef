"""Route bench tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import route  # noqa: E402

CASE = ROOT / "tests" / "cases" / "route_coupling.sp"
GOOD = """Circuit: route
loss_db = 6.25065
noise line
next_db = -14.5478
next_db = -14.6
fext_db = -19.4994
fext_db = -19.51
"""


def test_figures_parse():
    found = route.figures(GOOD)
    print(f"route figures: {found}")
    assert found == {"loss_db": [6.25065], "next_db": [-14.5478, -14.6],
                     "fext_db": [-19.4994, -19.51]}


def test_worse_takes_the_higher_end():
    # near end above far end, then far end above near end, then one of each
    print("worse of near end and far end, in both orders")
    assert route.worse([-29.5, -29.6], [-36.6, -36.7]) == [-29.5, -29.6]
    assert route.worse([-36.6, -36.7], [-29.5, -29.6]) == [-29.5, -29.6]
    assert route.worse([-29.5, -36.7], [-36.6, -29.6]) == [-29.5, -29.6]
    with pytest.raises(SystemExit):
        route.worse([-29.5], [-36.6, -36.7])


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("next_db = -14.6\n", ""), "next_db printed 1 times"),
    (GOOD + "loss_db = 6.3\n", "loss_db printed 2 times"),
    (GOOD.replace("fext_db = -19.51", "fext_db = nan"), "garbled"),
    (GOOD.replace("fext_db = -19.51", "fext_db = "), "garbled"),
    (GOOD.replace("loss_db = 6.25065", "loss_db = 6.2x"), "garbled"),
    ("", "loss_db printed 0 times"),
], ids=["missing", "repeated", "nan", "empty", "letters", "no output"])
def test_missing_or_garbled_figure_fails(text, message):
    print(f"must fail with {message!r}")
    with pytest.raises(SystemExit, match=message):
        route.figures(text)


def run_case(folder, deck):
    return route.simulate(route.add_readout(deck), folder, "case")


def test_coupling_of_known_ladder(tmp_path):
    pairs = route.coupling(run_case(tmp_path, CASE.read_text()))
    print(f"known ladder: {pairs}")
    known = {"n1": (0.2, 0.35), "n2": (0.3, 0.45), "pair": (0.4, 0.15)}
    for name, (kc, kl) in known.items():
        assert pairs[name][0] == pytest.approx(kc, rel=0.01)
        assert pairs[name][1] == pytest.approx(kl, rel=0.01)


def test_coupling_missing_element_fails(tmp_path):
    deck = CASE.read_text().replace("Kpair Lcp Lcn 0.15\n", "")
    print("ladder without Kpair must fail")
    with pytest.raises(SystemExit, match="section_m_pair"):
        route.coupling(run_case(tmp_path, deck))


def test_coupling_negative_ground_fails(tmp_path):
    deck = CASE.read_text().replace("Cv v_b 0 0.5p", "Cv v_b 0 -0.1p")
    print("ladder with a negative victim ground capacitance must fail")
    with pytest.raises(SystemExit, match="ground capacitance"):
        route.coupling(run_case(tmp_path, deck))


@pytest.mark.parametrize("mode", ["long", "short"])
def test_bench_on_route(mode, tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "route.py"), mode],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True,
                         text=True, timeout=120)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    lines = [line.split(" = ") for line in run.stdout.splitlines()]
    names = [name for name, _ in lines]
    assert names == ["loss_db", "next_db", "next_db", "fext_db", "fext_db", "xtalk_db",
                     "xtalk_db", "kl_over_kc"]
    values = [float(value) for _, value in lines]
    assert values[5:7] == [max(values[1], values[3]), max(values[2], values[4])]

    # both packages set kl at 1.1 kc
    assert values[7] == pytest.approx(1.1, rel=1e-4)
    written = re.search(r"^\.param kc = (\S+)", (ROOT / "package" / f"{mode}_route.sp").read_text(),
                        flags=re.M)
    read = re.findall(r"coupling kc ([0-9.]+)", run.stderr)
    assert len(read) == 3 and all(float(kc) == pytest.approx(float(written.group(1)), abs=1e-4)
                                  for kc in read)


def test_bench_needs_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "route.py"), "long"],
                         env=environment, capture_output=True, text=True, timeout=60)
    print(run.stderr)
    assert run.returncode != 0 and "SIGNOFF_DIR" in run.stderr
