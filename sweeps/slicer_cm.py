#!/usr/bin/env python3
"""Slicer common-mode sweep"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
import measure  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402
from characterisation.steps import STEP_DT, run_step  # noqa: E402
from drift import corner_at  # noqa: E402
from lanedeck import PERIOD, UI, run_ngspice, slicers  # noqa: E402

CORNER = "ss_cold"
REFS = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55)
OVERDRIVE = 0.020
# slicer clocks as the deskew output stage gives them
CLOCK_EDGE = 100e-12
CLOCK_OHMS = 500
CLOCK_START = 0.3e-9
# the pad's series resistor
INPUT_OHMS = 50
# Bits are centred where the slicer decides, about 90 ps after its clock crosses mid-rail at tt,
# as the trained lane places them.
DECISION_LEAD = 90e-12
# an edge never takes less than this, even for a 40 mV step
SHORTEST_EDGE = 20e-12

# Input stream, one symbol a UI: L and H are the short route's settled levels, + and - are ref
# with the overdrive added or taken off. The even slicer takes the even bits.
STREAM = "HHLL" + "+H-L+H-L" + "L" + "+H-L+H-L" + "-++--++-" + "LHL"
# the first two bits only set the latches
JUDGED_FROM = 2
CASES = ("1 after full 0", "0 after full 1", "1 after small 0", "0 after small 1", "other")
SAVE = ["v(rxin)", "v(ref)", "v(sclk)", "v(sclkb)", "v(se_p)", "v(se_n)", "v(so_p)", "v(so_n)"]


class SweepError(Exception):
    """A sweep point whose waveforms cannot be judged."""


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


# Stream

def bit_value(symbol):
    if symbol not in "LH+-":
        raise SweepError(f"unknown stream symbol {symbol!r}")
    return 1 if symbol in "H+" else 0


def case_of(previous, symbol):
    """Which case a bit tests, from its own symbol and the one before it."""
    if symbol == "+" and previous == "L":
        return "1 after full 0"
    if symbol == "-" and previous == "H":
        return "0 after full 1"
    if symbol == "+" and previous == "-":
        return "1 after small 0"
    if symbol == "-" and previous == "+":
        return "0 after small 1"
    return "other"


def levels(stream, ref, low, high, overdrive=OVERDRIVE):
    table = {"L": low, "H": high, "+": ref + overdrive, "-": ref - overdrive}
    return [table[symbol] for symbol in stream]


def bit_centre(n):
    """Nominal centre of bit n: its slicer clock's mid-rail crossing plus the decision lead."""
    return CLOCK_START + CLOCK_EDGE / 2 + n * UI + DECISION_LEAD


def input_pwl(values, slew):
    """PWL points of the input: each change is a ramp at slew, centred on the bit boundary."""
    if slew <= 0:
        raise SweepError("the input slew must be positive")
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        step = values[n] - values[n - 1]
        if step == 0:
            continue
        duration = max(abs(step) / slew, SHORTEST_EDGE)
        if duration > UI - 2 * DECISION_LEAD:
            raise SweepError(f"a {abs(step) * 1e3:.0f} mV edge at {slew / 1e9:.2f} V/ns takes "
                             f"{duration * 1e12:.0f} ps and reaches into the bit's decision")
        boundary = bit_centre(n) - UI / 2
        points += [(boundary - duration / 2, values[n - 1]), (boundary + duration / 2, values[n])]
    return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


# Deck

def sweep_deck(corner, ref, low, high, slew, wavefile):
    values = levels(STREAM, ref, low, high)
    high_time = PERIOD / 2 - CLOCK_EDGE
    stop = bit_centre(len(STREAM) - 1) + UI
    vdd = corner.vdd
    lines = [f"Slicer pair at ref {ref * 1e3:.0f} mV, {OVERDRIVE * 1e3:.0f} mV overdrive after "
             f"the short route's levels",
             f".include {corner.header}",
             f".include {crossed.ROOT / 'circuits' / 'slicer.sp'}",
             f"Vlane vdd_lane 0 {vdd}",
             f"Vsclk sclk_s 0 PULSE(0 {vdd} {CLOCK_START:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
             f"{high_time:.6e} {PERIOD:.6e})",
             f"Rsclk sclk_s sclk {CLOCK_OHMS}",
             f"Vsclkb sclkb_s 0 PULSE(0 {vdd} {CLOCK_START + UI:.4e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_EDGE:.3e} {high_time:.6e} {PERIOD:.6e})",
             f"Rsclkb sclkb_s sclkb {CLOCK_OHMS}",
             f"Vin rxin_s 0 {input_pwl(values, slew)}",
             f"Rin rxin_s rxin {INPUT_OHMS}"]
    lines += slicers(ref)
    lines += [f".tran 1p {stop:.6e} 0 5p",
              ".save " + " ".join(SAVE),
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"wrdata {wavefile} " + " ".join(SAVE), ".endc", ".end"]
    return lines


# Judging

def first_crossing(time, v, start, stop):
    """First time in (start, stop] at which v changes sign, or None."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        raise SweepError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    segment_t, segment_v = time[index], v[index]
    above = segment_v >= 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        return None
    k = change[0]
    fraction = segment_v[k] / (segment_v[k] - segment_v[k + 1])
    return float(segment_t[k] + fraction * (segment_t[k + 1] - segment_t[k]))


def judge(wave, stream, ref, vdd):
    """Every judged bit: its case, whether its slicer held the right decision a UI after its
    clock edge, the decision time of a decision that changed, and the input's overdrive."""
    missing = [name for name in ["time"] + SAVE if name not in wave]
    if missing:
        raise SweepError("waveform lacks " + " ".join(missing))
    time, columns = measure._waveform(wave["time"], *(wave[name] for name in SAVE))
    wave = dict(zip(SAVE, columns))
    edges = {}
    for parity, clock in ((0, "v(sclk)"), (1, "v(sclkb)")):
        edges[parity] = measure._crossings(time, wave[clock], vdd / 2, falling=False)
    outputs = {0: wave["v(se_p)"] - wave["v(se_n)"], 1: wave["v(so_p)"] - wave["v(so_n)"]}
    difference_in = wave["v(rxin)"] - wave["v(ref)"]
    bits = []
    for n in range(JUDGED_FROM, len(stream)):
        parity = n % 2
        nominal = bit_centre(n) - DECISION_LEAD
        near = edges[parity][np.abs(edges[parity] - nominal) < UI / 2]
        if near.size != 1:
            raise SweepError(f"bit {n}: {near.size} clock edges near {nominal * 1e9:.3f} ns")
        edge = float(near[0])
        if edge + UI > time[-1]:
            raise SweepError(f"bit {n}: the waveform ends before a UI after its clock edge")
        expected = bit_value(stream[n])
        sign = 1 if expected else -1
        held = float(np.interp(edge + UI, time, outputs[parity]))
        correct = sign * held > vdd / 2
        decision = None
        if bit_value(stream[n - 2]) != expected:
            crossing = first_crossing(time, outputs[parity], edge, edge + UI)
            decision = None if crossing is None else crossing - edge
        overdrive = sign * float(np.interp(edge + DECISION_LEAD, time, difference_in))
        bits.append({"bit": n, "case": case_of(stream[n - 1], stream[n]), "correct": bool(correct),
                     "held_v": held, "decision_s": decision, "overdrive_v": overdrive})
    return bits


def summarise(bits):
    """Per case the count of right decisions and of bits, the slowest decision of a small bit,
    and the least overdrive at a small bit's decision."""
    summary = {case: [0, 0] for case in CASES}
    for bit in bits:
        summary[bit["case"]][0] += bit["correct"]
        summary[bit["case"]][1] += 1
    small = [bit for bit in bits if bit["case"] != "other"]
    if not small:
        raise SweepError("the stream holds no small-overdrive bit")
    times = [bit["decision_s"] for bit in small if bit["decision_s"] is not None]
    changed = [bit for bit in small if bit["decision_s"] is not None or not bit["correct"]]
    return {
        "cases": summary,
        "errors": sum(total - right for right, total in summary.values()),
        # a changed decision with no crossing inside the UI has no decision time
        "decision_max_s": max(times) if len(times) == len(changed) and times else None,
        "overdrive_min_v": min(bit["overdrive_v"] for bit in small),
    }


def route_levels(corner):
    """The short route's settled low and high levels at rxin and its steepest slew."""
    _, low, rise = run_step(corner, "short", "rise")
    _, high, fall = run_step(corner, "short", "fall")
    slew = min(np.max(np.diff(rise)), np.max(np.diff(fall))) / STEP_DT
    return low, high, float(slew)


def run_point(corner, ref, low, high, slew):
    stem = f"ref_{round(ref * 1e3)}"
    lines = sweep_deck(corner, ref, low, high, slew, f"{stem}.txt")
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", SAVE)
    return summarise(judge(wave, STREAM, ref, corner.vdd))


def main():
    parser = argparse.ArgumentParser(description="Slicer common-mode sweep at a crossed corner")
    parser.add_argument("--corner", default=CORNER, help="one of " + ", ".join(crossed.CORNERS))
    parser.add_argument("--refs", default=",".join(f"{ref:g}" for ref in REFS),
                        help="ref voltages to sweep, comma-separated")
    parser.add_argument("--workdir", default=str(crossed.ROOT / "build" / "slicer_cm"))
    args = parser.parse_args()
    try:
        refs = [float(ref) for ref in args.refs.split(",") if ref]
    except ValueError:
        raise SystemExit(f"slicer_cm: --refs {args.refs} is not a list of volts") from None
    if not refs:
        raise SystemExit("slicer_cm: no ref given")
    if args.corner not in crossed.CORNERS:
        raise SystemExit(f"slicer_cm: unknown corner {args.corner}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("slicer_cm: PDK_ROOT is not set")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        cells = crossed.cells_file(workdir)
    except crossed.BenchError as error:
        raise SystemExit(f"slicer_cm: {error}") from None
    corner = corner_at(args.corner, crossed.CORNERS[args.corner]["vdd"], workdir, cells)

    # measure the short route's levels and edges at this corner
    log(f"slicer_cm: short route step responses at {args.corner}")
    try:
        low, high, slew = route_levels(corner)
    except (CharacterisationError, measure.MeasureError) as error:
        raise SystemExit(f"slicer_cm: short route step failed: {error}") from None
    log(f"slicer_cm: levels {low * 1e3:.0f} and {high * 1e3:.0f} mV, steepest slew "
        f"{slew / 1e9:.2f} V/ns")

    # run one deck per ref, keeping a point that cannot be judged as failed
    results = {}
    for ref in refs:
        log(f"slicer_cm: ref {ref * 1e3:.0f} mV")
        try:
            results[ref] = run_point(corner, ref, low, high, slew)
        except (SweepError, measure.MeasureError, SystemExit) as error:
            log(f"slicer_cm: ref {ref * 1e3:.0f} mV FAILED: {error}")
            results[ref] = {"failure": str(error)}

    # print the table and the figures
    print(f"Slicer pair at {args.corner} ({corner.vdd} V), {OVERDRIVE * 1e3:.0f} mV overdrive, "
          f"input from {low * 1e3:.0f} mV and {high * 1e3:.0f} mV at {slew / 1e9:.2f} V/ns")
    print()
    print("| ref (mV) | " + " | ".join(CASES) + " | decision max (ps) | least overdrive (mV) "
          "| result |")
    print("|---|" + "---|" * (len(CASES) + 3))
    failed = 0
    for ref, result in results.items():
        if "failure" in result:
            failed += 1
            print(f"| {ref * 1e3:.0f} | " + " | ".join("-" for _ in CASES) + " | - | - | fails |")
            continue
        counts = [f"{right} of {total}" for right, total in result["cases"].values()]
        decision = result["decision_max_s"]
        passes = result["errors"] == 0 and decision is not None and decision <= UI
        failed += not passes
        decision_text = "none" if decision is None else f"{decision * 1e12:.0f}"
        print(f"| {ref * 1e3:.0f} | " + " | ".join(counts) + f" | {decision_text} | "
              f"{result['overdrive_min_v'] * 1e3:.1f} | {'passes' if passes else 'fails'} |")
    print()
    for ref, result in results.items():
        tag = f"ref_{round(ref * 1e3)}mv"
        if "failure" in result:
            print(f"{tag}_errors = failed")
            continue
        print(f"{tag}_errors = {result['errors']}")
        if result["decision_max_s"] is not None:
            print(f"{tag}_decision_max_ps = {result['decision_max_s'] * 1e12:.1f}")
        print(f"{tag}_overdrive_min_mv = {result['overdrive_min_v'] * 1e3:.2f}")
    (workdir / "slicer_cm.json").write_text(json.dumps(
        {"corner": args.corner, "low": low, "high": high, "slew": slew,
         "results": {f"{ref:.2f}": result for ref, result in results.items()}}, indent=1))
    print(f"slicer_cm: {len(refs) - failed} of {len(refs)} points pass")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
