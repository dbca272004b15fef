#!/usr/bin/env python3
"""Lane bench at any corner"""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
from drift import corner_at  # noqa: E402
from lanedeck import MODES  # noqa: E402

# figures of the lane's summary that the recorded runs report, in order
REPORTED = ("bit_errors", "bits_checked", "eye_width_ui", "sampling_offset_ui", "eye_width_ref_ui",
            "sampling_offset_ref_ui", "spd_split_fraction", "energy_pj_per_bit", "pad_max_v",
            "pad_min_v", "pad_stress_v", "dac_code", "phase_sel", "deskew_code", "spd_code", "ref_mv")


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


def environment(corner_name, workdir, cells):
    """The variables that signoff sim hands a lane bench, for a corner of the crossed set."""
    corner = corner_at(corner_name, crossed.CORNERS[corner_name]["vdd"], workdir, cells)
    return dict(os.environ, SIGNOFF_HEADER=corner.header, SIGNOFF_NETLIST=corner.netlist,
                SIGNOFF_DIR=str(corner.workdir), SIGNOFF_VDD=str(corner.vdd),
                SIGNOFF_CORNER=corner.name, SPICE_USERINIT_DIR=str(corner.workdir),
                OPENBLAS_NUM_THREADS="1")


def run_lane(mode, corner_name, workdir, cells, duty=0.5):
    """Run benches/lane.py in its own folder; its summary, or None when it gave none."""
    command = [sys.executable, str(crossed.ROOT / "benches" / "lane.py"), mode]
    if duty != 0.5:
        command += ["--tx-duty", f"{duty:g}"]
    log(f"lane_at: {' '.join(command[1:])} at {corner_name} in {workdir}")
    env = environment(corner_name, workdir, cells)
    with open(workdir / "lane.out", "w") as out:
        result = subprocess.run(command, cwd=crossed.ROOT, env=env, stdout=out,
                                stderr=subprocess.STDOUT, text=True)
    summary_path = workdir / f"lane_{mode}.json"
    if result.returncode != 0 or not summary_path.is_file():
        tail = (workdir / "lane.out").read_text().strip().splitlines()[-3:]
        log(f"lane_at: the {mode} lane at {corner_name} FAILED (exit {result.returncode}): "
            + " / ".join(tail))
        return None
    return json.loads(summary_path.read_text())


def row(label, summary):
    if summary is None:
        return f"| {label} | failed |" + " |" * (len(REPORTED) - 1)
    cells = []
    for name in REPORTED:
        value = summary[name]
        cells.append(f"{value:.3f}" if isinstance(value, float) and name.endswith("_ui")
                     else f"{value:.4g}" if isinstance(value, float) else str(value))
    return f"| {label} | " + " | ".join(cells) + " |"


def main():
    parser = argparse.ArgumentParser(description="Lane bench at any corner, outside the sign-off")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default="tt", help="one of " + ", ".join(crossed.CORNERS))
    parser.add_argument("--tx-duty", default="0.5",
                        help="TX clock duty cycles to run, comma-separated (for example 0.45,0.55)")
    parser.add_argument("--workdir", default=str(crossed.ROOT / "build" / "lane_at"))
    args = parser.parse_args()
    if args.corner not in crossed.CORNERS:
        raise SystemExit(f"lane_at: unknown corner {args.corner}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("lane_at: PDK_ROOT is not set")
    try:
        duties = [float(d) for d in args.tx_duty.split(",") if d]
    except ValueError:
        raise SystemExit(f"lane_at: --tx-duty {args.tx_duty} is not a list of numbers") from None
    if not duties:
        raise SystemExit("lane_at: no duty cycle given")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        cells = crossed.cells_file(workdir)
    except crossed.BenchError as error:
        raise SystemExit(f"lane_at: {error}") from None

    # run one lane per duty cycle, each in its own folder
    results = {}
    for duty in duties:
        folder = workdir / (f"{args.mode}_{args.corner}"
                            + (f"_duty{round(duty * 100)}" if duty != 0.5 else ""))
        results[duty] = run_lane(args.mode, args.corner, folder, cells, duty)

    print(f"| {args.mode} route at {args.corner}, TX clock high | " + " | ".join(REPORTED) + " |")
    print("|---|" + "---|" * len(REPORTED))
    for duty, summary in results.items():
        print(row(f"{duty * 100:g}%", summary))
    if any(summary is None or summary["bit_errors"] for summary in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
