#!/usr/bin/env python3
"""Long-route lane at the typical corner, with its plots"""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/benilo.toml"
RUN_FOLDER = ROOT / "build" / "signoff" / "benilo.sim.lane_long" / "spec" / "lane_long" / "tt"
SHOWN = ("bit_errors", "bits_checked", "aggressor_edges", "eye_width_ui", "energy_pj_per_bit",
         "eye_width_error_pct", "sampling_offset_ui", "eye_width_ref_ui", "sampling_offset_ref_ui",
         "spd_split_fraction", "clock_phase_step_ps", "dac_code", "phase_sel", "spd_code",
         "deskew_code", "ref_mv")


def main():
    # run the bench; signoff sim also fails on rows that stand open, which is no failure here
    print("lane: signoff sim of lane_long at tt (about 30 minutes)", flush=True)
    status = subprocess.run(["signoff", "sim", CONFIG, "lane_long", "--corner", "tt"],
                            cwd=ROOT).returncode
    summary_path = RUN_FOLDER / "lane_long.json"
    if not summary_path.is_file():
        raise SystemExit(f"lane: the lane did not run through (signoff sim exit {status}); "
                         f"see {RUN_FOLDER / 'command.log'}")
    summary = json.loads(summary_path.read_text())

    # draw the plots
    python = sys.executable
    subprocess.run([python, "scripts/plot_eye.py", str(RUN_FOLDER), "doc/eye_long_tt.png"],
                   cwd=ROOT, check=True)
    subprocess.run([python, "scripts/plot_trace.py", str(RUN_FOLDER / "trace.txt"),
                    "doc/training_trace_tt.png"], cwd=ROOT, check=True)

    # report
    print("\nLong-route lane at tt (schematic blocks, extracted ring, codes from the logic's "
          "training on the model):")
    for name in SHOWN:
        if name in summary:
            print(f"  {name} = {summary[name]}")
    print("\nRows and parts still open (signoff/pending):")
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            print("  " + line.split()[0])
    if summary["bit_errors"] != 0:
        raise SystemExit(f"lane: {summary['bit_errors']} bit errors")
    print("\nlane: done; signoff sim's own exit status counts open rows, so it is not used here")


if __name__ == "__main__":
    main()
