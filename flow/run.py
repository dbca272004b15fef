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


def progress(message):
    # one write a line, since both tops report from their own threads
    sys.stderr.write(f"flow: {message}\n")
    sys.stderr.flush()


def run_top(top, work):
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
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
        # time the fast corner again at its own word-clock period
        if result.returncode == 0:
            fast = ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'fast_corner.tcl'}",
                    "RUN_LOG_NAME_STEM=6_fast"]
            result = subprocess.run(command + fast, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment)
    minutes = (time.monotonic() - start) / 60.0
    if result.returncode != 0:
        progress(f"{top}: ORFS failed after {minutes:.1f} minutes, see {log}")
    else:
        progress(f"{top}: done in {minutes:.1f} minutes")
    return result.returncode


def read_top(top, work):
    base = Path("sky130hd") / top / "base"
    paths = {
        "corners": work / top / "reports" / base / "6_corners.rpt",
        "fast": work / top / "reports" / base / "6_fast.rpt",
        "route": work / top / "logs" / base / "5_2_route.log",
        "sdc": work / top / "results" / base / "6_final.sdc",
    }
    for path in paths.values():
        if not path.is_file():
            raise figures.ReportError(f"{top}: {path} is missing")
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
        codes = dict(zip(TOPS, pool.map(lambda top: run_top(top, work), TOPS)))
    failed = [top for top, code in codes.items() if code != 0]
    if failed:
        raise SystemExit(f"flow: ORFS failed on {', '.join(failed)}")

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
