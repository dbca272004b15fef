#!/usr/bin/env python3
"""Package route fit"""

import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = ROOT / "build" / "route_fit"
sys.path.insert(0, str(ROOT / "benches"))

import route  # noqa: E402

# the middle of each route's windows, and the figure that each crosstalk window judges
TARGETS = {
    "long": {"loss_db": 6.25, "xtalk_db": -19.5, "crosstalk": "fext"},
    "short": {"loss_db": 1.30, "xtalk_db": -29.5, "crosstalk": "worse"},
}
CORNERS = np.array([20e6, 200e6, 2e9, 20e9])
SKIN_BAND = (1e6, 30e9)
ONSET_RANGE = (10e6, 100e6)
KC_RANGE = (0.05, 0.49)
STEPS = 16
ROUNDS = 4


def log(message):
    print(message, flush=True)


def skin_cells(onset, rdc):
    """Cell resistances whose real part follows rdc*sqrt(1 + f/onset), and the worst error.

    A cell is its resistance in parallel with the inductance that puts its corner on CORNERS,
    so its real part is linear in the resistance and a weighted least-squares fit holds the
    relative error down over the band.
    """
    freq = np.logspace(math.log10(SKIN_BAND[0]), math.log10(SKIN_BAND[1]), 400)
    ratio = (freq[:, None] / CORNERS[None, :]) ** 2
    basis = ratio / (1 + ratio)
    target = rdc * np.sqrt(1 + freq / onset)
    weight = 1 / target
    cells, *_ = np.linalg.lstsq(basis * weight[:, None], (target - rdc) * weight, rcond=None)
    error = np.max(np.abs((rdc + basis @ cells) / target - 1))
    return cells, error


def read_param(text, name):
    match = re.search(rf"^\.param {name} = (\S+)", text, flags=re.M)
    if not match:
        raise SystemExit(f"fit_routes: no .param {name} in the package file")
    return match.group(1)


def set_params(text, values):
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param {name} = )\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"fit_routes: .param {name} found {count} times")
    return text


def rounded(kc, onset, rdc):
    """Values as the package file writes them."""
    cells, error = skin_cells(round(onset / 1e5) * 1e5, rdc)
    values = {"kc": f"{kc:.4f}"}
    values.update({f"rs{index}": f"{cell:.4f}" for index, cell in enumerate(cells, 1)})
    return values, error


class Route:
    def __init__(self, mode, folder):
        self.mode = mode
        self.folder = Path(folder)
        self.source = (ROOT / "package" / f"{mode}_route.sp").read_text()
        self.rdc = float(read_param(self.source, "rdc"))
        self.target = TARGETS[mode]
        self.runs = 0

    def figures(self, values):
        package = self.folder / f"{self.mode}_route.sp"
        package.write_text(set_params(self.source, values))
        stdout = route.simulate(route.bench_deck(self.mode, package), self.folder, "fit")
        found = route.figures(stdout)
        self.runs += 1
        if self.target["crosstalk"] == "fext":
            crosstalk = found["fext_db"]
        else:
            crosstalk = route.worse(found["next_db"], found["fext_db"])
        return found["loss_db"][0], max(crosstalk), found

    def exact(self, kc, onset):
        cells, _ = skin_cells(onset, self.rdc)
        values = {"kc": f"{kc:.8f}"}
        values.update({f"rs{index}": f"{cell:.8f}" for index, cell in enumerate(cells, 1)})
        return self.figures(values)


def bisect(function, low, high, target, rising, geometric=False):
    """The argument at which a monotonic function meets its target."""
    for _ in range(STEPS):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        above = function(middle) > target
        if above == rising:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high) if geometric else (low + high) / 2


def fit(mode):
    """Skin onset and kc that put the route bench's loss and crosstalk on their targets."""
    target = TARGETS[mode]
    SCRATCH.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{mode}_", dir=SCRATCH) as folder:
        line = Route(mode, folder)
        kc = float(read_param(line.source, "kc"))
        onset = math.sqrt(ONSET_RANGE[0] * ONSET_RANGE[1])

        # fit the onset to the loss and kc to the crosstalk, in turn
        for number in range(1, ROUNDS + 1):
            onset = bisect(lambda value: line.exact(kc, value)[0], *ONSET_RANGE,
                           target["loss_db"], rising=False, geometric=True)
            kc = bisect(lambda value: line.exact(value, onset)[1], *KC_RANGE,
                        target["xtalk_db"], rising=True)
            loss, crosstalk, _ = line.exact(kc, onset)
            log(f"fit_routes: {mode} round {number}: onset {onset / 1e6:.2f} MHz, kc {kc:.4f}, "
                f"loss {loss:.3f} dB, crosstalk {crosstalk:.3f} dB")

        # check the values as written
        values, error = rounded(kc, onset, line.rdc)
        loss, crosstalk, found = line.figures(values)
        log(f"fit_routes: {mode} took {line.runs} runs")

    # a bisection pinned at the end of its range has found no fit
    if abs(loss - target["loss_db"]) > 0.01 or abs(crosstalk - target["xtalk_db"]) > 0.02:
        raise SystemExit(f"fit_routes: no fit for {mode} within onset {ONSET_RANGE} Hz and kc "
                         f"{KC_RANGE}: loss {loss:.3f} dB, crosstalk {crosstalk:.3f} dB")

    print(f"* skin cells, fitted to rdc*sqrt(1 + f/{onset / 1e6:.1f} MHz) within "
          f"{100 * error:.1f}% from 1 MHz to 30 GHz")
    for name, value in values.items():
        print(f".param {name} = {value}")
    print(f"loss {loss:.3f} dB, next {found['next_db']}, fext {found['fext_db']}, "
          f"judged crosstalk {crosstalk:.3f} dB")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in TARGETS:
        raise SystemExit("usage: fit_routes.py long|short")
    fit(sys.argv[1])


if __name__ == "__main__":
    main()
