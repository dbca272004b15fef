"""SPD sampling instants"""


from characterisation.common import (REPLAY_LEAD, decision_instant, fail, read_clock,
                                     read_result, record_clock, replay_sources)
from characterisation.deskew import DESKEW_RUN
from lanedeck import (IMPOSSIBLE_LEVEL, control_bits, deck_prologue, log, measure_lines,
                      ngspice, supplies)


SPD_CODE = 0


# The SPD samples ring tap 0, whose edge takes about 100 ps.
SPD_TAP_EDGE = 100e-12


# both samplers take the tap 50 to 150 ps after the spd clk crosses mid-rail, at every corner and
# on either tap edge, behind their own clock buffers and the dead-band delay
SPD_BRACKET = 600e-12


SPD_ITERATIONS = 8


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
                    "tran 5p $&tstop 0 10p"]
            step += measure_lines("vo", f"find v({node}) at=$&tread", IMPOSSIBLE_LEVEL)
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
                                  ["spdclk"], DESKEW_RUN)
    replay = replay_sources(wave, ["spdclk"], crossing - REPLAY_LEAD, crossing + 1.1e-9)
    stdout = ngspice(corner, stem, spd_deck(corner, replay) + spd_control(corner, REPLAY_LEAD))
    clock = read_clock(stdout, stem, "spd clk")
    rows = [read_result(line.split(), 4, stem) for line in stdout.splitlines()
            if line.startswith("result ")]
    if len(rows) != 2 * (2 * SPD_ITERATIONS + 1):
        fail(f"{stem}: {len(rows)} result lines")
    early, late = spd_instants(clock, rows)
    log(f"characterise: {stem} early {early * 1e12:.1f} ps, late {late * 1e12:.1f} ps, "
        f"dead band {(late - early) * 1e12:.1f} ps")
    return early, late
