#!/usr/bin/env python3
"""Lane characterisation"""

import math
import os
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from lanedeck import (CLOCK_RECEIVER, CONTROL_OHMS, DESKEW_INPUT_FARADS, EDGE,  # noqa: E402
                      EYE_THRESHOLD, KLU_OPTION, LANE_LOAD_FARADS, MODES, NEIGHBOUR_STATES,
                      PERIOD, ROOT, SPARSE_OPTION, SPD_TAP, T0, TRAN_STEP_TEXT, UI, VICTIM_STATE,
                      Corner, Session, alter_code, circular_mean, code_sources,
                      constant_sources, control_bits, data_sources, deck_epilogue,
                      deck_prologue, far_end, lane_clock_load, link_deck, log, ngspice,
                      ring_with_mux, rising_times, route_line, run_control, run_ngspice, slicers,
                      supplies, tap_loads, thread_cpu_seconds, transmitter, tx_clock_sources)

# ring search: run length and the two codes that set the slope
RING_RUN = 18e-9
RING_FIRST_CODES = (96, 160)
# deskew delays: the timed edge leaves the phase mux at 1.3 ns, and code 127 adds up to 4.1 ns
DESKEW_RUN = 6.5e-9

# Parameter file runs, two side by side: inside a sign-off run the flow's threads and the other
# benches already fill the cores
CHARACTERISATION_THREADS = 2
STEP_DT = UI / 32
STEP_LEAD_BITS = 4
# the long route's skin tail moves the level by about 2 mV over the eight bits after bit 36 at tt
STEP_SPAN_UI = 44
STEP_SETTLE_UI = 8
STEP_SETTLE_VOLTS = 3e-3
# a 100 ps largest step moves no sample by more than 0.4 mV
STEP_TRAN_STEP = " 0 1.000e-10"
MODE_REF_VOLTS = {"long": 0.37, "short": 0.5}
EYE_BITS = 254
RING_CODES = tuple(range(0, 256, 16)) + (255,)
RING_SESSIONS = 3
# The ring starts at the operating point and takes several periods to reach its own swing: its
# second period was up to 0.9% fast or slow, and the ninth lies within 0.03% of the seventeenth
# at every corner, on the merged extraction with the tap loads.
RING_SETTLE_EDGES = 7
RING_MEASURED_PERIODS = 4
# Each ring run stops at its own last measured edge. The run's end is only a bound, long enough
# for 150 MHz, since code 0 runs at 203 MHz at ss, 1.71 V, -40 C.
RING_SLOWEST = 150e6
# bench clock into clk_rx for the lock sweep, close to the long route's clock at the pads
BENCH_CLOCK = {"long": (0.37, 0.3), "short": (0.9, 0.8)}
BENCH_CLOCK_OHMS = 50
# The lock sweep steps outwards from the target on each side by codes of about equal detuning,
# interpolated in the ring table as the model does, to the first code that fails to lock, and
# then bisects that edge. LOCK_CODE_STEP only marks an end of the DAC's range as reached.
LOCK_CODE_STEP = 8
LOCK_DETUNING_STEP = 25e6
# three halvings of a 25 MHz step
LOCK_EDGE_RESOLUTION = 3.5e6
LOCK_RUN = 28e-9
LOCK_WINDOW = 5e-9
# a locked lane clock wanders by up to 4 ps from edge to edge at ff_cold on the 25 ps time step
LOCK_SPREAD = 8e-12
LOCK_DRIFT = 3e-12
# a gross check only, since edge wander of 4 ps over two periods is already 0.2%
LOCK_PERIOD_ERROR = 0.02
DAC_STEP_CODES = (96, 160)
DAC_STEP_AT = 8e-9
# Switching bit 7 on kicks the ring far above its new frequency for a few ns, and a slow tail of
# about 20 ns follows; the fit starts after the kick, since the tail sets the settling time. The
# fit needs about 40 ns of that tail: the fitted time constant moves by at most 2.7% from 80 to
# 60 ns of run, but by up to 8% at 50 ns.
DAC_FIT_DELAY = 10e-9
DAC_STEP_RUN = 60e-9
# The clock pair's level at the pads follows the route's skin tail, and clk_rx's output edge
# follows it, so the run lasts until that tail has faded to about 1 ps.
CLOCK_PATH_RUN = 24e-9
CLOCK_SAVE = ["v(injp)", "v(lclk)"] + [f"v(p{k})" for k in range(8)]
PARAM_DESKEW_CODES = (0, 32, 64, 96, 127)
SPD_CODE = 0
# The SPD samples ring tap 0, whose edge takes about 100 ps.
SPD_TAP_EDGE = 100e-12
# both samplers take the tap 200 to 350 ps after the spd clk crosses mid-rail at tt, behind their
# own clock buffers and the dead-band delay
SPD_BRACKET = 600e-12
SPD_ITERATIONS = 8
DECISION_DESKEW_CODE = 0
# The bisections replay their clock edge, recorded once through the deskew with its load, from
# this long before its mid-rail crossing, where it still sits at its low level.
REPLAY_LEAD = 400e-12
RECORD_TRAN_STEP = " 0 5.000e-12"
DECISION_SWING = 0.2
DECISION_ITERATIONS = 7
JITTER_RMS = 6e-12
# the slicer works with ref from 0.3 to 0.55 V, so a short-route eye centred higher is cut there
SLICER_REF_RANGE = (0.3, 0.55)
RING_INJECTION_FARADS = 4.0e-15


# Lane code choice runs

def search_dac_code(corner, load):
    """Secant search, in one ngspice session, for the code whose ring runs nearest 600 MHz.

    Two codes start the secant, up to four more steps follow it until it stands still, each
    taking its slope from the last two codes measured, since the drawn ring's frequency bends
    over with code, and one more run measures the code on the far side of 600 MHz, so the
    choice is bracketed.
    """
    half = corner.vdd / 2
    lines = deck_prologue(corner, "ring free-running frequency against DAC code", "long")
    lines += supplies(corner.vdd) + ["Vinjp injp 0 0", "Vinjn injn 0 0"]
    dac, dac_lines = code_sources("dac", 0, 8, corner.vdd)
    lines += dac_lines
    lines.append(f"Xdac {' '.join(dac)} ibias vdd_clk 0 ring_dac")
    lines.append("Xring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd_clk 0 ilo_ring")
    select, select_lines = control_bits("sel", 0, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(load)
    target = 1.0 / PERIOD

    def measure_code(vector, frequency):
        # four periods after two to settle; the seventh edge came by 14.5 ns at ss_hot, 440 MHz
        return alter_code("dac", 8, vector, corner.vdd) + [
            f"tran 5p {RING_RUN:.3e} 0 10p",
            "let tper = -1",
            f"meas tran tper trig v(p0) val={half} rise=3 targ v(p0) val={half} rise=7",
            f"echo result $&{vector} $&tper",
            f"let {frequency} = 4 / tper",
        ]

    def clamp(vector):
        return [f"if {vector} < 0", f"let {vector} = 0", "end",
                f"if {vector} > 255", f"let {vector} = 255", "end"]

    # every vector is made before the first run, in the constant plot that each run still sees
    control = [".control", "set num_threads=1",
               "let ca = 0", "let cb = 0", "let cc = 0", "let cd = 0",
               "let fa = 0", "let fb = 0", "let fc = 0", "let fd = 0",
               "let slope = 0", "let done = 0", f"let ca = {RING_FIRST_CODES[0]}"]
    control += measure_code("ca", "fa")
    control += [f"let cb = {RING_FIRST_CODES[1]}"] + measure_code("cb", "fb")
    control += ["let slope = (fb - fa) / (cb - ca)"]

    # secant steps, each from the last two codes
    control += ["repeat 4", "if slope <= 0", "let done = 1", "end", "if done = 0",
                f"let cc = floor(cb + ({target} - fb) / slope + 0.5)"] + clamp("cc")
    control += ["if cc = cb", "let done = 1", "else"] + measure_code("cc", "fc")
    control += ["let slope = (fc - fb) / (cc - cb)", "let ca = cb", "let fa = fb",
                "let cb = cc", "let fb = fc", "end", "end", "end"]

    # the neighbour on the far side of 600 MHz
    control += ["let cd = cb + 1", f"if fb > {target}", "let cd = cb - 1", "end"] + clamp("cd")
    control += measure_code("cd", "fd")
    control += [".endc", ".end"]
    results = run_control(corner, "ring_search", lines + control)
    measured = {}
    for _, code, period in results:
        if float(period) <= 0:
            raise SystemExit(f"lane: the ring does not oscillate at DAC code {int(float(code))}")
        measured[int(float(code))] = 4.0 / float(period)
    for code in sorted(measured):
        log(f"lane: ring code {code} free-runs at {measured[code] / 1e6:.1f} MHz")
    return choose_dac_code(measured, target)


def choose_dac_code(measured, target):
    """The measured code nearest the target frequency, which a neighbouring code must bracket."""
    if not measured:
        raise SystemExit("lane: the ring search measured no code")
    best = min(measured, key=lambda c: abs(measured[c] - target))
    below = [c for c in measured if measured[c] <= target]
    above = [c for c in measured if measured[c] >= target]
    bracketed = any(abs(c - best) <= 1 for c in (below if measured[best] > target else above))
    if not bracketed and best not in (0, 255):
        raise SystemExit(f"lane: the ring search did not bracket {target / 1e6:.0f} MHz "
                         f"(codes {sorted(measured)})")
    return best, measured[best]


def bench_slicer_clocks(vdd):
    """Slicer clocks from the bench, with real edges through a source resistance."""
    high = PERIOD / 2 - EDGE
    delay = T0 + PERIOD / 4
    return [
        f"Vsclk sclk_s 0 PULSE(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rsclk sclk_s sclk 50",
        f"Vsclkb sclkb_s 0 PULSE({vdd} 0 {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rsclkb sclkb_s sclkb 50",
    ]


# Parameter file runs

class CharacterisationError(Exception):
    """A run or a figure that cannot give a parameter."""


class RunStopped(CharacterisationError):
    """A run that ngspice ended before its stop time."""


def fail(message):
    raise CharacterisationError(message)


# Step responses

def step_stem(mode, kind):
    return f"{mode}_step_{kind}" if kind in ("rise", "fall") else f"{mode}_xtalk_{kind}"


def step_launch():
    return T0 + PERIOD + STEP_LEAD_BITS * UI + EDGE / 2


def step_deck(corner, mode, kind):
    """Victim step or neighbour step, every other line quiet, slicer clocks held still.

    Each slicer clock is held at one level, one slicer in each phase, so that the kickback of
    the clock edges stays out of the step response. A quiet line, the victim too in a crosstalk
    run, sees the resistance of its quiet driver in place of the driver; on the long route at tt
    that moved the 99 mV crosstalk peak by 1.5 mV and halved the run time.
    """
    stem = step_stem(mode, kind)
    total = STEP_LEAD_BITS + STEP_SPAN_UI + 4
    step = np.array([0] * STEP_LEAD_BITS + [1] * (total - STEP_LEAD_BITS), dtype=np.uint8)
    victim, neighbours, driven = None, (None, None), ("v",)
    if kind == "rise":
        victim = step
    elif kind == "fall":
        victim = 1 - step
    elif kind == "n1":
        neighbours, driven = (step, None), ("n1",)
    else:
        neighbours, driven = (None, step), ("n2",)
    idle = MODES[mode]["source_ohms"]
    vdd = corner.vdd
    lines = link_deck(corner, mode, f"{stem} step response", victim, neighbours, driven=driven,
                      idle_ohms=f"{idle:g}")
    lines += [f"Vsclk sclk_s 0 {vdd}", "Rsclk sclk_s sclk 50",
              "Vsclkb sclkb_s 0 0", "Rsclkb sclkb_s sclkb 50"]
    lines += slicers(MODE_REF_VOLTS[mode])
    stop = step_launch() + STEP_SPAN_UI * UI + 2 * EDGE
    lines += deck_epilogue(stop, ["v(rxin)"], f"{stem}.txt")
    return stem, [line.replace(TRAN_STEP_TEXT, STEP_TRAN_STEP) if line.startswith(".tran")
                  else line for line in lines]


def step_response(time, v, launch, dt, count, falling=False):
    """Settled level before launch, and the change after it sampled every dt.

    A falling response is returned as a magnitude. The level must be flat over the two bits
    before launch and the response over its last STEP_SETTLE_UI bits.
    """
    time, (v,) = measure._waveform(time, v)
    if count < 2 or dt <= 0:
        fail("step response needs a positive spacing and at least two samples")
    before = np.interp(launch - np.linspace(2 * UI, 0, 17), time, v)
    if time[0] > launch - 2 * UI or launch + (count - 1) * dt > time[-1]:
        fail("the waveform does not span the step response")
    if np.ptp(before) > STEP_SETTLE_VOLTS:
        fail(f"the level moves by {np.ptp(before) * 1e3:.1f} mV before the step")
    level = float(np.mean(before))
    samples = np.interp(launch + np.arange(count) * dt, time, v) - level
    if falling:
        samples = -samples
    settle = int(round(STEP_SETTLE_UI * UI / dt))
    if settle < count:
        drift = samples[-1] - samples[-1 - settle]
        if abs(drift) > STEP_SETTLE_VOLTS:
            fail(f"the response still moves by {drift * 1e3:.1f} mV over its last "
                 f"{STEP_SETTLE_UI} bits")
    return level, samples


def run_step(corner, mode, kind):
    stem, lines = step_deck(corner, mode, kind)
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", ["v(rxin)"])
    count = int(round(STEP_SPAN_UI * UI / STEP_DT))
    level, samples = step_response(wave["time"], wave["v(rxin)"], step_launch(), STEP_DT, count,
                                   falling=(kind == "fall"))
    if kind in ("rise", "fall") and samples[-1] < 0.1:
        fail(f"{stem}: the victim swing is {samples[-1] * 1e3:.0f} mV")
    log(f"characterise: {stem} from {level * 1e3:.1f} mV, {samples[-1] * 1e3:.1f} mV after "
        f"{STEP_SPAN_UI} bits, peak {samples[np.argmax(np.abs(samples))] * 1e3:.1f} mV")
    return stem, level, samples


def superposed_wave(level, rise, fall, crosstalk, dt, victim, neighbours, grid):
    """Victim slicer input by superposition of step responses, bit n launched at n*UI.

    A response holds its last sample beyond its end. Every stream starts from a settled zero.
    """
    def stepped(response, at):
        return np.interp(grid - at, np.arange(len(response)) * dt, response, left=0.0,
                         right=response[-1])

    wave = np.full(grid.shape, float(level))
    previous = 0
    for n, bit in enumerate(victim):
        if bit != previous:
            wave += stepped(rise, n * UI) if bit else -stepped(fall, n * UI)
        previous = bit
    for response, stream in zip(crosstalk, neighbours):
        previous = 0
        for n, bit in enumerate(stream):
            if bit != previous:
                wave += stepped(response, n * UI) if bit else -stepped(response, n * UI)
            previous = bit
    return wave


def choose_ref(level, rise, fall, crosstalk, dt):
    """Reference midway between the ones and the zeros at the centre of the superposed eye."""
    victim = measure.prbs7(EYE_BITS, VICTIM_STATE)
    neighbours = [measure.prbs7(EYE_BITS, state) for state in NEIGHBOUR_STATES]
    grid = np.arange(0, (EYE_BITS + 4) * UI, UI / 64)
    wave = superposed_wave(level, rise, fall, crosstalk, dt, victim, neighbours, grid)
    try:
        scan = measure.eye_scan(grid, wave, victim, 0.0, UI, np.arange(0, 4 * UI, UI / 64),
                                EYE_THRESHOLD)
    except measure.MeasureError as error:
        fail(f"superposed eye: {error}")
    if scan["width_ui"] <= 0:
        fail("the superposed eye does not open by the threshold")
    return scan


# Ring, DAC and lock

def idle_clock_pads(mode):
    """The clock pair's rx_pads with a quiet driver at the near end, as with no forwarded clock."""
    term = MODES[mode]["term_en"]
    return [
        "Rterm term " + ("ctl_hi" if term else "0") + f" {CONTROL_OHMS}",
        "Ridle_cp rx_cp 0 50",
        "Ridle_cn rx_cn 0 50",
        "Xpad_cp rx_cp term cp_rx vdd_clk 0 rx_pad",
        "Xpad_cn rx_cn term cn_rx vdd_clk 0 rx_pad",
    ]


def ring_core(corner, dac_lines, dac_nodes):
    lines = list(dac_lines)
    lines.append(f"Xdac {' '.join(dac_nodes)} ibias vdd_clk 0 ring_dac")
    lines.append("Xring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd_clk 0 ilo_ring")
    select, select_lines = control_bits("sel", 0, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(LANE_LOAD_FARADS + DESKEW_INPUT_FARADS)

    # load the taps as the lane does, a dummy in place of the SPD
    lines += tap_loads()

    # the SPD deskew's input as a load, to keep the long ring runs short
    side = math.sqrt(DESKEW_INPUT_FARADS / 2.0e-15)
    return lines + [f"Xload_injp injp 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
                    f"Xload_injn injn 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"]


def ring_deck(corner, mode, title):
    lines = deck_prologue(corner, title, mode) + supplies(corner.vdd) + idle_clock_pads(mode)
    lines.append(CLOCK_RECEIVER)
    dac, dac_lines = code_sources("dac", 0, 8, corner.vdd)
    return lines + ring_core(corner, dac_lines, dac)


def ring_run_length(period):
    """Run long enough for the measured edges after about 2 ns of start-up."""
    return 2e-9 + (RING_SETTLE_EDGES + RING_MEASURED_PERIODS + 1) * period


def ring_free(corner, mode, codes, stem):
    """Free-running frequency at each code, clk_rx idle, in one ngspice session.

    The period is a measurement of the deck, so that ngspice stops each run once it has the
    period's last edge.
    """
    half = corner.vdd / 2
    first, last = RING_SETTLE_EDGES + 1, RING_SETTLE_EDGES + 1 + RING_MEASURED_PERIODS
    lines = ring_deck(corner, mode, "ring free-running frequency, clk_rx idle")
    lines += [".option autostop",
              f".meas tran tper trig v(p0) val={half} rise={first} targ v(p0) val={half} "
              f"rise={last}"]
    control = [".control", "set num_threads=1", "let code = 0"]
    for code in sorted(codes, reverse=True):
        control += [f"let code = {code}"] + alter_code("dac", 8, "code", corner.vdd) + [
            f"echo ring code {code}",
            f"tran 5p {ring_run_length(1 / RING_SLOWEST):.4e} 0 25p"]
    control += ["echo ring done", ".endc", ".end"]
    periods = ring_periods(ngspice(corner, stem, lines + control), stem)
    frequencies = {}
    for code, period in periods.items():
        if period <= 0:
            fail(f"{stem}: the ring gives no {last} edges at DAC code {code}")
        frequencies[code] = RING_MEASURED_PERIODS / period
    if sorted(frequencies) != sorted(codes):
        fail(f"{stem}: measured codes {sorted(frequencies)} against {sorted(codes)}")
    return frequencies


def ring_periods(stdout, stem):
    """{code: measured period} from the output of a ring session, each code's lines between its
    own marker and the next, a failed measurement as -1.

    ngspice prints the last run's measurement once more after the control block, so the lines
    after the closing marker are left out.
    """
    periods, code, closed = {}, None, False
    for line in stdout.splitlines():
        words = line.split()
        if line.startswith(("ring code ", "ring done")):
            if code is not None and code not in periods:
                fail(f"{stem}: no period measured at DAC code {code}")
            if words[1] == "done":
                closed = True
                break
            code = int(words[2])
            if code in periods:
                fail(f"{stem}: DAC code {code} run twice")
        elif words[:2] == ["tper", "="] or ("tper" in words and "failed!" in words):
            if code is None or code in periods:
                fail(f"{stem}: a period outside a code's run: {line.strip()}")
            try:
                periods[code] = float(words[2]) if words[1] == "=" else -1.0
            except ValueError:
                periods[code] = -1.0
    if not closed:
        fail(f"{stem}: the ring session did not run to its end")
    return periods


def read_result(row, count, stem):
    if len(row) != count + 1:
        fail(f"{stem}: result line {' '.join(row)} holds {len(row) - 1} values, expected {count}")
    try:
        values = [float(value) for value in row[1:]]
    except ValueError:
        fail(f"{stem}: result line {' '.join(row)} holds a non-number")
    if not all(math.isfinite(value) for value in values):
        fail(f"{stem}: result line {' '.join(row)} holds a non-finite value")
    return values


def ring_sessions(codes, sessions):
    """Deal codes out to sessions in turn, so that each has slow and fast codes."""
    codes = sorted(codes)
    return [codes[index::sessions] for index in range(sessions) if codes[index::sessions]]


def check_ring_table(frequencies):
    codes = sorted(frequencies)
    if not codes or codes[0] != 0 or codes[-1] != 255:
        fail(f"the ring table must run from code 0 to 255, not {codes}")
    values = np.array([frequencies[c] for c in codes])
    if np.any(np.diff(values) <= 0):
        fail("the ring frequency does not rise with the DAC code")
    return codes, values


def dac_settle_deck(corner, mode, stem):
    """Ring with its DAC code stepped once, clk_rx idle."""
    before, after = DAC_STEP_CODES
    lines = deck_prologue(corner, "ring after a DAC code step", mode) + supplies(corner.vdd)
    lines += idle_clock_pads(mode) + [CLOCK_RECEIVER]
    nodes, dac_lines = [], []
    for bit in range(8):
        low = corner.vdd if (before >> bit) & 1 else 0.0
        high = corner.vdd if (after >> bit) & 1 else 0.0
        node = f"dac{bit}"
        dac_lines += [f"V{node} {node}_s 0 PWL(0 {low} {DAC_STEP_AT:.4e} {low} "
                      f"{DAC_STEP_AT + EDGE:.4e} {high})",
                      f"R{node} {node}_s {node} {CONTROL_OHMS}"]
        nodes.append(node)
    lines += ring_core(corner, dac_lines, nodes)
    lines += deck_epilogue(DAC_STEP_RUN, ["v(p0)"], f"{stem}.txt")
    return [line.replace(TRAN_STEP_TEXT, " 0 2.500e-11") if line.startswith(".tran") else line
            for line in lines]


def fit_first_order(times, values, start):
    """Time constant, final and initial value of values(t) = final + (initial - final) *
    exp(-(t - start) / tau), by least squares over a logarithmic grid of tau, refined."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = times >= start
    times, values = times[keep], values[keep]
    if times.size < 6 or not np.all(np.isfinite(values)):
        fail("too few finite points after the step for a first-order fit")
    span = times[-1] - start

    def solve(tau):
        decay = np.exp(-(times - start) / tau)
        matrix = np.column_stack((np.ones_like(decay), decay))
        (final, amplitude), *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return float(np.sum((matrix @ [final, amplitude] - values) ** 2)), final, amplitude

    taus = np.geomspace(span / 500, span * 2, 400)
    errors = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, len(taus) - 1):
        fail("the first-order fit finds no time constant inside the run")
    low, high = taus[best - 1], taus[best + 1]
    for _ in range(40):
        a, b = low + (high - low) * 0.382, low + (high - low) * 0.618
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    tau = 0.5 * (low + high)
    _, final, amplitude = solve(tau)
    return tau, final, final + amplitude


def dac_settle(corner, mode):
    stem = "dac_settle"
    wave = run_ngspice(corner, stem, dac_settle_deck(corner, mode, stem), f"{stem}.txt", ["v(p0)"])
    edges = rising_times(wave["time"], wave["v(p0)"], corner.vdd / 2)
    if len(edges) < 20:
        fail(f"{stem}: the ring gives {len(edges)} edges")
    middles = 0.5 * (edges[1:] + edges[:-1])
    frequencies = 1.0 / np.diff(edges)
    before = frequencies[(edges[:-1] > 2e-9) & (edges[1:] < DAC_STEP_AT)]
    if before.size == 0:
        fail(f"{stem}: no ring period before the code step")
    tau, final, _ = fit_first_order(middles, frequencies, DAC_STEP_AT + DAC_FIT_DELAY)
    if abs(final - before[-1]) < 0.05 * final:
        fail(f"{stem}: the code step moves the ring by {abs(final - before[-1]) / 1e6:.1f} MHz")
    peak = frequencies[middles > DAC_STEP_AT].max()
    log(f"characterise: {stem} {before[-1] / 1e6:.1f} to {final / 1e6:.1f} MHz (peak "
        f"{peak / 1e6:.1f} MHz), tail time constant {tau * 1e9:.1f} ns")
    return tau


def bench_clock(mode):
    common, amplitude = BENCH_CLOCK[mode]
    sine = f"{common} {amplitude} {1 / PERIOD:.6e} {T0:.4e}"
    return [
        f"Vckp ckp_s 0 SIN({sine} 0 0)",
        f"Rckp ckp_s cp_rx {BENCH_CLOCK_OHMS}",
        f"Vckn ckn_s 0 SIN({sine} 0 180)",
        f"Rckn ckn_s cn_rx {BENCH_CLOCK_OHMS}",
    ]


def lock_deck(corner, mode, title):
    lines = deck_prologue(corner, title, mode) + supplies(corner.vdd) + bench_clock(mode)
    lines.append(CLOCK_RECEIVER)
    dac, dac_lines = code_sources("dac", 0, 8, corner.vdd)
    return lines + ring_core(corner, dac_lines, dac)


LOCK_SAVE = ["v(lclk)", "v(injp)"] + [f"v(p{k})" for k in range(8)]


def lock_run(session, corner, code, stem):
    """Lane clock, clk_rx output and ring taps against the bench clock at one code, each as its
    latency if locked or None."""
    half = corner.vdd / 2
    wavefile = f"{stem}_{code}.txt"
    session.send([f"let code = {code}"] + alter_code("dac", 8, "code", corner.vdd) + [
        f"tran 5p {LOCK_RUN:.4e} 0 25p", f"wrdata {wavefile} " + " ".join(LOCK_SAVE),
        "destroy all"])
    try:
        wave = measure.read_wrdata(corner.workdir / wavefile, LOCK_SAVE)
    except measure.MeasureError as error:
        raise RunStopped(f"{stem}: the run at DAC code {code} wrote no waveform ({error})")
    if wave["time"][-1] < LOCK_RUN * (1 - 1e-6):
        raise RunStopped(f"{stem}: the run at DAC code {code} stopped at "
                         f"{wave['time'][-1] * 1e9:.2f} ns")
    states = [lock_state(rising_times(wave["time"], wave[name], half), T0, LOCK_RUN)
              for name in LOCK_SAVE]
    if not states[1][0]:
        fail(f"{stem}: clk_rx does not follow the bench clock at DAC code {code}")
    return [latency if locked else None for locked, latency in states]


def lock_walk(codes, frequencies, target, direction, probe):
    """Codes that probe(code) calls locked or not on one side of zero detuning, as {code: locked}.

    The walk steps by LOCK_DETUNING_STEP from zero detuning (downwards) or one step above it
    (upwards) to the first unlocked code or the end of the DAC's range, and then bisects the
    edge in detuning until it is bracketed within LOCK_EDGE_RESOLUTION or by neighbouring codes.
    """
    every = np.arange(256)
    free = np.interp(every, codes, frequencies)
    end = 0 if direction < 0 else 255
    seen = {}

    def code_at(frequency):
        return int(every[np.argmin(np.abs(free - frequency))])

    def locked(code):
        if code not in seen:
            seen[code] = bool(probe(code))
        return seen[code]

    # step outwards in equal detuning
    inside, outside = None, None
    step = 0 if direction < 0 else 1
    while outside is None:
        code = code_at(target + direction * step * LOCK_DETUNING_STEP)
        if not locked(code):
            outside = code
        elif code == end:
            break
        else:
            inside = code
        step += 1

    # bisect the edge
    while inside is not None and outside is not None:
        if abs(free[outside] - free[inside]) <= LOCK_EDGE_RESOLUTION:
            break
        middle = code_at(0.5 * (free[inside] + free[outside]))
        if middle in (inside, outside):
            break
        if locked(middle):
            inside = middle
        else:
            outside = middle
    return seen


def lock_session(corner, stem, lines):
    session = Session(corner, stem, lines)
    session.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=9"])
    return session


def lock_sweep(corner, mode, codes, frequencies, target, direction, stem):
    """Lock sweep entries of one side of zero detuning, {code: latencies of LOCK_SAVE}.

    The codes run in one session under KLU. A code whose run KLU gives up on runs again in a
    session of its own under Sparse 1.3, as ngspice() does for a whole deck.
    """
    entries = {}
    lines = lock_deck(corner, mode, "ring locked to a bench clock into clk_rx") + [".end"]
    sessions = [lock_session(corner, stem, lines)]

    def probe(code):
        try:
            entries[code] = lock_run(sessions[0], corner, code, stem)
        except (RunStopped, SystemExit) as error:
            log(f"characterise: {error}; DAC code {code} runs again under Sparse 1.3")
            sparse = [line.replace(KLU_OPTION, SPARSE_OPTION) for line in lines]
            with lock_session(corner, f"{stem}_sparse_{code}", sparse) as session:
                entries[code] = lock_run(session, corner, code, f"{stem}_sparse")
            if sessions[0].process.returncode is not None:
                sessions[0] = lock_session(corner, f"{stem}_after_{code}", lines)
        return entries[code][0] is not None

    try:
        walked = lock_walk(codes, frequencies, target, direction, probe)
    finally:
        sessions[0].close()
    log(f"characterise: {stem} ran codes " + " ".join(
        f"{code}{'' if walked[code] else ' (unlocked)'}" for code in walked))
    return entries


def lock_state(edges, reference, stop, window=LOCK_WINDOW):
    """Whether the lane clock has locked by the end of a run, and its latency there.

    Locked means edges within LOCK_SPREAD of their circular mean over the last window, a latency
    that moved by less than LOCK_DRIFT from the window before, and a mean period within
    LOCK_PERIOD_ERROR of the TX clock's.
    """
    edges = np.asarray(edges, dtype=float)
    last = edges[edges > stop - window]
    before = edges[(edges > stop - 2 * window) & (edges <= stop - window)]
    if len(last) < 3 or len(before) < 3:
        return False, None
    period = float(np.mean(np.diff(last)))
    if abs(period / PERIOD - 1) > LOCK_PERIOD_ERROR:
        return False, None
    latency = circular_mean(last - reference, PERIOD)
    spread = np.abs(wrap(last - reference - latency))
    moved = abs(wrap(circular_mean(before - reference, PERIOD) - latency))
    if np.max(spread) > LOCK_SPREAD or moved > LOCK_DRIFT:
        return False, None
    return True, latency


def wrap(values, period=PERIOD):
    """Values taken into [-period/2, period/2)."""
    return (np.asarray(values, dtype=float) + period / 2) % period - period / 2


def adler_parameters(detunings, latencies, below, above):
    """Centre latency and sign of the locked latency against detuning, and the rms misfit of
    latency = centre + sign * PERIOD / (2 pi) * asin(df / f_L) with the lock range f_L given.

    The centre is the latency at zero detuning, interpolated between the locked codes on either
    side, and the sign is that of the least-squares slope. Latencies are taken modulo PERIOD.
    """
    df = np.asarray(detunings, dtype=float)
    latency = np.asarray(latencies, dtype=float)
    if df.size < 4 or df.shape != latency.shape or not np.all(np.isfinite(df + latency)):
        fail("the Adler fit needs at least four locked points")
    if not np.any(df > 0) or not np.any(df < 0):
        fail("the Adler fit needs locked points on both sides of zero detuning")
    if not (below > 0 and above > 0):
        fail("the lock range must be positive on both sides")
    order = np.argsort(df)
    df, latency = df[order], latency[order]
    nearest = latency[np.argmin(np.abs(df))]
    relative = wrap(latency - nearest)
    centre = float(np.interp(0.0, df, relative))
    slope = np.polyfit(df, relative, 1)[0]
    if slope == 0:
        fail("the locked latency does not move with detuning")
    sign = 1 if slope > 0 else -1
    limit = np.where(df > 0, above, below)
    shape = sign * PERIOD / (2 * np.pi) * np.arcsin(np.clip(df / limit, -1, 1))
    rms = float(np.sqrt(np.mean((relative - centre - shape) ** 2)))
    return {"centre": float((nearest + centre) % PERIOD), "sign": sign, "rms": rms,
            "slope": float(slope)}


def lock_brackets(detunings, locked, open_ends=(False, False)):
    """Largest locked and smallest unlocked detuning magnitude below and above zero.

    On a side marked open the sweep reached the end of the DAC's range, and where every code
    there locks, the largest locked detuning stands for both, as a lower bound of the range.
    """
    df = np.asarray(detunings, dtype=float)
    locked = np.asarray(locked, dtype=bool)
    brackets = []
    for side, open_end in zip((df < 0, df > 0), open_ends):
        inside = np.abs(df[side & locked])
        outside = np.abs(df[side & ~locked])
        if inside.size == 0:
            fail("no code locks on one side of zero detuning")
        if outside.size == 0 and open_end:
            brackets.append((float(inside.max()), float(inside.max())))
            continue
        if outside.size == 0:
            fail("every code on one side of zero detuning locks, so the lock range is not bounded")
        if outside.min() <= inside.max():
            fail("an unlocked code lies inside the locked ones")
        brackets.append((float(inside.max()), float(outside.min())))
    return brackets


def clock_path_run(corner, mode, stem, code):
    """clk_rx's output, the lane clock at phase 0 and the ring taps against the TX clock, through
    the real clock path with the ring locked at the given code.

    The clock pair runs through its transmitters, the route and rx_pad into clk_rx, which drives
    the ring, its tap loads and the phase mux with the lanes' load. The bench-driven lock sweep
    gives the lock range and the phase's slope against detuning, but its ring sits about 50 ps
    later against clk_rx's output, and its tap 3 about 50 ps earlier against tap 0, than the
    real clock path puts them at tt, so the absolute latency and the taps come from this run.
    Both lines of the pair sit low at the operating point and cn misses its first one, so the
    pair carries no differential step into the route's skin tail.
    """
    vdd = corner.vdd
    segments = MODES[mode]["segments"]
    lines = deck_prologue(corner, "clock path latency", mode) + supplies(vdd)
    lines += tx_clock_sources(vdd)
    lines += [f"Ridle_{name} tx_{name} 0 {MODES[mode]['source_ohms']}" for name in ("v", "n1", "n2")]
    lines += constant_sources("cp", 1, 0, vdd) + transmitter("cp", "vdd_clk", segments)
    pairs = int(CLOCK_PATH_RUN / PERIOD) + 4
    late_start = np.array([0, 0] + [0, 1] * pairs, dtype=np.uint8)
    lines += data_sources("cn", late_start, vdd) + transmitter("cn", "vdd_clk", segments)
    lines.append(route_line(mode))
    lines += far_end(mode)
    lines.append(CLOCK_RECEIVER)
    lines += ring_with_mux(code, 0, LANE_LOAD_FARADS + DESKEW_INPUT_FARADS)
    lines += spd_deskew_load()
    lines += deck_epilogue(T0 + CLOCK_PATH_RUN, CLOCK_SAVE, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", CLOCK_SAVE)
    latencies = []
    for name in CLOCK_SAVE:
        edges = rising_times(wave["time"], wave[name], vdd / 2)
        locked, latency = lock_state(edges, T0 + EDGE / 2, T0 + CLOCK_PATH_RUN)
        if not locked:
            fail(f"{stem}: {name} has not settled against the TX clock at DAC code {code}")
        latencies.append(latency)
    injection, lane, taps = latencies[0], latencies[1], latencies[2:]
    log(f"characterise: {stem} at DAC code {code}: clk_rx output {injection * 1e12:.1f} ps, "
        f"lane clock {lane * 1e12:.1f} ps after the TX clock")
    return {"code": code, "injection": injection, "lane": lane, "taps": taps}


def spd_deskew_load():
    """The SPD deskew's inputs on clk_rx's outputs, as capacitors."""
    side = math.sqrt(DESKEW_INPUT_FARADS / 2.0e-15)
    return [f"Xload_injp injp 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
            f"Xload_injn injn 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"]


def nearest_code(codes, frequencies, target):
    """The DAC code whose interpolated free-running frequency lies nearest the target."""
    every = np.arange(256)
    return int(every[np.argmin(np.abs(np.interp(every, codes, frequencies) - target))])


def tap_spacing(taps):
    spacing = [float((tap - taps[0]) % PERIOD) for tap in taps]
    if np.any(np.diff(spacing) <= 0):
        fail("ring taps are not in order: " + " ".join(f"{s * 1e12:.0f}" for s in spacing))
    return spacing



# Deskew and slicer

def deskew_deck(corner, stem):
    """Lane deskew from the phase mux, and the SPD's deskew from clk_rx, at the same code.

    Tap 0 and the clock pair fall once and then rise once, their complements the other way, so
    the timed edge follows a settled one and a delay longer than a period is not ambiguous.
    """
    vdd = corner.vdd
    lines = deck_prologue(corner, "deskew delay against code", "long") + supplies(vdd)
    for tap in range(8):
        if tap == 0:
            source = f"PWL(0 {vdd} 0.3n {vdd} 0.36n 0 1.3n 0 1.36n {vdd})"
        elif tap == 4:
            source = f"PWL(0 0 0.3n 0 0.36n {vdd} 1.3n {vdd} 1.36n 0)"
        else:
            source = f"DC {0 if tap < 4 else vdd}"
        lines += [f"Vtap{tap} tap{tap}_s 0 {source}", f"Rtap{tap} tap{tap}_s t{tap} 200"]
    select, select_lines = control_bits("sel", 0, 3)
    lines += select_lines
    lines.append(f"Xpmux t0 t1 t2 t3 t4 t5 t6 t7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(LANE_LOAD_FARADS)
    bits, bit_lines = code_sources("dsk", 0, 7, vdd)
    lines += bit_lines
    lines += ["Vdin din 0 0.4", "Vdref dref 0 0.37",
              f"Xdsk lclk lclkb {' '.join(bits)} sclk sclkb vdd_lane 0 deskew",
              "Xse din dref sclk se_p se_n vdd_lane 0 slicer",
              "Xso din dref sclkb so_p so_n vdd_lane 0 slicer"]
    common, amplitude = BENCH_CLOCK["long"]
    high, low = common + amplitude, common - amplitude
    lines += [f"Vckp ckp_s 0 PWL(0 {high} 0.3n {high} 0.36n {low} 1.3n {low} 1.36n {high})",
              f"Rckp ckp_s cp_rx {BENCH_CLOCK_OHMS}",
              f"Vckn ckn_s 0 PWL(0 {low} 0.3n {low} 0.36n {high} 1.3n {high} 1.36n {low})",
              f"Rckn ckn_s cn_rx {BENCH_CLOCK_OHMS}", CLOCK_RECEIVER]
    lines += ring_injection_load()
    spd_bits, spd_lines = code_sources("sdk", 0, 7, vdd)
    lines += spd_lines
    lines.append(f"Xsdk injp injn {' '.join(spd_bits)} spdclk spdclkb vdd_clk 0 deskew")
    if spd_present():
        lines += ["Vspdtap spdtap 0 DC 0",
                  "Xspd spdclk spdtap spd_early spd_late vdd_clk 0 spd",
                  "Xld_early spd_early 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
                  "Xld_late spd_late 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"]
    return lines


def ring_injection_load():
    """The ring's injection inputs on clk_rx's outputs, as capacitors.

    Each input gates one 1.5/0.15 um nfet (about 2 fF) and carries 0.6 to 0.7 fF of extracted
    wiring, and the pair couples by 0.69 fF, which counts twice on a differential edge.
    """
    side = math.sqrt(RING_INJECTION_FARADS / 2.0e-15)
    return [f"Xring_injp injp 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
            f"Xring_injn injn 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"]


def deskew_runs(corner, codes, stem):
    half = corner.vdd / 2
    lines = deskew_deck(corner, stem)
    control = [".control", "set num_threads=1", "let code = 0", "let delay = 0", "let spd = 0"]
    for code in codes:
        control += [f"let code = {code}"] + alter_code("dsk", 7, "code", corner.vdd)
        control += alter_code("sdk", 7, "code", corner.vdd) + [
            f"tran 5p {DESKEW_RUN:.3e} 0 20p",
            "let delay = -1",
            "let spd = -1",
            f"meas tran delay trig v(lclk) val={half} rise=1 targ v(sclk) val={half} rise=1",
            f"meas tran spd trig v(injp) val={half} rise=1 targ v(spdclk) val={half} rise=1",
            "echo result $&code $&delay $&spd",
        ]
    control += [".endc", ".end"]
    lane, spd = {}, {}
    for row in run_control(corner, stem, lines + control):
        code, delay, spd_delay = read_result(row, 3, stem)
        if delay <= 0 or spd_delay <= 0:
            fail(f"{stem}: deskew code {int(code)} gives no output edge")
        lane[int(code)], spd[int(code)] = delay, spd_delay
    if sorted(lane) != sorted(codes):
        fail(f"{stem}: measured codes {sorted(lane)} against {sorted(codes)}")
    delays = [lane[c] for c in sorted(codes)]
    spd_delays = [spd[c] - spd[min(codes)] for c in sorted(codes)]
    if np.any(np.diff(delays) <= 0) or np.any(np.diff(spd_delays) <= 0):
        fail(f"{stem}: a deskew delay does not rise with its code")
    log(f"characterise: {stem} " + ", ".join(f"{c}: {d * 1e12:.0f} ps"
                                             for c, d in zip(sorted(codes), delays))
        + "; SPD deskew " + ", ".join(f"{d * 1e12:.0f}" for d in spd_delays) + " ps")
    return delays, spd_delays, spd[min(codes)]


def decision_clock(corner):
    """One lane clock edge from the bench through deskew onto sclk and sclkb."""
    vdd = corner.vdd
    lines = [f"Vlin lin_s 0 PWL(0 0 0.3n 0 0.35n {vdd})", "Rlin lin_s lclk 100",
             f"Vlinb linb_s 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)", "Rlinb linb_s lclkb 100"]
    lines += lane_clock_load(LANE_LOAD_FARADS)
    bits, bit_lines = control_bits("dsk", DECISION_DESKEW_CODE, 7)
    lines += bit_lines
    return lines + [f"Xdsk lclk lclkb {' '.join(bits)} sclk sclkb vdd_lane 0 deskew"]


def decision_deck(corner, mode, ref, clock_lines):
    """The slicers on the given clock lines, and an input step from a 50 ohm source."""
    vdd = corner.vdd
    lines = deck_prologue(corner, "slicer decision instant", mode) + supplies(vdd) + clock_lines
    low, high = ref - DECISION_SWING, ref + DECISION_SWING
    lines += [f"Vin in_s 0 PULSE({low:.4f} {high:.4f} 20n {EDGE:.3e} {EDGE:.3e} 20n 40n)",
              "Rin in_s rxin 50"]
    lines += slicers(ref)
    return lines, low, high


def decision_control(low, high, clock):
    """Bisection, for a rising and a falling input step, of the latest step that the even
    slicer still takes, around its clock's one rising edge at the given time."""
    control = [".control", "set num_threads=1"]
    names = ["tc", "tread", "tstop", "lo", "hi", "ts", "vp", "vn", "out", "polarity", "step"]
    control += [f"let {name} = 0" for name in names]
    control += [f"let tc = {clock:.6e}", "let tread = tc + 500p", "let tstop = tc + 700p",
                "echo clock $&tc"]
    for polarity, (first, second) in ((1, (low, high)), (-1, (high, low))):
        control += [f"let polarity = {polarity}",
                    "let lo = tc", "let hi = tc + 200p", "let step = 0"]
        body = [f"alter @vin[pulse] = [ {first:.4f} {second:.4f} $&ts {EDGE:.3e} {EDGE:.3e} "
                "20n 40n ]",
                "tran 5p $&tstop 0 10p",
                "meas tran vp find v(se_p) at=$&tread",
                "meas tran vn find v(se_n) at=$&tread",
                "let out = (vp - vn) * polarity",
                "echo result $&polarity $&ts $&out"]
        # a bracket that misses the instant shows as every step taken or none
        control += [f"repeat {DECISION_ITERATIONS}", "let ts = (lo + hi) / 2"] + body + [
            "if out > 0", "let lo = ts", "else", "let hi = ts", "end", "end"]
    control += [".endc", ".end"]
    return control


def record_clock(corner, stem, lines, nodes):
    """Clock waveforms of one recorded edge, run to DESKEW_RUN, and the time at which the first
    node rises through mid-rail."""
    save = [f"v({node})" for node in nodes]
    lines = lines + [line.replace(TRAN_STEP_TEXT, RECORD_TRAN_STEP) if line.startswith(".tran")
                     else line for line in deck_epilogue(DESKEW_RUN, save, f"{stem}.txt")]
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    crossings = rising_times(wave["time"], wave[save[0]], corner.vdd / 2)
    if len(crossings) != 1:
        fail(f"{stem}: {nodes[0]} rises {len(crossings)} times")
    return wave, float(crossings[0])


def replay_sources(wave, nodes, start, stop):
    """Ideal PWL sources that replay the recorded nodes from start to stop, shifted to begin at
    time 0."""
    time = np.asarray(wave["time"], dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        fail(f"the recorded clock spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, not "
             f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = time[(time > start) & (time < stop)]
    times = np.concatenate(([start], inside, [stop]))
    lines = []
    for node in nodes:
        volts = np.interp(times, time, wave[f"v({node})"])
        lines.append(f"Vreplay_{node} {node} 0 PWL(")
        lines += [f"+ {t - start:.6e} {v:.6f}" for t, v in zip(times, volts)]
        lines.append("+ )")
    return lines


def decision_instant(clock, rows, edge=EDGE):
    """Decision instant after the clock crossing from bisection rows (polarity, step, outcome).

    A step is taken when its outcome is positive. For each polarity every taken step must come
    before every step that was not, and the instant lies midway between the latest taken and the
    earliest missed step, at the source's mid-swing. The result is the mean over both polarities.
    """
    instants = []
    for polarity in (1, -1):
        taken = [step for sign, step, outcome in rows if sign == polarity and outcome > 0]
        missed = [step for sign, step, outcome in rows if sign == polarity and outcome <= 0]
        if not taken or not missed:
            fail(f"decision bisection for polarity {polarity:+d} has no bracket")
        if max(taken) >= min(missed):
            fail(f"decision bisection for polarity {polarity:+d} is not monotonic")
        instants.append(0.5 * (max(taken) + min(missed)) + edge / 2 - clock)
    return float(np.mean(instants)), instants


def slicer_decision(corner, mode):
    stem = f"slicer_decision_{mode}"
    ref = MODE_REF_VOLTS[mode]

    # record the loaded clock edge once, then bisect on its copy
    lines, _, _ = decision_deck(corner, mode, ref, decision_clock(corner))
    wave, crossing = record_clock(corner, f"{stem}_clock", lines, ["sclk", "sclkb"])
    replay = replay_sources(wave, ["sclk", "sclkb"], crossing - REPLAY_LEAD,
                            crossing + 700e-12)
    lines, low, high = decision_deck(corner, mode, ref, replay)
    stdout = ngspice(corner, stem, lines + decision_control(low, high, REPLAY_LEAD))
    clocks = [line.split() for line in stdout.splitlines() if line.startswith("clock ")]
    if len(clocks) != 1:
        fail(f"{stem}: {len(clocks)} clock lines")
    clock = read_result(clocks[0], 1, stem)[0]
    if clock <= 0:
        fail(f"{stem}: the slicer clock never rises")
    rows = [tuple(read_result(line.split(), 3, stem)) for line in stdout.splitlines()
            if line.startswith("result ")]
    if len(rows) != 2 * DECISION_ITERATIONS:
        fail(f"{stem}: {len(rows)} result lines")
    instant, both = decision_instant(clock, rows)
    log(f"characterise: {stem} {instant * 1e12:.1f} ps after the clock (rising step "
        f"{both[0] * 1e12:.1f}, falling {both[1] * 1e12:.1f} ps)")
    return instant


# SPD

def spd_present():
    """Whether the bench netlist holds the spd subcircuit."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        return False
    return re.search(r"(?im)^\.subckt\s+spd\s", netlist.read_text()) is not None


def spd_clock(corner):
    """One bench edge through the SPD's own deskew at code 0 onto spd clk."""
    vdd = corner.vdd
    lines = [f"Vsin sin_s 0 PWL(0 0 0.3n 0 0.35n {vdd})", "Rsin sin_s sin 100",
             f"Vsinb sinb_s 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)", "Rsinb sinb_s sinb 100"]
    bits, bit_lines = control_bits("sdk", SPD_CODE, 7)
    lines += bit_lines
    return lines + [f"Xsdk sin sinb {' '.join(bits)} spdclk spdclkb vdd_clk 0 deskew"]


def spd_deck(corner, clock_lines):
    """The SPD on the given clock lines, its tap input stepped from a 200 ohm source as a ring
    tap would drive it."""
    vdd = corner.vdd
    lines = deck_prologue(corner, "spd sampling instants", "long") + supplies(vdd) + clock_lines
    lines += [f"Vtap tap_s 0 PULSE(0 {vdd} 20n {SPD_TAP_EDGE:.3e} {SPD_TAP_EDGE:.3e} 20n 40n)",
              "Rtap tap_s tap 200",
              "Xspd spdclk tap spd_early spd_late vdd_clk 0 spd",
              "Xld_early spd_early 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
              "Xld_late spd_late 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"]
    return lines


def spd_control(corner, clock):
    """Bisection of the latest tap step that each sampler still takes, for a rising and a
    falling step, around the spd clk's one rising edge at the given time.

    A rising step well before the clock gives the sampler's taken state, so the reading does not
    depend on the output's polarity, and a falling step is taken in the other state.
    """
    half = corner.vdd / 2
    control = [".control", "set num_threads=1"]
    names = ["tc", "tread", "tstop", "lo", "hi", "ts", "vo", "out", "sense", "polarity", "which"]
    control += [f"let {name} = 0" for name in names]
    control += [f"let tc = {clock:.6e}", "let tread = tc + 1n", "let tstop = tc + 1.1n",
                "echo clock $&tc"]
    for which, node in ((0, "spd_early"), (1, "spd_late")):
        for polarity, (first, second) in ((1, (0, corner.vdd)), (-1, (corner.vdd, 0))):
            step = [f"alter @vtap[pulse] = [ {first} {second} $&ts {SPD_TAP_EDGE:.3e} "
                    f"{SPD_TAP_EDGE:.3e} 20n 40n ]",
                    "tran 5p $&tstop 0 10p",
                    f"meas tran vo find v({node}) at=$&tread"]
            report = [f"let out = (vo - {half}) * sense * polarity",
                      "echo result $&which $&polarity $&ts $&out"]
            control += [f"let which = {which}", f"let polarity = {polarity}",
                        "let lo = tc", f"let hi = tc + {SPD_BRACKET:.3e}"]
            if polarity == 1:
                control += ["let ts = lo"] + step + [f"let sense = vo - {half}"] + report
            control += [f"repeat {SPD_ITERATIONS}", "let ts = (lo + hi) / 2"] + step + report
            control += ["if out > 0", "let lo = ts", "else", "let hi = ts", "end", "end"]
    control += [".endc", ".end"]
    return control


def spd_instants(clock, rows, edge=SPD_TAP_EDGE):
    """Early and late sampling instants from bisection rows (sampler, polarity, step, outcome),
    sampler 0 early and 1 late."""
    instants = []
    for which in (0, 1):
        picked = [(polarity, step, outcome) for sampler, polarity, step, outcome in rows
                  if sampler == which]
        instants.append(decision_instant(clock, picked, edge=edge)[0])
    early, late = instants
    if late <= early:
        fail(f"the late sampler samples {(early - late) * 1e12:.1f} ps before the early one")
    return early, late


def spd_sampling(corner):
    stem = "spd_sampling"

    # record the loaded clock edge once, then bisect on its copy
    wave, crossing = record_clock(corner, f"{stem}_clock", spd_deck(corner, spd_clock(corner)),
                                  ["spdclk"])
    replay = replay_sources(wave, ["spdclk"], crossing - REPLAY_LEAD, crossing + 1.1e-9)
    stdout = ngspice(corner, stem, spd_deck(corner, replay) + spd_control(corner, REPLAY_LEAD))
    clocks = [line.split() for line in stdout.splitlines() if line.startswith("clock ")]
    if len(clocks) != 1:
        fail(f"{stem}: {len(clocks)} clock lines")
    clock = read_result(clocks[0], 1, stem)[0]
    if clock <= 0:
        fail(f"{stem}: the spd clk never rises")
    rows = [read_result(line.split(), 4, stem) for line in stdout.splitlines()
            if line.startswith("result ")]
    if len(rows) != 2 * (2 * SPD_ITERATIONS + 1):
        fail(f"{stem}: {len(rows)} result lines")
    early, late = spd_instants(clock, rows)
    log(f"characterise: {stem} early {early * 1e12:.1f} ps, late {late * 1e12:.1f} ps, "
        f"dead band {(late - early) * 1e12:.1f} ps")
    return early, late


# Scheduling

class Job:
    def __init__(self, name, function, *arguments, after=(), priority=0):
        self.name, self.function, self.arguments = name, function, arguments
        self.after, self.priority = set(after), priority


def run_jobs(jobs, results, threads=None, cpu=None):
    """Run jobs side by side, at most threads at once, each once the jobs it needs are done.

    A job's arguments may be callables of the results so far, resolved when it starts. The
    first job to fail ends the whole run. Each job's ngspice CPU is logged and, given a cpu
    dictionary, kept there by job name.
    """
    threads = CHARACTERISATION_THREADS if threads is None else threads
    cpu = {} if cpu is None else cpu
    pending = {job.name: job for job in jobs}
    running = {}
    with ThreadPoolExecutor(max_workers=threads) as pool:
        while pending or running:
            ready = sorted((job for job in pending.values() if job.after <= set(results)),
                           key=lambda job: -job.priority)
            for job in ready[:threads - len(running)]:
                arguments = [a(results) if callable(a) else a for a in job.arguments]
                running[pool.submit(counted, job.function, arguments)] = job.name
                del pending[job.name]
            if not running:
                fail("jobs wait on each other: " + ", ".join(sorted(pending)))
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                error = future.exception()
                if error is not None:
                    for other in running:
                        other.cancel()
                    raise error
                results[name], cpu[name] = future.result()
                log(f"characterise: {name} took {cpu[name]:.1f} s of ngspice CPU")
    return results


def counted(function, arguments):
    """A job's result and the CPU seconds of the ngspice runs that it made."""
    before = thread_cpu_seconds()
    result = function(*arguments)
    return result, thread_cpu_seconds() - before


# Whole characterisation

def characterise(corner, modes, cpu=None):
    """Every parameter of the parameter file at this corner for the given routes, as
    {name: (run, values)}, with each run's ngspice CPU seconds put in cpu if given.

    The clock-path, lock and decision runs take each route's own clock pair, route and pads; the
    ring table, DAC settling, deskew and SPD runs take the first route's.
    """
    modes = tuple(modes)
    if not modes or any(mode not in MODES for mode in modes) or len(set(modes)) != len(modes):
        fail(f"routes must be taken, once each, from {sorted(MODES)}")
    first = modes[0]
    target = 1.0 / PERIOD
    started = time.monotonic()
    sessions = ring_sessions(RING_CODES, RING_SESSIONS)
    ring_stems = [f"ring_free_{k}" for k in range(len(sessions))]

    # Only the lock sweeps and clock paths wait, for the ring table. The rest starts longest
    # first, with the ring table among the first, so that the lock sweep is not left to the end.
    jobs = [Job(stem, ring_free, corner, first, codes, stem, priority=5.5)
            for stem, codes in zip(ring_stems, sessions)]
    if spd_present():
        jobs.append(Job("spd_sampling", spd_sampling, corner, priority=6))
    else:
        log("characterise: the bench netlist holds no spd subcircuit, so the SPD is not sampled")
    jobs.append(Job("deskew_delay", deskew_runs, corner, PARAM_DESKEW_CODES, "deskew_delay",
                    priority=4.5))
    jobs.append(Job("dac_settle", dac_settle, corner, first, priority=3.5))
    for mode in modes:
        jobs.append(Job(f"clock_path_{mode}", clock_path_run, corner, mode, f"clock_path_{mode}",
                        lambda results: nearest_code(*ring_table(results, ring_stems), target),
                        after=ring_stems, priority=4.5))
        for direction, stem in zip((-1, 1), lock_stems(mode)):
            jobs.append(Job(stem, lock_sweep, corner, mode,
                            lambda results: ring_table(results, ring_stems)[0],
                            lambda results: ring_table(results, ring_stems)[1], target,
                            direction, stem, after=ring_stems, priority=4.4))
        jobs.append(Job(f"slicer_decision_{mode}", slicer_decision, corner, mode, priority=3.8))
        for kind in ("rise", "fall", "n1", "n2"):
            jobs.append(Job(step_stem(mode, kind), run_step, corner, mode, kind,
                            priority=3 if mode == "long" else 1))
    cpu = {} if cpu is None else cpu
    results = run_jobs(jobs, {}, cpu=cpu)
    log(f"characterise: {' and '.join(modes)} route{'s' if len(modes) > 1 else ''} at "
        f"{corner.name}, runs done in {time.monotonic() - started:.0f} s, "
        f"{sum(cpu.values()):.0f} s of ngspice CPU over {len(cpu)} runs")
    return collect(corner, modes, results, ring_stems, target)


def lock_stems(mode):
    return [f"lock_sweep_down_{mode}", f"lock_sweep_up_{mode}"]


def ring_table(results, ring_stems):
    merged = {}
    for stem in ring_stems:
        merged.update(results[stem])
    return check_ring_table(merged)


def collect(corner, modes, results, ring_stems, target):
    params = {"vdd": ("corner", [corner.vdd]), "step_dt": ("specification", [STEP_DT])}
    codes, values = ring_table(results, ring_stems)
    for mode in modes:
        rise_stem, level, rise = results[step_stem(mode, "rise")]
        fall_stem, _, fall = results[step_stem(mode, "fall")]
        crosstalk = [results[step_stem(mode, kind)] for kind in ("n1", "n2")]
        scan = choose_ref(level, rise, fall, [c[2] for c in crosstalk], STEP_DT)
        ref = float(np.clip(scan["ref"], *SLICER_REF_RANGE))
        log(f"characterise: {mode} superposed eye {scan['width_ui']:.2f} UI at "
            f"{scan['centre'] * 1e12:.0f} ps, midway {scan['ref'] * 1e3:.1f} mV, "
            f"ref {ref * 1e3:.1f} mV")
        params[f"{mode}_level_low"] = (rise_stem, [level])
        params[f"{mode}_step_rise"] = (rise_stem, list(rise))
        params[f"{mode}_step_fall"] = (fall_stem, list(fall))
        for kind, (stem, _, samples) in zip(("n1", "n2"), crosstalk):
            params[f"{mode}_xtalk_{kind}"] = (stem, list(samples))
        params[f"{mode}_ref"] = (rise_stem, [ref])
        params.update(clock_side(mode, results, codes, values, target))

    params["slicer_offset"] = ("specification", [0.0])
    params["ring_codes"] = (ring_stems[0], [float(c) for c in codes])
    params["ring_freq"] = (ring_stems[0], list(values))
    params["dac_settle"] = ("dac_settle", [results["dac_settle"]])

    delays, spd_delays, _ = results["deskew_delay"]
    params["deskew_codes"] = ("deskew_delay", [float(c) for c in PARAM_DESKEW_CODES])
    params["deskew_delay"] = ("deskew_delay", delays)
    params["spd_deskew_delay"] = ("deskew_delay", spd_delays)
    if "spd_sampling" in results:
        early, late = results["spd_sampling"]
        params["spd_tap"] = ("spd_sampling", [float(SPD_TAP)])
        params["spd_early"] = ("spd_sampling", [early])
        params["spd_late"] = ("spd_sampling", [late])
    params["jitter_rms"] = ("specification", [JITTER_RMS])
    return params


def clock_side(mode, results, codes, values, target):
    """Lock range, locked phase, tap spacing, clock-path latencies and decision instant of one
    route, each named after it."""
    sweep = {}
    stems = lock_stems(mode)
    for stem in stems:
        sweep.update(results[stem])
    clock_stem = f"clock_path_{mode}"
    clock = results[clock_stem]
    _, _, spd_zero = results["deskew_delay"]
    lock = lock_figures(sweep, codes, values, clock["injection"], target)
    detuning = float(np.interp(clock["code"], codes, values)) - target
    decision_stem = f"slicer_decision_{mode}"
    return {
        f"{mode}_slicer_decision": (decision_stem, [results[decision_stem]]),
        f"{mode}_lock_below": (stems[0], [lock["below"]]),
        f"{mode}_lock_above": (stems[0], [lock["above"]]),
        f"{mode}_latency_centre": (clock_stem, [centre_latency(clock["lane"], detuning, lock)]),
        f"{mode}_phase_sign": (stems[0], [float(lock["sign"])]),
        f"{mode}_tap_spacing": (clock_stem, tap_spacing(clock["taps"])),
        f"{mode}_mux_delay": (clock_stem, [float((clock["lane"] - clock["taps"][0]) % PERIOD)]),
        f"{mode}_spd_clock_latency": (clock_stem,
                                      [float((clock["injection"] + spd_zero) % PERIOD)]),
    }


def relative_latency(entry):
    """Lane clock after clk_rx's output, from one lock sweep entry, or None if not locked."""
    lane, injection = entry[0], entry[1]
    return None if lane is None else float((lane - injection) % PERIOD)


def lock_figures(sweep, codes, values, clock, target):
    """Adler fit of the lock sweep, its latency put on the real clock path at clk_rx's output."""
    detunings, locked, latencies = [], [], []
    for code in sorted(sweep):
        df = float(np.interp(code, codes, values)) - target
        relative = relative_latency(sweep[code])
        state = relative is not None
        latency = (clock + relative) % PERIOD if state else np.nan
        log(f"characterise: code {code}, detuning {df / 1e6:+.1f} MHz, "
            + (f"lane clock {latency * 1e12:.1f} ps" if state else "unlocked"))
        detunings.append(df)
        locked.append(state)
        latencies.append(latency)
    swept = sorted(sweep)
    open_ends = (swept[0] - LOCK_CODE_STEP < 0, swept[-1] + LOCK_CODE_STEP > 255)
    below, above = lock_brackets(detunings, locked, open_ends)
    lock_below, lock_above = 0.5 * sum(below), 0.5 * sum(above)
    chosen = np.array(locked)
    fit = adler_parameters(np.array(detunings)[chosen], np.array(latencies)[chosen], lock_below,
                           lock_above)
    log(f"characterise: lock range -{lock_below / 1e6:.1f}/+{lock_above / 1e6:.1f} MHz "
        f"(edges between {below[0] / 1e6:.0f} and {below[1] / 1e6:.0f}, {above[0] / 1e6:.0f} and "
        f"{above[1] / 1e6:.0f} MHz), centre {fit['centre'] * 1e12:.1f} ps, sign {fit['sign']:+d}, "
        f"slope {fit['slope'] * 1e18:.2f} ps/MHz, Adler misfit {fit['rms'] * 1e12:.1f} ps rms")
    return dict(fit, below=lock_below, above=lock_above)


def centre_latency(latency, detuning, lock):
    """Lane clock latency at zero detuning, from one measured at the given detuning, by the
    model's Adler form."""
    limit = lock["above"] if detuning > 0 else lock["below"]
    shift = lock["sign"] * PERIOD / (2 * np.pi) * np.arcsin(np.clip(detuning / limit, -1, 1))
    return float((latency - shift) % PERIOD)


# Parameter file

ROUTE_PARAMS = ("level_low", "step_rise", "step_fall", "xtalk_n1", "xtalk_n2", "ref",
                "slicer_decision", "lock_below", "lock_above", "latency_centre", "phase_sign",
                "tap_spacing", "mux_delay", "spd_clock_latency")
SHARED_PARAMS = ("slicer_offset", "ring_codes", "ring_freq", "dac_settle", "deskew_codes",
                 "deskew_delay", "spd_deskew_delay", "spd_tap", "spd_early", "spd_late",
                 "jitter_rms")


def param_order(modes):
    """Names of a complete parameter file for the given routes, in file order."""
    names = ["vdd", "step_dt"]
    for mode in modes:
        names += [f"{mode}_{name}" for name in ROUTE_PARAMS]
    return tuple(names) + SHARED_PARAMS


def file_routes(params):
    """Routes whose parameters a file holds, from its step responses."""
    return tuple(mode for mode in MODES if f"{mode}_step_rise" in params)


IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def format_params(params, corner_name, notes=()):
    lines = ["# benilo model parameters, generated by benches/characterise.py",
             f"# corner {corner_name}"] + [f"# {note}" for note in notes]
    order = param_order(MODES)
    names = [n for n in order if n in params] + sorted(set(params) - set(order))
    for name in names:
        run, values = params[name]
        if not IDENTIFIER.match(name) or not IDENTIFIER.match(str(run)):
            fail(f"parameter {name!r} or its run {run!r} is not an identifier")
        values = [float(v) for v in values]
        if not values or not all(math.isfinite(v) for v in values):
            fail(f"parameter {name} has no value or a non-finite one")
        lines.append(f"{name} {run} {len(values)} " + " ".join(f"{v:.9g}" for v in values))
    return "\n".join(lines) + "\n"


def write_params(path, params, corner_name):
    Path(path).write_text(format_params(params, corner_name))


def check_complete(params, modes):
    missing = [name for name in param_order(modes) if name not in params]
    if missing:
        fail("not measured: " + " ".join(missing)
             + ("" if spd_present() else " (the bench netlist holds no spd subcircuit)"))


def read_params(path, modes=None):
    """Parameters and header comments of a parameter file, checked line by line, and complete for
    the given routes unless modes is None."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    params, comments = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        words = line.split()
        if not words:
            continue
        if len(words) < 4 or not IDENTIFIER.match(words[0]) or not IDENTIFIER.match(words[1]):
            fail(f"{path} line {number}: expected NAME RUN COUNT VALUES")
        try:
            count = int(words[2])
            values = [float(word) for word in words[3:]]
        except ValueError:
            fail(f"{path} line {number}: a count or value is not a number")
        if count != len(values) or not all(math.isfinite(v) for v in values):
            fail(f"{path} line {number}: {len(values)} values against a count of {count}")
        if words[0] in params:
            fail(f"{path} line {number}: {words[0]} given twice")
        params[words[0]] = (words[1], values)
    missing = [] if modes is None else [n for n in param_order(modes) if n not in params]
    if missing:
        fail(f"{path} lacks " + " ".join(missing))
    return params, comments


def commit_params(source, destination, made_by=None):
    """Copy a characterised parameter file for the repository, saying how it was made and
    which parameters it lacks, if any."""
    params, comments = read_params(source)
    corners = [c.split(None, 1)[1] for c in comments if c.startswith("corner ")]
    if len(corners) != 1:
        fail(f"{source} names no single corner")
    if made_by is None:
        made_by = (f"make params (signoff sim signoff/benilo.toml model --corner {corners[0]} "
                   f"with both routes, then benches/characterise.py --commit)")
    notes = [f"made by: {made_by}"]
    missing = [name for name in param_order(MODES) if name not in params]
    if missing:
        notes.append("not measured, so the model stops on this file: " + " ".join(missing))
    Path(destination).write_text(format_params(params, corners[0], notes))


# Characterisation of a bench

def characterise_into(corner, path, modes):
    """Characterise the given routes at the corner in this run folder and write the parameter
    file to path; return the runs' ngspice CPU seconds."""
    cpu = {}
    params = characterise(corner, modes, cpu)
    write_params(path, params, corner.name)
    check_complete(params, modes)
    return sum(cpu.values())


def main():
    arguments = sys.argv[1:]
    try:
        if len(arguments) in (3, 4) and arguments[0] == "--commit":
            commit_params(*arguments[1:])
            log(f"characterise: {arguments[2]} written from {arguments[1]}")
            return
        if len(arguments) > 1:
            raise SystemExit("usage: characterise.py [ROUTE,...] | "
                             "--commit PARAMS DESTINATION [MADE_BY]")
        modes = tuple(arguments[0].split(",")) if arguments else tuple(MODES)
        corner = Corner()
        path = corner.workdir / "params.txt"
        characterise_into(corner, path, modes)
        log(f"characterise: parameters written to {path}")
    except (CharacterisationError, measure.MeasureError) as error:
        raise SystemExit(f"characterise: {error}") from None


if __name__ == "__main__":
    main()
