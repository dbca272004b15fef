#!/usr/bin/env python3
"""Package route bench: runs the route's deck once and prints its figures.

The route is a passive RLGC model with no supply, process or temperature in it, so no corner
bears on it, and the bench's configuration says so. usage: route.py long|short
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(loss_db|fext_db) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
# the deck prints the loss once and the far-end crosstalk from each neighbour
EXPECTED = {"loss_db": 1, "fext_db": 2}


def figures(stdout):
    """The figure lines of an ngspice run, checked for their count."""
    found = []
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    for name, count in EXPECTED.items():
        seen = sum(1 for n, _ in found if n == name)
        if seen != count:
            raise SystemExit(f"route: {name} printed {seen} times, expected {count}")
    return found


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("long", "short"):
        raise SystemExit("usage: route.py long|short")
    mode = sys.argv[1]
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("route: missing environment SIGNOFF_DIR (run through signoff)")
    workdir = Path(os.environ["SIGNOFF_DIR"])
    deck = (ROOT / "benches" / f"route_{mode}.sp").read_text()
    deck = deck.replace(".include ../package/", f".include {ROOT}/package/")
    path = workdir / f"route_{mode}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True)
    (workdir / f"route_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"route: ngspice failed on {path} (exit {result.returncode})")
    for name, value in figures(result.stdout):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
