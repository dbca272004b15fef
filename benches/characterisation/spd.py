"""SPD sampling instants"""


import numpy as np

from characterisation.common import (REPLAY_LEAD, decision_instant, fail, read_clock,
                                     read_result, record_clock, replay_sources)
from characterisation.deskew import DESKEW_RUN
from lanedeck import (IMPOSSIBLE_LEVEL, PERIOD, control_bits, deck_prologue, log, measure_lines,
                      ngspice, supplies)


SPD_CODE = 0


# The SPD samples ring tap 0, whose edge takes about 100 ps.
SPD_TAP_EDGE = 100e-12


# both samplers take the tap 50 to 150 ps after the spd clk crosses mid-rail, at every corner and
# on either tap edge, behind their own clock buffers and the dead-band delay
SPD_BRACKET = 600e-12


SPD_ITERATIONS = 8


def spd_clock(corner, periods=1):
    """Bench edges through the SPD's own deskew at code 0 onto spd clk, a rising one in each of
    the given number of periods, the first at 0.3 ns."""
    vdd = corner.vdd
    points = [(0.0, 0.0), (0.3e-9, 0.0), (0.35e-9, vdd)]
    for k in range(1, periods):
        start = k * PERIOD + 0.3e-9
        points += [(start - PERIOD / 2, vdd), (start - PERIOD / 2 + 0.05e-9, 0.0),
                   (start, 0.0), (start + 0.05e-9, vdd)]
    sin = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    sinb = " ".join(f"{t:.5e} {vdd - v:g}" for t, v in points)
    lines = [f"Vsin sin_s 0 PWL({sin})", "Rsin sin_s sin 100",
             f"Vsinb sinb_s 0 PWL({sinb})", "Rsinb sinb_s sinb 100"]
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


def spd_control(corner, clock, lead=0.0):
    """Bisection of the latest tap step that each sampler still takes, for a rising and a
    falling step, around the spd clk's one rising edge at the given time.

    A rising step well before the clock gives the sampler's taken state, so the reading does not
    depend on the output's polarity, and a falling step is taken in the other state. Each search
    starts with the step at the clock's crossing, or lead before it.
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
                    "tran 5p $&tstop 0 10p"]
            step += measure_lines("vo", f"find v({node}) at=$&tread", IMPOSSIBLE_LEVEL)
            report = [f"let out = (vo - {half}) * sense * polarity",
                      "echo result $&which $&polarity $&ts $&out"]
            control += [f"let which = {which}", f"let polarity = {polarity}",
                        f"let lo = tc - {lead:.3e}" if lead else "let lo = tc",
                        f"let hi = tc + {SPD_BRACKET:.3e}"]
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
                                  ["spdclk"], DESKEW_RUN)
    replay = replay_sources(wave, ["spdclk"], crossing - REPLAY_LEAD, crossing + 1.1e-9)
    return step_instants(corner, stem, replay, REPLAY_LEAD)


def steady_clock(corner, stem):
    """The spd clk's second edge from the SPD deskew, replayed with the first a period before it,
    and the time of its crossing in the replay.

    The SPD's latches start from the operating point, which need not be a decided state, so its
    first edge from there is not one of a running clock; before the timed edge the samplers decide
    once on the tap's level before its edge, as they do every period in the lane.
    """
    wave, crossing = record_clock(corner, f"{stem}_clock", spd_deck(corner, spd_clock(corner, 2)),
                                  ["spdclk"], DESKEW_RUN, rises=2)
    start = crossing - PERIOD - REPLAY_LEAD
    return replay_sources(wave, ["spdclk"], start, crossing + 1.1e-9), crossing - start


def step_instants(corner, stem, clock_lines, clock, lead=0.0):
    """Both samplers' instants on a tap step, from the clock lines whose edge crosses at clock,
    each search starting lead before it."""
    stdout = ngspice(corner, stem,
                     spd_deck(corner, clock_lines) + spd_control(corner, clock, lead))
    clock = read_clock(stdout, stem, "spd clk")
    rows = [read_result(line.split(), 4, stem) for line in stdout.splitlines()
            if line.startswith("result ")]
    if len(rows) != 2 * (2 * SPD_ITERATIONS + 1):
        fail(f"{stem}: {len(rows)} result lines")
    early, late = spd_instants(clock, rows)
    log(f"characterise: {stem} early {early * 1e12:.1f} ps, late {late * 1e12:.1f} ps, "
        f"dead band {(late - early) * 1e12:.1f} ps")
    return early, late


# SPD instants on the ring's own tap

# Each tap edge is replayed from this long before to this long after its mid-rail crossing; the
# recorded tap takes about 300 ps from rail to rail on its slower, falling edge.
TAP_REPLAY_SPAN = 700e-12


# Each search moves the tap's crossing from this long before the spd clk's crossing to this long
# after it, as the step's bisection does.
TAP_SEARCH = (-200e-12, 600e-12)


# 800 ps halved nine times leaves 1.6 ps
TAP_ITERATIONS = 9


# one search for each sampler on each tap edge, run side by side in one deck, each on its own SPD
TAP_SEARCHES = (("early", 1), ("early", -1), ("late", 1), ("late", -1))


def tap_edges(time, volts, vdd, span=TAP_REPLAY_SPAN):
    """The latest rising and the latest falling mid-rail crossing of a recorded tap that the
    record holds for span on either side, as {1: rising, -1: falling}."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if (time.ndim != 1 or time.shape != volts.shape or time.size < 3
            or not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts))
            or np.any(np.diff(time) <= 0)):
        fail("the recorded tap is not a finite waveform on rising times")
    half = vdd / 2
    above = volts > half
    edges = {}
    for polarity, name in ((1, "rising"), (-1, "falling")):
        if polarity == 1:
            index = np.flatnonzero(~above[:-1] & above[1:])
        else:
            index = np.flatnonzero(above[:-1] & ~above[1:])
        crossings = [time[i] + (half - volts[i]) * (time[i + 1] - time[i])
                     / (volts[i + 1] - volts[i]) for i in index]
        inside = [c for c in crossings if c - span >= time[0] and c + span <= time[-1]]
        if not inside:
            fail(f"the recorded tap has no {name} crossing with {span * 1e12:.0f} ps on each side")
        edges[polarity] = float(inside[-1])
    return edges


# The replayed tap keeps only the points that it needs to stay within this of the record, since
# every point of a PWL source is a time step of the run.
TAP_REPLAY_TOLERANCE = 1e-3


def fewest_points(times, levels, tolerance=TAP_REPLAY_TOLERANCE):
    """Indices of the points that a piecewise-linear copy needs to stay within tolerance of every
    point, always with the first and last (the Ramer-Douglas-Peucker split)."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    kept = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], [times[first], times[last]], [levels[first], levels[last]])
        worst = int(np.argmax(np.abs(levels[inner] - line)))
        if abs(levels[inner[worst]] - line[worst]) > tolerance:
            kept.add(int(inner[worst]))
            spans += [(first, int(inner[worst])), (int(inner[worst]), last)]
    return np.array(sorted(kept))


def tap_source(node, time, volts, crossing, at, span=TAP_REPLAY_SPAN):
    """An ideal PWL source on node that replays the recorded tap from span before to span after
    the given crossing, moved so that the crossing falls at time at; before time 0 is left out."""
    time = np.asarray(time, dtype=float)
    shift = at - crossing
    start = max(crossing - span, -shift)
    stop = crossing + span
    if stop <= start or start < time[0] or stop > time[-1]:
        fail(f"the tap crossing at {crossing * 1e9:.3f} ns cannot be replayed at "
             f"{at * 1e9:.3f} ns")
    inside = time[(time > start) & (time < stop)]
    times = np.concatenate(([start], inside, [stop]))
    levels = np.interp(times, time, volts)
    needed = fewest_points(times, levels)
    times, levels = times[needed], levels[needed]
    # to the femtosecond, each point after the one before it
    femtoseconds = np.round((times + shift) * 1e15)
    kept = np.concatenate(([True], np.diff(femtoseconds) > 0))
    lines = [f"Vtap_{node} {node} 0 PWL("]
    lines += [f"+ {t * 1e-15:.9e} {v:.6f}" for t, v in zip(femtoseconds[kept], levels[kept])]
    return lines + ["+ )"]


def tap_instants(read, search=TAP_SEARCH, iterations=TAP_ITERATIONS):
    """Each search's instant: the time after the spd clk's crossing at which a tap crossing
    still reads as crossed, by bisection of all searches at once.

    read(offsets) runs the searches with each tap crossing at its offset after the clock and
    gives each sampler's output against mid-rail. The first run, every crossing at the start of
    the search, gives the level that each output takes for a crossed tap, and the second, at its
    end, must give the other level.
    """
    count = len(TAP_SEARCHES)
    lo, hi = [search[0]] * count, [search[1]] * count
    crossed, missed = read(lo), read(hi)
    sense = []
    for k, (first, last) in enumerate(zip(crossed, missed)):
        if first == 0 or first * last >= 0:
            sampler, polarity = TAP_SEARCHES[k]
            edge = "rising" if polarity > 0 else "falling"
            fail(f"the {sampler} sampler reads the same for a {edge} tap at both ends of its "
                 f"search")
        sense.append(1 if first > 0 else -1)
    for _ in range(iterations):
        middle = [(a + b) / 2 for a, b in zip(lo, hi)]
        outputs = read(middle)
        for k, output in enumerate(outputs):
            if output * sense[k] > 0:
                lo[k] = middle[k]
            else:
                hi[k] = middle[k]
    return {search_: (a + b) / 2 for search_, a, b in zip(TAP_SEARCHES, lo, hi)}


def tap_deck(corner, clock_lines, tap_lines, stop):
    """One SPD a search on the replayed clock, each on its own replayed tap, with the logic's
    inputs as loads."""
    lines = deck_prologue(corner, "spd instants on the ring tap", "long") + supplies(corner.vdd)
    lines += clock_lines
    for k, _ in enumerate(TAP_SEARCHES):
        lines += tap_lines[k]
        lines += [f"Xspd{k} spdclk tap{k} early{k} late{k} vdd_clk 0 spd",
                  f"Xld_early{k} early{k} 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
                  f"Xld_late{k} late{k} 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"]
    return lines + [f".tran 5p {stop:.6e} 0 10p"]


def spd_tap_instants(corner, stem, time, volts):
    """Both samplers' instants after the spd clk's crossing on a rising and on a falling edge of
    the recorded ring tap, as {(sampler, polarity): seconds}.

    The spd clk is the SPD deskew's second edge at code 0, recorded once and replayed with the
    edge before it; each edge of the tap is the recorded waveform itself, so the tap buffer sees
    the ring's own slopes.
    """
    clock_lines, clock = steady_clock(corner, stem)
    edges = tap_edges(time, volts, corner.vdd)
    read_at, stop = clock + 1e-9, clock + 1.1e-9
    half = corner.vdd / 2
    runs = []

    def read(offsets):
        taps = [tap_source(f"tap{k}", time, volts, edges[polarity], clock + offset)
                for k, ((_, polarity), offset) in enumerate(zip(TAP_SEARCHES, offsets))]
        control = [".control", "set num_threads=1", "run"]
        for k, (sampler, _) in enumerate(TAP_SEARCHES):
            control += measure_lines(f"vo{k}", f"find v({sampler}{k}) at={read_at:.6e}",
                                     IMPOSSIBLE_LEVEL)
            control.append(f"echo tapread {k} $&vo{k}")
        control += [".endc", ".end"]
        run_stem = f"{stem}_{len(runs)}"
        stdout = ngspice(corner, run_stem, tap_deck(corner, clock_lines, taps, stop) + control)
        rows = [read_result(line.split(), 2, run_stem) for line in stdout.splitlines()
                if line.startswith("tapread ")]
        if len(rows) != len(TAP_SEARCHES) or [int(row[0]) for row in rows] != list(
                range(len(TAP_SEARCHES))):
            fail(f"{run_stem}: {len(rows)} readings, expected {len(TAP_SEARCHES)} in order")
        runs.append(offsets)
        return [row[1] - half for row in rows]

    instants = tap_instants(read)
    log(f"characterise: {stem} on the ring tap: early {instants[('early', 1)] * 1e12:.1f} ps "
        f"rising, {instants[('early', -1)] * 1e12:.1f} ps falling, late "
        f"{instants[('late', 1)] * 1e12:.1f} and {instants[('late', -1)] * 1e12:.1f} ps, over "
        f"{len(runs)} runs")
    return instants


def spd_tap_sampling(corner, record):
    """The parameter file's SPD instants, on the ring tap recorded in the clock-path run as
    (time, volts); the late sampler must take each tap edge after the early one."""
    time, volts = record
    instants = spd_tap_instants(corner, "spd_sampling", time, volts)
    for polarity, edge in ((1, "rising"), (-1, "falling")):
        early, late = instants[("early", polarity)], instants[("late", polarity)]
        if late <= early:
            fail(f"on a {edge} tap the late sampler samples {(early - late) * 1e12:.1f} ps "
                 f"before the early one")
    return instants
