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
DECK_HEAD = """{name} loss and far-end crosstalk
.include {root}/package/{name}.sp
"""
DECK_TAIL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 5g
let s21 = 2*v(v_far_v)
let fext1 = 2*v(v_far_n1)
let fext2 = 2*v(v_far_n2)
wrdata s21.txt s21
wrdata fext1.txt fext1
wrdata fext2.txt fext2
.endc
.end
"""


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
    freq, s21 = read_s21(folder / "s21.txt")
    _, fext1 = read_s21(folder / "fext1.txt")
    _, fext2 = read_s21(folder / "fext2.txt")
    return freq, s21, fext1, fext2


def db(values):
    return 20 * np.log10(np.abs(values))


def main():
    figure, (loss_axis, fext_axis) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    colours = {"long_route": "tab:blue", "short_route": "tab:orange"}

    # simulate and draw each route
    for name, colour in colours.items():
        print(f"plot_routes: simulating {name}")
        with tempfile.TemporaryDirectory() as folder:
            freq, s21, fext1, fext2 = simulate(name, Path(folder))
        label = name.replace("_", " ")
        loss_axis.semilogx(freq, -db(s21), color=colour, label=label)
        fext_axis.semilogx(freq, db(fext1), color=colour, label=f"{label}, from n1")
        fext_axis.semilogx(freq, db(fext2), color=colour, linestyle=":",
                           label=f"{label}, from n2")

        # mark the clock frequency
        loss = float(np.interp(MARK, freq, -db(s21)))
        fext = float(np.interp(MARK, freq, db(fext1)))
        loss_axis.plot(MARK, loss, "o", color=colour)
        fext_axis.plot(MARK, fext, "o", color=colour)
        loss_axis.annotate(f"{loss:.2f} dB", (MARK, loss), textcoords="offset points",
                           xytext=(6, -12), fontsize=7)
        fext_axis.annotate(f"{fext:.1f} dB", (MARK, fext), textcoords="offset points",
                           xytext=(6, -12), fontsize=7)
        print(f"plot_routes: {name} at 600 MHz: loss {loss:.2f} dB, FEXT {fext:.2f} dB")

    loss_axis.set_title("Insertion loss, 50 ohm ports", fontsize=9)
    loss_axis.set_ylabel("dB")
    fext_axis.set_title("Far-end crosstalk at the victim", fontsize=9)
    fext_axis.set_ylabel("dB")
    for axis in (loss_axis, fext_axis):
        axis.set_xlabel("Frequency (Hz)")
        axis.axvline(MARK, color="grey", linewidth=0.6)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
        axis.tick_params(labelsize=7)
    figure.suptitle("Package routes (made by scripts/plot_routes.py from ngspice .ac)",
                    fontsize=9)
    figure.tight_layout()

    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_routes: wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
