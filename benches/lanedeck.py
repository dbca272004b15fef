"""Lane deck pieces"""

import math
import os
import re
import subprocess
import sys
import threading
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
EYE_THRESHOLD = 0.12
LANE_NAMES = ("v", "n1", "n2", "cp", "cn")
KLU_OPTION = ".option method=gear klu"
SPARSE_OPTION = ".option method=gear"
# Largest time step of the lane and clock-path decks, and of their second attempt. Gear's phase
# error builds up on the clocks at larger steps: at 20 ps the lane clocks ran 13 to 15 ps late
# of the 5 ps run at tt, and at 10 ps 3 to 4 ps (doc/convergence_tt.md).
TRAN_STEP_TEXT = " 0 5.000e-12"
TRAN_STEP_RETRY_TEXT = " 0 2.500e-12"

MODES = {
    "long": {
        "route": "package/long_route.sp",
        "subckt": "long_route",
        "term_en": 1,
        "segments": 8,
        "source_ohms": 50,
    },
    "short": {
        "route": "package/short_route.sp",
        "subckt": "short_route",
        "term_en": 0,
        "segments": 2,
        "source_ohms": 100,
    },
}

# Waveforms that a lane bench saves, in its wrdata file's order
LANE_SAVE = ["v(rxin)", "v(sclk)", "v(sclkb)", "v(se_p)", "v(se_n)", "v(so_p)", "v(so_n)",
             "v(tx_n1)", "v(tx_n2)", "v(rx_v)", "v(spdclk)", "v(spd_early)", "v(spd_late)",
             "i(vlane)", "i(vclk)"]

# Stream seeds of victim and neighbours; different states give unrelated phases of PRBS7
VICTIM_STATE = 0x7F
NEIGHBOUR_STATES = (0x2D, 0x53)
# Deskew in (or inb) pin of a lane, 1.63 fF at tt; phase_mux holds the wire to sixteen more
DESKEW_INPUT_FARADS = 1.63e-15
LANE_LOAD_FARADS = 16 * DESKEW_INPUT_FARADS
# ring tap that the SPD samples
SPD_TAP = 0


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


def data_sources(name, serial, vdd, duty=0.5):
    """Bench sources for one tx_mux: even and odd halves, launched after each clk fall."""
    even, odd = split_even_odd(serial)
    changes = [T0 + m * PERIOD + duty * PERIOD + DATA_LAG for m in range(len(even))]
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


def tx_clock_sources(vdd, duty=0.5):
    """TX clock pair, txclk high for duty of the period at mid-rail and txclkb its complement."""
    high = duty * PERIOD - EDGE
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


# Failed measures

# A meas that fails leaves its vector as it was and ngspice still exits 0, so in a loop of runs it
# would give the value of the run before. Each measure of a control block starts from a value that
# it can never give, a time of -1 s or a level of -100 V or A, and its deck stops on that value.
IMPOSSIBLE_TIME = -1
IMPOSSIBLE_LEVEL = -100

# ngspice 45's reports of a failed measure, and the line that measure_lines prints
FAILED_MEASURE = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*Error: meas\w*\s+(?P<name>[^\s:]+)",
    r"syntax error in meas line|syntax error for measure statement|incomplete measurement "
    r"statement|for the following \.meas statement",
    r"^\s*\.?meas\w*\s+\w+\s+(?P<name>\S+).*\sfailed!\s*$",
    r"\bmeasure\s+'?(?P<name>[^\s']+?)'?\s+failed\b",
)]
STOPPED_SHORT = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)
# commands that an interactive session prints back after its prompt
COMMAND_ECHO = re.compile(r"^(ngspice \d+ -> |> )")


def measure_lines(name, measure, impossible=IMPOSSIBLE_TIME):
    """Control lines of one tran measure that end the deck, naming the measure, if it fails."""
    return [f"let {name} = {impossible}",
            f"meas tran {name} {measure}",
            f"if {name} = {impossible}",
            f"echo \"measure {name} failed\"",
            "quit 1",
            "end"]


def failed_measures(text):
    """(name, line) of every line of ngspice output that reports a failed measure."""
    failed = []
    for line in text.splitlines():
        if COMMAND_ECHO.match(line):
            continue
        for pattern in FAILED_MEASURE:
            match = pattern.search(line)
            if match:
                failed.append((match.groupdict().get("name") or "unnamed", line.strip()))
                break
    return failed


def check_measures(text, deck, logfile):
    """Stop the bench on the first failed measure that ngspice reports in its output."""
    failed = failed_measures(text)
    if not failed:
        return
    name, line = failed[0]
    short = [row.strip() for row in text.splitlines() if STOPPED_SHORT.search(row)]
    cause = f", after a run that stopped short ({short[0]})" if short else ""
    raise SystemExit(f"lane: measure {name} failed in {deck} ({line}){cause}, see {logfile}")


def ngspice(corner, stem, lines, cpu=None):
    """Run a deck under KLU; where KLU gives up, again with half the largest time step, and last
    under Sparse 1.3.

    KLU is about twice as fast as Sparse 1.3 on the lane, but at ff_cold it once stopped on a time
    step too small at one point of a run, where the same deck with half the largest step ran
    through.
    The CPU seconds of each attempt are appended to cpu when it is given.
    """
    deck = corner.workdir / f"{stem}.sp"
    logfile = corner.workdir / f"{stem}.log"
    text = "\n".join(lines) + "\n"
    attempts = [("klu", text)]
    if TRAN_STEP_TEXT in text:
        attempts.append(("klu, half the largest step",
                         text.replace(TRAN_STEP_TEXT, TRAN_STEP_RETRY_TEXT)))
    attempts.append(("sparse", text.replace(KLU_OPTION, SPARSE_OPTION)))
    for number, (solver, body) in enumerate(attempts, 1):
        deck.write_text(body)
        before = thread_cpu_seconds()
        returncode, stdout, stderr = run_counted(["ngspice", "-b", deck.name], corner.workdir,
                                                 corner.workdir / f"{stem}.out")
        if cpu is not None:
            cpu.append(thread_cpu_seconds() - before)
        logfile.write_text(stdout + stderr)

        # a run that stopped short is tried again under the next solver before its measures count
        if returncode == 0 or not STOPPED_SHORT.search(stdout + stderr):
            check_measures(stdout + stderr, deck, logfile)
        if returncode == 0:
            if not stdout.strip():
                raise SystemExit(f"lane: ngspice printed nothing for {deck}, see {logfile}")
            return stdout
        logfile.rename(corner.workdir / f"{stem}.attempt{number}.log")
        log(f"lane: ngspice gave up on {stem} under {solver} (exit {returncode}), "
            f"its log kept as {stem}.attempt{number}.log")
    raise SystemExit(f"lane: ngspice failed on {deck}, see {logfile}")


_usage = threading.local()


def thread_cpu_seconds():
    """CPU seconds of the child processes that this thread has run and reaped through
    run_counted."""
    return getattr(_usage, "seconds", 0.0)


def count_usage(usage):
    """Add a reaped child's own CPU seconds to this thread's count."""
    _usage.seconds = thread_cpu_seconds() + usage.ru_utime + usage.ru_stime


def run_counted(command, cwd, scratch):
    """Run a command to its end and return its exit code, stdout and stderr, adding its own CPU
    time to this thread's count.

    The child is reaped by wait4 so that its rusage is its own: RUSAGE_CHILDREN mixes the
    children of every thread."""
    out, err = Path(f"{scratch}.stdout"), Path(f"{scratch}.stderr")
    with open(out, "w") as stdout, open(err, "w") as stderr:
        process = subprocess.Popen(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=stdout,
                                   stderr=stderr)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    count_usage(usage)
    texts = out.read_text(errors="replace"), err.read_text(errors="replace")
    out.unlink()
    err.unlink()
    return (process.returncode,) + texts


class Session:
    """An interactive ngspice session on one deck, fed commands through a pipe, for loops whose
    next step Python decides. The deck is parsed once, which at about 2.5 s with the kit's
    models is half the cost of a short run."""

    def __init__(self, corner, stem, lines):
        self.stem = stem
        self.deck = corner.workdir / f"{stem}.sp"
        self.logfile = open(corner.workdir / f"{stem}.log", "w")
        self.deck.write_text("\n".join(lines) + "\n")
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=corner.workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.batches = 0
        self.send(["set num_threads=1"])

    def send(self, commands):
        """Run commands and return what ngspice printed for them."""
        self.batches += 1
        marker = f"end of batch {self.batches}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SystemExit(f"lane: ngspice stopped in {self.stem}, see {self.logfile.name}")
        output = []
        for line in self.process.stdout:
            self.logfile.write(line)
            if line.strip() == marker:
                check_measures("".join(output), self.deck, self.logfile.name)
                return "".join(output)
            output.append(line)
        self.close()
        check_measures("".join(output), self.deck, self.logfile.name)
        raise SystemExit(f"lane: ngspice stopped in {self.stem}, see {self.logfile.name}")

    def close(self):
        """End the session and count its CPU to this thread."""
        if self.process.returncode is not None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.logfile.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.logfile.close()
        count_usage(usage)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def run_ngspice(corner, stem, lines, wavefile, names, cpu=None):
    ngspice(corner, stem, lines, cpu)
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


def transmit_all(vdd, victim, neighbours, segments, driven=LANE_NAMES, idle_ohms=50, duty=0.5):
    """Victim, both neighbours and the clock pair, each through tx_mux and tx_driver.

    A lane left out of driven is idle, and its near end sees idle_ohms to ground in place of its
    quiet driver, to keep characterisation runs short.
    """
    lines = tx_clock_sources(vdd, duty)
    streams = {"v": victim, "n1": neighbours[0], "n2": neighbours[1]}
    supply = {"v": "vdd_lane", "n1": "vdd_agg", "n2": "vdd_agg", "cp": "vdd_clk", "cn": "vdd_clk"}
    for name in LANE_NAMES:
        if name not in driven:
            lines.append(f"Ridle_{name} tx_{name} 0 {idle_ohms}")
            continue
        if name in streams:
            stream = streams[name]
            lines += data_sources(name, stream, vdd, duty) if stream is not None \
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


def receive_clock(dac_code, phase, deskew_code, lane_load_farads, spd_code):
    """clk_rx, the ring with its DAC and phase mux, the SPD behind its own deskew, and the
    lane's deskew."""
    lines = [CLOCK_RECEIVER]
    spd_bits, spd_lines = control_bits("sdk", spd_code, 7)
    lines += spd_lines
    lines.append(f"Xsdk injp injn {' '.join(spd_bits)} spdclk spdclkb vdd_clk 0 deskew")
    lines += ring_with_mux(dac_code, phase, lane_load_farads, spd_clock="spdclk")
    code, code_lines = control_bits("dsk", deskew_code, 7)
    lines += code_lines
    lines.append(f"Xdsk lclk lclkb {' '.join(code)} sclk sclkb vdd_lane 0 deskew")
    return lines


def ring_with_mux(dac_code, phase, lane_load_farads, spd_clock=None):
    dac, lines = control_bits("dac", dac_code, 8)
    lines.append(f"Xdac {' '.join(dac)} ibias vdd_clk 0 ring_dac")
    lines.append("Xring injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd_clk 0 ilo_ring")
    select, select_lines = control_bits("sel", phase, 3)
    lines += select_lines
    lines.append(f"Xpmux p0 p1 p2 p3 p4 p5 p6 p7 {' '.join(select)} lclk lclkb vdd_clk 0 phase_mux")
    lines += lane_clock_load(lane_load_farads)
    return lines + tap_loads(spd_clock)


def tap_loads(spd_clock=None):
    """The SPD on its tap and an equal dummy on every other tap.

    Without an SPD clock the SPD's tap gets a dummy too, which carries the same input devices.
    """
    lines = []
    for tap in range(8):
        if tap == SPD_TAP and spd_clock:
            lines += [f"Xspd {spd_clock} p{tap} spd_early spd_late vdd_clk 0 spd",
                      "Xld_spd_early spd_early 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
                      "Xld_spd_late spd_late 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6"]
        else:
            lines.append(f"Xtapload{tap} p{tap} vdd_clk 0 spd_dummy")
    return lines


def link_deck(corner, mode, title, victim, neighbours, driven=LANE_NAMES, idle_ohms=50,
              duty=0.5):
    """Deck lines from the title to the far-end pads: transmitters, route and five rx_pads."""
    lines = deck_prologue(corner, title, mode) + supplies(corner.vdd)
    lines += transmit_all(corner.vdd, victim, neighbours, MODES[mode]["segments"], driven=driven,
                          idle_ohms=idle_ohms, duty=duty)
    lines.append(route_line(mode))
    return lines + far_end(mode)


def lane_deck(corner, mode, title, victim, neighbours, codes, stop, save, wavefile, duty=0.5):
    lines = link_deck(corner, mode, title, victim, neighbours, duty=duty)
    lines += receive_clock(codes["dac"], codes["phase"], codes["deskew"], codes["load"],
                           codes["spd"])
    lines += slicers(codes["ref"])
    lines += deck_epilogue(stop, save, wavefile)
    return lines


# Control loops and edges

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

def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float((mean / (2 * np.pi) * period) % period)
