#!/usr/bin/env python3
"""Solver convergence of the lane and clock-path decks"""

import argparse
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
import lane  # noqa: E402
import lane_at  # noqa: E402
import lanedeck  # noqa: E402
import measure  # noqa: E402
from characterisation import clock_path, parameter_file  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402
from drift import corner_at  # noqa: E402

ROOT = crossed.ROOT
# largest time steps (ps) and relative tolerances of the grid; the last of each is the reference
STEPS = "20,10,5"
RELTOLS = "2e-3,1e-3"
# ngspice's truncation-error factor (its default 7); a smaller one makes the step follow the
# waveform more closely where the largest step does not bind
TRTOLS = "7"
METHODS = ("gear", "trap")
# settings are adopted where every clock's edges lie this close to the reference run's
EDGE_GOAL = 2e-12
CLOCKS = ("v(sclk)", "v(sclkb)", "v(spdclk)")
WORKERS = 6
# the ring as the sign-off simulates it, Magic's extraction with its parallel fingers merged
RING_EXTRACTION = ROOT / "layout" / "ilo_ring_merged.spice"


def log(message):
    print(message, file=sys.stderr, flush=True)


def settings_name(step, reltol, trtol, method="gear"):
    return f"step{step * 1e12:g}ps_reltol{reltol:g}_trtol{trtol:g}_{method}"


def cells_file(workdir):
    """Every circuit of the project in one file, the ring as its merged extraction."""
    sources = sorted((ROOT / "circuits").glob("*.sp"))
    if not sources or not RING_EXTRACTION.is_file():
        raise SystemExit("convergence: the circuits or the ring's merged extraction are missing")
    texts = [(RING_EXTRACTION if source.stem == "ilo_ring" else source).read_text()
             for source in sources]
    path = workdir / "cells.spice"
    path.write_text("\n".join(texts) + "\n")
    return path


def clock_edges(wave, name, vdd, start, stop):
    """Rising mid-rail crossings of a clock inside [start, stop]."""
    edges = lanedeck.rising_times(wave["time"], wave[name], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise measure.MeasureError(f"{name} has {edges.size} rising edges in the compared window")
    return edges


def rusage_seconds(logfile):
    """CPU seconds of a single-threaded ngspice run, from the rusage that the lane deck prints."""
    found = re.findall(r"^Total elapsed time \(seconds\) = ([0-9.]+)", logfile.read_text(),
                       re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"convergence: {logfile} has {len(found)} rusage lines, expected 1")
    return float(found[0])


def saved_lane(folder, stem):
    """A stand-in for the lane's ngspice run that reads the waveform of an earlier run of the
    same deck in the folder, with its CPU from that run's log."""
    def run(corner, stem_asked, lines, wavefile, names, cpu=None):
        deck = folder / f"{stem}.sp"
        if stem_asked != stem or deck.read_text() != "\n".join(lines) + "\n":
            raise SystemExit(f"convergence: {deck} is not the deck of this setting")
        if cpu is not None:
            cpu.append(rusage_seconds(folder / f"{stem}.log"))
        log(f"convergence: measuring the saved run in {folder}")
        return measure.read_wrdata(folder / wavefile, names)
    return run


def solver_option(reltol, trtol, method="gear"):
    """The option line of the lane and clock-path decks at one setting; it follows the decks' own
    option line, so its integration method is the one that ngspice takes."""
    return f".option reltol={reltol:g} trtol={trtol:g} method={method}"


def run_setting(step, reltol, trtol, method, mode, corner_name, workdir, cells, codes, decision,
                reuse=False):
    """The lane deck and the clock-path deck at one solver setting, each in its own folder."""
    lanedeck.TRAN_STEP_TEXT = f" 0 {step:.3e}"
    lanedeck.TRAN_STEP_RETRY_TEXT = f" 0 {step / 2:.3e}"
    lane.LANE_OPTION = solver_option(reltol, trtol, method)
    clock_path.CLOCK_OPTION = solver_option(reltol, trtol, method)
    name = settings_name(step, reltol, trtol, method)
    folder = workdir / name
    corner = corner_at(corner_name, crossed.CORNERS[corner_name]["vdd"], folder, cells)
    if reuse and (folder / f"lane_{mode}.txt").is_file():
        lane.run_ngspice = saved_lane(folder, f"lane_{mode}")
    log(f"convergence: {name}, lane deck")

    # lane on the trained codes
    figures, _ = lane.run_lane(corner, mode, codes, decision)
    wave = measure.read_wrdata(folder / f"lane_{mode}.txt", lanedeck.LANE_SAVE)
    start = lanedeck.T0 + lanedeck.PERIOD + lane.SETTLE_BITS * lanedeck.UI
    stop = wave["time"][-1] - lanedeck.PERIOD
    edges = {clock: clock_edges(wave, clock, corner.vdd, start, stop).tolist()
             for clock in CLOCKS}

    # clock path at the trained DAC code
    log(f"convergence: {name}, clock-path deck")
    before = lanedeck.thread_cpu_seconds()
    path = clock_path.clock_path_run(corner, mode, f"clock_path_{mode}", codes["dac"])
    clock_cpu = lanedeck.thread_cpu_seconds() - before
    result = {"step": step, "reltol": reltol, "trtol": trtol, "method": method,
              "lane": figures, "edges": edges,
              "clock_path": {"injection": path["injection"], "lane": path["lane"],
                             "tap0": path["taps"][0], "cpu_min": clock_cpu / 60}}
    (folder / "convergence.json").write_text(json.dumps(result, indent=1))
    return result


def edge_shift(edges, reference):
    """Mean and largest shift of a clock's edges against the reference run's, paired by time."""
    edges, reference = np.asarray(edges), np.asarray(reference)
    index = np.clip(np.searchsorted(reference, edges), 1, reference.size - 1)
    nearest = np.where(np.abs(reference[index] - edges) < np.abs(reference[index - 1] - edges),
                       reference[index], reference[index - 1])
    shift = edges - nearest
    if np.max(np.abs(shift)) > lanedeck.PERIOD / 4:
        raise measure.MeasureError("a clock edge has no partner in the reference run")
    return float(np.mean(shift)), float(shift[np.argmax(np.abs(shift))])


def compare(results, reference):
    """Rows of the table, each setting against the reference setting."""
    rows = []
    for result in results:
        shifts = {clock: edge_shift(result["edges"][clock], reference["edges"][clock])
                  for clock in CLOCKS}
        path = {key: result["clock_path"][key] - reference["clock_path"][key]
                for key in ("injection", "lane", "tap0")}
        worst = max(max(abs(mean), abs(largest)) for mean, largest in shifts.values())
        worst = max(worst, max(abs(value) for value in path.values()))
        rows.append({"step": result["step"], "reltol": result["reltol"],
                     "trtol": result["trtol"], "method": result["method"], "shifts": shifts,
                     "path": path, "worst": worst, "lane": result["lane"],
                     "clock_cpu_min": result["clock_path"]["cpu_min"]})
    return rows


def numbers(text, scale, name):
    """A comma-separated list of positive numbers, scaled."""
    try:
        values = [float(item) * scale for item in text.split(",") if item.strip()]
    except ValueError:
        raise SystemExit(f"convergence: --{name} {text} is not a list of numbers") from None
    if not values or min(values) <= 0:
        raise SystemExit(f"convergence: --{name} needs positive numbers")
    return values


def settings_list(text):
    """Settings written as step_ps:reltol:trtol[:method] separated by commas."""
    grid = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) == 3:
            parts.append("gear")
        if len(parts) != 4 or parts[3] not in METHODS:
            raise SystemExit(f"convergence: setting {item!r} is not step_ps:reltol:trtol with "
                             "gear or trap after it")
        step, = numbers(parts[0], 1e-12, "settings")
        reltol, = numbers(parts[1], 1.0, "settings")
        trtol, = numbers(parts[2], 1.0, "settings")
        grid.append((step, reltol, trtol, parts[3]))
    return grid


def table(rows, mode, corner_name, commit, codes, reused=False, source=None):
    again = (" The lane runs were measured again from their saved waveforms, each of a deck equal "
             "to the one that this commit writes for its setting." if reused else "")
    lines = [
        f"Made by sweeps/convergence.py (`make convergence`) on commit {commit}: the {mode}-route "
        f"lane deck and its clock-path deck at {corner_name}, schematic blocks with the extracted "
        f"ring (parallel fingers merged, as in the sign-off), on "
        + (source or "the codes that the logic trained on the model in one lane bench run")
        + f" (DAC {codes['dac']}, phase {codes['phase']}, deskew "
        f"{codes['deskew']}, SPD deskew {codes['spd']}, ref {codes['ref'] * 1e3:.0f} mV). Each "
        f"shift is against the run at a {rows[-1]['step'] * 1e12:g} ps largest step, reltol "
        f"{rows[-1]['reltol']:g}, trtol {rows[-1]['trtol']:g} and {rows[-1]['method']}'s "
        "integration, as the mean over the compared window "
        "and the largest single edge."
        + again,
        "",
        "| Largest step (ps) | reltol | trtol | Method | sclk (ps) | sclkb (ps) | SPD clock (ps) | "
        "clock path: "
        "clk_rx, lane clock, tap 0 (ps) | Eye (UI) | Decision (UI) | Eye at ref (UI) | "
        "Decision at ref (UI) | SPD split | Pad high, low (V) | Errors | Lane CPU (min) | "
        "Clock path CPU (min) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lane_figures = row["lane"]
        shifts = [f"{mean * 1e12:+.1f}, {largest * 1e12:+.1f}"
                  for mean, largest in (row["shifts"][clock] for clock in CLOCKS)]
        path = ", ".join(f"{row['path'][key] * 1e12:+.1f}" for key in ("injection", "lane", "tap0"))
        lines.append(
            f"| {row['step'] * 1e12:g} | {row['reltol']:g} | {row['trtol']:g} | {row['method']} | "
            + " | ".join(shifts)
            + f" | {path} | {lane_figures['eye_width_ui']:.3f} | "
            f"{lane_figures['sampling_offset_ui']:+.3f} | {lane_figures['eye_width_ref_ui']:.3f} | "
            f"{lane_figures['sampling_offset_ref_ui']:+.3f} | "
            f"{lane_figures['spd_split_fraction']:.2f} | {lane_figures['pad_max_v']:.3f}, "
            f"{lane_figures['pad_min_v']:.3f} | {lane_figures['bit_errors']} of "
            f"{lane_figures['bits_checked']} | {lane_figures['lane_cpu_min']:.2f} | "
            f"{row['clock_cpu_min']:.2f} |")
    passing = [row for row in rows if row["worst"] <= EDGE_GOAL]
    lines.append("")
    if passing:
        cheapest = min(passing, key=lambda row: row["lane"]["lane_cpu_min"])
        lines.append(f"Cheapest setting with every clock edge within {EDGE_GOAL * 1e12:g} ps of the "
                     f"reference: {cheapest['step'] * 1e12:g} ps, reltol {cheapest['reltol']:g}, "
                     f"trtol {cheapest['trtol']:g} and {cheapest['method']}.")
    else:
        lines.append(f"No setting keeps every clock edge within {EDGE_GOAL * 1e12:g} ps of the "
                     "reference.")
    return "\n".join(lines) + "\n"


def bench_codes(args, workdir, cells):
    """Codes, reference level and decision instant of one lane bench run at the corner."""
    folder = Path(args.lane).resolve() if args.lane else workdir / "bench"
    if not args.lane:
        if lane_at.run_lane(args.mode, args.corner, folder, cells) is None:
            raise SystemExit("convergence: the lane bench failed, so there are no codes")
    summary_path = folder / f"lane_{args.mode}.json"
    if not summary_path.is_file():
        raise SystemExit(f"convergence: {summary_path} is missing")
    summary = json.loads(summary_path.read_text())
    if summary.get("corner") != args.corner or summary.get("mode") != args.mode:
        raise SystemExit(f"convergence: {summary_path} is the {summary.get('mode')} route at "
                         f"{summary.get('corner')}, not the {args.mode} route at {args.corner}")
    params, _ = parameter_file.read_params(folder / "params.txt", (args.mode,))
    decision = params[f"{args.mode}_slicer_decision"][1][0]
    codes = {"dac": int(summary["dac_code"]), "phase": int(summary["phase_sel"]),
             "deskew": int(summary["deskew_code"]), "spd": int(summary["spd_code"]),
             "load": lanedeck.LANE_LOAD_FARADS, "ref": params[f"{args.mode}_ref"][1][0]}
    return codes, decision


def given_codes(text, params_path, mode):
    """Codes written as DAC,PHASE,DESKEW,SPD, with the reference level and decision instant of a
    parameter file."""
    if params_path is None:
        raise SystemExit("convergence: --codes needs --params")
    try:
        dac, phase, deskew, spd = (int(item) for item in text.split(","))
    except ValueError:
        raise SystemExit(f"convergence: --codes {text} is not four integers") from None
    params, _ = parameter_file.read_params(Path(params_path), (mode,))
    codes = {"dac": dac, "phase": phase, "deskew": deskew, "spd": spd,
             "load": lanedeck.LANE_LOAD_FARADS, "ref": params[f"{mode}_ref"][1][0]}
    return codes, params[f"{mode}_slicer_decision"][1][0]


def saved_table(args):
    """The table of settings run before, each read from its folder's convergence.json."""
    results = []
    for folder in args.results:
        path = Path(folder) / "convergence.json"
        if not path.is_file():
            raise SystemExit(f"convergence: {path} is missing")
        result = json.loads(path.read_text())
        result.setdefault("method", "gear")
        results.append(result)
    rows = compare(results, results[-1])
    codes, _ = given_codes(args.codes, args.params, args.mode)
    source = ("codes given to the sweep, with the reference level and decision instant of "
              f"{args.params}, each setting read from the saved results of an earlier sweep")
    commit = crossed.commit_label(("circuits", "benches", "package", "layout", "sweeps"))
    text = table(rows, args.mode, args.corner, commit, codes, False, source)
    if args.output:
        Path(args.output).write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description="Solver convergence of the lane decks")
    parser.add_argument("mode", nargs="?", default="long", choices=sorted(lanedeck.MODES))
    parser.add_argument("--corner", default="tt", help="one of " + ", ".join(crossed.CORNERS))
    parser.add_argument("--lane", help="a lane bench's run folder at that corner to take the "
                                       "codes from, in place of a run of its own")
    parser.add_argument("--codes", help="DAC, phase, deskew and SPD deskew codes separated by "
                                        "commas, in place of a lane bench run; needs --params")
    parser.add_argument("--params", help="parameter file for the reference level and the "
                                         "slicer's decision instant with --codes")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "convergence"))
    parser.add_argument("--output", help="markdown file for the table")
    parser.add_argument("--steps", default=STEPS, help="largest time steps in ps, the finest last")
    parser.add_argument("--reltols", default=RELTOLS, help="relative tolerances, the finest last")
    parser.add_argument("--trtols", default=TRTOLS,
                        help="truncation-error factors, the finest last")
    parser.add_argument("--settings",
                        help="settings as step_ps:reltol:trtol[:gear|trap] separated by commas, "
                             "the reference "
                             "last, in place of the grid of --steps, --reltols and --trtols")
    parser.add_argument("--results", nargs="+", metavar="FOLDER",
                        help="tabulate the convergence.json of earlier settings' folders, the "
                             "reference last, in place of running any deck")
    parser.add_argument("--reuse", action="store_true",
                        help="measure a setting's saved lane run where its folder holds one of "
                             "the same deck, in place of running it again")
    args = parser.parse_args()
    if args.corner not in crossed.CORNERS:
        raise SystemExit(f"convergence: unknown corner {args.corner}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("convergence: PDK_ROOT is not set")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if args.results:
        saved_table(args)
        return
    cells = cells_file(workdir)

    # codes given, or from one lane bench run
    if args.codes is not None:
        codes, decision = given_codes(args.codes, args.params, args.mode)
        source = ("codes given to the sweep, with the reference level and decision instant of "
                  f"{args.params}")
    else:
        codes, decision = bench_codes(args, workdir, cells)
        source = None
    log(f"convergence: codes DAC {codes['dac']}, phase {codes['phase']}, deskew "
        f"{codes['deskew']}, SPD deskew {codes['spd']}, ref {codes['ref']:.3f} V")

    # every setting in its own process, since each sets the deck modules' solver settings
    steps = numbers(args.steps, 1e-12, "steps")
    reltols = numbers(args.reltols, 1.0, "reltols")
    trtols = numbers(args.trtols, 1.0, "trtols")
    grid = ([(step, reltol, trtol, "gear") for trtol in trtols for reltol in reltols
             for step in steps]
            if args.settings is None else settings_list(args.settings))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_setting, *setting, args.mode, args.corner, workdir, cells,
                               codes, decision, args.reuse) for setting in grid]
        results = []
        for setting, future in zip(grid, futures):
            try:
                results.append(future.result())
            except (SystemExit, CharacterisationError, measure.MeasureError) as error:
                raise SystemExit(f"convergence: {settings_name(*setting)} failed: "
                                 f"{error}") from None
    reference = results[-1]
    rows = compare(results, reference)
    commit = crossed.commit_label(("circuits", "benches", "package", "layout", "sweeps"))
    text = table(rows, args.mode, args.corner, commit, codes, args.reuse, source)
    (workdir / "convergence.md").write_text(text)
    if args.output:
        Path(args.output).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
