"""Ring table and DAC settling"""

import math

import numpy as np

from characterisation.common import fail
from lanedeck import (CLOCK_RECEIVER, CONTROL_OHMS, DESKEW_INPUT_FARADS, EDGE, LANE_LOAD_FARADS,
                      MODES, PERIOD, TRAN_STEP_TEXT, alter_code, code_sources, control_bits,
                      deck_epilogue, deck_prologue, lane_clock_load, log, measure_lines, ngspice,
                      rising_times, run_control, run_ngspice, supplies, tap_loads)


# ring search: run length and the two codes that set the slope
RING_RUN = 18e-9


RING_FIRST_CODES = (96, 160)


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


DAC_STEP_CODES = (96, 160)


DAC_STEP_AT = 8e-9


# Switching bit 7 on kicks the ring far above its new frequency for a few ns, and a slow tail of
# about 20 ns follows; the fit starts after the kick, since the tail sets the settling time. The
# fit needs about 40 ns of that tail: the fitted time constant moves by at most 2.7% from 80 to
# 60 ns of run, but by up to 8% at 50 ns.
DAC_FIT_DELAY = 10e-9


DAC_STEP_RUN = 60e-9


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
        period = f"trig v(p0) val={half} rise=3 targ v(p0) val={half} rise=7"
        return (alter_code("dac", 8, vector, corner.vdd) + [f"tran 5p {RING_RUN:.3e} 0 10p"]
                + measure_lines("tper", period)
                + [f"echo result $&{vector} $&tper", f"let {frequency} = 4 / tper"])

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


def centre_code(codes, frequencies, target, below, above):
    """The middle of the DAC codes whose interpolated free-running frequency lies inside the
    lock range about the target, rounded down as the logic halves the sum of its band's edges;
    training sets the DAC there."""
    every = np.arange(256)
    free = np.interp(every, codes, frequencies)
    inside = every[(free >= target - below) & (free <= target + above)]
    if inside.size == 0:
        fail(f"no DAC code runs the ring within -{below / 1e6:.1f}/+{above / 1e6:.1f} MHz of "
             f"{target / 1e6:.1f} MHz")
    return int(inside[0] + inside[-1]) // 2


def nearest_code(codes, frequencies, target):
    """The DAC code whose interpolated free-running frequency lies nearest the target."""
    every = np.arange(256)
    return int(every[np.argmin(np.abs(np.interp(every, codes, frequencies) - target))])
