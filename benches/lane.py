#!/usr/bin/env python3
"""Transistor lane bench"""

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1.0 / 600e6
UI = PERIOD / 2.0
T0 = 0.2e-9
EDGE = 50e-12
DATA_LAG = 100e-12
SOURCE_OHMS = 100
CONTROL_OHMS = 1000
LANES_SHARING_CLOCK = 16
EYE_THRESHOLD = 0.12
# ring search: run length and the two codes that set the slope
RING_RUN = 18e-9
RING_FIRST_CODES = (96, 160)
# deskew delays: the timed edge leaves the phase mux at 1.3 ns, and code 127 adds up to 4.1 ns;
# interpolating between codes 0, 64 and 127 misses codes 32 and 96 by about 2 ps at each corner
DESKEW_RUN = 6.5e-9
DESKEW_CODES = (0, 64, 127)
# pulse response: the tail kept after the isolated one
PULSE_TAIL_UI = 12
# clock path: the lane clock settled within 10 ns of the operating point at tt and ss_hot
CLOCK_RUN = 17e-9
CLOCK_SETTLE = 10e-9
CLOCK_PERIODS = 3
# characterisation runs side by side, each one ngspice process of one thread
CHARACTERISATION_WORKERS = 3
LANE_NAMES = ("v", "n1", "n2", "cp", "cn")
KLU_OPTION = ".option method=gear klu"
SPARSE_OPTION = ".option method=gear"
# largest time step of the lane decks, and of their second attempt
TRAN_STEP_TEXT = " 0 2.000e-11"
TRAN_STEP_RETRY_TEXT = " 0 1.000e-11"

MODES = {
    "long": {
        "route": "package/long_route.sp",
        "subckt": "long_route",
        "term_en": 1,
        "segments": 8,
    },
    "short": {
        "route": "package/short_route.sp",
        "subckt": "short_route",
        "term_en": 0,
        "segments": 2,
    },
}

# Stream seeds of victim and neighbours; different states give unrelated phases of PRBS7
VICTIM_STATE = 0x7F
NEIGHBOUR_STATES = (0x2D, 0x53)


def log(message):
    print(message, file=sys.stderr, flush=True)


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if name not in os.environ]
        if missing:
            raise SystemExit("lane: missing environment " + " ".join(missing)
                             + " (run through signoff sim or signoff run)")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.workdir = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.stand_ins = [c for c in os.environ.get("BENILO_STAND_IN", "").split(",") if c]
        if self.stand_ins:
            self.netlist = str(swap_in_stand_ins(Path(self.netlist), self.stand_ins, self.workdir))


def swap_in_stand_ins(netlist, cells, workdir):
    """Replace the named cells by behavioural stand-ins, for bring-up of the lane only."""
    kept, skipping = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    for cell in cells:
        source = ROOT / "benches" / "standin" / f"{cell}.sp"
        if not source.is_file():
            raise SystemExit(f"lane: no stand-in for {cell}")
        kept.append(f".include {source}")
    path = workdir / "cells_with_stand_ins.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


# Deck pieces

def pwl_from_levels(change_times, levels, initial, vdd, edge=EDGE):
    """PWL points for a full-swing signal that moves to levels[i] at change_times[i]."""
    points = [(0.0, initial * vdd)]
    current = initial
    for time, level in zip(change_times, levels):
        if level == current:
            continue
        points.append((time, current * vdd))
        points.append((time + edge, level * vdd))
        current = level
    body = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return "PWL(" + body + ")"


def split_even_odd(serial):
    serial = np.asarray(serial)
    if len(serial) % 2:
        serial = serial[:-1]
    return serial[0::2], serial[1::2]


def data_sources(name, serial, vdd):
    """Bench sources for one tx_mux: even and odd halves, launched after each clk fall."""
    even, odd = split_even_odd(serial)
    changes = [T0 + m * PERIOD + PERIOD / 2 + DATA_LAG for m in range(len(even))]
    lines = [
        f"Vde_{name} de_{name}_s 0 " + pwl_from_levels(changes, even, int(even[0]), vdd),
        f"Rde_{name} de_{name}_s de_{name} {SOURCE_OHMS}",
        f"Vdo_{name} do_{name}_s 0 " + pwl_from_levels(changes, odd, int(odd[0]), vdd),
        f"Rdo_{name} do_{name}_s do_{name} {SOURCE_OHMS}",
    ]
    return lines + latch_state(name, int(even[0]), int(odd[0]), vdd)


def constant_sources(name, even_level, odd_level, vdd):
    return [
        f"Vde_{name} de_{name}_s 0 {even_level * vdd}",
        f"Rde_{name} de_{name}_s de_{name} {SOURCE_OHMS}",
        f"Vdo_{name} do_{name}_s 0 {odd_level * vdd}",
        f"Rdo_{name} do_{name}_s do_{name} {SOURCE_OHMS}",
    ] + latch_state(name, even_level, odd_level, vdd)


def latch_state(name, even_level, odd_level, vdd):
    """Initial state of the latches of a tx_mux, holding its first even and odd bits.

    With the TX clock low at time 0 the odd latch is closed, and its state at the operating point
    is whatever the solver finds: at ff_cold it held a one even with a .nodeset, and the victim
    sat at a high level whose skin-effect tail took more than ten bits to fade. An .ic holds the
    node during the operating point only. The latch's inner node xe or xo holds the complement
    of its bit.
    """
    return [f".ic v(xmux_{name}.xe)={(1 - even_level) * vdd:.4f} "
            f"v(xmux_{name}.xo)={(1 - odd_level) * vdd:.4f}"]


def tx_clock_sources(vdd):
    high = PERIOD / 2 - EDGE
    return [
        f"Vtxclk txclk_s 0 PULSE(0 {vdd} {T0:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rtxclk txclk_s txclk 25",
        f"Vtxclkb txclkb_s 0 PULSE({vdd} 0 {T0:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rtxclkb txclkb_s txclkb 25",
    ]


def control_bits(prefix, value, width):
    """Static code pins, each through its own resistor to the high or low level."""
    nodes, lines = [], []
    for bit in range(width):
        node = f"{prefix}{bit}"
        level = "ctl_hi" if (value >> bit) & 1 else "0"
        lines.append(f"R{node} {node} {level} {CONTROL_OHMS}")
        nodes.append(node)
    return nodes, lines


def transmitter(name, supply, segments):
    enables = " ".join("ctl_hi_en" if k < segments else "0" for k in range(8))
    return [
        f"Xmux_{name} de_{name} do_{name} txclk txclkb ser_{name} {supply} 0 tx_mux",
        f"Xdrv_{name} ser_{name} {enables} tx_{name} {supply} 0 tx_driver",
    ]


def deck_prologue(corner, title, mode):
    route = ROOT / MODES[mode]["route"]
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {route}",
        KLU_OPTION,
        f"Vctl ctl_hi 0 {corner.vdd}",
        "Ren ctl_hi_en ctl_hi 100",
    ]


def deck_epilogue(stop, save, wavefile):
    return [
        f".tran 2p {stop:.6e}{TRAN_STEP_TEXT}",
        ".save " + " ".join(save),
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {wavefile} " + " ".join(save),
        ".endc",
        ".end",
    ]


def ngspice(corner, stem, lines):
    """Run a deck under KLU; where KLU gives up, again with half the largest time step, and last
    under Sparse 1.3.

    KLU is about twice as fast as Sparse 1.3 on the lane, but at ff_cold it stopped on a time step
    too small at one point of a run, where the same deck with a 10 ps largest step runs through.
    """
    deck = corner.workdir / f"{stem}.sp"
    logfile = corner.workdir / f"{stem}.log"
    text = "\n".join(lines) + "\n"
    attempts = [("klu", text)]
    if TRAN_STEP_TEXT in text:
        attempts.append(("klu, 10 ps step", text.replace(TRAN_STEP_TEXT, TRAN_STEP_RETRY_TEXT)))
    attempts.append(("sparse", text.replace(KLU_OPTION, SPARSE_OPTION)))
    for number, (solver, body) in enumerate(attempts, 1):
        deck.write_text(body)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.workdir,
                                capture_output=True, text=True)
        logfile.write_text(result.stdout + result.stderr)
        if result.returncode == 0:
            return result.stdout
        logfile.rename(corner.workdir / f"{stem}.attempt{number}.log")
        log(f"lane: ngspice gave up on {stem} under {solver} (exit {result.returncode}), "
            f"its log kept as {stem}.attempt{number}.log")
    raise SystemExit(f"lane: ngspice failed on {deck}, see {logfile}")


def run_ngspice(corner, stem, lines, wavefile, names):
    ngspice(corner, stem, lines)
    return measure.read_wrdata(corner.workdir / wavefile, names)


def lane_clock_load(farads):
    """The deskew inputs of sixteen more lanes, as kit MIM capacitors."""
    side = math.sqrt(max(farads, 1e-15) / 2.0e-15)
    return [
        f"Xload_clk lclk 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
        f"Xload_clkb lclkb 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
    ]


def slicers(ref_volts):
    return [
        f"Vref ref_s 0 {ref_volts:.4f}",
        "Rref ref_s ref 2000",
        "Xref_decap ref 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        "Xse rxin ref sclk se_p se_n vdd_lane 0 slicer",
        "Xso rxin ref sclkb so_p so_n vdd_lane 0 slicer",
        # next stage of each slicer output, a deserialiser input
        "Xld_ep se_p 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        "Xld_en se_n 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        "Xld_op so_p 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        "Xld_on so_n 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
    ]


def supplies(vdd):
    return [f"Vlane vdd_lane 0 {vdd}", f"Vclk vdd_clk 0 {vdd}", f"Vagg vdd_agg 0 {vdd}"]


def route_line(mode):
    return (f"Xroute tx_v rx_v tx_n1 rx_n1 tx_n2 rx_n2 tx_cp rx_cp tx_cn rx_cn "
            f"{MODES[mode]['subckt']}")


def transmit_all(vdd, victim, neighbours, segments, driven=LANE_NAMES):
    """Victim, both neighbours and the clock pair, each through tx_mux and tx_driver.

    A lane left out of driven is idle, and its near end sees 50 ohm to ground in place of its
    quiet driver, to keep characterisation runs short.
    """
    lines = tx_clock_sources(vdd)
    streams = {"v": victim, "n1": neighbours[0], "n2": neighbours[1]}
    supply = {"v": "vdd_lane", "n1": "vdd_agg", "n2": "vdd_agg", "cp": "vdd_clk", "cn": "vdd_clk"}
    for name in LANE_NAMES:
        if name not in driven:
            lines.append(f"Ridle_{name} tx_{name} 0 50")
            continue
        if name in streams:
            stream = streams[name]
            lines += data_sources(name, stream, vdd) if stream is not None \
                else constant_sources(name, 0, 0, vdd)
        else:
            lines += constant_sources(name, 1, 0, vdd) if name == "cp" else constant_sources(name, 0, 1, vdd)
        lines += transmitter(name, supply[name], segments)
    return lines


def far_end(mode):
    term = MODES[mode]["term_en"]
    return [
        "Rterm term " + ("ctl_hi" if term else "0") + f" {CONTROL_OHMS}",
        "Xpad_v rx_v term rxin vdd_lane 0 rx_pad",
        "Xpad_n1 rx_n1 term n1_rx vdd_agg 0 rx_pad",
        "Xpad_n2 rx_n2 term n2_rx vdd_agg 0 rx_pad",
        "Xpad_cp rx_cp term cp_rx vdd_clk 0 rx_pad",
        "Xpad_cn rx_cn term cn_rx vdd_clk 0 rx_pad",
    ]


CLOCK_RECEIVER = "Xclkrx cp_rx cn_rx injp injn vdd_clk 0 clk_rx"


def receive_clock(dac_code, phase, deskew_code, lane_load_farads):
    lines = [CLOCK_RECEIVER]
    lines += ring_with_mux(dac_code, phase, lane_load_farads)
    code, code_lines = control_bits("dsk", deskew_code, 7)
    lines += code_lines
    lines.append(f"Xdsk lclk lclkb {' '.join(code)} sclk sclkb vdd_lane 0 deskew")
    return lines


def ring_with_mux(dac_code, phase, lane_load_farads):
    dac, lines = control_bits("dac", dac_code, 8)
    lines.append(f"Xdac {' '.join(dac)} ibias vdd_clk 0 ring_dac")
    lines.append("Xring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd_clk 0 ilo_ring")
    select, select_lines = control_bits("sel", phase, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(lane_load_farads)
    return lines


def link_deck(corner, mode, title, victim, neighbours, driven=LANE_NAMES):
    """Deck lines from the title to the far-end pads: transmitters, route and five rx_pads."""
    lines = deck_prologue(corner, title, mode) + supplies(corner.vdd)
    lines += transmit_all(corner.vdd, victim, neighbours, MODES[mode]["segments"], driven=driven)
    lines.append(route_line(mode))
    return lines + far_end(mode)


def lane_deck(corner, mode, title, victim, neighbours, codes, stop, save, wavefile):
    lines = link_deck(corner, mode, title, victim, neighbours)
    lines += receive_clock(codes["dac"], codes["phase"], codes["deskew"], codes["load"])
    lines += slicers(codes["ref"])
    lines += deck_epilogue(stop, save, wavefile)
    return lines


# Characterisation

def rising_times(time, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_sources(prefix, value, width, vdd):
    """Code pins from their own sources, so a control loop can alter them between runs."""
    nodes, lines = [], []
    for bit in range(width):
        node = f"{prefix}{bit}"
        level = vdd if (value >> bit) & 1 else 0.0
        lines += [f"V{node} {node}_s 0 DC {level}", f"R{node} {node}_s {node} {CONTROL_OHMS}"]
        nodes.append(node)
    return nodes, lines


def alter_code(prefix, width, vector, vdd):
    """Control lines that set code pins from the value of a control vector."""
    lines = []
    for bit in range(width):
        lines.append(f"let level = {vdd} * (floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)}))")
        lines.append(f"alter V{prefix}{bit} dc = $&level")
    return lines


def run_control(corner, stem, lines):
    """Run a deck whose control block echoes result lines, and return those lines."""
    stdout = ngspice(corner, stem, lines)
    return [line.split() for line in stdout.splitlines() if line.startswith("result ")]


def search_dac_code(corner, load):
    """Secant search, in one ngspice session, for the code whose ring runs nearest 600 MHz.

    Two codes give the slope of frequency against code, two secant steps from there land
    within a code of 600 MHz on this near-linear DAC, and one more run measures the code on
    the far side of 600 MHz, so the choice is bracketed.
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
               "let ca = 0", "let cb = 0", "let cc = 0", "let cd = 0", "let ce = 0",
               "let fa = 0", "let fb = 0", "let fc = 0", "let fd = 0", "let fe = 0",
               "let slope = 0", f"let ca = {RING_FIRST_CODES[0]}"]
    control += measure_code("ca", "fa")
    control += [f"let cb = {RING_FIRST_CODES[1]}"] + measure_code("cb", "fb")
    control += ["let slope = (fb - fa) / (cb - ca)",
                f"let cc = floor(cb + ({target} - fb) / slope + 0.5)"] + clamp("cc")
    control += measure_code("cc", "fc")
    control += [f"let cd = floor(cc + ({target} - fc) / slope + 0.5)"] + clamp("cd")
    control += ["if cd = cc", f"if fc < {target}", "let cd = cc + 1", "else", "let cd = cc - 1",
                "end", "end"] + clamp("cd")
    control += measure_code("cd", "fd")
    control += ["let ce = cd + 1", f"if fd > {target}", "let ce = cd - 1", "end"] + clamp("ce")
    # the code on the far side is often the third one measured already
    control += ["if ce <> cc"] + measure_code("ce", "fe") + ["end"]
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


def deskew_delays(corner, codes, load):
    """Delay of deskew against code, its input through phase_mux, in one ngspice session."""
    half = corner.vdd / 2
    lines = deck_prologue(corner, "deskew delay against code", "long") + supplies(corner.vdd)
    # tap 0 falls once and then rises once, its complement the other way, so the timed edge
    # follows a settled one and a delay longer than a period is not ambiguous
    vdd = corner.vdd
    for tap in range(8):
        if tap == 0:
            source = f"PWL(0 {vdd} 0.3n {vdd} 0.36n 0 1.3n 0 1.36n {vdd})"
        elif tap == 4:
            source = f"PWL(0 0 0.3n 0 0.36n {vdd} 1.3n {vdd} 1.36n 0)"
        else:
            source = f"DC {0 if tap < 4 else vdd}"
        lines.append(f"Vtap{tap} tap{tap}_s 0 {source}")
        lines.append(f"Rtap{tap} tap{tap}_s p{tap} 200")
    select, select_lines = control_bits("sel", 0, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(load)
    bits, bit_lines = code_sources("dsk", 0, 7, corner.vdd)
    lines += bit_lines
    lines += ["Vdin din 0 0.4", "Vdref dref 0 0.37",
              f"Xdsk lclk lclkb {' '.join(bits)} sclk sclkb vdd_lane 0 deskew",
              "Xse din dref sclk se_p se_n vdd_lane 0 slicer",
              "Xso din dref sclkb so_p so_n vdd_lane 0 slicer"]
    control = [".control", "set num_threads=1"]
    for code in codes:
        control += [f"let code = {code}"] + alter_code("dsk", 7, "code", corner.vdd) + [
            f"tran 5p {DESKEW_RUN:.3e} 0 10p",
            "let delay = -1",
            f"meas tran delay trig v(lclk) val={half} rise=1 targ v(sclk) val={half} rise=1",
            "echo result $&code $&delay",
        ]
    control += [".endc", ".end"]
    delays = {}
    for _, code, delay in run_control(corner, "deskew_char", lines + control):
        if float(delay) <= 0:
            raise SystemExit(f"lane: deskew code {code} gives no output edge")
        delays[int(float(code))] = float(delay)
    if sorted(delays) != sorted(codes):
        raise SystemExit("lane: deskew characterisation returned codes " + str(sorted(delays)))
    return delays


def interpolate_delay(delays, code):
    codes = sorted(delays)
    return float(np.interp(code, codes, [delays[c] for c in codes]))


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean / (2 * np.pi) * period) % period)


def bench_slicer_clocks(vdd):
    """Slicer clocks from the bench, for the pulse response run only."""
    high = PERIOD / 2 - EDGE
    delay = T0 + PERIOD / 4
    return [
        f"Vsclk sclk_s 0 PULSE(0 {vdd} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rsclk sclk_s sclk 50",
        f"Vsclkb sclkb_s 0 PULSE({vdd} 0 {delay:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rsclkb sclkb_s sclkb 50",
    ]


def pulse_response(corner, mode):
    """The victim's pulse response at the slicer input, and the PRBS7 eye it gives by superposition.

    The victim sends one isolated one after zeros held since the operating point, so its baseline
    has settled; a pulse after a run of ones would carry the slow tail of the route's skin cells.
    The other lines idle, and both slicers load rxin, clocked from the bench.
    """
    stem = "pulse_char"
    lead = 4
    pattern = np.array([0] * lead + [1] + [0] * (PULSE_TAIL_UI + 1), dtype=np.uint8)
    stop = T0 + PERIOD + (len(pattern) - 1) * UI
    save = ["v(rxin)"]
    lines = link_deck(corner, mode, "data pulse response", pattern, (None, None), driven=("v",))
    lines += bench_slicer_clocks(corner.vdd) + slicers(0.37)
    lines += deck_epilogue(stop, save, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    time = wave["time"]

    def at(seconds):
        return np.interp(seconds, time, wave["v(rxin)"])

    start = T0 + PERIOD
    low = at(start + (lead - 2) * UI)
    span = np.arange(0, PULSE_TAIL_UI * UI, UI / 64)
    pulse = at(start + lead * UI + span) - low
    return superposed_eye(span, pulse, low)


def superposed_eye(span, pulse, low):
    """PRBS7 eye at the slicer input, built from a pulse response launched at time 0."""
    bits = measure.prbs7(254)
    grid = np.arange(0, (len(bits) + 12) * UI, UI / 64)
    superposed = np.full(grid.shape, low)
    for index in np.nonzero(bits)[0]:
        superposed += np.interp(grid - index * UI, span, pulse, left=0.0, right=0.0)
    return measure.eye_scan(grid, superposed, bits, 0.0, UI, np.arange(0, 4 * UI, UI / 64),
                            EYE_THRESHOLD)


def clock_path(corner, mode, dac_code, load):
    """Lane clock at phase 0, and the ring taps, against the TX clock once the ring has locked.

    The clock pair runs through its transmitters, the route, rx_pad, clk_rx, the ring and the
    phase mux. The deskew is left out and its input stands as one more lane's clock load, since
    its delay against code comes from deskew_delays.
    """
    stem = "clock_char"
    stop = T0 + CLOCK_RUN
    save = ["v(lclk)"] + [f"v(p{k})" for k in range(8)]
    lines = link_deck(corner, mode, "clock path latency", None, (None, None),
                      driven=("cp", "cn"))
    lines.append(CLOCK_RECEIVER)
    lines += ring_with_mux(dac_code, 0, load + DESKEW_INPUT_FARADS)
    lines += deck_epilogue(stop, save, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    time = wave["time"]

    settle = T0 + CLOCK_SETTLE
    tx_edge = T0 + EDGE / 2
    lclk = rising_times(time, wave["v(lclk)"], corner.vdd / 2)
    lclk = lclk[lclk > settle]
    periods = np.diff(lclk)
    if len(periods) < CLOCK_PERIODS:
        raise SystemExit(f"lane: the lane clock has {len(lclk)} edges after {settle * 1e9:.0f} ns")
    if np.max(np.abs(periods / PERIOD - 1)) > 0.02:
        raise SystemExit("lane: the ring does not lock to the forwarded clock (lane clock "
                         f"periods {periods.min() * 1e12:.0f} to {periods.max() * 1e12:.0f} ps)")
    offset = circular_mean(lclk - tx_edge, PERIOD)
    taps = []
    for k in range(8):
        edges = rising_times(time, wave[f"v(p{k})"], corner.vdd / 2)
        taps.append(circular_mean(edges[edges > settle] - tx_edge, PERIOD))
    spacing = [(taps[k] - taps[0]) % PERIOD for k in range(8)]
    return offset, spacing


def choose_timing(sample_delay, clock_offset, spacing, delays):
    """Phase and deskew code that put a slicer clock edge on the data eye centre.

    clock_offset is the lane clock at phase 0 after the TX clock edge, spacing holds the later
    taps against tap 0, and delays the deskew's lane clock to slicer clock delay against code.
    Of the settings within half a deskew step of the centre, the code nearest mid-range wins,
    which leaves the deskew room either way; with none that close, the smallest error wins.
    """
    tx_edge = EDGE / 2
    half_step = (interpolate_delay(delays, 127) - interpolate_delay(delays, 0)) / 127 / 2
    settings = []
    for phase in range(8):
        for code in range(128):
            arrival = tx_edge + clock_offset + spacing[phase] + interpolate_delay(delays, code)
            error = (arrival - sample_delay + UI / 2) % UI - UI / 2
            settings.append((abs(error), abs(code - 64), phase, code, error))
    close = [s for s in settings if s[0] < half_step]
    if close:
        best = min(close, key=lambda s: (s[1], round(s[0] * 1e14), s[2]))
    else:
        best = min(settings)
    return best[2], best[3], best[4]


def characterise(corner, mode):
    """The four characterisation runs, each its own ngspice process.

    The DAC search, the deskew delays and the pulse response do not depend on each other and run
    side by side; the clock path needs the DAC code and starts when the search ends, beside the
    other two.
    """
    with ThreadPoolExecutor(max_workers=CHARACTERISATION_WORKERS) as pool:
        if "ilo_ring" in corner.stand_ins:
            search = None
        else:
            search = pool.submit(search_dac_code, corner, LANE_LOAD_FARADS)
        deskew = pool.submit(deskew_delays, corner, DESKEW_CODES, LANE_LOAD_FARADS)
        pulse = pool.submit(pulse_response, corner, mode)
        dac_code, free_running = search.result() if search else (128, 1.0 / PERIOD)
        clock = pool.submit(clock_path, corner, mode, dac_code, LANE_LOAD_FARADS)
        delays, scan = deskew.result(), pulse.result()
        offset, spacing = clock.result()
    log(f"lane: DAC code {dac_code}, free-running {free_running / 1e6:.1f} MHz")
    log("lane: deskew delays " + ", ".join(f"{c}: {d * 1e12:.0f} ps" for c, d in delays.items()))
    log(f"lane: eye centre {scan['centre'] * 1e12:.0f} ps after launch, width "
        f"{scan['width_ui']:.2f} UI by superposition of the pulse response")
    log(f"lane: lane clock {offset * 1e12:.0f} ps after the TX clock, taps "
        + " ".join(f"{s * 1e12:.0f}" for s in spacing) + " ps")
    return dac_code, free_running, delays, scan, offset, spacing


# Whole lane

# The lane clock settles within 10 ns of the operating point; 24 bits are 20 ns
SETTLE_BITS = 24
COMPARED_BITS = 134
# Deskew in (or inb) pin of a lane, 1.63 fF at tt; phase_mux holds the wire to sixteen more
DESKEW_INPUT_FARADS = 1.63e-15
LANE_LOAD_FARADS = 16 * DESKEW_INPUT_FARADS


def run_lane(corner, mode, codes):
    total = SETTLE_BITS + COMPARED_BITS + 6
    total += total % 2
    victim = measure.prbs7(total, VICTIM_STATE)
    neighbours = tuple(measure.prbs7(total, state) for state in NEIGHBOUR_STATES)
    stop = T0 + PERIOD + (total - 2) * UI
    save = ["v(rxin)", "v(sclk)", "v(sclkb)", "v(se_p)", "v(se_n)", "v(so_p)", "v(so_n)",
            "v(tx_n1)", "v(tx_n2)", "i(vlane)", "i(vclk)"]
    stem = f"lane_{mode}"
    lines = lane_deck(corner, mode, f"{mode}-route lane, PRBS7 with both neighbours", victim,
                      neighbours, codes, stop, save, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    time = wave["time"]
    vdd = corner.vdd

    even_times, even_bits = measure.sample_slicer(time, wave["v(sclk)"], wave["v(se_p)"],
                                                  wave["v(se_n)"], vdd, UI)
    odd_times, odd_bits = measure.sample_slicer(time, wave["v(sclkb)"], wave["v(so_p)"],
                                                wave["v(so_n)"], vdd, UI)
    times, bits = measure.merge_streams(even_times, even_bits, odd_times, odd_bits)
    start = T0 + PERIOD + SETTLE_BITS * UI
    window = times > start
    received = bits[window]
    errors, checked, shift = measure.align_and_count(received, victim, SETTLE_BITS + 16)
    stop_window = times[window][-1]
    log(f"lane: {checked} bits compared from {start * 1e9:.1f} ns at shift {shift}, {errors} errors")

    edges = 0
    for name in ("v(tx_n1)", "v(tx_n2)"):
        level = 0.5 * (np.percentile(wave[name], 5) + np.percentile(wave[name], 95))
        edges += measure.count_edges(time, wave[name], level, start, stop_window)
    window_bits = (stop_window - start) / UI
    lane_energy = measure.energy_pj_per_bit(time, -wave["i(vlane)"], vdd, start, stop_window,
                                            window_bits)
    clock_energy = measure.energy_pj_per_bit(time, -wave["i(vclk)"], vdd, start, stop_window,
                                             window_bits)
    width = measure.eye_width_ui(time, wave["v(rxin)"], victim, T0 + PERIOD, UI, EYE_THRESHOLD)
    return {
        "bit_errors": errors,
        "bits_checked": checked,
        "aggressor_edges": edges,
        "eye_width_ui": width,
        "energy_pj_per_bit": lane_energy + clock_energy / LANES_SHARING_CLOCK,
        "energy_lane_pj_per_bit": lane_energy,
        "energy_clock_pj_per_bit": clock_energy,
    }


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit("usage: lane.py long|short")
    mode = sys.argv[1]
    corner = Corner()
    log(f"lane: {mode} route at {corner.name}, {corner.vdd} V")
    if corner.stand_ins:
        log("lane: behavioural stand-ins for " + ", ".join(corner.stand_ins))

    dac_code, free_running, delays, scan, offset, spacing = characterise(corner, mode)
    phase, code, error = choose_timing(scan["centre"], offset, spacing, delays)
    codes = {"dac": dac_code, "phase": phase, "deskew": code, "load": LANE_LOAD_FARADS,
             "ref": scan["ref"]}
    log(f"lane: phase {phase}, deskew code {code}, placement error {error * 1e12:.1f} ps, "
        f"ref {scan['ref']:.3f} V")

    figures = run_lane(corner, mode, codes)
    figures.update({
        "behavioural_blocks": len(corner.stand_ins),
        "dac_code": dac_code,
        "phase_code": phase,
        "deskew_code": code,
        "ref_mv": scan["ref"] * 1e3,
        "free_running_mhz": free_running / 1e6,
        "superposed_eye_width_ui": scan["width_ui"],
    })
    summary = dict(figures, mode=mode, corner=corner.name, ui=UI, t_first=T0 + PERIOD,
                   eye_centre=scan["centre"], settle=T0 + PERIOD + SETTLE_BITS * UI,
                   wavefile=f"lane_{mode}.txt")
    (corner.workdir / f"lane_{mode}.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
