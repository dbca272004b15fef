"""Slicer decision instant"""

import time

import numpy as np

from characterisation.common import fail, read_clock, read_result
from characterisation.deskew import DESKEW_RUN
from lanedeck import (EDGE, IMPOSSIBLE_LEVEL, LANE_LOAD_FARADS, PERIOD, T0, TRAN_STEP_TEXT,
                      control_bits, deck_epilogue, deck_prologue, lane_clock_load, log,
                      measure_lines, ngspice, rising_times, run_ngspice, slicers, supplies)


MODE_REF_VOLTS = {"long": 0.37, "short": 0.5}


DECISION_DESKEW_CODE = 0


# The bisections replay their clock edge, recorded once through the deskew with its load, from
# this long before its mid-rail crossing, where it still sits at its low level.
REPLAY_LEAD = 400e-12


RECORD_TRAN_STEP = " 0 5.000e-12"


DECISION_SWING = 0.2


DECISION_ITERATIONS = 7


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
                "tran 5p $&tstop 0 10p"]
        body += measure_lines("vp", "find v(se_p) at=$&tread", IMPOSSIBLE_LEVEL)
        body += measure_lines("vn", "find v(se_n) at=$&tread", IMPOSSIBLE_LEVEL)
        body += ["let out = (vp - vn) * polarity", "echo result $&polarity $&ts $&out"]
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
    clock = read_clock(stdout, stem, "slicer clock")
    rows = [tuple(read_result(line.split(), 3, stem)) for line in stdout.splitlines()
            if line.startswith("result ")]
    if len(rows) != 2 * DECISION_ITERATIONS:
        fail(f"{stem}: {len(rows)} result lines")
    instant, both = decision_instant(clock, rows)
    log(f"characterise: {stem} {instant * 1e12:.1f} ps after the clock (rising step "
        f"{both[0] * 1e12:.1f}, falling {both[1] * 1e12:.1f} ps)")
    return instant
