#!/usr/bin/env python3
"""Wall and CPU time of each bench in a sign-off run folder"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(characterisation_cpu_min|lane_cpu_min|bench_cpu_min)\s*=\s*(\S+)\s*$",
                    re.M)
NGSPICE_CPU = re.compile(r"^Total (?:CPU|analysis) time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_times(folder):
    """{(bench, corner): (wall minutes, {figure: value})} for every run folder below folder: a
    command bench's (command.log) or a deck bench's (run.log)."""
    times = {}
    runs = sorted({log.parent for name in ("command.log", "run.log")
                   for log in folder.glob(f"*/*/{name}")})
    for run in runs:
        stamps = [p.stat().st_mtime for p in run.rglob("*") if p.is_file()]
        command = run / "command.log"
        text = command.read_text(errors="replace") if command.is_file() else ""
        figures = {name: float(value) for name, value in FIGURE.findall(text)}
        spice = [float(v) for log in run.glob("*.log") for v in NGSPICE_CPU.findall(
            log.read_text(errors="replace"))]
        if spice and not figures:
            figures["ngspice_cpu_min"] = sum(spice) / 60
        times[(run.parent.name, run.name)] = ((max(stamps) - min(stamps)) / 60, figures)
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/benilo/spec",
                        help="the spec folder of a sign-off run")
    args = parser.parse_args()
    folder = Path(args.folder)
    if not folder.is_dir():
        raise SystemExit(f"bench_times: no folder {folder}")
    times = run_times(folder)
    if not times:
        raise SystemExit(f"bench_times: no run folder with a command.log or run.log below {folder}")
    print("| Bench | Corner | Wall minutes | CPU-minutes printed |")
    print("|---|---|---|---|")
    for (bench, corner), (wall, figures) in sorted(times.items()):
        cpu = ", ".join(f"{name} {value:.1f}" for name, value in sorted(figures.items()))
        print(f"| {bench} | {corner} | {wall:.1f} | {cpu} |")


if __name__ == "__main__":
    main()
