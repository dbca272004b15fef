"""Deskew delay"""

import math

import numpy as np

from characterisation.common import fail, read_result, spd_present
from characterisation.lock import BENCH_CLOCK, BENCH_CLOCK_OHMS
from lanedeck import (CLOCK_RECEIVER, LANE_LOAD_FARADS, alter_code, code_sources, control_bits,
                      deck_prologue, lane_clock_load, log, measure_lines, run_control, supplies)


# deskew delays: the timed edge leaves the phase mux at 1.3 ns, and code 127 adds up to 4.1 ns
DESKEW_RUN = 6.5e-9


PARAM_DESKEW_CODES = (0, 32, 64, 96, 127)


RING_INJECTION_FARADS = 4.0e-15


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
            f"tran 5p {DESKEW_RUN:.3e} 0 20p"]
        control += measure_lines("delay", f"trig v(lclk) val={half} rise=1 targ v(sclk) "
                                 f"val={half} rise=1")
        control += measure_lines("spd", f"trig v(injp) val={half} rise=1 targ v(spdclk) "
                                 f"val={half} rise=1")
        control += ["echo result $&code $&delay $&spd"]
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
