"""Plot of the drawn ring"""

# Run with the Python that has the klayout module ($PYTHON_EXE), after make layout:
#   $PYTHON_EXE scripts/plot_ring_layout.py [GDS] [PNG]

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gds_picture  # noqa: E402

GDS = ROOT / "build" / "layout" / "ilo_ring.gds"
PNG = ROOT / "doc" / "ring_layout.png"

# sky130 layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 hatched); drawn bottom first
LAYERS = [
    ("nwell", 64, 20, 0x8c8c8c, 1),
    ("diff", 65, 20, 0x2ca02c, 0),
    ("tap", 65, 44, 0x98df8a, 0),
    ("poly", 66, 20, 0xd62728, 0),
    ("met1", 68, 20, 0x1f77b4, 5),
    ("met2", 69, 20, 0xff7f0e, 0),
    ("met3", 70, 20, 0x17becf, 0),
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        raise SystemExit(f"plot_ring_layout: {gds} is missing (run make layout)")

    # read its size, then draw the chosen layers
    name, box = gds_picture.size(gds)
    print(f"plot_ring_layout: {name} is {box.width():.2f} um by {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")
    gds_picture.save_picture(gds, LAYERS, png, 1200, 1.0)
    print(f"plot_ring_layout: wrote {png}")

if __name__ == "__main__":
    main()
