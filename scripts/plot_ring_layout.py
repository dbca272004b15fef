"""Plot of the drawn ring"""

# Run with the Python that has the klayout module ($PYTHON_EXE), after make layout:
#   $PYTHON_EXE scripts/plot_ring_layout.py [GDS] [PNG]

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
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

    # load the layout and read its size
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"plot_ring_layout: {top.name} is {box.width():.2f} um by {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")

    # show the chosen layers, each in its own colour
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    # write a small picture
    width = 1200
    height = int(width * (box.height() + 2.0) / (box.width() + 2.0))
    view.save_image(str(png), width, height)
    print(f"plot_ring_layout: wrote {png}")


if __name__ == "__main__":
    main()
