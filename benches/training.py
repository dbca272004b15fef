"""Training of the logic on the real-number model"""

import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import measure  # noqa: E402
from characterisation import common  # noqa: E402

BENCH_TOP = "benilo_tb"
BENCH_SOURCE = ROOT / "benches" / "logic" / "benilo_tb.sv"
# second top of the model, built on its own
EYE_TOP = "model_eye"
EYE_TOP_SOURCE = ROOT / "model" / "model_eye.sv"
BUILD_JOBS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def cpu_seconds():
    """CPU seconds of this process and of every child process that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log(message):
    print(message, file=sys.stderr, flush=True)


def sources(folder, first):
    """SystemVerilog files of a folder, with the package that the rest import first."""
    files = sorted(p for p in folder.glob("*.sv") if p.name != first)
    return [folder / first] + files


def model_sources():
    return [p for p in sources(ROOT / "model", "model_pkg.sv") if p != EYE_TOP_SOURCE]


def rtl_sources():
    return sources(ROOT / "rtl", "benilo_pkg.sv")


def build(workdir, top=BENCH_TOP):
    """Verilate the testbench with both controllers and the model, or the model eye alone."""
    workdir = Path(workdir)
    if top == BENCH_TOP:
        files = model_sources() + rtl_sources() + [BENCH_SOURCE]
    else:
        files = model_sources() + [EYE_TOP_SOURCE]
    folder = f"obj_{top}"
    command = ["verilator", "--binary", "--timing", "-j", str(BUILD_JOBS), "--timescale",
               "1ps/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", top,
               "-Mdir", folder, "-o", top] + [str(p) for p in files]
    log(f"training: building {top} under Verilator")
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    logfile = workdir / f"build_{top}.log"
    logfile.write_text(result.stdout + result.stderr)
    binary = workdir / folder / top
    if result.returncode != 0 or not binary.is_file():
        raise SystemExit(f"training: Verilator build of {top} failed, see {logfile}")
    return binary


def run_case(binary, workdir, case, params, routes, extra=()):
    """Run one case of the bench on the model of the given routes and return its figures."""
    command = [str(binary), f"+case={case}", f"+params={params}",
               f"+routes={','.join(routes)}"] + list(extra)
    log(f"training: case {case} on {Path(params).name}, {' and '.join(routes)} route")
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    logfile = Path(workdir) / f"case_{case}.log"
    logfile.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"training: case {case} ended with exit {result.returncode}, "
                         f"see {logfile}")
    return parse_figures(result.stdout, f"case {case}")


def parse_figures(text, source):
    """Figures printed as 'name = number'; a repeated name or a non-number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SystemExit(f"training: {source} printed {name} = {value!r}") from None
        if name in figures:
            raise SystemExit(f"training: {source} printed {name} twice")
        figures[name] = number
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"training: {source} printed no " + ", ".join(missing))
    return figures


def prepare(corner, routes):
    """Characterise the given routes at the corner in the bench's own run folder while the bench
    builds; return the parameter file, the binary, the seconds until the parameters were there
    and the characterisation's ngspice CPU seconds.

    The build needs no parameter, since the model reads its file when it starts.
    """
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=1) as pool:
        building = pool.submit(build, corner.workdir)
        path = corner.workdir / "params.txt"
        try:
            cpu = characterise.characterise_into(corner, path, routes)
        except (common.CharacterisationError, measure.MeasureError) as error:
            raise SystemExit(f"training: characterisation failed: {error}") from None
        seconds = time.monotonic() - started
        log(f"training: parameters of the {' and '.join(routes)} route characterised in this "
            f"run folder, {path}, after {seconds:.0f} s and {cpu / 60:.2f} CPU-minutes")
        binary = building.result()
    return path, binary, seconds, cpu


def train(binary, workdir, params, trace="trace.txt", route="long"):
    """Train 17 lanes with one broken on the model of the route; the figures, or a stop when the
    logic found no codes."""
    figures = run_case(binary, workdir, "train", params, (route,),
                       [f"+trace={trace}", f"+route={route}"])
    require(figures, ("dac_code", "phase_sel", "spd_code", "deskew_code_8", "broken_lane"),
            "case train")
    if "repair_word_clocks" not in figures:
        log("training: the logic did not train within its budget of clocks")
    return figures
