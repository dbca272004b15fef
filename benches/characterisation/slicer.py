"""Slicer decision instant"""

from characterisation.common import (REPLAY_LEAD, decision_instant, fail, read_clock,
                                     read_result, record_clock, replay_sources)
from characterisation.deskew import DESKEW_RUN
from lanedeck import (EDGE, IMPOSSIBLE_LEVEL, LANE_LOAD_FARADS, PERIOD, T0, control_bits,
                      deck_prologue, lane_clock_load, log, measure_lines, ngspice, slicers,
                      supplies)


MODE_REF_VOLTS = {"long": 0.37, "short": 0.5}


DECISION_DESKEW_CODE = 0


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


def slicer_decision(corner, mode):
    stem = f"slicer_decision_{mode}"
    ref = MODE_REF_VOLTS[mode]

    # record the loaded clock edge once, then bisect on its copy
    lines, _, _ = decision_deck(corner, mode, ref, decision_clock(corner))
    wave, crossing = record_clock(corner, f"{stem}_clock", lines, ["sclk", "sclkb"],
                                  DESKEW_RUN)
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
