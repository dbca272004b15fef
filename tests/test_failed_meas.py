"""Failed ngspice measures"""

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sweeps"))
import crossed  # noqa: E402
import drift  # noqa: E402
import lanedeck  # noqa: E402
from characterisation import deskew, ring, slicer, spd  # noqa: E402
from characterisation.common import CharacterisationError, read_clock, read_result  # noqa: E402

BLOCK_DECKS = ("ring.sp", "ring_top.sp", "deskew.sp", "slicer.sp")
MEAS = re.compile(r"^meas\s+tran\s+(\w+)\s", re.IGNORECASE)


def run_deck(folder, name):
    """Run a case deck in batch mode from a scratch folder, as a sign-off deck bench runs."""
    deck = folder / name
    deck.write_text((CASES / name).read_text())
    print(f"running {name} through ngspice")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def ramp_lines():
    """The ramp netlist without its .end, for a control block to follow."""
    return [line for line in (CASES / "meas_ramp.sp").read_text().splitlines()
            if line.strip().lower() != ".end"]


def ramp_control(heights, guarded=True):
    """A control block that times the ramp's 0.5 V crossing at each height, in one run each."""
    control = [".control", "set num_threads=1", "let tcross = -1"]
    for number, height in enumerate(heights):
        control += [f"alter @vramp[pwl] = [ 0 0 1n 0 3n {height} ]", "tran 10p 4n"]
        if guarded:
            control += lanedeck.measure_lines("tcross", "when v(a)=0.5 rise=1")
        else:
            control += ["meas tran tcross when v(a)=0.5 rise=1"]
        control.append(f"echo result {number} $&tcross")
    return control + [".endc", ".end"]


def unguarded(lines):
    """Measures of a control block that are not set to an impossible value just before and
    checked just after, with the deck stopped on that value."""
    lines = [line.strip() for line in lines]
    lines = [line for line in lines if line and not line.startswith("*")]
    bad = []
    for index, line in enumerate(lines):
        match = MEAS.match(line)
        if not match:
            continue
        name = match.group(1)
        start = re.fullmatch(rf"let {name} = (\S+)", lines[index - 1]) if index else None
        after = lines[index + 1:index + 4]
        if (start is None or len(after) < 3 or after[0] != f"if {name} = {start.group(1)}"
                or f"measure {name} failed" not in after[1] or after[2] != "quit 1"):
            bad.append(line)
    return bad


def place(folder):
    return SimpleNamespace(workdir=folder, header="header.spice", netlist="cells.spice", vdd=1.8)


# ngspice's own reports

def test_every_failure_form_is_named(tmp_path):
    code, stdout, stderr = run_deck(tmp_path, "meas_failures.sp")
    names = {name for name, _ in lanedeck.failed_measures(stdout + stderr)}
    print(f"ngspice exit {code}, failed measures {sorted(names)}")
    assert code == 0
    assert names == {"deck_when", "late_when", "high_when", "late_targ", "late_trig", "late_find",
                     "late_delay", "no_node", "no_node_min", "no_function"}
    assert re.search(r"^good\s+=\s+1\.5000+e-09", stdout, re.M)


def test_unguarded_loop_keeps_the_first_value(tmp_path):
    # ngspice 45 behaviour: the second run's failed meas leaves the first run's 2 ns, exit 0
    code, stdout, stderr = run_deck(tmp_path, "meas_stale.sp")
    rows = [line.split() for line in stdout.splitlines() if line.startswith("result ")]
    print(f"unguarded loop: exit {code}, rows {rows}")
    assert code == 0
    assert [float(row[2]) for row in rows] == pytest.approx([2e-9, 2e-9])
    assert [name for name, _ in lanedeck.failed_measures(stdout + stderr)] == ["tcross"] * 2


def test_truncated_or_empty_reports():
    assert lanedeck.failed_measures("") == []
    assert lanedeck.failed_measures("tcross              =  2.000000e-09\n") == []
    cut = "Error: measure  tcross  when(WHE"
    assert lanedeck.failed_measures(cut) == [("tcross", cut)]
    assert lanedeck.failed_measures("Syntax error in meas line\n")[0][0] == "unnamed"


# Deck guard, run through ngspice directly

def test_guarded_deck_gives_the_known_crossings(tmp_path):
    code, stdout, stderr = run_deck(tmp_path, "meas_guard_pass.sp")
    crossings = {name: float(value) for name, value in
                 re.findall(r"^(crossing_\d) = (\S+)", stdout, re.M)}
    print(f"guarded deck: exit {code}, {crossings}")
    assert code == 0 and not lanedeck.failed_measures(stdout + stderr)
    assert crossings["crossing_0"] == pytest.approx(2.0e-9, abs=1e-12)
    assert crossings["crossing_1"] == pytest.approx(1.5e-9, abs=1e-12)


def test_guarded_deck_stops_on_the_second_run(tmp_path):
    code, stdout, _ = run_deck(tmp_path, "meas_guard_fail.sp")
    crossings = re.findall(r"^crossing_\d = (\S+)", stdout, re.M)
    print(f"guarded deck: exit {code}, crossings {crossings}")
    assert code != 0
    assert "meas_guard_fail.sp: measure tcross failed at run 1" in stdout
    assert crossings == ["2E-09"]
    assert "every run measured" not in stdout


def test_measure_lines_stop_a_deck_by_themselves(tmp_path):
    deck = tmp_path / "alone.sp"
    deck.write_text("\n".join(ramp_lines() + ramp_control([1, 0.2])) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    print(f"measure_lines deck: exit {result.returncode}")
    assert result.returncode != 0
    assert "measure tcross failed" in result.stdout
    assert "result 1" not in result.stdout


def test_every_block_deck_measure_is_guarded():
    for name in BLOCK_DECKS:
        lines = (ROOT / "benches" / name).read_text().splitlines()
        print(f"{name}: {sum(bool(MEAS.match(line.strip())) for line in lines)} measures")
        assert unguarded(lines) == [], name


# Python runners

def test_run_control_gives_the_known_crossings(tmp_path):
    rows = lanedeck.run_control(place(tmp_path), "ramp", ramp_lines() + ramp_control([1, 2, 4]))
    print(f"run_control: {rows}")
    assert [float(row[2]) for row in rows] == pytest.approx([2.0e-9, 1.5e-9, 1.25e-9], abs=1e-12)


@pytest.mark.parametrize("guarded", [True, False])
def test_run_control_never_returns_a_stale_value(tmp_path, guarded):
    lines = ramp_lines() + ramp_control([1, 0.2], guarded)
    with pytest.raises(SystemExit, match=r"measure tcross failed in .*ramp\.sp") as stop:
        lanedeck.run_control(place(tmp_path), "ramp", lines)
    print(f"run_control, guarded {guarded}: {stop.value}")
    # a failed measure is not a solver that gave up, so no second attempt runs
    assert not list(tmp_path.glob("ramp.attempt*.log"))


def test_runner_stops_on_the_deck_of_a_block_bench(tmp_path):
    lines = (CASES / "meas_guard_fail.sp").read_text().splitlines()
    with pytest.raises(SystemExit, match="measure tcross failed in .*guard.sp"):
        lanedeck.ngspice(place(tmp_path), "guard", lines)


def test_runner_refuses_an_empty_output(tmp_path, monkeypatch):
    monkeypatch.setattr(lanedeck, "run_counted", lambda command, cwd, scratch: (0, "", ""))
    with pytest.raises(SystemExit, match="printed nothing"):
        lanedeck.ngspice(place(tmp_path), "empty", ["empty", ".end"])


def test_readers_refuse_missing_or_garbled_results():
    for row in (["result", "1"], ["result", "1", "abc"], ["result", "1", "nan"]):
        with pytest.raises(CharacterisationError):
            read_result(row, 2, "ramp")
    with pytest.raises(CharacterisationError, match="0 clock lines"):
        read_clock("result 1 2e-9\n", "ramp", "ramp")


def test_session_stops_on_a_failed_measure(tmp_path):
    crossing = lanedeck.measure_lines("tcross", "when v(a)=0.5 rise=1") + ["echo result $&tcross"]
    with lanedeck.Session(place(tmp_path), "ramp", ramp_lines() + [".end"]) as session:
        text = session.send(["tran 10p 4n"] + crossing)
        rows = [line.split() for line in text.splitlines() if line.startswith("result ")]
        print(f"session: first run {rows}")
        assert len(rows) == 1 and float(rows[0][1]) == pytest.approx(2.0e-9, abs=1e-12)
        with pytest.raises(SystemExit, match="measure tcross failed in .*ramp.sp") as stop:
            session.send(["alter @vramp[pwl] = [ 0 0 1n 0 3n 0.2 ]", "tran 10p 4n"] + crossing)
        print(f"session: second run {stop.value}")


def test_crossed_run_stops_on_a_failed_measure(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    combined = kit / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners/tt", "rescap"):
        (combined / folder).mkdir(parents=True)
    for name in ["continuous/models_" + m + ".spice" for m in
                 ("global", "fet", "bjt", "diodes", "resistors", "capacitors")] + [
            "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "corners/tt.spice",
            "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
            "rescap/res_typical__cap_typical__lin.spice"]:
        (combined / name).write_text("")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    stale = (CASES / "meas_stale.sp").read_text()
    monkeypatch.setitem(crossed.BENCHES, "stale", {"text": lambda: stale,
                                                   "figures": {"result": []}})
    with pytest.raises(crossed.BenchError, match="measure tcross failed") as stop:
        crossed.run_one("stale", "tt", tmp_path / "runs", kit, cells)
    print(f"crossed: {stop.value}")


# Decks that Python writes

def captured(module, monkeypatch, call):
    """Control lines that a bench hands to run_control, which here runs nothing."""
    decks = []

    def run_control(corner, stem, lines):
        decks.append(lines)
        return []

    monkeypatch.setattr(module, "run_control", run_control)
    try:
        call()
    except (CharacterisationError, SystemExit, drift.DriftError):
        pass
    assert len(decks) == 1
    return decks[0]


def test_every_python_deck_measure_is_guarded(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    corner = place(tmp_path)
    decks = {
        "slicer decision": slicer.decision_control(0.17, 0.57, 4e-10),
        "spd sampling": spd.spd_control(corner, 4e-10),
        "deskew runs": captured(deskew, monkeypatch,
                                lambda: deskew.deskew_runs(corner, (0, 64), "deskew")),
        "ring search": captured(ring, monkeypatch, lambda: ring.search_dac_code(corner, 1e-15)),
        "drift ring": captured(drift, monkeypatch, lambda: drift.ring_sensitivity(corner, 128)),
    }
    for name in ("slicer_deck", "clk_rx_deck", "clk_idle_deck", "phase_mux_deck"):
        decks[f"crossed {name}"] = getattr(crossed, name)().splitlines()
    for name, lines in decks.items():
        count = sum(bool(MEAS.match(line.strip())) for line in lines)
        print(f"{name}: {count} measures")
        assert count > 0 and unguarded(lines) == [], name
