#!/usr/bin/env python3
"""SPD instants on the ring's own tap, as the parameter file takes them, against the tap step
that it took before

The step's bisection times the SPD's first clock edge from its operating point and then its
second, with the samplers decided once before it; the ring tap is timed on the second.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossed  # noqa: E402
from characterisation.clock_path import clock_path_run  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402
from characterisation.ring import (RING_CODES, RING_SESSIONS, check_ring_table,  # noqa: E402
                                   nearest_code, ring_free, ring_sessions)
from characterisation.spd import (spd_sampling, spd_tap_instants, steady_clock,  # noqa: E402
                                  step_instants)
from drift import corner_at  # noqa: E402
from lanedeck import MODES, PERIOD, log  # noqa: E402


# On the second clock edge the samplers take a step earlier than on the first, at ff_cold less than
# 50 ps after the clock's crossing, so that search starts 200 ps before it.
STEADY_LEAD = 200e-12


def run(mode, corner_name, workdir, cells):
    """The step's instants on the first and second clock edge and the ring tap's at one corner,
    the tap recorded in the clock-path run at the code nearest 600 MHz on the free-running ring,
    as the parameter file's is, and replayed as the parameter file's run replays it."""
    corner = corner_at(corner_name, crossed.CORNERS[corner_name]["vdd"], workdir, cells)
    merged = {}
    for k, codes in enumerate(ring_sessions(RING_CODES, RING_SESSIONS)):
        merged.update(ring_free(corner, mode, codes, f"ring_free_{k}"))
    code = nearest_code(*check_ring_table(merged), 1.0 / PERIOD)
    path = clock_path_run(corner, mode, f"clock_path_{mode}", code)
    time, volts = path["spd_tap"]
    step = spd_sampling(corner)
    clock_lines, clock = steady_clock(corner, "spd_step_steady")
    steady = step_instants(corner, "spd_step_steady", clock_lines, clock, lead=STEADY_LEAD)
    tap = spd_tap_instants(corner, "spd_tap", time, volts)
    return code, step, steady, tap


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default="tt", help="one of " + ", ".join(crossed.CORNERS))
    parser.add_argument("--workdir", default=str(crossed.ROOT / "build" / "spd_tap"))
    args = parser.parse_args()
    if args.corner not in crossed.CORNERS:
        raise SystemExit(f"spd_tap: unknown corner {args.corner}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("spd_tap: PDK_ROOT is not set")
    workdir = Path(args.workdir).resolve() / f"{args.mode}_{args.corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        cells = crossed.cells_file(workdir)
        code, step, steady, tap = run(args.mode, args.corner, workdir, cells)
    except (crossed.BenchError, CharacterisationError) as error:
        raise SystemExit(f"spd_tap: {error}") from None
    ps = {key: value * 1e12 for key, value in tap.items()}
    first, second = [value * 1e12 for value in step], [value * 1e12 for value in steady]
    log(f"spd_tap: {args.mode} route at {args.corner}, DAC code {code:.0f}")
    print("| route, corner | DAC code | step, first edge: early, late (ps) | step, second edge: "
          "early, late (ps) | ring tap rising: early, late (ps) | ring tap falling: early, late "
          "(ps) | edge skew on the ring tap (ps) | first-edge step's early less the ring tap's, "
          "rising and falling (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    print(f"| {args.mode}, {args.corner} | {code:.0f} | {first[0]:.1f}, {first[1]:.1f} "
          f"| {second[0]:.1f}, {second[1]:.1f} "
          f"| {ps[('early', 1)]:.1f}, {ps[('late', 1)]:.1f} "
          f"| {ps[('early', -1)]:.1f}, {ps[('late', -1)]:.1f} "
          f"| {ps[('early', -1)] - ps[('early', 1)]:+.1f} "
          f"| {first[0] - ps[('early', 1)]:+.1f}, {first[0] - ps[('early', -1)]:+.1f} |")

if __name__ == "__main__":
    main()
