"""Plot of the routed logic tops"""

# Run with the Python that has the klayout module ($PYTHON_EXE), after the flow bench:
#   $PYTHON_EXE scripts/plot_routed.py [FLOW_DIR]
# FLOW_DIR is where the flow bench wrote its runs (default build/flow).

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gds_picture  # noqa: E402

FLOW = ROOT / "build" / "flow"
TOPS = ("benilo_tx", "benilo_rx")
WIDTH = 640

# sky130 layer, datatype, colour, dither pattern (0 solid, 1 hollow); drawn bottom first
LAYERS = [
    ("met1", 68, 20, 0x1f77b4, 0),
    ("met2", 69, 20, 0xff7f0e, 0),
    ("met3", 70, 20, 0x2ca02c, 0),
    ("met4", 71, 20, 0x9467bd, 0),
    ("met5", 72, 20, 0x8c564b, 1),
]


def plot(gds, png):
    name, box = gds_picture.size(gds)
    print(f"plot_routed: {name} is {box.width():.1f} um by {box.height():.1f} um")
    gds_picture.save_picture(gds, LAYERS, png, WIDTH, 2.0)
    print(f"plot_routed: wrote {png}, {png.stat().st_size // 1024} kB")


def main():
    flow = Path(sys.argv[1]) if len(sys.argv) > 1 else FLOW
    for top in TOPS:
        gds = flow / top / "results" / "sky130hd" / top / "base" / "6_final.gds"
        if not gds.is_file():
            raise SystemExit(f"plot_routed: {gds} is missing (run make flow)")
        plot(gds, ROOT / "doc" / f"routed_{top}.png")


if __name__ == "__main__":
    main()
