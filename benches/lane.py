#!/usr/bin/env python3
"""Transistor lane bench"""

import json
import math
import os
import subprocess
import sys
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


def data_sources(name, serial, vdd, supply_node="0"):
    """Bench sources for one tx_mux: even and odd halves, launched after each clk fall."""
    even, odd = split_even_odd(serial)
    changes = [T0 + m * PERIOD + PERIOD / 2 + DATA_LAG for m in range(len(even))]
    lines = [
        f"Vde_{name} de_{name}_s 0 " + pwl_from_levels(changes, even, int(even[0]), vdd),
        f"Rde_{name} de_{name}_s de_{name} {SOURCE_OHMS}",
        f"Vdo_{name} do_{name}_s 0 " + pwl_from_levels(changes, odd, int(odd[0]), vdd),
        f"Rdo_{name} do_{name}_s do_{name} {SOURCE_OHMS}",
    ]
    return lines


def constant_sources(name, even_level, odd_level, vdd):
    return [
        f"Vde_{name} de_{name}_s 0 {even_level * vdd}",
        f"Rde_{name} de_{name}_s de_{name} {SOURCE_OHMS}",
        f"Vdo_{name} do_{name}_s 0 {odd_level * vdd}",
        f"Rdo_{name} do_{name}_s do_{name} {SOURCE_OHMS}",
    ]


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
        ".option method=gear",
        f"Vctl ctl_hi 0 {corner.vdd}",
        "Ren ctl_hi_en ctl_hi 100",
    ]


def deck_epilogue(stop, save, wavefile, step=20e-12):
    return [
        f".tran 2p {stop:.6e} 0 {step:.3e}",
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


def run_ngspice(corner, stem, lines, wavefile, names):
    deck = corner.workdir / f"{stem}.sp"
    deck.write_text("\n".join(lines) + "\n")
    logfile = corner.workdir / f"{stem}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.workdir,
                            capture_output=True, text=True)
    logfile.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"lane: ngspice failed on {deck} (exit {result.returncode}), see {logfile}")
    return measure.read_wrdata(corner.workdir / wavefile, names)


# Receive chain shared by every deck that has the clock path

def ring_block(dac_code, supply):
    nodes, lines = control_bits("dac", dac_code, 8)
    lines.append(f"Xdac {' '.join(nodes)} ibias {supply} 0 ring_dac")
    return lines


def clock_path(corner, mode, dac_code, phase, deskew_code, lane_load_farads):
    term = MODES[mode]["term_en"]
    lines = ["Rterm term " + ("ctl_hi" if term else "0") + f" {CONTROL_OHMS}"]
    lines += [
        "Xpad_cp rx_cp term cp_rx vdd_clk 0 rx_pad",
        "Xpad_cn rx_cn term cn_rx vdd_clk 0 rx_pad",
        "Xclkrx cp_rx cn_rx injp injn vdd_clk 0 clk_rx",
    ]
    lines += ring_block(dac_code, "vdd_clk")
    lines.append("Xring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd_clk 0 ilo_ring")
    select, select_lines = control_bits("sel", phase, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(lane_load_farads)
    code, code_lines = control_bits("dsk", deskew_code, 7)
    lines += code_lines
    lines.append(f"Xdsk lclk lclkb {' '.join(code)} sclk sclkb vdd_lane 0 deskew")
    return lines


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


def transmit_all(vdd, victim, neighbours, segments, clock_running=True):
    """Victim, both neighbours and the clock pair, each through tx_mux and tx_driver."""
    lines = tx_clock_sources(vdd)
    lines += data_sources("v", victim, vdd) if victim is not None else constant_sources("v", 0, 0, vdd)
    for index, stream in enumerate(neighbours, start=1):
        name = f"n{index}"
        lines += data_sources(name, stream, vdd) if stream is not None else constant_sources(name, 0, 0, vdd)
    if clock_running:
        lines += constant_sources("cp", 1, 0, vdd) + constant_sources("cn", 0, 1, vdd)
    else:
        lines += constant_sources("cp", 0, 0, vdd) + constant_sources("cn", 0, 0, vdd)
    lines += transmitter("v", "vdd_lane", segments)
    lines += transmitter("n1", "vdd_agg", segments) + transmitter("n2", "vdd_agg", segments)
    lines += transmitter("cp", "vdd_clk", segments) + transmitter("cn", "vdd_clk", segments)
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


def receive_clock(dac_code, phase, deskew_code, lane_load_farads):
    lines = ["Xclkrx cp_rx cn_rx injp injn vdd_clk 0 clk_rx"]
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


def lane_deck(corner, mode, title, victim, neighbours, codes, stop, save, wavefile):
    lines = deck_prologue(corner, title, mode) + supplies(corner.vdd)
    lines += transmit_all(corner.vdd, victim, neighbours, MODES[mode]["segments"])
    lines.append(route_line(mode))
    lines += far_end(mode)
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


def ring_frequency(corner, code, load, stop=25e-9):
    stem = f"ring_{code}"
    lines = deck_prologue(corner, f"ring free-running at code {code}", "long")
    lines += supplies(corner.vdd)
    lines += ["Vinjp injp 0 0", "Vinjn injn 0 0"]
    lines += ring_with_mux(code, 0, load)
    lines += deck_epilogue(stop, ["v(p0)"], f"{stem}.txt", step=10e-12)
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", ["v(p0)"])
    edges = rising_times(wave["time"], wave["v(p0)"], corner.vdd / 2)
    edges = edges[edges > stop / 3]
    if len(edges) < 4:
        raise SystemExit(f"lane: ring does not oscillate at code {code}")
    return 1.0 / np.mean(np.diff(edges))


def choose_dac_code(corner, load):
    """Binary search for the code whose free-running frequency is nearest 600 MHz."""
    target = 1.0 / PERIOD
    measured = {}

    def frequency(code):
        if code not in measured:
            measured[code] = ring_frequency(corner, code, load)
            log(f"lane: ring code {code} free-runs at {measured[code] / 1e6:.1f} MHz")
        return measured[code]

    code = 0
    for bit in reversed(range(8)):
        trial = code | (1 << bit)
        if frequency(trial) <= target:
            code = trial
    candidates = sorted({code, min(code + 1, 255)})
    best = min(candidates, key=lambda c: abs(frequency(c) - target))
    return best, measured[best]


def deskew_delays(corner, codes, load):
    """Delay of deskew against code, with its input through phase_mux as in the lane."""
    stem = "deskew_char"
    lines = deck_prologue(corner, "deskew delay against code", "long") + supplies(corner.vdd)
    high = PERIOD / 2 - 60e-12
    for tap in range(8):
        delay = 1e-9 + tap * PERIOD / 8
        lines.append(f"Vtap{tap} tap{tap}_s 0 PULSE(0 {corner.vdd} {delay:.5e} 60p 60p {high:.5e} {PERIOD:.6e})")
        lines.append(f"Rtap{tap} tap{tap}_s p{tap} 200")
    select, select_lines = control_bits("sel", 0, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    extra = len(codes) - 1
    lines += lane_clock_load(load * (LANES_SHARING_CLOCK - extra) / LANES_SHARING_CLOCK)
    lines += ["Vdin din 0 0.4", "Vdref dref 0 0.37"]
    save = ["v(lclk)"]
    for index, code in enumerate(codes):
        bits, bit_lines = control_bits(f"d{index}_", code, 7)
        lines += bit_lines
        lines.append(f"Xdsk{index} lclk lclkb {' '.join(bits)} o{index} ob{index} vdd_lane 0 deskew")
        lines.append(f"Xsa{index} din dref o{index} sa{index}p sa{index}n vdd_lane 0 slicer")
        lines.append(f"Xsb{index} din dref ob{index} sb{index}p sb{index}n vdd_lane 0 slicer")
        save.append(f"v(o{index})")
    stop = 1e-9 + 4 * PERIOD
    lines += deck_epilogue(stop, save, f"{stem}.txt", step=5e-12)
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    reference = rising_times(wave["time"], wave["v(lclk)"], corner.vdd / 2)
    reference = reference[reference > 1e-9 + 2 * PERIOD][0]
    delays = {}
    for index, code in enumerate(codes):
        edges = rising_times(wave["time"], wave[f"v(o{index})"], corner.vdd / 2)
        edges = edges[edges > reference]
        if not len(edges):
            raise SystemExit(f"lane: deskew code {code} gives no output edge")
        delays[code] = edges[0] - reference
    return delays


def interpolate_delay(delays, code):
    codes = sorted(delays)
    return float(np.interp(code, codes, [delays[c] for c in codes]))


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean / (2 * np.pi) * period) % period)


def clock_latency(corner, mode, dac_code, load):
    """Offset of the slicer clock and of every ring tap from the TX clock, phase 0 and deskew 0."""
    stem = "clock_char"
    stop = 60e-9
    save = ["v(sclk)"] + [f"v(p{k})" for k in range(8)]
    codes = {"dac": dac_code, "phase": 0, "deskew": 0, "load": load, "ref": 0.37}
    lines = lane_deck(corner, mode, "clock path latency", None, (None, None), codes, stop, save,
                      f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    settle = stop / 2
    tx_edge = T0 + EDGE / 2
    sclk = rising_times(wave["time"], wave["v(sclk)"], corner.vdd / 2)
    sclk = sclk[sclk > settle]
    periods = np.diff(sclk)
    if len(periods) < 8:
        raise SystemExit(f"lane: the slicer clock has {len(sclk)} edges in the last {settle * 1e9:.0f} ns")
    if np.max(np.abs(periods / PERIOD - 1)) > 0.02:
        raise SystemExit("lane: the ring does not lock to the forwarded clock (slicer clock "
                         f"periods {periods.min() * 1e12:.0f} to {periods.max() * 1e12:.0f} ps)")
    offset = circular_mean(sclk - tx_edge, PERIOD)
    taps = []
    for k in range(8):
        edges = rising_times(wave["time"], wave[f"v(p{k})"], corner.vdd / 2)
        edges = edges[edges > settle]
        taps.append(circular_mean(edges - tx_edge, PERIOD))
    spacing = [((taps[k] - taps[0]) % PERIOD) for k in range(8)]
    return offset, spacing


def data_eye(corner, mode, load):
    """Data path alone: isolated pulses give the pulse response, its PRBS7 eye and centre."""
    stem = "pulse_char"
    pattern = [0] * 24 + [1] + [0] * 24 + [1] * 24 + [0] + [1] * 24 + [0] * 12
    pattern = np.array(pattern + [0] * (len(pattern) % 2), dtype=np.uint8)
    stop = T0 + PERIOD + (len(pattern) + 4) * UI
    save = ["v(rxin)"]
    lines = deck_prologue(corner, "data path pulse response", mode) + supplies(corner.vdd)
    lines += transmit_all(corner.vdd, pattern, (None, None), MODES[mode]["segments"],
                          clock_running=False)
    lines.append(route_line(mode))
    lines += far_end(mode)
    high = PERIOD / 2 - EDGE
    lines += [
        f"Vsclk sclk_s 0 PULSE(0 {corner.vdd} 0 {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rsclk sclk_s sclk 100",
        f"Vsclkb sclkb_s 0 PULSE({corner.vdd} 0 0 {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        "Rsclkb sclkb_s sclkb 100",
    ]
    lines += slicers(0.37)
    lines += deck_epilogue(stop, save, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    time, v = wave["time"], wave["v(rxin)"]

    def at(seconds):
        return np.interp(seconds, time, v)

    start = T0 + PERIOD
    one, zero = 24, 24 + 1 + 24 + 24
    low = at(start + (one - 2) * UI)
    high_level = at(start + (zero - 2) * UI)
    span = np.arange(0, 12 * UI, UI / 64)
    pulse = ((at(start + one * UI + span) - low) + (high_level - at(start + zero * UI + span))) / 2
    bits = measure.prbs7(254)
    grid = np.arange(0, (len(bits) + 12) * UI, UI / 64)
    superposed = np.full(grid.shape, low)
    for index in np.nonzero(bits)[0]:
        superposed += np.interp(grid - index * UI, span, pulse, left=0.0, right=0.0)
    scan = measure.eye_scan(grid, superposed, bits, 0.0, UI, np.arange(0, 4 * UI, UI / 64),
                            EYE_THRESHOLD)
    return scan, low, high_level


def choose_timing(corner, sample_delay, clock_offset, spacing, delays):
    """Phase and deskew code that put a slicer clock edge on the data eye centre."""
    tx_edge = EDGE / 2
    best = None
    for phase in range(8):
        for code in range(128):
            arrival = tx_edge + clock_offset + spacing[phase] + interpolate_delay(delays, code) \
                - interpolate_delay(delays, 0)
            error = (arrival - sample_delay + UI / 2) % UI - UI / 2
            key = (round(abs(error) * 1e12), abs(code - 64))
            if best is None or key < best[0]:
                best = (key, phase, code, error)
    return best[1], best[2], best[3]


# Whole lane

SETTLE_BITS = 72
COMPARED_BITS = 150
# Input capacitance of the deskew in (or inb) pin times sixteen more lanes, plus their wire
LANE_LOAD_FARADS = 16 * 10e-15 + 200e-15


def run_lane(corner, mode, codes):
    total = SETTLE_BITS + COMPARED_BITS + 8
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

    if "ilo_ring" in corner.stand_ins:
        dac_code, free_running = 128, 1.0 / PERIOD
    else:
        dac_code, free_running = choose_dac_code(corner, LANE_LOAD_FARADS)
    log(f"lane: DAC code {dac_code}, free-running {free_running / 1e6:.1f} MHz")
    delays = deskew_delays(corner, [0, 32, 64, 96, 127], LANE_LOAD_FARADS)
    log("lane: deskew delays " + ", ".join(f"{c}: {d * 1e12:.0f} ps" for c, d in delays.items()))
    offset, spacing = clock_latency(corner, mode, dac_code, LANE_LOAD_FARADS)
    log(f"lane: slicer clock {offset * 1e12:.0f} ps after the TX clock, taps "
        + " ".join(f"{s * 1e12:.0f}" for s in spacing) + " ps")
    scan, low, high = data_eye(corner, mode, LANE_LOAD_FARADS)
    log(f"lane: pulse levels {low:.3f} and {high:.3f} V, eye centre {scan['centre'] * 1e12:.0f} ps "
        f"after launch, width {scan['width_ui']:.2f} UI by superposition")
    phase, code, error = choose_timing(corner, scan["centre"], offset, spacing, delays)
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
