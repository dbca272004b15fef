"""Characterisation measurement tests"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import characterise  # noqa: E402
import lanedeck  # noqa: E402
from characterisation import (clock_path, common, lock, parameter_file, ring, spd,  # noqa: E402
                              steps)
from characterisation.common import CharacterisationError  # noqa: E402

PERIOD = lanedeck.PERIOD
UI = lanedeck.UI
DT = steps.STEP_DT


def first_order_step(time, start, tau, level, swing):
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return level + swing * rise


# Step response extraction

def test_step_response_rise_known_answer():
    time = np.arange(0, 60 * UI, 5e-12)
    launch = 4 * UI
    wave = first_order_step(time, launch + 100e-12, 200e-12, 0.05, 0.7)
    level, samples = steps.step_response(time, wave, launch, DT, 44 * 32)
    print(f"step_response: level {level * 1e3:.2f} mV, final {samples[-1] * 1e3:.2f} mV")
    assert level == pytest.approx(0.05, abs=1e-6)
    # one time constant after the 100 ps delay, sample 12 sits at 312.5 ps
    expected = 0.7 * (1 - math.exp(-(12 * DT - 100e-12) / 200e-12))
    assert samples[12] == pytest.approx(expected, abs=1e-4)
    assert samples[0] == pytest.approx(0.0, abs=1e-9)
    assert samples[-1] == pytest.approx(0.7, abs=1e-4)


def test_step_response_fall_is_a_magnitude():
    time = np.arange(0, 60 * UI, 5e-12)
    wave = first_order_step(time, 4 * UI + 100e-12, 150e-12, 0.7, -0.6)
    level, samples = steps.step_response(time, wave, 4 * UI, DT, 44 * 32, falling=True)
    print(f"step_response: falling from {level * 1e3:.1f} mV by {samples[-1] * 1e3:.1f} mV")
    assert level == pytest.approx(0.7, abs=1e-6)
    assert samples[-1] == pytest.approx(0.6, abs=1e-4)
    assert np.all(samples >= -1e-9)


def test_step_response_rejects_a_moving_start():
    time = np.arange(0, 60 * UI, 5e-12)
    wave = first_order_step(time, 4 * UI, 150e-12, 0.0, 0.7) + 0.01 * time / time[-1] * 30
    with pytest.raises(CharacterisationError, match="before the step"):
        steps.step_response(time, wave, 4 * UI, DT, 44 * 32)


def test_step_response_rejects_an_unsettled_tail():
    time = np.arange(0, 60 * UI, 5e-12)
    wave = first_order_step(time, 4 * UI, 15e-9, 0.0, 0.7)
    with pytest.raises(CharacterisationError, match="still moves"):
        steps.step_response(time, wave, 4 * UI, DT, 44 * 32)


def test_step_response_rejects_short_or_garbled_waves():
    time = np.arange(0, 20 * UI, 5e-12)
    wave = first_order_step(time, 4 * UI, 150e-12, 0.0, 0.7)
    with pytest.raises(CharacterisationError, match="span"):
        steps.step_response(time, wave, 4 * UI, DT, 44 * 32)
    wave[100] = np.nan
    with pytest.raises(characterise.measure.MeasureError):
        steps.step_response(time, wave, 4 * UI, DT, 8 * 32)


# Reference choice

def ideal_responses(swing=0.6, tau=120e-12, delay=200e-12):
    time = np.arange(44 * 32) * DT
    step = np.where(time > delay, swing * (1 - np.exp(-(time - delay) / tau)), 0.0)
    return step


def test_choose_ref_midway_between_levels():
    step = ideal_responses()
    quiet = np.zeros_like(step)
    scan = steps.choose_ref(0.05, step, step, [quiet, quiet], DT)
    print(f"choose_ref: ref {scan['ref'] * 1e3:.1f} mV, width {scan['width_ui']:.2f} UI")
    assert scan["ref"] == pytest.approx(0.05 + 0.3, abs=2e-3)
    assert scan["width_ui"] > 0.8


def test_choose_ref_follows_the_worst_one_and_zero():
    # a slower fall leaves ones low after a zero and zeros high after a one
    rise, fall = ideal_responses(tau=80e-12), ideal_responses(tau=300e-12)
    quiet = np.zeros_like(rise)
    both = steps.choose_ref(0.0, rise, fall, [quiet, quiet], DT)
    swapped = steps.choose_ref(0.0, fall, rise, [quiet, quiet], DT)
    print(f"choose_ref: {both['ref'] * 1e3:.1f} and {swapped['ref'] * 1e3:.1f} mV")
    assert both["ref"] > 0.3 + 5e-3
    assert swapped["ref"] < 0.3 - 5e-3


def test_choose_ref_crosstalk_in_either_neighbour():
    step = ideal_responses()
    pulse = np.where((np.arange(step.size) * DT > 200e-12) & (np.arange(step.size) * DT < 600e-12),
                     0.05, 0.0)
    quiet = np.zeros_like(step)
    clean = steps.choose_ref(0.0, step, step, [quiet, quiet], DT)
    first = steps.choose_ref(0.0, step, step, [pulse, quiet], DT)
    second = steps.choose_ref(0.0, step, step, [quiet, pulse], DT)
    print(f"choose_ref: widths {clean['width_ui']:.2f}, {first['width_ui']:.2f}, "
          f"{second['width_ui']:.2f} UI")
    assert first["width_ui"] < clean["width_ui"]
    assert second["width_ui"] < clean["width_ui"]


def test_choose_ref_fails_on_a_closed_eye():
    step = ideal_responses(swing=0.05)
    quiet = np.zeros_like(step)
    with pytest.raises(CharacterisationError):
        steps.choose_ref(0.0, step, step, [quiet, quiet], DT)


# Decision instant

def bisection_rows(instant, clock, polarity):
    """Rows as the bisection gives them, for a slicer that takes steps before instant."""
    rows, low, high = [], clock - 100e-12, clock + 300e-12
    for step in (low, high):
        rows.append((polarity, step, 1.0 if step + 25e-12 < clock + instant else -1.0))
    for _ in range(8):
        step = 0.5 * (low + high)
        outcome = 1.0 if step + 25e-12 < clock + instant else -1.0
        rows.append((polarity, step, outcome))
        low, high = (step, high) if outcome > 0 else (low, step)
    return rows


def test_decision_instant_known_answer():
    clock = 2.77e-9
    rows = bisection_rows(95e-12, clock, 1) + bisection_rows(85e-12, clock, -1)
    instant, both = common.decision_instant(clock, rows, edge=50e-12)
    print(f"decision_instant: {instant * 1e12:.2f} ps from {both[0] * 1e12:.2f} and "
          f"{both[1] * 1e12:.2f} ps")
    assert both[0] == pytest.approx(95e-12, abs=1e-12)
    assert both[1] == pytest.approx(85e-12, abs=1e-12)
    assert instant == pytest.approx(90e-12, abs=1e-12)
    # the order of the rows does not matter
    again, _ = common.decision_instant(clock, list(reversed(rows)), edge=50e-12)
    assert again == pytest.approx(instant)


def test_decision_instant_rejects_a_non_monotonic_slicer():
    clock = 2e-9
    rows = bisection_rows(95e-12, clock, 1) + bisection_rows(95e-12, clock, -1)
    rows.append((1, clock + 200e-12, 1.0))
    with pytest.raises(CharacterisationError, match="monotonic"):
        common.decision_instant(clock, rows)


def test_decision_instant_needs_a_bracket():
    clock = 2e-9
    rows = [(1, clock + k * 1e-12, 1.0) for k in range(5)] + bisection_rows(95e-12, clock, -1)
    with pytest.raises(CharacterisationError, match="bracket"):
        common.decision_instant(clock, rows)
    with pytest.raises(CharacterisationError):
        common.decision_instant(clock, [])


def test_spd_instants_known_answer_and_order():
    clock = 1.9e-9
    early = [(0,) + row
             for row in bisection_rows(40e-12, clock, 1) + bisection_rows(36e-12, clock, -1)]
    late = [(1,) + row
            for row in bisection_rows(82e-12, clock, 1) + bisection_rows(80e-12, clock, -1)]
    first, second = spd.spd_instants(clock, early + late, edge=50e-12)
    print(f"spd_instants: early {first * 1e12:.2f} ps, late {second * 1e12:.2f} ps")
    assert first == pytest.approx(38e-12, abs=1e-12)
    assert second == pytest.approx(81e-12, abs=1e-12)
    # a late sampler ahead of the early one is an error
    swapped = [(1 - row[0],) + row[1:] for row in early + late]
    with pytest.raises(CharacterisationError, match="before the early"):
        spd.spd_instants(clock, swapped, edge=50e-12)
    with pytest.raises(CharacterisationError):
        spd.spd_instants(clock, early, edge=50e-12)


def test_read_result_rejects_garbled_lines():
    assert common.read_result(["result", "3", "1.5e-9"], 2, "run") == [3.0, 1.5e-9]
    for row in (["result", "3"], ["result", "3", "x"], ["result", "3", "nan"]):
        with pytest.raises(CharacterisationError):
            common.read_result(row, 2, "run")


# Lock and the Adler fit

def adler_latency(df, centre, sign, below, above):
    limit = np.where(df > 0, above, below)
    return (centre + sign * PERIOD / (2 * np.pi) * np.arcsin(df / limit)) % PERIOD


@pytest.mark.parametrize("sign", [1, -1])
def test_adler_parameters_known_answer(sign):
    below, above, centre = 95e6, 80e6, 1.62e-9
    df = np.array([-90, -70, -46, -23, 0, 23, 46, 70]) * 1e6
    latency = adler_latency(df, centre, sign, below, above)
    fit = lock.adler_parameters(df, latency, below, above)
    print(f"adler_parameters: centre {fit['centre'] * 1e12:.2f} ps, sign {fit['sign']:+d}, "
          f"misfit {fit['rms'] * 1e12:.3f} ps")
    assert fit["sign"] == sign
    # the centre wraps around PERIOD
    assert abs(lock.wrap(fit["centre"] - centre)) < 0.01e-12
    assert fit["rms"] < 0.01e-12


def test_adler_parameters_centre_between_codes_in_either_order():
    # zero detuning falls between two codes, and half the points run the other way round
    df = np.array([-80, -55, -30, -8.6, 12.6, 34, 55]) * 1e6
    latency = 1.0e-9 - 0.84e-12 * df / 1e6
    fit = lock.adler_parameters(df, latency, 107e6, 104e6)
    backwards = lock.adler_parameters(df[::-1], latency[::-1], 107e6, 104e6)
    print(f"adler_parameters: centre {fit['centre'] * 1e12:.2f} ps, misfit "
          f"{fit['rms'] * 1e12:.1f} ps")
    assert fit["centre"] == pytest.approx(1.0e-9, abs=0.01e-12)
    assert backwards["centre"] == pytest.approx(fit["centre"], abs=1e-18)
    assert fit["sign"] == -1
    # a slope well under the Adler form's shows as misfit
    assert fit["rms"] > 20e-12


def test_adler_parameters_rejects_thin_or_one_sided_data():
    df = np.array([10, 20, 30, 40]) * 1e6
    with pytest.raises(CharacterisationError, match="both sides"):
        lock.adler_parameters(df, np.zeros(4), 50e6, 50e6)
    with pytest.raises(CharacterisationError, match="four"):
        lock.adler_parameters(df[:3] - 15e6, np.zeros(3), 50e6, 50e6)
    with pytest.raises(CharacterisationError, match="four"):
        lock.adler_parameters(df - 25e6, np.array([0, np.nan, 0, 0]), 50e6, 50e6)
    with pytest.raises(CharacterisationError, match="positive"):
        lock.adler_parameters(df - 25e6, np.zeros(4), 0.0, 50e6)


RING_CODES = [0, 128, 255]
RING_FREQUENCIES = [300e6, 600e6, 900e6]


def lock_window(below, above):
    free = np.interp(np.arange(256), RING_CODES, RING_FREQUENCIES)
    return lambda code: -below < free[code] - 600e6 < above


def walk_edges(direction, below, above):
    probed = []
    window = lock_window(below, above)

    def probe(code):
        probed.append(code)
        return window(code)

    seen = lock.lock_walk(RING_CODES, RING_FREQUENCIES, 600e6, direction, probe)
    free = np.interp(np.arange(256), RING_CODES, RING_FREQUENCIES) - 600e6
    inside = max((abs(free[c]) for c in seen if seen[c]), default=None)
    outside = min((abs(free[c]) for c in seen if not seen[c]), default=None)
    return probed, seen, inside, outside


def test_lock_walk_brackets_each_edge():
    # unequal ranges, each side walked
    for below, above in ((110e6, 70e6), (70e6, 110e6)):
        for direction, edge in ((-1, below), (1, above)):
            probed, seen, inside, outside = walk_edges(direction, below, above)
            print(f"lock_walk {direction:+d}: -{below / 1e6:.0f}/+{above / 1e6:.0f} MHz, codes "
                  f"{probed}, edge between {inside / 1e6:.1f} and {outside / 1e6:.1f} MHz")
            assert len(probed) == len(set(probed))
            assert inside < edge <= outside
            assert outside - inside <= lock.LOCK_EDGE_RESOLUTION
            assert probed[0] == (128 if direction < 0 else 139)
            assert len(probed) <= edge / lock.LOCK_DETUNING_STEP + 5


class FakeSession:
    opened = []

    def __init__(self, corner, stem, lines):
        self.stem, self.sparse = stem, lanedeck.SPARSE_OPTION in lines
        self.process = type("Process", (), {"returncode": None})()
        FakeSession.opened.append(self)

    def send(self, commands):
        return ""

    def close(self):
        self.process.returncode = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def test_lock_sweep_runs_a_stopped_code_again_under_sparse(monkeypatch):
    window = lock_window(60e6, 60e6)

    def run(session, corner, code, stem):
        if code == 117 and not session.sparse:
            raise lock.RunStopped(f"{stem}: the run at DAC code {code} stopped")
        return [1e-9 if window(code) else None, 0.5e-9] + [0.0] * 8

    FakeSession.opened = []
    monkeypatch.setattr(lock, "Session", FakeSession)
    monkeypatch.setattr(lock, "lock_run", run)
    monkeypatch.setattr(lock, "lock_deck", lambda corner, mode, title: [lanedeck.KLU_OPTION])
    entries = lock.lock_sweep(SessionCorner(None), "long", RING_CODES, RING_FREQUENCIES, 600e6,
                              -1, "down")
    print(f"lock_sweep: codes {sorted(entries)}, sessions "
          f"{[(s.stem, s.sparse) for s in FakeSession.opened]}")
    assert 117 in entries and entries[117][0] is not None
    assert [s.sparse for s in FakeSession.opened] == [False, True]
    assert all(s.process.returncode == 0 for s in FakeSession.opened)

    # fail the sweep when Sparse stops too
    def stopped(session, corner, code, stem):
        raise lock.RunStopped(f"{stem}: the run at DAC code {code} stopped")

    monkeypatch.setattr(lock, "lock_run", stopped)
    with pytest.raises(CharacterisationError, match="stopped"):
        lock.lock_sweep(SessionCorner(None), "long", RING_CODES, RING_FREQUENCIES, 600e6,
                                -1, "down")


def test_lock_walk_stops_at_the_end_of_the_range():
    probed, seen, inside, outside = walk_edges(1, 100e6, 400e6)
    print(f"lock_walk: codes {probed}")
    assert probed[-1] == 255 and all(seen.values()) and outside is None


def test_lock_walk_takes_an_unlocked_first_code():
    probed, seen, _, _ = walk_edges(-1, -5e6, 100e6)
    print(f"lock_walk: codes {probed}")
    assert probed == [128] and seen == {128: False}


def test_lock_brackets_known_and_garbled():
    df = [-120e6, -95e6, -70e6, 0.0, 60e6, 85e6]
    locked = [False, True, True, True, True, False]
    below, above = lock.lock_brackets(df, locked)
    print(f"lock_brackets: {below}, {above}")
    assert below == (95e6, 120e6)
    assert above == (60e6, 85e6)
    with pytest.raises(CharacterisationError, match="inside"):
        lock.lock_brackets(df, [False, True, False, True, True, False])
    with pytest.raises(CharacterisationError, match="not bounded"):
        lock.lock_brackets(df, [True, True, True, True, True, False])


def test_lock_state_locked_drifting_and_off_frequency():
    stop = 28e-9
    count = 17
    edges = 0.2e-9 + 0.4e-9 + np.arange(count) * PERIOD
    locked, latency = lock.lock_state(edges, 0.2e-9, stop)
    print(f"lock_state: locked {locked}, latency {latency * 1e12:.1f} ps")
    assert locked and latency == pytest.approx(0.4e-9, abs=1e-13)
    # edges wandering by 4 ps are locked, a phase still moving 2 ps a period is not
    wander = np.tile([4e-12, -4e-12], count)[:count]
    assert lock.lock_state(edges + wander, 0.2e-9, stop)[0]
    assert not lock.lock_state(edges + np.arange(count) * 2e-12, 0.2e-9, stop)[0]
    # a ring 1% off the TX clock, or 3% off, is not locked
    assert not lock.lock_state(0.6e-9 + np.arange(count) * PERIOD * 1.01, 0.2e-9, stop)[0]
    assert not lock.lock_state(0.6e-9 + np.arange(count) * PERIOD * 1.03, 0.2e-9, stop)[0]
    assert not lock.lock_state(np.array([]), 0.2e-9, stop)[0]


def test_tap_spacing_wraps_and_checks_order():
    taps = [(1.5e-9 + k * PERIOD / 8) % PERIOD for k in range(8)]
    spacing = clock_path.tap_spacing(taps)
    print("tap_spacing: " + " ".join(f"{s * 1e12:.0f}" for s in spacing))
    assert spacing == pytest.approx([k * PERIOD / 8 for k in range(8)], abs=1e-15)
    taps[2], taps[3] = taps[3], taps[2]
    with pytest.raises(CharacterisationError):
        clock_path.tap_spacing(taps)


def test_fit_first_order_known_answer():
    times = np.arange(0, 100e-9, 1.6e-9)
    values = 700e6 + (520e6 - 700e6) * np.exp(-np.clip(times - 8e-9, 0, None) / 20e-9)
    tau, final, initial = ring.fit_first_order(times, values, 8e-9)
    print(f"fit_first_order: tau {tau * 1e9:.2f} ns, {initial / 1e6:.1f} to {final / 1e6:.1f} MHz")
    assert tau == pytest.approx(20e-9, rel=0.01)
    assert final == pytest.approx(700e6, rel=1e-4)
    assert initial == pytest.approx(520e6, rel=1e-4)
    with pytest.raises(CharacterisationError):
        ring.fit_first_order(times[:3], values[:3], 0.0)


def test_ring_sessions_cover_every_code_once():
    sessions = ring.ring_sessions(ring.RING_CODES, 4)
    print(f"ring_sessions: {[len(s) for s in sessions]} codes")
    merged = sorted(c for session in sessions for c in session)
    assert merged == sorted(ring.RING_CODES)
    assert all(session == sorted(session) for session in sessions)


def test_check_ring_table():
    table = {0: 250e6, 128: 590e6, 255: 880e6}
    codes, values = ring.check_ring_table(table)
    assert codes == [0, 128, 255]
    with pytest.raises(CharacterisationError, match="rise"):
        ring.check_ring_table({0: 250e6, 128: 590e6, 255: 580e6})
    with pytest.raises(CharacterisationError, match="0 to 255"):
        ring.check_ring_table({8: 250e6, 255: 880e6})


# Scheduling

def test_run_jobs_order_and_failure():
    order = []

    def note(name, value):
        order.append(name)
        return value

    jobs = [characterise.Job("b", note, "b", lambda results: results["a"] + 1, after=["a"]),
            characterise.Job("a", note, "a", 1)]
    results = characterise.run_jobs(jobs, {}, threads=2)
    print(f"run_jobs: {order}, {results}")
    assert order == ["a", "b"] and results == {"a": 1, "b": 2}

    def broken():
        raise CharacterisationError("run failed")

    with pytest.raises(CharacterisationError, match="run failed"):
        characterise.run_jobs([characterise.Job("x", broken)], {})
    with pytest.raises(CharacterisationError, match="wait"):
        characterise.run_jobs([characterise.Job("y", note, "y", 1, after=["z"])], {})


def busy_child(seconds):
    return [sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\n"
            "while time.process_time() < end: pass"]


def test_run_counted_keeps_each_threads_own_cpu(tmp_path):
    def run(command, scratch):
        code, _, _ = lanedeck.run_counted(command, tmp_path, tmp_path / scratch)
        return code, lanedeck.thread_cpu_seconds()

    # run a busy child beside an idle one, in both orders
    idle = [sys.executable, "-c", "import time; time.sleep(0.6)"]
    for first, second in ((busy_child(0.6), idle), (idle, busy_child(0.6))):
        with ThreadPoolExecutor(2) as pool:
            counts = list(pool.map(run, (first, second), ("a", "b")))
        print(f"run_counted: {counts}")
        busy = 0 if first[-1].endswith("pass") else 1
        assert counts[busy][0] == 0 and counts[1 - busy][0] == 0
        assert 0.5 < counts[busy][1] < 1.2
        assert counts[1 - busy][1] < 0.3


def test_run_counted_gives_exit_code_and_output(tmp_path):
    code, stdout, stderr = lanedeck.run_counted(
        [sys.executable, "-c", "import sys; print('result 1'); sys.exit(3)"], tmp_path,
        tmp_path / "x")
    print(f"run_counted: exit {code}, {stdout!r}")
    assert code == 3 and stdout == "result 1\n"
    assert not list(tmp_path.iterdir())
    with pytest.raises(FileNotFoundError):
        lanedeck.run_counted([str(tmp_path / "no_such_tool")], tmp_path, tmp_path / "y")


def test_run_jobs_counts_cpu_per_job(tmp_path):
    def child(seconds, scratch):
        return lanedeck.run_counted(busy_child(seconds), tmp_path, tmp_path / scratch)[0]

    cpu = {}
    jobs = [characterise.Job("long", child, 0.8, "l"), characterise.Job("short", child, 0.2, "s")]
    results = characterise.run_jobs(jobs, {}, threads=2, cpu=cpu)
    print(f"run_jobs: cpu {cpu}")
    assert results == {"long": 0, "short": 0}
    assert 0.7 < cpu["long"] < 1.3 and 0.1 < cpu["short"] < 0.6


# Parameter file

def sample_params():
    params = {name: ("specification", [1.0]) for name in parameter_file.param_order(("long",
                                                                                      "short"))}
    params["long_step_rise"] = ("long_step_rise", [0.0, 0.25, 0.6125])
    params["ring_codes"] = ("ring_free_0", [0.0, 128.0, 255.0])
    params["long_latency_centre"] = ("clock_path_long", [1.2345678912e-9])
    return params


def test_write_and_read_params(tmp_path):
    path = tmp_path / "params.txt"
    parameter_file.write_params(path, sample_params(), "tt")
    text = path.read_text().splitlines()
    print("write_params: " + " | ".join(text[:3]))
    assert text[0].startswith("# ") and "benches/characterise.py" in text[0]
    assert "# corner tt" in text
    assert "long_step_rise long_step_rise 3 0 0.25 0.6125" in text
    params, comments = parameter_file.read_params(path, ("long", "short"))
    assert params["long_latency_centre"] == ("clock_path_long",
                                             [pytest.approx(1.2345678912e-9, rel=1e-9)])
    assert "corner tt" in comments


def test_write_params_rejects_bad_entries(tmp_path):
    for name, entry in (("vdd", ("specification", [float("nan")])), ("vdd", ("spec run", [1.0])),
                        ("2vdd", ("specification", [1.0])), ("vdd", ("specification", []))):
        params = sample_params()
        params[name] = entry
        with pytest.raises(CharacterisationError):
            parameter_file.write_params(tmp_path / "params.txt", params, "tt")


@pytest.mark.parametrize("line, message", [
    ("vdd corner 2 1.8", "count"),
    ("vdd corner 1 x", "not a number"),
    ("vdd corner", "NAME RUN COUNT"),
    ("vdd corner 1 inf", "count"),
])
def test_read_params_rejects_garbled_lines(tmp_path, line, message):
    path = tmp_path / "params.txt"
    parameter_file.write_params(path, sample_params(), "tt")
    lines = [line if text.startswith("vdd ") else text for text in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError, match=message):
        parameter_file.read_params(path)


def test_read_params_needs_every_name(tmp_path):
    path = tmp_path / "params.txt"
    params = sample_params()
    del params["dac_settle"]
    parameter_file.write_params(path, params, "tt")
    with pytest.raises(CharacterisationError, match="dac_settle"):
        parameter_file.read_params(path, ("long",))
    with pytest.raises(CharacterisationError, match="cannot read"):
        parameter_file.read_params(tmp_path / "missing.txt")
    # a committed copy names what it lacks
    parameter_file.commit_params(path, tmp_path / "params_tt.txt")
    text = (tmp_path / "params_tt.txt").read_text()
    assert "# not measured, so the model stops on this file: dac_settle" in text


def test_commit_params_names_corner_and_command(tmp_path):
    source, destination = tmp_path / "params.txt", tmp_path / "params_tt.txt"
    parameter_file.write_params(source, sample_params(), "tt")
    parameter_file.commit_params(source, destination)
    head = destination.read_text().splitlines()[:3]
    print("commit_params: " + " | ".join(head))
    assert "benches/characterise.py" in head[0] and head[1] == "# corner tt"
    assert "model --corner tt" in head[2]
    assert parameter_file.read_params(destination)[0] == parameter_file.read_params(source)[0]


def test_nearest_code_interpolates_the_ring_table():
    codes = [0, 128, 255]
    frequencies = [200e6, 600e6, 900e6]
    assert ring.nearest_code(codes, frequencies, 600e6) == 128
    # 400 MHz lies halfway between codes 0 and 128
    assert ring.nearest_code(codes, frequencies, 400e6) == 64
    assert ring.nearest_code(codes, frequencies, 1e9) == 255


def test_centre_latency_undoes_the_adler_shift_on_either_side():
    fit = {"above": 100e6, "below": 50e6, "sign": -1}
    period = lanedeck.PERIOD
    # at +50 MHz the shift is -PERIOD/12 (asin 0.5 = pi/6), so the centre lies PERIOD/12 later
    assert lock.centre_latency(500e-12, 50e6, fit) == pytest.approx(
        500e-12 + period / 12, abs=1e-15)
    # below zero the lower lock range applies: -25 MHz of 50 is asin(-0.5) again
    assert lock.centre_latency(500e-12, -25e6, fit) == pytest.approx(
        500e-12 - period / 12, abs=1e-15)
    assert lock.centre_latency(500e-12, 0.0, dict(fit, sign=1)) == pytest.approx(500e-12)


# Characterisation of a bench

class FakeCorner:
    def __init__(self, folder, name="tt", vdd=1.8):
        folder.mkdir(parents=True, exist_ok=True)
        self.workdir = folder
        self.name, self.vdd = name, vdd


def test_bench_characterises_its_own_routes_in_its_folder(tmp_path, monkeypatch):
    calls = []

    def fake(corner, modes, cpu=None):
        calls.append((str(corner.workdir), modes))
        return {name: ("fake", [1.0]) for name in parameter_file.param_order(modes)}
    monkeypatch.setattr(characterise, "characterise", fake)
    short = FakeCorner(tmp_path / "lane_short" / "tt")
    characterise.characterise_into(short, short.workdir / "params.txt", ("short",))
    params, _ = parameter_file.read_params(short.workdir / "params.txt", ("short",))
    print(f"characterise_into: {calls}")
    assert calls == [(str(short.workdir), ("short",))]
    assert parameter_file.file_routes(params) == ("short",)
    assert "short_lock_below" in params and "long_lock_below" not in params
    with pytest.raises(CharacterisationError, match="long_level_low"):
        parameter_file.read_params(short.workdir / "params.txt", ("long",))


def test_incomplete_characterisation_fails(tmp_path, monkeypatch):
    def fake(corner, modes, cpu=None):
        params = {name: ("fake", [1.0]) for name in parameter_file.param_order(modes)}
        del params["long_mux_delay"]
        return params
    monkeypatch.setattr(characterise, "characterise", fake)
    corner = FakeCorner(tmp_path / "model" / "tt")
    with pytest.raises(CharacterisationError, match="long_mux_delay"):
        characterise.characterise_into(corner, corner.workdir / "params.txt", ("long",))


def test_routes_must_be_known_and_given_once(tmp_path):
    corner = FakeCorner(tmp_path / "model" / "tt")
    for modes in ((), ("nokit",), ("long", "long")):
        with pytest.raises(CharacterisationError, match="routes"):
            characterise.characterise(corner, modes)


def test_clock_side_names_each_route():
    codes, values = [0.0, 128.0, 255.0], [400e6, 600e6, 800e6]
    taps = [k * lanedeck.PERIOD / 8 for k in range(8)]
    results = {"deskew_delay": ([0.0], [0.0], 50e-12)}
    for mode, lane in (("long", 700e-12), ("short", 500e-12)):
        duty = [0.45 if mode == "long" else 0.48] + [0.5] * 7
        results[f"clock_path_{mode}"] = {"code": 128.0, "injection": 100e-12, "lane": lane,
                                         "taps": taps, "duty": duty}
        results[f"slicer_decision_{mode}"] = 90e-12 if mode == "long" else 80e-12
        sweep = {code: (None, None) for code in (0, 255)}
        sweep.update({code: (lane - (code - 128) * 0.5e-12, 100e-12)
                      for code in (96, 112, 128, 144, 160)})
        down, up = characterise.lock_stems(mode)
        results[down], results[up] = sweep, {}
    long = characterise.clock_side("long", results, codes, values, 600e6)
    short = characterise.clock_side("short", results, codes, values, 600e6)
    print(f"clock_side: long {long['long_mux_delay']}, short {short['short_mux_delay']}")
    assert set(long) == {f"long_{n}" for n in parameter_file.ROUTE_PARAMS} - {
        "long_level_low", "long_step_rise", "long_step_fall", "long_xtalk_n1", "long_xtalk_n2",
        "long_ref"}
    assert long["long_slicer_decision"] == ("slicer_decision_long", [90e-12])
    assert short["short_slicer_decision"] == ("slicer_decision_short", [80e-12])
    # the lane clock of each route gives its own mux delay, 200 ps apart
    assert long["long_mux_delay"][1][0] - short["short_mux_delay"][1][0] == pytest.approx(200e-12)
    assert long["long_mux_delay"][0] == "clock_path_long"
    # each route keeps its own taps' duty cycle
    assert long["long_tap_duty"] == ("clock_path_long", [0.45] + [0.5] * 7)
    assert short["short_tap_duty"][1][0] == 0.48


# ngspice sessions

class SessionCorner:
    def __init__(self, workdir):
        self.workdir = workdir


def test_session_runs_commands_in_turn_and_counts_cpu(tmp_path):
    lines = ["divider", "Vin in 0 DC 1", "R1 in out 1k", "R2 out 0 3k", ".end"]
    before = lanedeck.thread_cpu_seconds()
    with lanedeck.Session(SessionCorner(tmp_path), "divider", lines) as session:
        levels = []
        for volts in (1.0, 2.0):
            text = session.send([f"alter Vin dc = {volts}", "op", "echo result $&v(out)"])
            levels += [float(line.split()[1]) for line in text.splitlines()
                       if line.startswith("result ")]
    print(f"session: levels {levels}, {lanedeck.thread_cpu_seconds() - before:.2f} s CPU")
    assert levels == pytest.approx([0.75, 1.5])
    assert session.process.returncode == 0
    assert lanedeck.thread_cpu_seconds() > before
    assert "end of batch" in (tmp_path / "divider.log").read_text()


def test_session_that_stops_fails(tmp_path):
    lines = ["divider", "Vin in 0 DC 1", "R1 in out 1k", ".end"]
    with pytest.raises(SystemExit, match="stopped"):
        with lanedeck.Session(SessionCorner(tmp_path), "gone", lines) as session:
            session.send(["quit"])
            session.send(["op"])


# Ring session output

RING_OUTPUT = """ring code 240
tper                =  2.290786e-09 targ=  5.090401e-09 trig=  2.799616e-09
ring code 0
Error: measure  tper  trig(TARG) : out of interval
 .meas tran tper trig v(p0) val=0.9 rise=2 targ v(p0) val=0.9 rise=4 failed!
ring code 96
tper                =  3.05713e-09 targ=  9.7e-09 trig=  3.3e-09
ring done
tper                =  3.05713e-09 targ=  9.7e-09 trig=  3.3e-09
"""


def test_ring_periods_known_answer():
    periods = ring.ring_periods(RING_OUTPUT, "ring")
    print(f"ring_periods: {periods}")
    assert periods == {240: 2.290786e-09, 0: -1.0, 96: 3.05713e-09}


def test_ring_periods_garbled_fails():
    cases = {"no period": RING_OUTPUT.replace("tper                =  3.05713e-09 targ=  9.7e-09 "
                                              "trig=  3.3e-09\nring done", "ring done"),
             "run twice": RING_OUTPUT.replace("ring code 96", "ring code 240"),
             "end": RING_OUTPUT.replace("ring done", "ring code 1"),
             "outside": "tper = 1e-9\n" + RING_OUTPUT}
    for match, text in cases.items():
        with pytest.raises(CharacterisationError, match=match):
            ring.ring_periods(text, "ring")


# Recorded clock edges

def test_replay_sources_shift_the_record_and_parse(tmp_path):
    wave = {"time": np.array([0.0, 1e-9, 1.1e-9, 3e-9]),
            "v(clk)": np.array([0.0, 0.0, 1.8, 1.8])}
    lines = common.replay_sources(wave, ["clk"], 0.5e-9, 2e-9)
    print("replay_sources: " + " ".join(lines))
    points = [float(x) for line in lines[1:-1] for x in line.split()[1:]]
    assert lines[0].startswith("Vreplay_clk clk 0 PWL(") and lines[-1] == "+ )"
    assert points == pytest.approx([0.0, 0.0, 0.5e-9, 0.0, 0.6e-9, 1.8, 1.5e-9, 1.8])

    # replay the edge through ngspice, crossing at 0.55 ns
    deck = ["replay", *lines, "Rload clk 0 1k", ".control", "tran 10p 1.4n",
            "meas tran tc when v(clk)=0.9 rise=1", "echo result $&tc", ".endc", ".end"]
    (tmp_path / "replay.sp").write_text("\n".join(deck) + "\n")
    code, stdout, _ = lanedeck.run_counted(["ngspice", "-b", "replay.sp"], tmp_path,
                                           tmp_path / "replay")
    result = [line.split() for line in stdout.splitlines() if line.startswith("result ")]
    print(f"replay_sources: ngspice gives {result}")
    assert code == 0 and float(result[0][1]) == pytest.approx(0.55e-9, abs=1e-12)


def test_replay_sources_outside_the_record_fail():
    wave = {"time": np.array([0.0, 1e-9, 2e-9]), "v(clk)": np.array([0.0, 1.8, 1.8])}
    for start, stop in ((-1e-10, 1e-9), (0.5e-9, 2.5e-9), (1e-9, 0.5e-9)):
        with pytest.raises(CharacterisationError, match="recorded clock"):
            common.replay_sources(wave, ["clk"], start, stop)


def test_record_clock_finds_its_one_crossing(tmp_path):
    corner = type("RecordCorner", (), {"workdir": tmp_path, "vdd": 1.8})()
    once = ["record", "Vclk clk 0 PWL(0 0 1n 0 1.1n 1.8)", "Rclk clk 0 1k"]
    wave, crossing = common.record_clock(corner, "once", once, ["clk"], 6.5e-9)
    print(f"record_clock: crossing at {crossing * 1e12:.2f} ps, {len(wave['time'])} points")
    assert crossing == pytest.approx(1.05e-9, abs=1e-13)

    twice = ["record", "Vclk clk 0 PWL(0 0 1n 0 1.1n 1.8 2n 1.8 2.1n 0 3n 0 3.1n 1.8)",
             "Rclk clk 0 1k"]
    with pytest.raises(CharacterisationError, match="rises 2 times"):
        common.record_clock(corner, "twice", twice, ["clk"], 6.5e-9)
    wave, crossing = common.record_clock(corner, "twice", twice, ["clk"], 6.5e-9, rises=2)
    assert crossing == pytest.approx(3.05e-9, abs=1e-13)


def test_read_clock_takes_its_one_positive_crossing():
    assert common.read_clock("x\nclock 1.25e-9\nresult 1 2 3\n", "run", "spd clk") == 1.25e-9
    for stdout, message in (("clock 1e-9\nclock 2e-9\n", "2 clock lines"), ("", "0 clock lines"),
                            ("clock -1\n", "never rises"), ("clock x\n", "non-number")):
        with pytest.raises(CharacterisationError, match=message):
            common.read_clock(stdout, "run", "spd clk")


def test_centre_code_is_the_middle_of_the_locked_codes():
    # a ring table of 2 MHz a code from 400 MHz at code 0: 600 MHz sits at code 100
    codes = [0, 128, 255]
    frequencies = [400e6, 656e6, 910e6]
    # codes 50 to 160 run within -100/+120 MHz of 600 MHz; the logic halves 210 to 105
    assert ring.centre_code(codes, frequencies, 600e6, 100e6, 120e6) == 105
    # an odd sum rounds down as the logic's shift does, with the ranges either way round
    assert ring.centre_code(codes, frequencies, 600e6, 100e6, 118e6) == 104
    assert ring.centre_code(codes, frequencies, 600e6, 118e6, 100e6) == 95
    with pytest.raises(CharacterisationError, match="no DAC code"):
        ring.centre_code(codes, frequencies, 1200e6, 100e6, 100e6)
