#!/usr/bin/env python3
"""Sampling window at ss_hot"""

import argparse
import io
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from characterisation import parameter_file  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402
from lanedeck import (KLU_OPTION, LANE_LOAD_FARADS, LANE_SAVE, ROOT, UI, deck_epilogue, log,  # noqa: E402
                      ngspice, slicers, supplies)

CONFIG = "signoff/benilo.toml"
CORNER = "ss_hot"
ROUTES = ("long", "short")
STEP = 25e-12
# a window cannot be wider than one UI each way of the trained point
MAX_STEPS = int(UI // STEP) + 1
# slicer pairs in one replay deck
BATCH = 8
GOAL = 100e-12
# Replayed waveforms are thinned to this error. The lane's own time points are about 12 ps
# apart everywhere, and each one is a breakpoint of its PWL source.
PWL_TOLERANCE = 1e-3
DESKEW_CODES = 128


class MarginError(Exception):
    """A lane run or replay that gives no valid window."""


# Waveform replay

def thin_pwl(time, v, tolerance):
    """Indices of the points that keep a PWL within tolerance of every dropped point."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or time.size < 2:
        raise MarginError("a PWL needs equal 1-D time and value arrays of at least 2 points")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(v)):
        raise MarginError("a PWL needs increasing time and finite values")
    if not tolerance > 0:
        raise MarginError("tolerance must be positive")
    kept = [0]
    anchor = 0
    while anchor < time.size - 1:
        # grow the segment from the anchor while every point inside stays within tolerance
        end = anchor + 1
        while end + 1 < time.size:
            inner = slice(anchor + 1, end + 1)
            line = v[anchor] + (v[end + 1] - v[anchor]) * (time[inner] - time[anchor]) \
                / (time[end + 1] - time[anchor])
            if np.max(np.abs(line - v[inner])) > tolerance:
                break
            end += 1
        kept.append(end)
        anchor = end
    return np.array(kept)


def pwl_text(time, v, shift=0.0):
    """PWL source text of a waveform moved later by shift, held at its first value from 0."""
    index = thin_pwl(time, v, PWL_TOLERANCE)
    moved, values = time[index] + shift, v[index]
    keep = moved > 0
    first = np.interp(0.0, time + shift, v)
    points = [(0.0, first)] + list(zip(moved[keep], values[keep]))
    return "PWL(" + " ".join(f"{t:.6e} {value:.5f}" for t, value in points) + ")"


def pair_names(number):
    return [f"v(sclk{number})", f"v(sclkb{number})", f"v(se_p{number})", f"v(se_n{number})",
            f"v(so_p{number})", f"v(so_n{number})"]


def replay_deck(corner, run, shifts, wavefile):
    """Both slicers and their ref and loads as in the lane deck, once for each clock shift."""
    wave = run.wave
    time = wave["time"]
    lines = [f"{run.mode}-route lane at {CORNER}, pad and lane clocks replayed, clocks moved",
             f".include {corner.header}", f".include {corner.netlist}", KLU_OPTION]
    lines += supplies(corner.vdd)
    lines += [".subckt slicer_pair rxin sclk sclkb se_p se_n so_p so_n vdd_lane"]
    lines += slicers(run.ref) + [".ends slicer_pair"]
    lines.append("Vrxin rxin 0 " + pwl_text(time, wave["v(rxin)"]))
    save = []
    for number, shift in enumerate(shifts):
        lines += [f"Vsclk{number} sclk{number} 0 " + pwl_text(time, wave["v(sclk)"], shift),
                  f"Vsclkb{number} sclkb{number} 0 " + pwl_text(time, wave["v(sclkb)"], shift),
                  f"Xpair{number} rxin sclk{number} sclkb{number} se_p{number} se_n{number} "
                  f"so_p{number} so_n{number} vdd_lane slicer_pair"]
        save += pair_names(number)
    return lines + deck_epilogue(time[-1], save, wavefile), save


def decisions(time, clock, clockb, outputs, vdd):
    even_times, even_bits = measure.sample_slicer(time, clock, outputs[0], outputs[1], vdd, UI)
    odd_times, odd_bits = measure.sample_slicer(time, clockb, outputs[2], outputs[3], vdd, UI)
    return measure.merge_streams(even_times, even_bits, odd_times, odd_bits)


def replay(corner, run, shifts, stem):
    """Errors and compared bits at each shift, from one replay deck."""
    wavefile = f"{stem}.txt"
    lines, save = replay_deck(corner, run, shifts, wavefile)
    ngspice(corner, stem, lines)
    wave = measure.read_wrdata(corner.workdir / wavefile, save)
    results = {}
    for number, shift in enumerate(shifts):
        names = pair_names(number)
        try:
            times, bits = decisions(wave["time"], wave[names[0]], wave[names[1]],
                                    [wave[name] for name in names[2:]], corner.vdd)
            errors, compared = measure.grid_bit_errors(
                times - shift, bits, run.victim, run.reference_time, run.reference_index, UI,
                *run.window)
            results[shift] = {"errors": errors, "compared": compared}
            if shift == 0:
                results[shift]["agree"] = lane_agreement(run, times, bits)
        except measure.MeasureError as error:
            # an unresolved or missing decision fails the shift
            results[shift] = {"errors": None, "compared": 0, "note": str(error)}
    return results


def lane_agreement(run, times, bits):
    """Replayed decisions at the trained point that match the lane's own, and their count."""
    window = (times > run.window[0]) & (times <= run.window[1])
    if np.count_nonzero(window) != run.own_bits.size:
        return 0, int(run.own_bits.size)
    return int(np.count_nonzero(bits[window] == run.own_bits)), int(run.own_bits.size)


# Lane run folder

def run_folder(sim_folder, mode):
    return sim_folder / "spec" / f"lane_{mode}" / CORNER


def make_lane_run(sim_folder, mode):
    """signoff sim of the route's lane bench at ss_hot; its exit status also counts open rows,
    so the lane's summary decides whether it ran."""
    log(f"margin: signoff sim of lane_{mode} at {CORNER} into {sim_folder} (20 to 30 minutes)")
    status = subprocess.run(["signoff", "sim", CONFIG, f"lane_{mode}", "--corner", CORNER,
                             "--out", str(sim_folder)], cwd=ROOT).returncode
    folder = run_folder(sim_folder, mode)
    if not (folder / f"lane_{mode}.json").is_file():
        raise MarginError(f"lane_{mode} did not run through (signoff sim exit {status}), "
                          f"see {folder / 'command.log'}")
    return folder


def supply_of(deck):
    match = re.search(r"^Vlane vdd_lane 0 (\S+)$", deck.read_text(), re.MULTILINE)
    if not match:
        raise MarginError(f"{deck} sets no lane supply")
    return float(match.group(1))


def load_run(folder, mode):
    """The lane run's waveform, codes, deskew table and the trained point's own decisions."""
    folder = Path(folder).resolve()
    summary_path = folder / f"lane_{mode}.json"
    if not summary_path.is_file():
        raise MarginError(f"no lane summary {summary_path}")
    summary = json.loads(summary_path.read_text())
    if summary["corner"] != CORNER or summary["mode"] != mode:
        raise MarginError(f"{summary_path} is the {summary['mode']} route at {summary['corner']}")
    try:
        params, _ = parameter_file.read_params(folder / "params.txt", (mode,))
    except CharacterisationError as error:
        raise MarginError(str(error)) from None
    streams = (folder / f"streams_{mode}.txt").read_text().split()
    victim = np.array([int(bit) for bit in streams[0]], dtype=np.uint8)
    wave = measure.read_wrdata(folder / summary["wavefile"], LANE_SAVE)
    vdd = supply_of(folder / f"lane_{mode}.sp")

    # the trained point's decisions, aligned as the lane bench aligns them
    times, bits = decisions(wave["time"], wave["v(sclk)"], wave["v(sclkb)"],
                            [wave[name] for name in ("v(se_p)", "v(se_n)", "v(so_p)", "v(so_n)")],
                            vdd)
    start = summary["settle"]
    window = times > start
    errors, checked, shift = measure.align_and_count(bits[window], victim, lane.SETTLE_BITS + 16)
    if errors != summary["bit_errors"]:
        raise MarginError(f"{errors} errors in the waveform against the summary's "
                          f"{summary['bit_errors']}")
    # half a UI about the trained decisions holds each shift to the same bits
    first, last = times[window][0], times[window][-1]
    return SimpleNamespace(
        folder=folder, mode=mode, summary=summary, params=params, wave=wave, victim=victim,
        vdd=vdd, ref=params[f"{mode}_ref"][1][0],
        decision=params[f"{mode}_slicer_decision"][1][0],
        window=(first - UI / 2, last + UI / 2), reference_time=first, reference_index=shift,
        own_bits=bits[window],
        trained_errors=errors, trained_bits=checked)


def corner_in(run, workdir):
    """Deck pieces' corner on the lane run's own models and circuits, in a folder of its own."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(crossed.SPICEINIT)
    return SimpleNamespace(header=str(run.folder / "header.spice"),
                           netlist=str(run.folder / "cells.spice"), workdir=workdir,
                           vdd=run.vdd, name=CORNER, stand_ins=[])


# Scan and confirmation

def next_shifts(results):
    """Up to BATCH untried shifts beyond each open side of the window, nearest first."""
    window = window_of(results)
    open_sides = [(side, step) for side, step in (("low", -1), ("high", 1))
                  if window[f"{side}_fail"] is None]
    shifts = []
    for side, step in open_sides:
        reached = max(round(abs(s) / STEP) for s in results if np.sign(s) in (0, step))
        count = BATCH // len(open_sides)
        steps = range(reached + 1, min(reached + count, MAX_STEPS) + 1)
        shifts += [step * n * STEP for n in steps]
    return shifts, open_sides


def window_of(results):
    shifts = sorted(results)
    # a shift without a count failed to decide, which counts as an error
    errors = [1 if results[s]["errors"] is None else results[s]["errors"] for s in shifts]
    return measure.error_free_window(shifts, errors)


def scan(corner, run):
    """Replays outwards from the trained point until a shift fails on each side, or one UI."""
    first = [n * STEP for n in range(-(BATCH // 2), BATCH // 2 + 1)]
    results = replay(corner, run, first, f"replay_{run.mode}_0")
    if results[0.0]["errors"] != 0:
        raise MarginError(f"the replay at the trained point gives {results[0.0]} errors")
    batch = 1
    while True:
        shifts, open_sides = next_shifts(results)
        log(f"margin: {run.mode} " + ", ".join(
            f"{s * 1e12:+.0f} ps {r['errors']}/{r['compared']}" for s, r in sorted(results.items())))
        if not shifts:
            if open_sides:
                log(f"margin: {run.mode} FAILED: no failing shift within one UI on the "
                    + " and ".join(side for side, _ in open_sides) + " side")
            return results
        results.update(replay(corner, run, shifts, f"replay_{run.mode}_{batch}"))
        batch += 1


def deskew_code_at(run, shift):
    """The code nearest the trained one that moves the lane clock by at most shift, toward the
    trained point, with the move it makes, from the characterisation's deskew table."""
    codes = np.array(run.params["deskew_codes"][1])
    delays = np.array(run.params["deskew_delay"][1])
    trained = run.summary["deskew_code"]
    moves = np.interp(np.arange(DESKEW_CODES), codes, delays) - np.interp(trained, codes, delays)
    candidates = np.nonzero(moves <= shift)[0] if shift > 0 else np.nonzero(moves >= shift)[0]
    code = int(candidates.max() if shift > 0 else candidates.min())
    return code, float(moves[code])


def confirm(run, workdir, side, shift):
    """The whole lane at the deskew code of a window edge."""
    code, move = deskew_code_at(run, shift)
    corner = corner_in(run, workdir / f"confirm_{run.mode}_{side}")
    summary = run.summary
    codes = {"dac": summary["dac_code"], "phase": summary["phase_sel"], "deskew": code,
             "spd": summary["spd_code"], "load": LANE_LOAD_FARADS, "ref": run.ref}
    log(f"margin: {run.mode} lane at deskew code {code} ({move * 1e12:+.0f} ps against the "
        f"trained code {summary['deskew_code']}) in {corner.workdir}")
    result = {"side": side, "code": code, "move": move}
    try:
        figures, _ = lane.run_lane(corner, run.mode, codes, run.decision)
        result.update(errors=figures["bit_errors"], compared=figures["bits_checked"],
                      offset_ui=figures["sampling_offset_ui"])
    except (SystemExit, measure.MeasureError) as error:
        result.update(errors=None, compared=0, note=str(error))
    return result


def route_margin(run, workdir):
    corner = corner_in(run, workdir / f"replay_{run.mode}")
    results = scan(corner, run)
    window = window_of(results)
    confirmations = [confirm(run, workdir, side, window[side]) for side in ("low", "high")
                     if window[f"{side}_fail"] is not None]
    codes = {name: run.summary[name] for name in ("dac_code", "phase_sel", "deskew_code",
                                                   "spd_code", "ref_mv")}
    return {"results": results, "window": window, "confirmations": confirmations,
            "codes": codes, "lane_run": str(run.folder)}


# Report

def commit_of():
    """HEAD, marked where the circuits, benches, package or layout differ from it."""
    return crossed.commit_label(("circuits", "benches", "package", "layout"))


def report(routes, commit):
    lines = [f"# Sampling window at {CORNER}", "",
             f"Made by sweeps/margin.py (`make margin`) on commit {commit}: schematic blocks with the extracted ring, "
             f"each route's lane bench at {CORNER} on the codes from the logic's training. The "
             f"lane's pad and slicer-clock waveforms are replayed into both slicers, with the "
             f"lane's ref and loads, and both clocks are moved together in {STEP * 1e12:.0f} ps "
             f"steps. Every decision is held to the bit that the trained point decides, so a "
             f"clock moved by a whole UI counts errors. The pad waveform comes from an ideal "
             f"source, so it carries the kickback of the lane's own slicers at the trained "
             f"instants and none from the moved ones. The goal is {GOAL * 1e12:.0f} ps from the "
             f"trained point to either edge, and each edge is known to within one step.", "",
             "| Route | Trained codes | Low edge (ps) | High edge (ps) | First failing (ps) "
             "| Nearer edge (ps) | Goal |",
             "|---|---|---|---|---|---|---|"]
    for mode, outcome in routes.items():
        if "error" in outcome:
            lines.append(f"| {mode} | | failed: {outcome['error']} | | | | not met |")
            continue
        window, codes = outcome["window"], outcome.get("codes")
        trained = (f"DAC {codes['dac_code']}, phase {codes['phase_sel']}, deskew "
                   f"{codes['deskew_code']}, SPD {codes['spd_code']}, ref {codes['ref_mv']:.0f} mV"
                   if codes else "")
        met = "met" if window["worst"] >= GOAL - 1e-15 else \
            f"short by {(GOAL - window['worst']) * 1e12:.0f} ps"
        fails = " and ".join("none within one UI" if window[f"{side}_fail"] is None
                             else f"{window[f'{side}_fail'] * 1e12:+.0f}" for side in ("low", "high"))
        if None in (window["low_fail"], window["high_fail"]):
            met = "not closed"
        side = "both" if -window["low"] == window["high"] else window["worst_side"]
        lines.append(f"| {mode} | {trained} | {window['low'] * 1e12:+.0f} | "
                     f"{window['high'] * 1e12:+.0f} | {fails} | {window['worst'] * 1e12:.0f} "
                     f"({side}) | {met} |")
    lines += ["", "Whole-lane runs at each edge's last error-free deskew code (the code whose "
              "move, from the characterisation's deskew table, stays inside the window):", "",
              "| Route | Edge | Deskew code | Move (ps) | Bit errors | Bits compared |",
              "|---|---|---|---|---|---|"]
    for mode, outcome in routes.items():
        for run in outcome.get("confirmations", []):
            errors = "failed: " + run["note"] if run["errors"] is None else run["errors"]
            lines.append(f"| {mode} | {run['side']} | {run['code']} | {run['move'] * 1e12:+.0f} "
                         f"| {errors} | {run['compared']} |")

    # one row a shift, errors over compared bits
    scanned = [mode for mode in routes if "results" in routes[mode]]
    shifts = sorted({shift for mode in scanned for shift in routes[mode]["results"]})
    lines += ["", "Bit errors over the bits compared at every shift (a dash where the shift was "
              "not run):", "", "| Shift (ps) | " + " | ".join(scanned) + " |",
              "|---|" + "---|" * len(scanned)]
    notes = []
    for shift in shifts:
        cells = []
        for mode in scanned:
            result = routes[mode]["results"].get(shift)
            if result is None:
                cells.append("-")
            elif result["errors"] is None:
                cells.append("failed")
                notes.append(f"{mode} at {shift * 1e12:+.0f} ps: {result['note']}")
            else:
                cells.append(f"{result['errors']}/{result['compared']}")
        lines.append(f"| {shift * 1e12:+.0f} | " + " | ".join(cells) + " |")
    for mode in scanned:
        agree = routes[mode]["results"].get(0.0, {}).get("agree")
        if agree:
            notes.append(f"{mode}: the replay at the trained point decides {agree[0]} of "
                         f"{agree[1]} bits as the lane run does")
    if notes:
        lines += [""] + [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


def plot(routes, commit, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    figure, panels = plt.subplots(1, len(routes), figsize=(8, 3.2), dpi=90, sharey=True)
    for axes, (mode, outcome) in zip(np.atleast_1d(panels), routes.items()):
        axes.set_title(f"{mode} route", fontsize=8)
        axes.set_xlabel("clock shift from the trained point (ps)")
        axes.grid(alpha=0.3)
        if "error" in outcome:
            axes.text(0.5, 0.5, "failed", transform=axes.transAxes, ha="center")
            continue
        results, window = outcome["results"], outcome["window"]
        shifts = sorted(results)
        errors = [np.nan if results[s]["errors"] is None else results[s]["errors"]
                  for s in shifts]
        axes.plot(np.array(shifts) * 1e12, errors, "o-", markersize=3, color="tab:blue")
        undecided = [s * 1e12 for s in shifts if results[s]["errors"] is None]
        if undecided:
            axes.plot(undecided, [0] * len(undecided), "x", color="tab:red",
                      label="unresolved decision")
        axes.set_title(f"{mode} route: error-free from {window['low'] * 1e12:+.0f} to "
                       f"{window['high'] * 1e12:+.0f} ps", fontsize=8)
        axes.axvspan(-GOAL * 1e12, GOAL * 1e12, color="tab:green", alpha=0.08,
                     label=f"goal, {GOAL * 1e12:.0f} ps each way")
        axes.axvline(0, color="tab:green", linewidth=1, label="trained point")
        for side in ("low", "high"):
            axes.axvline(window[side] * 1e12, color="tab:red", linewidth=0.8, linestyle="--",
                         label="last error-free shift" if side == "low" else None)
        axes.legend(fontsize=6, loc="upper center")
    np.atleast_1d(panels)[0].set_ylabel("bit errors (131 bits compared)" if all(
        {r["compared"] for r in o.get("results", {}).values()} <= {131} for o in routes.values())
        else "bit errors")
    figure.suptitle(f"Errors against lane-clock shift at {CORNER}, schematic blocks and "
                    f"extracted ring", fontsize=9)
    figure.text(0.01, 0.01, f"Generated by sweeps/margin.py (make margin) on commit {commit}, "
                f"from replays of each route's lane run.", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    # a palette of 64 colours keeps the committed plot small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def save_outcome(path, outcome):
    """Keep a route's outcome as JSON, so the report can be written again without the runs."""
    kept = dict(outcome, results=[[shift, result] for shift, result in
                                  sorted(outcome.get("results", {}).items())])
    path.write_text(json.dumps(kept, indent=1))


def load_outcome(path):
    outcome = json.loads(path.read_text())
    outcome["results"] = {shift: result for shift, result in outcome.get("results", [])}
    if "error" in outcome:
        outcome.pop("results")
    return outcome


def main():
    parser = argparse.ArgumentParser(description="Sampling window about the trained point")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "margin"))
    for mode in ROUTES:
        parser.add_argument(f"--{mode}", metavar="FOLDER",
                            help=f"the {mode} route's lane run folder at {CORNER}, made when "
                                 "not given")
    parser.add_argument("--plot", default=str(ROOT / "doc" / f"margin_{CORNER}.png"))
    parser.add_argument("--text", default=str(ROOT / "doc" / f"margin_{CORNER}.md"))
    parser.add_argument("--report-only", action="store_true",
                        help="write the report and plot again from the outcomes of the last run")
    args = parser.parse_args()
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    commit = commit_of()
    if args.report_only:
        outcomes = {mode: load_outcome(workdir / f"outcome_{mode}.json") for mode in ROUTES}
        commit = json.loads((workdir / "outcome_long.json").read_text()).get("commit", commit)
        return finish(outcomes, commit, args)

    # find or make each route's lane run, one at a time
    runs, routes = {}, {}
    for mode in ROUTES:
        given = getattr(args, mode)
        try:
            folder = Path(given).resolve() if given else make_lane_run(workdir / f"sim_{mode}",
                                                                      mode)
            runs[mode] = load_run(folder, mode)
            log(f"margin: {mode} lane run in {folder}, {runs[mode].trained_errors} errors in "
                f"{runs[mode].trained_bits} bits at deskew code {runs[mode].summary['deskew_code']}")
        except (MarginError, measure.MeasureError, SystemExit) as error:
            routes[mode] = {"error": str(error)}
            log(f"margin: {mode} FAILED: {error}")

    # scan both routes side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {mode: pool.submit(route_margin, run, workdir) for mode, run in runs.items()}
        for mode, job in jobs.items():
            try:
                routes[mode] = job.result()
            except (MarginError, measure.MeasureError, SystemExit) as error:
                routes[mode] = {"error": str(error)}
                log(f"margin: {mode} FAILED: {error}")

    routes = {mode: dict(routes[mode], commit=commit) for mode in ROUTES}
    for mode, outcome in routes.items():
        save_outcome(workdir / f"outcome_{mode}.json", outcome)
    finish(routes, commit, args)


def finish(routes, commit, args):
    text = report(routes, commit)
    Path(args.text).write_text(text)
    plot(routes, commit, args.plot)
    print(text)
    print(f"margin: wrote {args.text} and {args.plot}")
    failed = [mode for mode, outcome in routes.items()
              if "error" in outcome or outcome["window"]["worst"] < GOAL - 1e-15
              or None in (outcome["window"]["low_fail"], outcome["window"]["high_fail"])
              or any(run["errors"] != 0 for run in outcome["confirmations"])]
    if failed:
        raise SystemExit("margin: goal not met or run failed on " + ", ".join(failed))


if __name__ == "__main__":
    main()
