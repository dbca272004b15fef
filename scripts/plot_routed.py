"""Plot of the routed logic tops"""

# Run with the Python that has the klayout module ($PYTHON_EXE), after the flow bench:
#   $PYTHON_EXE scripts/plot_routed.py [FLOW_DIR]
# FLOW_DIR is where the flow bench wrote its runs (default build/flow).

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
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
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    print(f"plot_routed: {layout.top_cell().name} is {box.width():.1f} um by "
          f"{box.height():.1f} um")

    # show the metal layers, each in its own colour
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
    view.zoom_box(box.enlarged(2.0, 2.0))

    # write a small picture
    height = int(WIDTH * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(str(png), WIDTH, height)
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
