"""Real-number model: slicer-input waveform, parameter reader and clock path"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"
UNIT_STEP = CASES / "params_unit_step.txt"
EXAMPLE = CASES / "params_example.txt"
TESTBENCH = CASES / "model_tb.sv"

UI = 1 / 1.2e9
GRID = 64
STEP = UI / GRID

# Times are kept to 1 fs, which moves a sample on a unit ramp of one step by up to 1e-4 V
RAMP = 2e-4


def log(message):
    print(f"test_model: {message}", flush=True)


def model_files():
    files = sorted(p for p in MODEL.glob("*.sv") if p.name != "model_pkg.sv")
    return [MODEL / "model_pkg.sv"] + files


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            params[words[0]] = np.array([float(word) for word in words[3:]])
    return params


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    """model_eye and model_tb, built side by side with one job each."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    root = tmp_path_factory.mktemp("model")
    tops = {"model_eye": [], "model_tb": [TESTBENCH]}
    running = {}
    for top, extra in tops.items():
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
                   "--top-module", top, "--Mdir", str(root / top)]
        command += [str(p) for p in model_files() + extra]
        log(f"building {top}")
        running[top] = subprocess.Popen(command, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
    for top, process in running.items():
        output, _ = process.communicate()
        if process.returncode != 0:
            pytest.fail(f"{top} did not build:\n{output[-3000:]}")
        log(f"built {top}")
    return {top: root / top / f"V{top}" for top in tops}


def run_eye(binaries, tmp_path, params, streams, route, routes=None):
    stream_file = tmp_path / "streams.txt"
    stream_file.write_text("\n".join("".join(str(b) for b in s) for s in streams) + "\n")
    out = tmp_path / "wave.txt"
    loaded = [] if routes == "" else [f"+routes={routes or route}"]
    result = subprocess.run([str(binaries["model_eye"]), f"+params={params}",
                             f"+streams={stream_file}", f"+route={route}", f"+out={out}"] + loaded,
                            capture_output=True, text=True, timeout=60)
    return result, out


def eye_waveform(binaries, tmp_path, params, streams, route):
    result, out = run_eye(binaries, tmp_path, params, streams, route)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(out)
    assert data.shape == (len(streams[0]) * GRID, 2)
    return data[:, 0], data[:, 1]


def superpose(params, route, streams):
    """Independent superposition on the grid: steps sampled every UI/64, held at the end."""
    count = len(streams[0]) * GRID
    wave = np.full(count, params[f"{route}_level_low"][0])
    tables = [(params[f"{route}_step_rise"], params[f"{route}_step_fall"]),
              (params[f"{route}_xtalk_n1"], params[f"{route}_xtalk_n1"]),
              (params[f"{route}_xtalk_n2"], params[f"{route}_xtalk_n2"])]
    for bits, (rise, fall) in zip(streams, tables):
        previous = 0
        for n, bit in enumerate(bits):
            if bit != previous:
                table = rise if bit else fall
                sign = 1.0 if bit else -1.0
                index = np.arange(count) - n * GRID
                inside = index >= 0
                wave[inside] += sign * table[np.minimum(index[inside], table.size - 1)]
            previous = bit
    return wave


def prbs7(count, state):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# Slicer-input waveform

STREAMS = [
    [0] * 4 + [1] * 6 + [0] * 3 + [1, 0, 1, 1, 0, 0, 0, 1] + [0] * 6,
    [0] * 6 + [1] * 5 + [0] * 8 + [1] * 4 + [0] * 4,
    [0] * 9 + [1] * 3 + [0] * 3 + [1] * 5 + [0] * 7,
]


@pytest.mark.parametrize("route", ["long", "short"])
def test_unit_steps_superpose_exactly(binaries, tmp_path, route):
    params = read_params(UNIT_STEP)
    _, wave = eye_waveform(binaries, tmp_path, UNIT_STEP, STREAMS, route)
    expected = superpose(params, route, STREAMS)
    log(f"{route}: largest difference {np.max(np.abs(wave - expected)):.2e} V")
    assert np.max(np.abs(wave - expected)) < RAMP


def test_rising_and_falling_delays(binaries, tmp_path):
    # victim alone: the unit rise lands 8 samples after its launch, the fall 16
    victim = [0] * 4 + [1] * 6 + [0] * 6
    quiet = [0] * len(victim)
    _, wave = eye_waveform(binaries, tmp_path, UNIT_STEP, [victim, quiet, quiet], "long")
    rise = 4 * GRID
    fall = 10 * GRID
    assert wave[rise + 7] == pytest.approx(0.0, abs=RAMP)
    assert wave[rise + 8] == pytest.approx(1.0, abs=RAMP)
    assert wave[fall + 15] == pytest.approx(1.0, abs=RAMP)
    assert wave[fall + 16] == pytest.approx(0.0, abs=RAMP)


def test_each_neighbour_lands_on_its_own_samples(binaries, tmp_path):
    # neighbour 1 gives +0.1 V over samples 24 to 31, neighbour 2 -0.05 V over 40 to 47
    quiet = [0] * 8
    edge = [0, 0, 1, 1, 1, 1, 1, 1]
    start = 2 * GRID
    _, lower = eye_waveform(binaries, tmp_path, UNIT_STEP, [quiet, edge, quiet], "long")
    _, upper = eye_waveform(binaries, tmp_path, UNIT_STEP, [quiet, quiet, edge], "long")
    assert lower[start + 24:start + 32] == pytest.approx([0.1] * 8, abs=RAMP)
    assert lower[start + 40:start + 48] == pytest.approx([0.0] * 8, abs=RAMP)
    assert upper[start + 40:start + 48] == pytest.approx([-0.05] * 8, abs=RAMP)
    assert upper[start + 24:start + 32] == pytest.approx([0.0] * 8, abs=RAMP)


def test_unit_step_eye_width_and_levels(binaries, tmp_path):
    # ones settle from sample 8 to 80 and zeros from 16 to 72, so the eye is open 56 of 64
    count = 254
    streams = [prbs7(count, 0x7F), prbs7(count, 0x2D), prbs7(count, 0x53)]
    _, wave = eye_waveform(binaries, tmp_path, UNIT_STEP, streams, "long")
    victim = np.array(streams[0])
    run = longest = 0
    for delay in range(2 * GRID):
        index = np.arange(count - 2) * GRID + delay
        ones = wave[index][victim[:-2] == 1]
        zeros = wave[index][victim[:-2] == 0]
        run = run + 1 if ones.min() - zeros.max() > 0.12 else 0
        longest = max(longest, run)
    log(f"unit-step eye {longest / GRID:.4f} UI")
    assert longest == 56

    # only neighbour 2 reaches sample 44, by 0.05 V either way
    centre = wave[np.arange(count) * GRID + 44]
    assert centre[victim == 1].min() == pytest.approx(0.95, abs=RAMP)
    assert centre[victim == 0].max() == pytest.approx(0.05, abs=RAMP)


# Parameter reader

def garbled(tmp_path, name, change):
    text = UNIT_STEP.read_text()
    path = tmp_path / f"{name}.txt"
    path.write_text(change(text))
    return path


GARBLED = {
    "missing_name": lambda text: re.sub(r"^long_lock_above .*\n", "", text, flags=re.M),
    "short_line": lambda text: re.sub(r"^(long_tap_spacing \S+ 8 .*) \S+$", r"\1", text, flags=re.M),
    "duty_over_one": lambda text: re.sub(r"^(long_tap_duty \S+ 8) \S+", r"\1 1.2", text, flags=re.M),
    "bad_number": lambda text: text.replace("long_ref example 1 0.5", "long_ref example 1 0.5x"),
    "bad_count": lambda text: text.replace("vdd example 1 1.8", "vdd example one 1.8"),
    "no_values": lambda text: text.replace("vdd example 1 1.8", "vdd example"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_parameter_file_fails(binaries, tmp_path, name):
    params = garbled(tmp_path, name, GARBLED[name])
    assert params.read_text() != UNIT_STEP.read_text()
    result, out = run_eye(binaries, tmp_path, params, STREAMS, "long")
    log(f"{name}: exit {result.returncode}")
    assert result.returncode != 0
    assert "model:" in result.stdout + result.stderr
    assert not out.exists() or out.stat().st_size == 0


def only_route(tmp_path, keep):
    """The unit-step file with the other route's rows taken out."""
    other = "short" if keep == "long" else "long"
    path = tmp_path / f"params_{keep}.txt"
    path.write_text("".join(line for line in UNIT_STEP.read_text().splitlines(keepends=True)
                            if not line.startswith(f"{other}_")))
    return path


def test_model_asks_only_for_the_routes_it_runs(binaries, tmp_path):
    short = only_route(tmp_path, "short")
    _, wave = eye_waveform(binaries, tmp_path, short, STREAMS, "short")
    expected = superpose(read_params(UNIT_STEP), "short", STREAMS)
    assert np.max(np.abs(wave - expected)) < RAMP
    # a route that the file lacks, a route that is not loaded, and no routes at all fail
    for route, routes, message in (("long", "long", "has no parameter long_"),
                                   ("long", "short", "does not load route long"),
                                   ("short", "", "no +routes"),
                                   ("short", "short,nokit", "other than long and short")):
        result, _ = run_eye(binaries, tmp_path, short, STREAMS, route, routes)
        log(f"route {route}, +routes={routes!r}: exit {result.returncode}")
        assert result.returncode != 0
        assert message in result.stdout + result.stderr


def test_missing_parameter_file_fails(binaries, tmp_path):
    result, _ = run_eye(binaries, tmp_path, tmp_path / "absent.txt", STREAMS, "long")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


# Clock path and data of the whole model

@pytest.fixture(scope="module")
def clock_run(binaries):
    result = subprocess.run([str(binaries["model_tb"]), f"+params={EXAMPLE}",
                             "+routes=long,short"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "model_tb: done" in result.stdout
    rows = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(\w+) f_word_hz (\S+) locked (\d) error_s (\S+)$", line)
        if match:
            rows[match[1]] = (float(match[2]), int(match[3]), float(match[4]))
    lanes = {}
    for line in result.stdout.splitlines():
        match = re.match(r"lane (\d+) prbs_errors (\d+) ones (\d+) defect (\d)$", line)
        if match:
            lanes[int(match[1])] = tuple(int(value) for value in match.groups()[1:])
    spd = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(spd\w*) code (\d+) early (\d+) late (\d+)$", line)
        if match:
            spd[(match[1], int(match[2]))] = (int(match[3]), int(match[4]))
    centre = re.search(r"^eye_centre_s (\S+)$", result.stdout, re.M)
    return rows, lanes, float(centre[1]) if centre else None, spd


@pytest.mark.parametrize("code", [0, 100, 200])
def test_free_running_word_clock(clock_run, code):
    params = read_params(EXAMPLE)
    expected = np.interp(code, params["ring_codes"], params["ring_freq"]) / 8
    word_hz, locked, _ = clock_run[0][f"free_{code}"]
    log(f"code {code}: clk_word {word_hz / 1e6:.4f} MHz against {expected / 1e6:.4f}")
    assert locked == 0
    assert word_hz == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("name", ["centre", "half_above", "half_below", "inside_above",
                                  "inside_below"])
def test_locked_word_clock(clock_run, name):
    word_hz, locked, _ = clock_run[0][name]
    assert locked == 1
    assert word_hz == pytest.approx(75e6, rel=1e-5)


@pytest.mark.parametrize("name, factor, side", [("outside_above", 1.05, 1),
                                                ("outside_below", 1.05, -1),
                                                ("far_above", 2.0, 1)])
def test_beat_outside_the_lock_range(clock_run, name, factor, side):
    params = read_params(EXAMPLE)
    lock = params["long_lock_above" if side > 0 else "long_lock_below"][0]
    expected = (600e6 + side * lock * math.sqrt(factor ** 2 - 1)) / 8
    word_hz, locked, _ = clock_run[0][name]
    log(f"{name}: clk_word {word_hz / 1e6:.4f} MHz against {expected / 1e6:.4f}")
    assert locked == 0
    assert word_hz == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("name, fraction, side", [("half_above", 0.5, 1),
                                                  ("half_below", 0.5, -1)])
def test_locked_phase_follows_asin(clock_run, name, fraction, side):
    params = read_params(EXAMPLE)
    period = 1 / 600e6
    expected = params["long_phase_sign"][0] * period / (2 * math.pi) * math.asin(side * fraction)
    moved = clock_run[0][name][2] - clock_run[0]["centre"][2]
    moved = (moved + UI / 2) % UI - UI / 2
    log(f"{name}: lane clock moved {moved * 1e12:.1f} ps against {expected * 1e12:.1f}")
    assert moved == pytest.approx(expected, abs=2e-12)


def test_data_through_every_lane(clock_run):
    _, lanes, _, _ = clock_run
    assert sorted(lanes) == list(range(17))
    for lane, (errors, ones, defect) in lanes.items():
        if defect:
            assert ones == 0, f"lane {lane} with a defect reads ones"
        else:
            assert errors == 0, f"lane {lane}: {errors} PRBS7 errors"
            assert ones > 500, f"lane {lane} carries too few ones"


@pytest.mark.parametrize("sweep, moved", [("spd", 0.0), ("spd_moved", 40e-12),
                                           ("spd_fall", 0.0)])
@pytest.mark.parametrize("sampler", ["early", "late"])
def test_spd_samples_its_tap_at_its_instants(clock_run, sweep, moved, sampler):
    # the tap is high for its duty cycle's share of the period after its rising crossing
    params = read_params(EXAMPLE)
    period = 1 / 600e6
    sigma = params["jitter_rms"][0]
    tap = int(params["spd_tap"][0])
    high = params["long_tap_duty"][tap] * period
    crossing = (params["long_latency_centre"][0] - params["long_mux_delay"][0]
                + params["long_tap_spacing"][tap] + moved)
    counts = {code: value for (name, code), value in clock_run[3].items() if name == sweep}
    assert len(counts) == 31
    judged = flips = 0
    previous = None
    # each tap edge is sampled at its own pair of instants, which the example file holds unequal
    edge = "fall" if sweep == "spd_fall" else "rise"
    assert params[f"spd_{sampler}_rise"][0] != params[f"spd_{sampler}_fall"][0]
    for code in sorted(counts):
        instant = (params["long_spd_clock_latency"][0] + params[f"spd_{sampler}_{edge}"][0]
                   + np.interp(code, params["deskew_codes"], params["spd_deskew_delay"]))
        after = (instant - crossing) % period
        ones = counts[code][0 if sampler == "early" else 1]
        if previous is not None and (ones > 32) != previous:
            flips += 1
        previous = ones > 32
        if min(after, abs(after - high), period - after) > 4 * sigma:
            judged += 1
            assert ones == (64 if after < high else 0), f"code {code}: {ones} ones"
    log(f"{sweep} {sampler}: {judged} codes judged, {flips} flips")
    assert judged > 20 and flips == 1


def test_eye_centre_of_unit_steps(binaries):
    # the open run of samples 16 to 71 has its middle at sample 43.5
    result = subprocess.run([str(binaries["model_tb"]), f"+params={UNIT_STEP}",
                             "+routes=long,short"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    centre = re.search(r"^eye_centre_s (\S+)$", result.stdout, re.M)
    assert centre is not None
    assert float(centre[1]) == pytest.approx(43.5 * STEP, abs=0.1e-12)
