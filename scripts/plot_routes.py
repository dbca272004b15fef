#!/usr/bin/env python3
"""Route loss and crosstalk plot"""

import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.route_check import read_s21  # noqa: E402

OUTPUT = ROOT / "doc" / "route_loss.png"
MARK = 600e6
PORTS = ["v_near", "v_far", "n1_near", "n1_far", "n2_near", "n2_far",
         "cp_near", "cp_far", "cn_near", "cn_far"]

# One copy of the route per driven line, every other port on 50 ohm
DECK_HEAD = """{name} loss and crosstalk
.include {root}/package/{name}.sp
"""
DECK_TAIL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 5g
let s21 = 2*v(v_far_v)
let next1 = 2*v(v_near_n1)
let next2 = 2*v(v_near_n2)
let fext1 = 2*v(v_far_n1)
let fext2 = 2*v(v_far_n2)
wrdata s21.txt s21
wrdata next1.txt next1
wrdata next2.txt next2
wrdata fext1.txt fext1
wrdata fext2.txt fext2
.endc
.end
"""
CURVES = ["s21", "next1", "next2", "fext1", "fext2"]


def copy_driven(name, line):
    nodes = [f"{port}_{line}" for port in PORTS]
    driven = f"{line}_near_{line}"
    text = [f"V{line} src_{line} 0 dc 0 ac 1", f"Rs{line} src_{line} {driven} 50",
            f"X{line} {' '.join(nodes)} {name}"]
    for node in nodes:
        if node != driven:
            text.append(f"R{node} {node} 0 50")
    return "\n".join(text) + "\n"


def simulate(name, folder):
    deck = DECK_HEAD.format(name=name, root=ROOT)
    deck += "".join(copy_driven(name, line) for line in ("v", "n1", "n2"))
    deck += DECK_TAIL
    (folder / "route.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "route.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    if run.returncode != 0:
        sys.exit(f"ngspice failed on {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    curves = {}
    for curve in CURVES:
        freq, curves[curve] = read_s21(folder / f"{curve}.txt")
    return freq, curves


def db(values):
    return 20 * np.log10(np.abs(values))


def mark(axis, freq, values, colour):
    value = float(np.interp(MARK, freq, values))
    axis.plot(MARK, value, "o", color=colour, markersize=4)
    axis.annotate(f"{value:.2f} dB", (MARK, value), textcoords="offset points",
                  xytext=(6, -12), fontsize=7)
    return value


def main():
    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.5), dpi=90)
    loss_axis, next_axis, fext_axis = axes
    colours = {"long_route": "tab:blue", "short_route": "tab:orange"}

    # simulate and draw each route
    for name, colour in colours.items():
        print(f"plot_routes: simulating {name}")
        with tempfile.TemporaryDirectory() as folder:
            freq, curves = simulate(name, Path(folder))
        label = name.replace("_", " ")
        loss_axis.semilogx(freq, -db(curves["s21"]), color=colour, label=label)
        for axis, end in ((next_axis, "next"), (fext_axis, "fext")):
            axis.semilogx(freq, db(curves[f"{end}1"]), color=colour, label=label)

            # draw one neighbour, since the ladder couples both alike
            spread = np.max(np.abs(db(curves[f"{end}1"]) - db(curves[f"{end}2"])))
            print(f"plot_routes: {name} {end} from n1 and n2 differ by at most {spread:.3f} dB")
            if spread > 0.01:
                sys.exit(f"plot_routes: {name} couples its neighbours unequally")

        # mark the clock frequency
        loss = mark(loss_axis, freq, -db(curves["s21"]), colour)
        near = mark(next_axis, freq, db(curves["next1"]), colour)
        far = mark(fext_axis, freq, db(curves["fext1"]), colour)
        print(f"plot_routes: {name} at 600 MHz: loss {loss:.2f} dB, NEXT {near:.2f} dB, "
              f"FEXT {far:.2f} dB")

    loss_axis.set_title("Insertion loss", fontsize=9)
    next_axis.set_title("Near-end crosstalk from either neighbour", fontsize=9)
    fext_axis.set_title("Far-end crosstalk from either neighbour", fontsize=9)
    for axis in axes:
        axis.set_xlabel("Frequency (Hz)", fontsize=8)
        axis.set_ylabel("dB", fontsize=8)
        axis.axvline(MARK, color="grey", linewidth=0.6)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6.5)
        axis.tick_params(labelsize=7)
    figure.suptitle("Package route models in ngspice .ac, 50 ohm at every port, grey line at "
                    "600 MHz (drawn by scripts/plot_routes.py)", fontsize=9)
    figure.tight_layout()

    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_routes: wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
