"""Picture of a GDS"""

import klayout.db as db
import klayout.lay as lay


def size(gds):
    """Top cell name and bounding box, in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return top.name, top.dbbox()


def save_picture(gds, layers, png, width, margin):
    """Draw the given layers (name, layer, datatype, colour, dither pattern), bottom first, on
    white, framed by margin um on every side."""
    _, box = size(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, number, datatype, colour, stipple in layers:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(margin, margin))
    height = int(width * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    view.save_image(str(png), width, height)
