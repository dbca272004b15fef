#!/usr/bin/env python3
"""Block benches at crossed corners"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lanedeck import IMPOSSIBLE_LEVEL, failed_measures, measure_lines  # noqa: E402

PERIOD = 1.0 / 600e6

# The four crossings come first; the locked corners serve reruns of single benches.
CORNERS = {
    "ss_cold": {"process": "ss", "res": "high", "cap": "high", "vdd": 1.71, "temp": -40},
    "ff_hot": {"process": "ff", "res": "low", "cap": "low", "vdd": 1.71, "temp": 105},
    "ss_rc_low": {"process": "ss", "res": "low", "cap": "low", "vdd": 1.71, "temp": 105},
    "ff_rc_high": {"process": "ff", "res": "high", "cap": "high", "vdd": 1.89, "temp": -40},
    "tt": {"process": "tt", "res": "typical", "cap": "typical", "vdd": 1.8, "temp": 27},
    "ss_hot": {"process": "ss", "res": "high", "cap": "high", "vdd": 1.71, "temp": 105},
    "ff_cold": {"process": "ff", "res": "low", "cap": "low", "vdd": 1.89, "temp": -40},
}
CROSSINGS = ("ss_cold", "ff_hot", "ss_rc_low", "ff_rc_high")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    """A run that gave no usable figures."""


def log(message):
    # one write a line, so lines from worker threads do not run together
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


# Kit header

def header(corner, pdk_root):
    """Model lines for a corner, in the order that signoff writes them."""
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise BenchError(f"no kit models at {combined}")
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    if (res == "typical") != (cap == "typical"):
        raise BenchError("res and cap must both be typical or neither")
    res_parameters = "nom" if res == "typical" else res
    cap_parameters = "nom" if cap == "typical" else cap
    continuous = combined / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{res_parameters}.spice",
        continuous / f"parameters_cap_{cap_parameters}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        combined / "corners" / f"{process}.spice",
        combined / "corners" / process / "specialized_cells.spice",
        combined / "rescap" / f"res_{res}__cap_{cap}.spice",
        combined / "rescap" / f"res_{res}__cap_{cap}__lin.spice",
    ]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise BenchError("kit file missing: " + ", ".join(missing))
    lines = [f"* run at {process}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}"]
    lines += [f".param {name}=" + value for name, value in (
        ("MC_MM_SWITCH", "0"), ("MC_PR_SWITCH", "0"), ("corner_factor", "1"),
        ("process_mc_factor", "1"), ("mismatch_factor", "1"))]
    lines += [f".include {f}" for f in files]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


def assemble(deck_text, header_lines, cells_path):
    """Title line, corner header, cells, then the body of the deck."""
    title, _, body = deck_text.partition("\n")
    if not title.strip() or title.lstrip().startswith((".", "*")):
        raise BenchError("a deck must begin with a title line")
    return "\n".join([title] + header_lines + [f".include {cells_path}", body])


def parse_figures(text, names):
    """The last value printed under each name; a name with none is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    return figures


def judge(value, limit):
    """True when value keeps to limit, a (min, max) pair where None means no bound."""
    low, high = limit
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


# Block decks written here

def slicer_deck():
    """Two slicers at ref 0.3 and 0.55 V, each fed ref +/-10 mV in a fixed pattern."""
    pattern = (1, 0, 1, 1, 0, 0, 1, 0)
    first = 0.5e-9
    lines = ["Slicer resolution of 10 mV at both ends of the reference range", "",
             "* supply and clock, 600 MHz with 50 ps edges through 50 ohm", "Vdd vdd 0 {vdd}",
             f"Vclk clk_s 0 PULSE(0 {{vdd}} {first:.4e} 50p 50p {PERIOD / 2 - 50e-12:.6e} "
             f"{PERIOD:.6e})",
             "Rclk clk_s clk 50", ""]
    for name, ref in (("lo", 0.3), ("hi", 0.55)):
        points = [f"0 {ref + (0.01 if pattern[0] else -0.01):.4f}"]
        for k in range(1, len(pattern)):
            change = first + k * PERIOD - PERIOD / 4
            points.append(f"{change:.6e} {ref + (0.01 if pattern[k - 1] else -0.01):.4f}")
            points.append(f"{change + 50e-12:.6e} {ref + (0.01 if pattern[k] else -0.01):.4f}")
        lines += [f"* ref {ref} V, input through the pad's 50 ohm",
                  f"Vin_{name} in_{name}_s 0 PWL({' '.join(points)})",
                  f"Rin_{name} in_{name}_s in_{name} 50",
                  f"Vref_{name} ref_{name}_s 0 {ref}",
                  f"Rref_{name} ref_{name}_s ref_{name} 2000",
                  f"X{name} in_{name} ref_{name} clk outp_{name} outn_{name} vdd 0 slicer",
                  f"Xld_p_{name} outp_{name} 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
                  f"Xld_n_{name} outn_{name} 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6", ""]
    stop = first + len(pattern) * PERIOD
    control = [".control", "set num_threads=1", f"tran 2p {stop:.6e} 0 10p",
               "let half = v(vdd)[0]/2", "let errors = 0", "let delay_max = 0",
               "let diff_lo = v(outp_lo) - v(outn_lo)", "let diff_hi = v(outp_hi) - v(outn_hi)"]
    for name in ("lo", "hi"):
        for k, bit in enumerate(pattern):
            read = first + k * PERIOD + PERIOD / 2
            wrong = "level < half" if bit else "level > -half"
            control += [f"* cycle {k} of ref {name}"]
            control += measure_lines("level", f"find diff_{name} at={read:.6e}", IMPOSSIBLE_LEVEL)
            control += [f"if {wrong}", "let errors = errors + 1", "end"]
            if k and pattern[k - 1] != bit:
                clock = first + k * PERIOD
                control += measure_lines("tdec", f"when diff_{name}=0 td={clock - 0.1e-9:.6e} "
                                         "cross=1")
                control += [f"let delay = tdec - {clock + 25e-12:.6e}",
                            "if delay > delay_max", "let delay_max = delay", "end"]
    control += ["let decision_ps = delay_max*1e12",
                "echo \"resolution_errors = $&errors\"",
                "echo \"decision_max_ps = $&decision_ps\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def clock_pair_sources(name, mode, stop_after=None):
    """Forwarded clock pair at a pad, through the source that the route presents.

    The long route is terminated, so a 50 ohm source of twice the pad swing stands for it, with
    200 ps edges for its loss. The short route is not, so the pad follows two driver segments.
    """
    if mode == "long":
        high, ohms, edge = 0.74 * 2, 50, 200e-12
    else:
        high, ohms, edge = "{vdd}", 200, 100e-12
    start = 0.3e-9
    width = PERIOD / 2 - edge
    lines = []
    for side, inverted in (("p", False), ("n", True)):
        if stop_after is None:
            low_level, high_level = (high, 0) if inverted else (0, high)
            delay = start
            source = (f"PULSE({low_level} {high_level} {delay:.4e} {edge:.3e} {edge:.3e} "
                      f"{width:.6e} {PERIOD:.6e})")
        else:
            points = ["0 0"]
            t = start
            for k in range(stop_after):
                rise = t + (PERIOD / 2 if inverted else 0)
                points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {high}",
                           f"{rise + PERIOD / 2:.6e} {high}",
                           f"{rise + PERIOD / 2 + edge:.6e} 0"]
                t += PERIOD
            source = "PWL(" + " ".join(points) + ")"
        lines += [f"Vc{side}_{name} c{side}_{name}_s 0 {source}",
                  f"Rc{side}_{name} c{side}_{name}_s pad{side}_{name} {ohms}",
                  f"Xpad{side}_{name} pad{side}_{name} term_{mode} rx{side}_{name} vdd 0 rx_pad"]
    return lines


def ring_load(name, supply="vdd", code_nodes=None):
    """A ring and its DAC, the next stage of clk_rx, with its taps loaded as in the ring bench."""
    nodes = code_nodes or " ".join(f"mid{k}" for k in range(8))
    taps = " ".join(f"{name}_p{k}" for k in range(8))
    return [f"Xdac_{name} {nodes} ibias_{name} {supply} 0 ring_dac",
            f"Xring_{name} inp_{name} inn_{name} ibias_{name} {taps} {supply} 0 ilo_ring",
            f"Rsel_{name} sel_{name} 0 1k",
            f"Xmux_{name} {taps} sel_{name} sel_{name} sel_{name} clk_{name} clkb_{name} "
            f"{supply} 0 phase_mux"]


def clk_rx_deck():
    """clk_rx duty cycle with the clock pair at both common modes, each driving a ring."""
    lines = ["clk_rx duty cycle at the long and short route common modes", "",
             "Vdd vdd 0 {vdd}", "Rterm_on term_long vdd 1k", "Rterm_off term_short 0 1k", "",
             "* DAC code 128 on every ring"]
    lines += [f"R{k} mid{k} {'vdd' if k == 7 else '0'} 1k" for k in range(8)]
    for mode in ("long", "short"):
        lines += ["", f"* {mode} route"]
        lines += clock_pair_sources(mode, mode)
        lines += [f"Vs_{mode} vdd vdd_{mode} 0",
                  f"Xrx_{mode} rxp_{mode} rxn_{mode} inp_{mode} inn_{mode} vdd_{mode} 0 clk_rx"]
        lines += ring_load(mode)
        lines += [f".ic v({mode}_p0)=0 v({mode}_p4)={{vdd}}"]
    start, periods = 8e-9, 4
    stop = start + (periods + 1) * PERIOD
    control = [".control", "set num_threads=1", f"tran 5p {stop:.6e} 0 10p",
               "let half = v(vdd)[0]/2"]
    for mode in ("long", "short"):
        for side in ("p", "n"):
            node = f"in{side}_{mode}"
            control += measure_lines("t1", f"when v({node})=$&half rise=1 td={start:.4e}")
            control += measure_lines("th", f"when v({node})=$&half fall=1 td={start:.4e}")
            control += measure_lines("t2", f"when v({node})=$&half rise={periods + 1} "
                                     f"td={start:.4e}")
            control += measure_lines("vmax", f"max v({node}) from={start:.4e} to={stop:.4e}",
                                     IMPOSSIBLE_LEVEL)
            control += measure_lines("vmin", f"min v({node}) from={start:.4e} to={stop:.4e}",
                                     IMPOSSIBLE_LEVEL)
            control += [
                "if th < t1", f"let th = th + (t2 - t1)/{periods}", "end",
                f"let duty = (th - t1)/((t2 - t1)/{periods})*100",
                f"let freq = {periods}/(t2 - t1)/1e6",
                "let swing = (vmax - vmin)/v(vdd)[0]*100",
                f"echo \"duty_{mode}_{side}_pct = $&duty\"",
                f"echo \"freq_{mode}_{side}_mhz = $&freq\"",
                f"echo \"swing_{mode}_{side}_pct = $&swing\""]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def clk_idle_deck():
    """clk_rx after the forwarded clock stops, with both terminated pads at 0 V.

    A second ring whose injection gates are held at 0 V runs beside the one that clk_rx drives,
    at the same code, so the free-running shift of the idle state reads directly.
    """
    burst = 6
    lines = ["clk_rx with no forwarded clock", "",
             "Vdd vdd 0 {vdd}", "Rterm_on term_long vdd 1k", "",
             "* DAC code pins, set from the control block"]
    for k in range(8):
        lines += [f"Vcode{k} code{k}_s 0 0", f"Rcode{k} code{k}_s code{k} 1k"]
    codes = " ".join(f"code{k}" for k in range(8))
    lines += ["", "* clock pair that stops, then both pads at 0 V through their terminations"]
    lines += clock_pair_sources("idle", "long", stop_after=burst)
    lines += ["Vs_idle vdd vdd_rx 0",
              "Xrx rxp_idle rxn_idle inp_idle inn_idle vdd_rx 0 clk_rx"]
    lines += ring_load("idle", "vdd_ring", codes)
    lines += ["Vs_ring vdd vdd_ring 0", ".ic v(idle_p0)=0 v(idle_p4)={vdd}", "",
              "* reference ring with both injection gates at 0 V",
              "Vgate gate_s 0 0", "Rgatep gate_s inp_ref 100", "Rgaten gate_s inn_ref 100"]
    lines += ring_load("ref", "vdd", codes)
    lines += [".ic v(ref_p0)=0 v(ref_p4)={vdd}", ""]
    stopped = 0.3e-9 + burst * PERIOD
    settle = stopped + 10e-9
    control = [".control", "set num_threads=1", "",
               "* clk_rx from the operating point with both pads at 0 V",
               "op", "let vdd_now = v(vdd)", "set vhigh = \"$&vdd_now\"",
               "let outp = v(inp_idle)", "let outn = v(inn_idle)",
               "let irx = i(vs_idle)*1e6",
               "echo \"op_outp_v = $&outp\"", "echo \"op_outn_v = $&outn\"",
               "echo \"op_supply_ua = $&irx\""]
    for code in (0, 255):
        control += ["", f"* code {code}"]
        for k in range(8):
            level = "$vhigh" if (code >> k) & 1 else "0"
            control.append(f"alter vcode{k} dc = {level}")
        # about seven periods of the slowest ring at code 0 (138 MHz at ss, 1.71 V, -40 C)
        stop = settle + (8 / 150e6 if code == 0 else 12 / 600e6)
        control += [f"tran 10p {stop:.6e} 0 20p", "let half = v(vdd)[0]/2"]
        for name, node in (("held_outp", "v(inp_idle)"), ("held_outn", "v(inn_idle)"),
                           ("held_supply", "i(vs_idle)")):
            control += measure_lines(name, f"avg {node} from={settle:.4e} to={stop:.4e}",
                                     IMPOSSIBLE_LEVEL)
        control += ["let held_ua = held_supply*1e6"]
        for ring in ("idle", "ref"):
            control += measure_lines(f"ta_{ring}", f"when v({ring}_p0)=$&half rise=1 "
                                     f"td={settle:.4e}")
            control += measure_lines(f"tb_{ring}", f"when v({ring}_p0)=$&half rise=4 "
                                     f"td={settle:.4e}")
        control += ["let f_idle = 3/(tb_idle - ta_idle)/1e6",
                    "let f_ref = 3/(tb_ref - ta_ref)/1e6",
                    "let shift = (f_idle - f_ref)/f_ref*100",
                    f"echo \"ring_idle_{code}_mhz = $&f_idle\"",
                    f"echo \"ring_gates_low_{code}_mhz = $&f_ref\"",
                    f"echo \"ring_shift_{code}_pct = $&shift\"",
                    f"echo \"held_outp_{code}_v = $&held_outp\"",
                    f"echo \"held_outn_{code}_v = $&held_outn\"",
                    f"echo \"held_supply_{code}_ua = $&held_ua\""]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tx_driver_deck():
    """Effective resistance of the driver into a 50 ohm load, pulling up and down."""
    lines = ["tx_driver output resistance into 50 ohm", "", "Vdd vdd 0 {vdd}",
             "Rhi ctl_hi vdd 100", "Rlo ctl_lo 0 100"]
    for segments in (8, 2):
        enables = " ".join("ctl_hi" if k < segments else "ctl_lo" for k in range(8))
        for pull, level, load in (("up", "ctl_hi", "0"), ("down", "ctl_lo", "vdd")):
            name = f"{pull}{segments}"
            lines += [f"X{name} {level} {enables} pad_{name} vdd 0 tx_driver",
                      f"Rload_{name} pad_{name} {load} 50"]
    control = [".control", "set num_threads=1", "op", "let supply = v(vdd)"]
    for segments in (8, 2):
        control += [f"let rup = 50*(supply - v(pad_up{segments}))/v(pad_up{segments})",
                    f"let rdown = 50*v(pad_down{segments})/(supply - v(pad_down{segments}))",
                    f"echo \"rout_up_{segments}_ohm = $&rup\"",
                    f"echo \"rout_down_{segments}_ohm = $&rdown\""]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rx_pad_deck():
    """Termination resistance at the pad, and the pad's leakage with termination off."""
    lines = ["rx_pad termination", "", "Vdd vdd 0 {vdd}",
             "Ron ton vdd 1k", "Roff toff 0 1k"]
    for level in (0.4, 0.7):
        name = f"{int(level * 1000)}"
        lines += [f"Vpad_{name} pad_{name} 0 {level}",
                  f"Xon_{name} pad_{name} ton out_{name} vdd 0 rx_pad"]
    lines += ["Vpad_off pad_off 0 0.4", "Xoff pad_off toff out_off vdd 0 rx_pad"]
    control = [".control", "set num_threads=1", "op",
               "let r400 = -0.4/i(vpad_400)", "let r700 = -0.7/i(vpad_700)",
               "let leak = -i(vpad_off)*1e6",
               "echo \"term_400mv_ohm = $&r400\"", "echo \"term_700mv_ohm = $&r700\"",
               "echo \"off_leak_ua = $&leak\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def phase_mux_deck():
    """Tap to clock delay and duty cycle at phase 0, loaded by 17 deskew inputs."""
    edge = 100e-12
    start = 0.3e-9
    lines = ["phase_mux delay and duty cycle", "", "Vdd vdd 0 {vdd}",
             "* ring taps, 45 degrees apart, through a ring stage's source resistance"]
    for tap in range(8):
        delay = start + tap * PERIOD / 8
        lines += [f"Vp{tap} sp{tap} 0 PULSE({{vdd}} 0 {delay:.6e} {edge:.3e} {edge:.3e} "
                  f"{PERIOD / 2 - edge:.6e} {PERIOD:.6e})",
                  f"Rp{tap} sp{tap} p{tap} 1k"]
    lines += ["Rs0 s0 0 1k", "Rs1 s1 0 1k", "Rs2 s2 0 1k",
              "Xmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 clk clkb vdd 0 phase_mux",
              "* the deskew inputs of 17 lanes, 1.63 fF each",
              "Xlclk clk 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72",
              "Xlclkb clkb 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72"]
    begin = start + 3 * PERIOD - PERIOD / 4
    stop = begin + 5 * PERIOD
    control = [".control", "set num_threads=1", f"tran 2p {stop:.6e} 0 10p",
               "let half = v(vdd)[0]/2"]
    control += measure_lines("p0_rise", f"when v(p0)=$&half rise=1 td={begin:.4e}")
    control += measure_lines("clk_rise", "when v(clk)=$&half rise=1 td=p0_rise")
    control += measure_lines("p0_fall", f"when v(p0)=$&half fall=1 td={begin:.4e}")
    control += measure_lines("clk_fall", "when v(clk)=$&half fall=1 td=p0_fall")
    control += ["let trise = clk_rise - p0_rise", "let tfall = clk_fall - p0_fall"]
    for node in ("clk", "clkb"):
        control += measure_lines(f"{node}_a", f"when v({node})=$&half rise=1 td={begin:.4e}")
        control += measure_lines(f"{node}_h", f"when v({node})=$&half fall=1 td={node}_a")
        control += measure_lines(f"{node}_b", f"when v({node})=$&half rise=4 td={begin:.4e}")
        control += [f"let duty_{node} = ({node}_h - {node}_a)/(({node}_b - {node}_a)/3)*100",
                    f"echo \"duty_{node}_pct = $&duty_{node}\""]
    control += ["let rise_ps = trise*1e12", "let fall_ps = tfall*1e12",
                "echo \"delay_rise_ps = $&rise_ps\"", "echo \"delay_fall_ps = $&fall_ps\"",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# Benches: deck source, figures to read, limits as (min, max) with their source

SPEC = "specification"
ARCH = "architecture"
FUNCTION = "function"
BENCHES = {
    "ring": {
        "deck": "benches/ring.sp",
        "figures": {
            "fmin_mhz": [((None, 540), SPEC)],
            "fmax_mhz": [((660, None), SPEC), ((None, 1330), ARCH), ((720, None), ARCH)],
            "step_max_pct": [((None, 1.0), ARCH)],
        },
    },
    "deskew": {
        "deck": "benches/deskew.sp",
        "figures": {
            "step_min_ps": [((8, None), SPEC)],
            "step_max_ps": [((None, 25), SPEC)],
            "range_ps": [((260, None), SPEC), ((1050, None), ARCH)],
        },
    },
    "slicer": {
        "text": slicer_deck,
        "figures": {"resolution_errors": [((0, 0), ARCH)], "decision_max_ps": []},
    },
    "clk_rx": {
        "text": clk_rx_deck,
        "figures": dict(
            [(f"freq_{m}_{s}_mhz", [((595, 605), FUNCTION)]) for m in ("long", "short")
             for s in ("p", "n")]
            + [(f"duty_{m}_{s}_pct", []) for m in ("long", "short") for s in ("p", "n")]
            + [(f"swing_{m}_{s}_pct", [((90, None), ARCH)]) for m in ("long", "short")
               for s in ("p", "n")]),
    },
    "clk_idle": {
        "text": clk_idle_deck,
        "figures": dict(
            [(name, []) for name in ("op_outp_v", "op_outn_v", "op_supply_ua")]
            + [(f"{name}_{code}{unit}", []) for code in (0, 255) for name, unit in (
                ("held_outp", "_v"), ("held_outn", "_v"), ("held_supply", "_ua"),
                ("ring_idle", "_mhz"), ("ring_gates_low", "_mhz"), ("ring_shift", "_pct"))]),
    },
    "tx_driver": {
        "text": tx_driver_deck,
        "figures": {"rout_up_8_ohm": [], "rout_down_8_ohm": [],
                    "rout_up_2_ohm": [], "rout_down_2_ohm": []},
    },
    "rx_pad": {
        "text": rx_pad_deck,
        "figures": {"term_400mv_ohm": [], "term_700mv_ohm": [],
                    "off_leak_ua": []},
    },
    "phase_mux": {
        "text": phase_mux_deck,
        "figures": {"delay_rise_ps": [], "delay_fall_ps": [], "duty_clk_pct": [],
                    "duty_clkb_pct": []},
    },
}
# longest first, so the three workers finish together
ORDER = ("deskew", "ring", "clk_idle", "clk_rx", "slicer", "phase_mux", "tx_driver",
         "rx_pad")


# Drawn cells, simulated as their extraction in place of the schematic
def commit_label(folders):
    """HEAD, marked where the given folders differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    if not head:
        return "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *folders], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + (" with local changes" if changed else "")


DRAWN = {"ilo_ring": "signoff/ilo_ring.toml"}


def extraction(cell):
    """The cell's extracted netlist, from signoff's extraction of its layout."""
    result = subprocess.run(["signoff", "extract", DRAWN[cell], cell], cwd=ROOT,
                            capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not path.is_file():
        raise BenchError(f"extraction of {cell} failed: {result.stdout}{result.stderr}")
    return path


def cells_file(workdir):
    """Every circuit of the project in one file, as signoff hands them to a deck."""
    sources = sorted((ROOT / "circuits").glob("*.sp"))
    if not sources:
        raise BenchError("no circuits found")
    texts = []
    for source in sources:
        if source.stem in DRAWN:
            source = extraction(source.stem)
            log(f"crossed: {source.stem} runs as its extraction, {source.relative_to(ROOT)}")
        texts.append(source.read_text())
    path = workdir / "cells.spice"
    path.write_text("\n".join(texts) + "\n")
    return path


def run_one(bench, corner_name, workdir, pdk_root, cells):
    spec = BENCHES[bench]
    folder = workdir / corner_name / bench
    folder.mkdir(parents=True, exist_ok=True)
    if "deck" in spec:
        source = ROOT / spec["deck"]
        if not source.is_file():
            raise BenchError(f"{spec['deck']} is missing")
        text = source.read_text()
    else:
        text = spec["text"]()
    deck = folder / "run.sp"
    deck.write_text(assemble(text, header(CORNERS[corner_name], pdk_root), cells))
    (folder / ".spiceinit").write_text(SPICEINIT)
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    seconds = time.monotonic() - began
    failed = failed_measures(result.stdout + result.stderr)
    if failed:
        name, line = failed[0]
        raise BenchError(f"measure {name} failed in {deck} ({line}), see {folder / 'run.log'}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}, see {folder / 'run.log'}")
    try:
        figures = parse_figures(result.stdout, spec["figures"])
    except BenchError as error:
        raise BenchError(f"{error}, see {folder / 'run.log'}") from None
    return figures, seconds


def table(results, corners, benches):
    """Markdown table, a row a figure and a column a corner; a miss carries its limit."""
    lines = ["| Bench | Figure | " + " | ".join(corners) + " | Limit |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    misses = []
    for bench in benches:
        for figure, limits in BENCHES[bench]["figures"].items():
            cells = []
            for corner in corners:
                outcome = results.get((bench, corner))
                if isinstance(outcome, BenchError):
                    cells.append("failed")
                    continue
                value = outcome[0][figure]
                broken = [f"{limit_text(limit)} ({source})" for limit, source in limits
                          if not judge(value, limit)]
                cells.append(f"{value:.4g}" + (" (miss)" if broken else ""))
                misses += [f"{bench}.{figure} = {value:.4g} at {corner}, against {text}"
                           for text in broken]
            limit_texts = "; ".join(f"{limit_text(limit)} ({source})" for limit, source in limits)
            lines.append(f"| {bench} | {figure} | " + " | ".join(cells)
                         + f" | {limit_texts or 'none'} |")
    return lines, misses


def limit_text(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"exactly {low:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main():
    parser = argparse.ArgumentParser(description="Block benches at crossed corners")
    parser.add_argument("--corners", default=",".join(CROSSINGS),
                        help="corners to run, of " + ", ".join(CORNERS))
    parser.add_argument("--benches", default=",".join(ORDER),
                        help="benches to run, of " + ", ".join(ORDER))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (1 to 3)")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args()

    corners = [c for c in args.corners.split(",") if c]
    benches = [b for b in ORDER if b in args.benches.split(",")]
    unknown = [c for c in corners if c not in CORNERS]
    unknown += [b for b in args.benches.split(",") if b not in BENCHES]
    if unknown or not corners or not benches:
        raise SystemExit("crossed: unknown or empty corner or bench list " + " ".join(unknown))
    if not 1 <= args.jobs <= 3:
        raise SystemExit("crossed: --jobs must be 1 to 3")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("crossed: PDK_ROOT is not set")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = cells_file(workdir)

    # run every pair, longest benches first
    pairs = [(bench, corner) for bench in benches for corner in corners]
    results = {}

    def work(pair):
        bench, corner = pair
        log(f"crossed: {bench} at {corner} started")
        try:
            figures, seconds = run_one(bench, corner, workdir, pdk_root, cells)
        except BenchError as error:
            log(f"crossed: {bench} at {corner} FAILED: {error}")
            return pair, error
        log(f"crossed: {bench} at {corner} done in {seconds:.0f} s")
        return pair, (figures, seconds)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for pair, outcome in pool.map(work, pairs):
            results[pair] = outcome

    # report
    print("| Corner | Process | res, cap | vdd (V) | temp (C) |")
    print("|---|---|---|---|---|")
    for name in corners:
        corner = CORNERS[name]
        print(f"| {name} | {corner['process']} | {corner['res']} | {corner['vdd']} | "
              f"{corner['temp']} |")
    print()
    lines, misses = table(results, corners, benches)
    print("\n".join(lines))
    print()
    for miss in misses:
        print(f"MISS {miss}")
    failed = [f"{b} at {c}: {o}" for (b, c), o in results.items() if isinstance(o, BenchError)]
    for failure in failed:
        print(f"FAILED {failure}")
    print(f"crossed: {len(pairs) - len(failed)} of {len(pairs)} runs gave figures, "
          f"{len(misses)} misses")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
