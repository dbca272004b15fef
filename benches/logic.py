#!/usr/bin/env python3
"""Logic bench: the self-checking testbench of both controllers on the model, then the reset test.

No corner bears on it: the model runs on the committed typical parameters. usage: logic.py [DIR]
[--params FILE] [--case NAME ...]; DIR defaults to $SIGNOFF_DIR.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import training  # noqa: E402

PARAMS = ROOT / "model" / "params_tt.txt"
WORKERS = 3
# The committed typical file holds both routes, for the mode-change case
ROUTES = "+routes=long,short"
CASE_LINE = re.compile(r"^case (\S+): (pass|FAIL)(?: (.*))?$")
FIGURE = re.compile(r"^(failures|cases|unknown_outputs) = (\d+)$")


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def run(command, cwd, log):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def list_cases(binary, params, workdir):
    result = run([str(binary), "+case=list", f"+params={params}", ROUTES], workdir,
                 workdir / "cases.log")
    names = [line.strip() for line in result.stdout.splitlines()
             if re.fullmatch(r"[a-z0-9_]+", line.strip())]
    if result.returncode != 0 or not names:
        raise SystemExit("logic: the testbench did not list its cases")
    return names


def parse_case(name, stdout):
    """The verdict line and figures of one case's run, or None when the run is incomplete."""
    verdicts = []
    figures = {}
    for line in stdout.splitlines():
        line = line.strip()
        match = CASE_LINE.match(line)
        if match:
            verdicts.append((match.group(1), match.group(2) == "pass", match.group(3) or ""))
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    if len(verdicts) != 1 or verdicts[0][0] != name:
        return None
    if figures.get("cases") != 1 or figures.get("failures") != (0 if verdicts[0][1] else 1):
        return None
    return verdicts[0]


def run_case(binary, params, workdir, name):
    log = workdir / f"case_{name}.log"
    result = run([str(binary), f"+case={name}", f"+params={params}", ROUTES], workdir, log)
    verdict = parse_case(name, result.stdout) if result.returncode == 0 else None
    if verdict is None:
        progress(f"case {name} did not run to its end, see {log}")
    else:
        progress(f"case {name}: {'pass' if verdict[1] else 'FAIL ' + verdict[2]}")
    return name, verdict


def reset_test(workdir):
    """Icarus reset test of both controllers: the count of unknown output bits."""
    rtl = training.rtl_sources()
    bench = ROOT / "benches" / "logic" / "reset_tb.sv"
    progress("running the Icarus reset test")
    result = run(["iverilog", "-g2012", "-o", "reset_tb.vvp", "-s", "reset_tb"]
                 + [str(p) for p in rtl + [bench]], workdir, workdir / "reset_build.log")
    if result.returncode != 0:
        raise SystemExit(f"logic: Icarus build failed, see {workdir / 'reset_build.log'}")
    result = run(["vvp", "-n", "reset_tb.vvp"], workdir, workdir / "reset_tb.log")
    counts = [int(m.group(1)) for m in re.finditer(r"^unknown_outputs = (\d+)$", result.stdout,
                                                    re.M)]
    if result.returncode != 0 or len(counts) != 1:
        raise SystemExit(f"logic: the reset test did not report, see {workdir / 'reset_tb.log'}")
    return counts[0]


def main():
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("logic: give a work folder or run through signoff ($SIGNOFF_DIR)")
    workdir = Path(folder).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = Path(args.params).resolve()
    if not params.is_file():
        raise SystemExit(f"logic: parameter file {params} is missing")

    binary = training.build(workdir)
    names = args.case or list_cases(binary, params, workdir)
    progress(f"running {len(names)} cases, {WORKERS} at once, on {params.name}")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda name: run_case(binary, params, workdir, name), names))
    unknown = reset_test(workdir)

    broken = [name for name, verdict in results if verdict is None]
    for name, verdict in results:
        if verdict is not None:
            print(f"case {name}: {'pass' if verdict[1] else 'FAIL ' + verdict[2]}")
    if broken:
        raise SystemExit(f"logic: cases that did not run to their end: {', '.join(broken)}")
    print(f"failures = {sum(1 for _, verdict in results if not verdict[1])}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
