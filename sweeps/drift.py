#!/usr/bin/env python3
"""Clock and data path against supply drift"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
import measure  # noqa: E402
from characterisation.ring import search_dac_code  # noqa: E402
from characterisation.slicer import bench_slicer_clocks  # noqa: E402
from lanedeck import (EDGE, LANE_LOAD_FARADS, PERIOD, T0, UI, circular_mean,  # noqa: E402
                      deck_epilogue, deck_prologue, link_deck, measure_lines, receive_clock,
                      ring_with_mux, run_control, run_ngspice, slicers, supplies)

CORNERS = ("tt", "ss_hot", "ff_cold")
STEP_VOLTS = 0.020
# mid-range deskew codes, near where training leaves a lane; the SPD only loads tap 0 here
DESKEW_CODE = 64
SPD_CODE = 64
PHASE = 0
REF_VOLTS = 0.37
# the lane clock settled within 10 ns of the operating point at tt and ss_hot
SETTLE = 10e-9
RUN = 20e-9
RING_RUN = 18e-9
# nodes along the clock path, in order, each timed by its rising edge
CLOCK_NODES = ("incoming", "clk_rx", "ring", "phase_mux", "deskew")
CLOCK_SAVE = ["v(cp_rx)", "v(cn_rx)", "v(injp)", "v(p0)", "v(lclk)", "v(sclk)"]
DATA_SAVE = ["v(rxin)"]


class DriftError(Exception):
    """A run whose waveforms give no valid timing."""


def log(message):
    # one write a line, so lines from worker threads do not run together
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


# Timing from waveforms

def crossing_times(time, v, level, rising=True):
    """Interpolated times at which v crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.size < 2:
        raise DriftError("waveform and time differ in length or are too short")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(time))):
        raise DriftError("waveform holds a non-finite value")
    above = v > level
    step = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    index = np.nonzero(step)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def edge_position(times, start, period, reference, least=3):
    """Circular mean of the edges after start, against reference, modulo period."""
    times = np.asarray(times)
    times = times[times > start]
    if len(times) < least:
        raise DriftError(f"only {len(times)} edges after {start * 1e9:.1f} ns")
    return circular_mean(times - reference, period)


def check_lock(times, start, period, tolerance=0.02):
    times = np.asarray(times)
    periods = np.diff(times[times > start])
    if len(periods) < 2:
        raise DriftError("too few lane clock edges to judge lock")
    if np.max(np.abs(periods / period - 1)) > tolerance:
        raise DriftError(f"the ring does not lock (periods {periods.min() * 1e12:.0f} to "
                         f"{periods.max() * 1e12:.0f} ps)")


def positions(wave, data_wave, vdd, threshold):
    """Clock nodes against the TX clock edge modulo a period, data modulo a UI."""
    time = wave["time"]
    start = T0 + SETTLE
    tx_edge = T0 + EDGE / 2
    incoming = crossing_times(time, wave["v(cp_rx)"] - wave["v(cn_rx)"], 0.0)
    sclk = crossing_times(time, wave["v(sclk)"], vdd / 2)
    check_lock(crossing_times(time, wave["v(lclk)"], vdd / 2), start, PERIOD)
    result = {"incoming": edge_position(incoming, start, PERIOD, tx_edge)}
    for name, node in (("clk_rx", "v(injp)"), ("ring", "v(p0)"), ("phase_mux", "v(lclk)")):
        result[name] = edge_position(crossing_times(time, wave[node], vdd / 2), start, PERIOD,
                                     tx_edge)
    result["deskew"] = edge_position(sclk, start, PERIOD, tx_edge)
    time = data_wave["time"]
    data = np.concatenate([crossing_times(time, data_wave["v(rxin)"], threshold, rising=True),
                           crossing_times(time, data_wave["v(rxin)"], threshold, rising=False)])
    result["data"] = edge_position(data, start, UI, T0, least=4)
    return result


def data_threshold(wave):
    """Midway between the settled low and high levels of rxin."""
    time = wave["time"]
    late = wave["v(rxin)"][time > T0 + SETTLE]
    if late.size < 10:
        raise DriftError("no rxin samples after the settling time")
    low, high = np.percentile(late, 5), np.percentile(late, 95)
    if high - low < 0.1:
        raise DriftError(f"rxin swings only {(high - low) * 1e3:.0f} mV")
    return 0.5 * (low + high)


def moves(nominal, shifted):
    """Change of every stage and of the sampling point against the data, in seconds."""
    delta = {name: wrap(shifted[name] - nominal[name], PERIOD) for name in CLOCK_NODES}
    delta["data"] = wrap(shifted["data"] - nominal["data"], UI)
    result = {"incoming": delta["incoming"]}
    for before, after in zip(CLOCK_NODES, CLOCK_NODES[1:]):
        result[after] = delta[after] - delta[before]
    result["lane_clock"] = delta["deskew"] - delta["incoming"]
    result["data"] = delta["data"]
    result["sampling"] = delta["deskew"] - delta["data"]
    return result


# Decks

def corner_at(name, vdd, workdir, cells):
    """A corner object for the lane deck pieces, with its own header at this supply."""
    settings = dict(crossed.CORNERS[name], vdd=round(vdd, 4))
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join(crossed.header(settings, os.environ["PDK_ROOT"])) + "\n")
    (workdir / ".spiceinit").write_text(crossed.SPICEINIT)
    return SimpleNamespace(header=str(header), netlist=str(cells), workdir=workdir,
                           vdd=settings["vdd"], name=name, stand_ins=[])


def clock_run(corner, dac_code):
    """Clock pair through the whole clock path to the slicer clocks."""
    lines = link_deck(corner, "long", "clock path under supply drift", None, (None, None),
                      driven=("cp", "cn"))
    lines += receive_clock(dac_code, PHASE, DESKEW_CODE, LANE_LOAD_FARADS, SPD_CODE)
    lines += slicers(REF_VOLTS)
    lines += deck_epilogue(T0 + RUN, CLOCK_SAVE, "clock.txt")
    return run_ngspice(corner, "clock", lines, "clock.txt", CLOCK_SAVE)


def data_run(corner):
    """The victim sending 0011 through its transmitter and the route to rxin.

    It runs apart from the clock path. One deck with both stopped on a time step too small at the
    idle neighbour pad's ESD diode (xpad_n1.xesdn.a1) at tt under every solver, with rx_pad
    before its sidewall fold, and two small decks run side by side anyway.
    """
    bits = int(RUN / UI) + 4
    victim = np.array([(n // 2) % 2 for n in range(bits)], dtype=np.uint8)
    lines = link_deck(corner, "long", "data path under supply drift", victim, (None, None),
                      driven=("v",))
    lines += slicers(REF_VOLTS)
    lines += bench_slicer_clocks(corner.vdd)
    lines += deck_epilogue(T0 + RUN, DATA_SAVE, "data.txt")
    return run_ngspice(corner, "data", lines, "data.txt", DATA_SAVE)


def ring_sensitivity(corner, dac_code):
    """Free-running ring at its code with every supply at nominal and 20 mV either side."""
    lines = deck_prologue(corner, "ring free-running frequency against supply", "long")
    lines += supplies(corner.vdd) + ["Vinjp injp 0 0", "Vinjn injn 0 0"]
    lines += ring_with_mux(dac_code, 0, LANE_LOAD_FARADS)
    control = [".control", "set num_threads=1"]
    for step in (-STEP_VOLTS, 0.0, STEP_VOLTS):
        vdd = corner.vdd + step
        half = vdd / 2
        control += [f"alter {source} dc = {vdd:.4f}" for source in ("vlane", "vclk", "vagg",
                                                                     "vctl")]
        control += [f"tran 5p {RING_RUN:.3e} 0 10p"]
        control += measure_lines("tper", f"trig v(p0) val={half:.4f} rise=3 targ v(p0) "
                                 f"val={half:.4f} rise=7")
        control += [f"echo result {step * 1e3:.0f} $&tper"]
    control += [".endc", ".end"]
    results = run_control(corner, "ring_supply", lines + control)
    frequency = {}
    for _, millivolts, period in results:
        if float(period) <= 0:
            raise DriftError(f"the ring does not run at {millivolts} mV")
        frequency[int(millivolts)] = 4.0 / float(period)
    if sorted(frequency) != [-20, 0, 20]:
        raise DriftError(f"ring runs at {sorted(frequency)} mV only")
    return frequency


def run_corner(name, workdir, cells, jobs):
    """Search the code at nominal supply, then the ring and three path runs side by side."""
    vdd = crossed.CORNERS[name]["vdd"]
    nominal = corner_at(name, vdd, workdir / name / "search", cells)
    log(f"drift: {name}, searching the DAC code")
    dac_code, free_running = search_dac_code(nominal, LANE_LOAD_FARADS)
    log(f"drift: {name}, code {dac_code} free-runs at {free_running / 1e6:.1f} MHz")

    steps = {-20: -STEP_VOLTS, 0: 0.0, 20: STEP_VOLTS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ring = pool.submit(ring_sensitivity, corner_at(name, vdd, workdir / name / "ring",
                                                       cells), dac_code)
        clock_runs, data_runs = {}, {}
        for mv, step in steps.items():
            folder = workdir / name / (f"{mv:+d}mV" if mv else "nominal")
            corner = corner_at(name, vdd + step, folder, cells)
            clock_runs[mv] = pool.submit(clock_run, corner, dac_code)
            data_runs[mv] = pool.submit(data_run, corner)
        waves = {mv: (clock_runs[mv].result(), data_runs[mv].result()) for mv in steps}
        frequency = ring.result()
    log(f"drift: {name}, all runs done")

    threshold = data_threshold(waves[0][1])
    placed = {mv: positions(clock, data, vdd + steps[mv], threshold)
              for mv, (clock, data) in waves.items()}
    return {
        "dac_code": dac_code,
        "frequency": frequency,
        "threshold": threshold,
        "placed": placed,
        "down": moves(placed[0], placed[-20]),
        "up": moves(placed[0], placed[20]),
    }


def report(results):
    ps = 1e12
    print("| Corner | DAC code | f free (MHz) | df/dV (MHz/mV) | Supply | incoming vs TX (ps) | "
          "clk_rx (ps) | ring (ps) | phase_mux (ps) | deskew (ps) | lane clock vs incoming (ps) "
          "| data delay (ps) | slicer clock vs data (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name, result in results.items():
        frequency = result["frequency"]
        slope = (frequency[20] - frequency[-20]) / 40 / 1e6
        for label, key in (("-20 mV", "down"), ("+20 mV", "up")):
            move = result[key]
            print(f"| {name} | {result['dac_code']} | {frequency[0] / 1e6:.1f} | {slope:.3f} | "
                  f"{label} | {move['incoming'] * ps:+.1f} | {move['clk_rx'] * ps:+.1f} | "
                  f"{move['ring'] * ps:+.1f} | {move['phase_mux'] * ps:+.1f} | "
                  f"{move['deskew'] * ps:+.1f} | {move['lane_clock'] * ps:+.1f} | "
                  f"{move['data'] * ps:+.1f} | {move['sampling'] * ps:+.1f} |")


def main():
    parser = argparse.ArgumentParser(description="Clock and data path against supply drift")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (1 to 3)")
    parser.add_argument("--workdir", default=str(crossed.ROOT / "build" / "drift"))
    args = parser.parse_args()
    corners = [c for c in args.corners.split(",") if c]
    if not corners or any(c not in crossed.CORNERS for c in corners):
        raise SystemExit("drift: unknown corner in " + args.corners)
    if not 1 <= args.jobs <= 3:
        raise SystemExit("drift: --jobs must be 1 to 3")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("drift: PDK_ROOT is not set")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = crossed.cells_file(workdir)

    results = {}
    for name in corners:
        try:
            results[name] = run_corner(name, workdir, cells, args.jobs)
        except (DriftError, measure.MeasureError) as error:
            raise SystemExit(f"drift: {name} failed: {error}") from None
    report(results)


if __name__ == "__main__":
    main()
