#!/usr/bin/env python3
"""Logic flow bench"""

# Runs both tops through the stock ORFS flow for sky130hd and prints the bench's figures.
# usage: flow/run.py [DIR]; DIR defaults to $SIGNOFF_DIR, else build/flow.

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

TOPS = {"benilo_tx": "clk_tx_word", "benilo_rx": "clk_word"}
THREADS = {"benilo_tx": 2, "benilo_rx": 8}

# Word-clock period of the fast corner's own session, in ns
FAST_PERIODS = {"benilo_tx": 13.333, "benilo_rx": 6.0}

# Flops of each register that flow/keep.tcl keeps apart: one copy a lane of every bit. A merge
# into fewer flops would undo the split fanout that the timing rests on.
LANES = 17
KEPT = {
    "benilo_tx": {},
    "benilo_rx": {
        "step_lane_q": LANES * 5,
        "state_lane_q": LANES * 4,
        "coarse_lane_q": LANES,
        "fine_left_lane_q": LANES,
        "fine_right_lane_q": LANES,
        "apply_lane_q": LANES,
        "check_aligned_lane_q": LANES,
    },
}


def progress(message):
    # one write a line, since both tops report from their own threads
    sys.stderr.write(f"flow: {message}\n")
    sys.stderr.flush()


def base_folder(work, top, kind):
    return work / top / kind / "sky130hd" / top / "base"


def check_copies(top, path, kept):
    """Flops of each kept register in a synthesised netlist; an error unless each is as kept."""
    if not path.is_file():
        raise figures.ReportError(f"{top}: {path} is missing")
    counts = figures.kept_flops(path.read_text(), top, kept)
    wrong = [f"{name} {counts[name]} against {expected}"
             for name, expected in kept.items() if counts[name] != expected]
    if wrong:
        raise figures.ReportError(f"{top}: synthesis changed the kept copies, flops "
                                  + ", ".join(wrong))
    return counts


def run_top(top, work):
    """Run one top through ORFS; an error message, or None when every step ran."""
    log = work / f"{top}.log"
    # Yosys's ABC can hang with a long TMPDIR and no terminal, so it gets a short one
    environment = dict(os.environ, BENILO_ROOT=str(ROOT), TMPDIR="/tmp")
    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={ROOT / 'flow' / top / 'config.mk'}",
               f"WORK_HOME={work / top}", f"NUM_CORES={THREADS[top]}"]
    shutil.rmtree(work / top, ignore_errors=True)
    progress(f"{top}: running ORFS, log {log}")
    start = time.monotonic()
    with open(log, "w") as handle:
        # synthesis first, so that merged copies stop the flow early
        result = subprocess.run(command + ["synth"], stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
        if result.returncode != 0:
            progress(f"{top}: synthesis failed, see {log}")
            return f"ORFS synthesis failed on {top}"
        try:
            netlist = base_folder(work, top, "results") / "1_2_yosys.v"
            counts = check_copies(top, netlist, KEPT[top])
        except figures.ReportError as error:
            progress(str(error))
            return str(error)
        if counts:
            progress(f"{top}: kept copies " + ", ".join(f"{name} {count}"
                                                        for name, count in counts.items()))

        # the rest of the flow, then the fast corner again at its own word-clock period
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
        if result.returncode == 0:
            fast = ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'fast_corner.tcl'}",
                    "RUN_LOG_NAME_STEM=6_fast"]
            result = subprocess.run(command + fast, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment)
    minutes = (time.monotonic() - start) / 60.0
    if result.returncode != 0:
        progress(f"{top}: ORFS failed after {minutes:.1f} minutes, see {log}")
        return f"ORFS failed on {top}"
    progress(f"{top}: done in {minutes:.1f} minutes")
    return None


def check_fast_period(top, text):
    """Fail unless the fast session timed the word clock at the fast corner's own period."""
    clock = TOPS[top]
    periods = figures.clock_periods(text)
    if clock not in periods:
        raise figures.ReportError(f"{top}: the fast session has no clock {clock}")
    if abs(periods[clock] - FAST_PERIODS[top]) > 5e-4:
        raise figures.ReportError(f"{top}: the fast session timed {clock} at {periods[clock]} ns,"
                                  f" not {FAST_PERIODS[top]} ns")


def read_top(top, work):
    reports = base_folder(work, top, "reports")
    paths = {
        "corners": reports / "6_corners.rpt",
        "fast": reports / "6_fast.rpt",
        "fast_clocks": reports / "6_fast_clocks.rpt",
        "route": base_folder(work, top, "logs") / "5_2_route.log",
        "sdc": base_folder(work, top, "results") / "6_final.sdc",
    }
    for path in paths.values():
        if not path.is_file():
            raise figures.ReportError(f"{top}: {path} is missing")
    check_fast_period(top, paths["fast_clocks"].read_text())
    found = figures.corner_slacks(paths["corners"].read_text() + paths["fast"].read_text())
    found.update(figures.route_figures(paths["route"].read_text()))
    found.update(figures.sdc_figures(paths["sdc"].read_text(), TOPS[top]))
    return found


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise SystemExit("flow: FLOW_HOME and PDK_ROOT must be set")
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    else:
        work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # run both tops at once
    with ThreadPoolExecutor(len(TOPS)) as pool:
        errors = [error for error in pool.map(lambda top: run_top(top, work), TOPS) if error]
    if errors:
        raise SystemExit("flow: " + "; ".join(errors))

    # read each top's final reports
    tops = {}
    try:
        for top in TOPS:
            tops[top] = read_top(top, work)
            progress(f"{top}: " + ", ".join(f"{name} {round(value, 4)}"
                                             for name, value in tops[top].items()))
        bench = figures.combine(tops)
    except figures.ReportError as error:
        raise SystemExit(f"flow: {error}")

    # core_area_um2 is the standard-cell area after detailed routing, before fill
    for name, value in bench.items():
        print(f"{name} = {round(value, 4)}")


if __name__ == "__main__":
    main()
