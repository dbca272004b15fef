"""Clock-path latency"""

import math

import numpy as np

import measure
from characterisation.common import fail
from characterisation.lock import lock_state
from lanedeck import (CLOCK_RECEIVER, DESKEW_INPUT_FARADS, EDGE, LANE_LOAD_FARADS, MODES, PERIOD,
                      SPD_TAP, T0, constant_sources, data_sources, deck_epilogue, deck_prologue,
                      far_end, log, ring_with_mux, rising_times, route_line, run_ngspice,
                      supplies, transmitter, tx_clock_sources)


# The clock pair's level at the pads follows the route's skin tail, and clk_rx's output edge
# follows it, so the run lasts until that tail has faded to about 1 ps.
CLOCK_PATH_RUN = 24e-9


CLOCK_SAVE = ["v(injp)", "v(lclk)"] + [f"v(p{k})" for k in range(8)]


# ngspice's default relative tolerance, stated so that the convergence sweep can set it
CLOCK_OPTION = ".option reltol=1e-3"


# periods at the run's end over which each tap's duty cycle is taken
DUTY_PERIODS = 3


def clock_path_run(corner, mode, stem, code):
    """clk_rx's output, the lane clock at phase 0 and the ring taps against the TX clock, through
    the real clock path with the ring locked at the given code.

    The clock pair runs through its transmitters, the route and rx_pad into clk_rx, which drives
    the ring, its tap loads and the phase mux with the lanes' load. The bench-driven lock sweep
    gives the lock range and the phase's slope against detuning, but its ring sits about 50 ps
    later against clk_rx's output, and its tap 3 about 50 ps earlier against tap 0, than the
    real clock path puts them at tt, so the absolute latency and the taps come from this run.
    Both lines of the pair sit low at the operating point and cn misses its first one, so the
    pair carries no differential step into the route's skin tail.
    """
    vdd = corner.vdd
    segments = MODES[mode]["segments"]
    lines = deck_prologue(corner, "clock path latency", mode) + [CLOCK_OPTION] + supplies(vdd)
    lines += tx_clock_sources(vdd)
    lines += [f"Ridle_{name} tx_{name} 0 {MODES[mode]['source_ohms']}" for name in ("v", "n1", "n2")]
    lines += constant_sources("cp", 1, 0, vdd) + transmitter("cp", "vdd_clk", segments)
    pairs = int(CLOCK_PATH_RUN / PERIOD) + 4
    late_start = np.array([0, 0] + [0, 1] * pairs, dtype=np.uint8)
    lines += data_sources("cn", late_start, vdd) + transmitter("cn", "vdd_clk", segments)
    lines.append(route_line(mode))
    lines += far_end(mode)
    lines.append(CLOCK_RECEIVER)
    lines += ring_with_mux(code, 0, LANE_LOAD_FARADS + DESKEW_INPUT_FARADS)
    lines += spd_deskew_load()
    lines += deck_epilogue(T0 + CLOCK_PATH_RUN, CLOCK_SAVE, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", CLOCK_SAVE)
    latencies = []
    for name in CLOCK_SAVE:
        edges = rising_times(wave["time"], wave[name], vdd / 2)
        locked, latency = lock_state(edges, T0 + EDGE / 2, T0 + CLOCK_PATH_RUN)
        if not locked:
            fail(f"{stem}: {name} has not settled against the TX clock at DAC code {code}")
        latencies.append(latency)
    injection, lane, taps = latencies[0], latencies[1], latencies[2:]

    # take each tap's share of the period high over the run's last periods
    duty_start = T0 + CLOCK_PATH_RUN - (DUTY_PERIODS + 1) * PERIOD
    duty = [measure.duty_cycle(wave["time"], wave[f"v(p{k})"], vdd / 2, duty_start, DUTY_PERIODS)
            for k in range(8)]
    log(f"characterise: {stem} at DAC code {code}: clk_rx output {injection * 1e12:.1f} ps, "
        f"lane clock {lane * 1e12:.1f} ps after the TX clock, taps high "
        + " ".join(f"{100 * d:.1f}" for d in duty) + " % of the period")
    return {"code": code, "injection": injection, "lane": lane, "taps": taps, "duty": duty,
            "spd_tap": (wave["time"], wave[f"v(p{SPD_TAP})"])}


def spd_deskew_load():
    """The SPD deskew's inputs on clk_rx's outputs, as capacitors."""
    side = math.sqrt(DESKEW_INPUT_FARADS / 2.0e-15)
    return [f"Xload_injp injp 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
            f"Xload_injn injn 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"]


def tap_spacing(taps):
    spacing = [float((tap - taps[0]) % PERIOD) for tap in taps]
    if np.any(np.diff(spacing) <= 0):
        fail("ring taps are not in order: " + " ".join(f"{s * 1e12:.0f}" for s in spacing))
    return spacing
